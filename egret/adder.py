import math
import os
import re

import klayout.db as db

from egret import spice
from egret.template import CellLayout, TemplateError, um

_VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
_SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
GRID = 0.005

# DIFFUSION STRIPS
# Each strip lists its nodes as (net, contacts, room) with the devices between them. The layout has three
# parts: the sum stage and the sum's carry stage in NMOS under an empty PMOS region on the left, the PMOS
# of all three stages over an empty NMOS region in the middle, and CO's carry stage in NMOS under an empty
# PMOS region on the right. Each empty region is a channel of GatPoly trunks under Metal1 branches.
LOOSE = 0.17       # extra space at an uncontacted series node, so that the two gate pads fit
BRANCH = 0.085     # extra space either side of a node whose column rises through the gate band
SUM_N = ([("VSS", "far", 0), ("sum_n_a", None, LOOSE), ("sum_n_ab", None, LOOSE), ("s_n", "near", BRANCH),
          ("sum_n_or", "near", 0), ("VSS", "far", 0), ("sum_n_or", "near", 0), ("VSS", "far", 0)],
         ["N9", "N10", "N11", "N8", "N5", "N6", "N7"])
SUM_CARRY_N = ([("VSS", "far", 0), ("cs_n_and", None, LOOSE), ("cs_n", "all", BRANCH), ("cs_n_or", "near", 0),
                ("VSS", "far", 0), ("cs_n_or", "near", 0)],
               ["N17", "N18", "N16", "N15", "N14"])
CARRY_N = ([("carry_n_or", "near", 0), ("VSS", "far", 0), ("carry_n_or", "near", 0), ("co_n", "all", BRANCH),
            ("carry_n_and", None, LOOSE), ("VSS", "far", 0)],
           ["N1", "N0", "N2", "N4", "N3"])
SUM_P = ([("VDD", "far", 0), ("sum_p_a", None, LOOSE), ("sum_p_ab", None, LOOSE), ("s_n", "near", 0),
          ("sum_p_or", "near", 0), ("VDD", "far", 0), ("sum_p_or", "near", 0), ("VDD", "far", 0)],
         ["P9", "P10", "P11", "P8", "P5", "P6", "P7"])
SUM_CARRY_P = ([("VDD", "far", 0), ("cs_p_and", None, LOOSE), ("cs_n", "all", BRANCH), ("cs_p_or", "near", 0),
                ("VDD", "far", 0), ("cs_p_or", "near", 0)],
               ["P17", "P18", "P16", "P14", "P15"])
CARRY_P = ([("carry_p_or", "near", 0), ("VDD", "far", 0), ("carry_p_or", "near", 0), ("co_n", "all", BRANCH),
            ("carry_p_and", None, LOOSE), ("VDD", "far", 0)],
           ["P1", "P0", "P2", "P4", "P3"])
LINKED = ("sum_n_or", "cs_n_or", "carry_n_or", "sum_p_or", "cs_p_or", "carry_p_or")
INPUTS = ("A", "B", "CI")
INVERTERS = {"S": ("N12", "P12", "s_n"), "CO": ("N13", "P13", "co_n")}   # output: NMOS, PMOS, input net
OUTPUT_STAGES = ("N12", "P12", "N13", "P13")
JUMPERS = ("cs_n", "co_n")       # left to right on the poly jumper


def _micron(text, where):
    match = _VALUE.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise TemplateError(f"{where}: cannot read {text!r} as a length")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def devices(path, name):
    """{device: (drain, gate, source, width in um, fingers)} of .subckt NAME in a SPICE file."""
    if not os.path.isfile(path):
        raise TemplateError(f"schematic {path} is missing")
    found, inside = {}, False
    for line in spice.joined_lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xm":
            continue
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        where = f"{path}: {words[0]}"
        if "w" not in params:
            raise TemplateError(f"{where} has no w=")
        fingers = int(params.get("ng", "1"))
        if fingers < 1:
            raise TemplateError(f"{where} has ng={fingers}")
        width = round(_micron(params["w"], where) / GRID) * GRID
        found[words[0][1:] if head[0] == "x" else words[0]] = (words[1], words[2], words[3], round(width, 4), fingers)
    if not found:
        raise TemplateError(f"{path} has no devices in .subckt {name}")
    return found


def split(width, count):
    """count finger widths on the grid that add up to width, the wider ones first."""
    base, extra = divmod(int(round(width / GRID)), count)
    return [round((base + (1 if k < extra else 0)) * GRID, 4) for k in range(count)]


class _Adder:
    def __init__(self, cell, path):
        self.layout = CellLayout(cell)
        self.t, self.r = self.layout.t, self.layout.r
        self.name = cell["name"]
        self.dev = devices(path, self.name)
        self.pads = {}          # device -> pad x
        self.strips = []
        for name, (_, _, _, _, fingers) in self.dev.items():
            if fingers != 1 and name not in OUTPUT_STAGES:
                self.fail(f"{name} has {fingers} fingers; only the output inverters may have more")

        # An inverter too wide for its region is folded: both of its devices take the finger count that the
        # wider one needs, and the fingers share the schematic's width to the grid, so LVS sees the same sum.
        self.fingers = {name: [dev[3]] for name, dev in self.dev.items() if name not in OUTPUT_STAGES}
        regions = {"N": self.t.nmos[1] - self.t.nmos[0], "P": self.t.pmos[1] - self.t.pmos[0]}
        for out, (n_name, p_name, net) in INVERTERS.items():
            for name, power in ((n_name, "VSS"), (p_name, "VDD")):
                if name not in self.dev:
                    self.fail(f"the schematic has no device {name}")
                drain, gate, source = self.dev[name][:3]
                if (drain, gate, source) != (out, net, power):
                    self.fail(f"{name} is {drain} {gate} {source} in the schematic; the layout draws it as the "
                              f"{out} inverter, {out} {net} {power}")
            count = max(max(self.dev[name][4], math.ceil(self.dev[name][3] / regions[name[0]] - 1e-9))
                        for name in (n_name, p_name))
            if count > 2:
                self.fail(f"{n_name} and {p_name} need {count} fingers; the layout takes 1 or 2")
            for name in (n_name, p_name):
                self.fingers[name] = split(self.dev[name][3], count)

    def fail(self, text):
        raise TemplateError(f"{self.name}: {text}")

    def complete(self, parts):
        """Every schematic device lies in exactly one of the strips given as (nodes, names)."""
        drawn = {}
        for _, names in parts:
            for name in dict.fromkeys(names):
                drawn[name] = drawn.get(name, 0) + 1
        twice = sorted(name for name, count in drawn.items() if count > 1)
        if twice:
            self.fail(f"more than one strip holds {', '.join(twice)}")
        unknown = sorted(set(drawn) - set(self.dev))
        if unknown:
            self.fail(f"the schematic has no device {', '.join(unknown)}")
        missing = sorted(set(self.dev) - set(drawn))
        if missing:
            self.fail(f"no strip of the layout holds {', '.join(missing)} of the schematic")

    def check(self, nodes, names):
        for (left, _, _), (right, _, _), name in zip(nodes, nodes[1:], names):
            if name not in self.dev:
                self.fail(f"the schematic has no device {name}")
            drain, _, source = self.dev[name][:3]
            if {drain, source} != {left, right}:
                self.fail(f"{name} joins {drain} and {source} in the schematic, but its strip puts it between "
                          f"{left} and {right}")

    def widths(self, names):
        """The finger width of each gate of a strip, in order."""
        used, out = {}, []
        for name in names:
            if name not in self.dev:
                self.fail(f"the schematic has no device {name}")
            k = used.get(name, 0)
            if k >= len(self.fingers[name]):
                self.fail(f"a strip draws more than the {len(self.fingers[name])} fingers of {name}")
            out.append(self.fingers[name][k])
            used[name] = k + 1
        for name, k in used.items():
            if k != len(self.fingers[name]):
                self.fail(f"a strip draws {k} of the {len(self.fingers[name])} fingers of {name}")
        return out

    # STRIPS
    def place(self, kind, x0, nodes, names):
        """Node columns, gates and end of a strip from x0, drawing nothing."""
        r = self.r
        enc, size, cgs, gl, ps = (r["cont_diff_enclosure"], r["cont_size"], r["cont_gate_space"], r["gate_length"],
                                  r["poly_space"])
        gap = r["poly_diff_space"]
        if len(nodes) != len(names) + 1:
            self.fail(f"a strip of {len(names)} devices lists {len(nodes)} nodes")

        # Each gate is as wide as its finger. A contacted node is as tall as its wider neighbour, and a node
        # contacted on one strip only is kept tall enough for that Cont and the free strip beside it. Where a
        # node is taller than a gate beside it, only its Cont column takes the full height, and that column
        # keeps Gat.d from the narrower gate.
        split_height = 2 * (enc + size) + r["m1_space"] + r["m1_endcap"]
        widths = self.widths(names)
        last = len(nodes) - 1
        sides = [(widths[i - 1] if i > 0 else None, widths[i] if i < last else None) for i in range(len(nodes))]
        heights = [max([w for w in side if w] + ([split_height] if mode in ("near", "far") else []))
                   for side, (_, mode, _) in zip(sides, nodes)]

        def room(i, k):
            wide = sides[i][k]
            return nodes[i][2] if wide is None or heights[i] <= wide else max(nodes[i][2], gap + enc - cgs)

        x, cols, gates = x0, [], []
        for i, (_, mode, _) in enumerate(nodes):
            if mode is None:
                cols.append(None)
                x += ps + nodes[i][2]
            else:
                x += enc if i == 0 else cgs + room(i, 0)
                cols.append(x + size / 2.0)
                x += size + (enc if i == last else cgs + room(i, 1))
            if i < last:
                gates.append((x, x + gl))
                x += gl
        return {"kind": kind, "nodes": nodes, "names": names, "widths": widths, "sides": sides,
                "heights": heights, "columns": cols, "gates": gates, "x": (x0, x)}

    def strip(self, kind, x0, nodes, names):
        r, layout = self.r, self.layout
        enc, size = r["cont_diff_enclosure"], r["cont_size"]
        gap = r["poly_diff_space"]
        self.check(nodes, names)
        row = self.place(kind, x0, nodes, names)
        gates, cols, sides, heights = row["gates"], row["columns"], row["sides"], row["heights"]

        def active(x_low, x_high, width):
            y0, y1 = layout._diffusion_y(kind, width)
            layout.box("Activ", x_low, y0, x_high, y1)

        edges = [x0] + [edge for gate in gates for edge in gate] + [row["x"][1]]
        cont = {}
        for i, ((_, mode, _), xc) in enumerate(zip(nodes, cols)):
            low, high = edges[2 * i], edges[2 * i + 1]
            left, right = (w or heights[i] for w in sides[i])
            if mode is None:
                cut = low + gap if left < right else high - gap
                active(low, cut, left)
                active(cut, high, right)
                continue
            active(low, xc, left)
            active(xc, high, right)
            active(xc - size / 2.0 - enc, xc + size / 2.0 + enc, heights[i])
            y0, y1 = layout._diffusion_y(kind, heights[i])
            cont[i] = layout._column(kind, mode, xc, y0, y1, layout._strips(kind, y0, y1))
        band = self.t.nband if kind == "n" else self.t.pband
        for (g0, g1), width in zip(gates, row["widths"]):
            y0, y1 = layout._diffusion_y(kind, width)
            layout.box("Activ", g0, y0, g1, y1)
            if kind == "n":
                layout.box("GatPoly", g0, y0 - r["poly_endcap"], g1, band[1])
            else:
                layout.box("GatPoly", g0, band[0], g1, y1 + r["poly_endcap"])
        y0, y1 = layout._diffusion_y(kind, max(row["widths"]))
        row.update(cont=cont, y=(y0, y1), strips=layout._strips(kind, y0, y1))
        self.strips.append(row)
        return row

    def node_metal(self, row):
        half, cap, h = self.r["m1_width"] / 2.0, self.r["m1_endcap"], self.t.height
        for i, (_, mode, _) in enumerate(row["nodes"]):
            if mode is None:
                continue
            low, high = row["cont"][i]
            xc = row["columns"][i]
            if mode == "far":
                if row["kind"] == "n":
                    self.layout.box("Metal1", xc - half, 0, xc + half, high + cap)
                else:
                    self.layout.box("Metal1", xc - half, low - cap, xc + half, h)
            else:
                self.layout.box("Metal1", xc - half, low - cap, xc + half, high + cap)
        for net in LINKED:
            xs = [x for (n, _, _), x in zip(row["nodes"], row["columns"]) if n == net]
            if len(xs) > 1:
                self.layout.strip(row, "near", min(xs), max(xs))

    def column(self, row, net):
        for i, (n, _, _) in enumerate(row["nodes"]):
            if n == net and row["columns"][i] is not None:
                return row["columns"][i], row["cont"][i]
        self.fail(f"no contacted node {net}")

    def gate_pads(self, row, shift):
        """One band segment and Cont for each device, at its gate's centre unless shift names a pad x."""
        half = self.r["cont_size"] / 2.0 + self.r["cont_poly_enclosure"]
        for name in dict.fromkeys(row["names"]):
            same = [row["gates"][k] for k, n in enumerate(row["names"]) if n == name]
            xc = shift.get(name, sum(same[0]) / 2.0)
            self.layout.gate_segment(row["kind"], min(same[0][0], xc - half), max(same[-1][1], xc + half), [xc])
            self.pads[name] = xc

    def pin(self, net, x, y):
        """A pin pad at height y on the Metal2 track nearest the vertical wire at x that keeps M1.b from
        every other piece of Metal1."""
        r, layout = self.r, self.layout
        half = r["m1_width"] / 2.0
        half_width = r["via1_size"] / 2.0 + r["via1_m1_enclosure"]
        half_height = r["via1_size"] / 2.0 + r["via1_m1_endcap"]
        keep = r["rail_width"] / 2.0 + r["rail_space"]
        metal = db.Region(layout.top.shapes(layout.li["Metal1"])).merged()
        wire = db.Region(db.Box(um(x - half), um(y - half_height), um(x + half), um(y + half_height)))
        own = metal.interacting(wire)
        if own.count() != 1:
            self.fail(f"the {net} pin at ({x:.3f}, {y:.3f}) stands on no single Metal1 piece")
        others = metal - own
        grid = r["pin_grid"]
        tracks = sorted((k * grid for k in range(1, layout.sites)), key=lambda track: abs(track - x))
        for track in tracks[:4]:
            left = min(track - half_width, x - half_width)
            right = max(track + half_width, x + half_width)
            if y - half_height < keep - 1e-9 or y + half_height > self.t.height - keep + 1e-9:
                break
            near = db.Region(db.Box(um(left), um(y - half_height), um(right), um(y + half_height)))
            if others.interacting(near.sized(um(r["m1_space"]) - 1)).is_empty():
                layout.via_pin(net, track, y, wire=(x - half, x + half))
                return track
        self.fail(f"no Metal2 track near x = {x:.3f} has room for the {net} pin at y = {y:.3f}")

    def row(self, name):
        for row in self.strips:
            if name in row["names"]:
                return row
        self.fail(f"no strip holds {name}")

    def merge(self, parts):
        """Neighbours in parts that end and begin on one net share that node; the rest stay apart."""
        merged = []
        for nodes, names in parts:
            if merged and merged[-1][0][-1][0] == nodes[0][0]:
                end = merged[-1][0][-1]
                shared = (end[0], end[1], max(end[2], nodes[0][2]))
                merged[-1] = (merged[-1][0][:-1] + [shared] + nodes[1:], merged[-1][1] + names)
            else:
                merged.append((list(nodes), list(names)))
        return merged

    def chain(self, kind, x, parts):
        """Strips of parts in order, a diffusion break between two that share no node."""
        rows = []
        for nodes, names in self.merge(parts):
            rows.append(self.strip(kind, x, nodes, names))
            x = rows[-1]["x"][1] + self.r["diff_space"]
        return rows

    def chain_length(self, kind, parts):
        x = 0.0
        for nodes, names in self.merge(parts):
            x = self.place(kind, x, nodes, names)["x"][1] + self.r["diff_space"]
        return x - self.r["diff_space"]


def build(cell, path):
    drawing = _Adder(cell, path)
    layout, t, r = drawing.layout, drawing.t, drawing.r
    layout.frame()
    layout.psd_pmos()
    half, cap = r["m1_width"] / 2.0, r["m1_endcap"]
    size, pcds, ps = r["cont_size"], r["polycont_diff_space"], r["poly_space"]
    line = r["m1_width"] + r["m1_space"]
    pad = size / 2.0 + r["cont_poly_enclosure"]
    grid = r["pin_grid"]
    n_mid, p_mid, jumper = sum(t.nband) / 2.0, sum(t.pband) / 2.0, t.jumper_y
    reach = size / 2.0 + cap                               # Metal1 past a Cont centre at a branch end
    pitch = 2 * pad + ps                                   # GatPoly trunks with a Cont anywhere

    def box(x, y0, y1):
        layout.box("Metal1", x - half, min(y0, y1), x + half, max(y0, y1))

    # INVERTERS
    # The pad of an inverter sits over its supply node, a pin pad's width from the output column, so
    # that node takes a little room before the next gate's pad.
    keep = r["via1_size"] / 2.0 + r["via1_m1_enclosure"] + r["m1_space"] + half
    fixed = 1.5 * size + 3 * r["cont_gate_space"] + 1.5 * r["gate_length"]   # output column to next gate
    room = math.ceil(max(0.0, keep + pitch - fixed) / 2.0 / GRID - 1e-9) * GRID

    def inverter(out, power):
        name = INVERTERS[out][0 if power == "VSS" else 1]
        if len(drawing.fingers[name]) == 2:
            return [(power, "far", room), (out, "all", 0), (power, "far", room)], [name, name]
        nodes = [(out, "all", 0), (power, "far", room)]
        return (nodes if out == "S" else nodes[::-1]), [name]

    s_nmos, s_pmos = inverter("S", "VSS"), inverter("S", "VDD")
    co_nmos, co_pmos = inverter("CO", "VSS"), inverter("CO", "VDD")
    drawing.complete([s_nmos, s_pmos, SUM_N, SUM_CARRY_N, SUM_P, SUM_CARRY_P, CARRY_P, CARRY_N, co_nmos, co_pmos])

    # LEFT PART: S INVERTER, SUM AND SUM CARRY NMOS UNDER THE LEFT CHANNEL
    left = drawing.chain("n", t.x_in, [s_nmos, SUM_N, SUM_CARRY_N])
    drawing.chain("p", t.x_in, [s_pmos])

    # CHANNEL TRUNK HEIGHTS
    # Left and right channels in the empty PMOS regions, the middle channel in the empty NMOS region, one
    # GatPoly trunk for each input. The A trunks lie at the gate bands' height, so that a part ending on an
    # A gate hands A over through that gate's own pad and branch, with no vertical of its own.
    band_net = INPUTS[0]
    upper_y = {net: p_mid + k * pitch for k, net in enumerate(INPUTS)}
    lower_y = {net: n_mid - k * pitch for k, net in enumerate(INPUTS)}
    rail_keep = r["rail_width"] / 2.0 + r["rail_space"]
    if (min(lower_y.values()) - reach < rail_keep - 1e-9
            or min(lower_y.values()) - size / 2.0 - pcds < t.pring_low[1] - 1e-9):
        drawing.fail("the middle channel holds no third trunk")
    top_line = max(upper_y.values()) + reach + r["m1_space"] + half
    if top_line + half > t.height - rail_keep + 1e-9:
        drawing.fail("the left channel holds no Metal1 line above its trunks")
    verticals = [net for net in INPUTS if net != band_net]

    def handover(row):
        name = row["names"][-1]
        if drawing.dev[name][1] != band_net:
            drawing.fail(f"{name} ends a part with gate {drawing.dev[name][1]}; the crossing needs {band_net} there")
        g0, g1 = row["gates"][-1]
        return g0, g1, (g0 + g1) / 2.0

    # FIRST CROSSING: CI AND B ON STEPPED VERTICALS, S_N JUST RIGHT OF THEM
    # Each vertical climbs from its middle trunk, steps left on a jog just above the last NMOS column's
    # Metal1, and climbs on to its left trunk; the lower one's jog lies lower. The lower pieces keep Cnt.e
    # from the NMOS diffusion and M1.b from the last column and the last gate's branch, the upper pieces
    # only from that branch. B's lower piece stands a pin pad's room past CI's, so that its pin can reach
    # right at the height of its middle trunk.
    end = left[-1]
    _, _, x_hand = handover(end)
    jog = end["cont"][len(end["nodes"]) - 1][1] + cap + r["m1_space"] + half
    cross = {}
    x_low = max(end["columns"][-1] + line, x_hand + line, end["x"][1] + pcds + size / 2.0)
    x_up = x_hand + line
    for k, net in enumerate(sorted(verticals, key=lambda net: lower_y[net])):
        if x_up > x_low + 1e-9:
            drawing.fail(f"the first crossing's {net} vertical would step right")
        cross[net] = (x_low, x_up, jog + k * line)
        x_low, x_up = x_low + keep, x_up + line
    x_s_n = max(x for _, x, _ in cross.values()) + line
    middle_start = x_s_n + line - r["cont_diff_enclosure"] - size / 2.0
    if max(x for _, x, _ in cross.values()) + size / 2.0 + pcds > middle_start + 1e-9:
        drawing.fail("the first crossing's left trunk Conts come nearer the PMOS diffusion than Cnt.e")

    # MIDDLE PART: PMOS OF THE SUM STAGE AND OF BOTH CARRY STAGES OVER THE MIDDLE CHANNEL
    middle = drawing.chain("p", middle_start, [SUM_P, SUM_CARRY_P, CARRY_P])
    first_branch = sum(middle[0]["gates"][0]) / 2.0
    if max(x for x, _, _ in cross.values()) + line > first_branch + 1e-9:
        drawing.fail("the first crossing's lower verticals come nearer the first PMOS branch than M1.b")

    # SECOND CROSSING: B AND CI ON STEPPED VERTICALS FROM THE MIDDLE TRUNKS UP TO THE RIGHT TRUNKS
    # The lower pieces keep M1.b from the last PMOS gate's branch. The upper pieces keep M1.b from the
    # last PMOS column where their heights meet, their Conts Cnt.e from the PMOS diffusion and their GatPoly
    # pads Gat.b from the last gate and its pad. The jogs step right, the lower one lower, above the first
    # NMOS column's Metal1 of the right part.
    end = middle[-1]
    x_last = end["columns"][-1]
    g0, g1, x_turn = handover(end)
    last_bottom = end["cont"][len(end["nodes"]) - 1][0] - cap
    right_parts = [CARRY_N, co_nmos]
    probe = drawing.place("n", 0.0, *drawing.merge(right_parts)[0])
    y0, y1 = layout._diffusion_y("n", probe["heights"][0])
    if probe["nodes"][0][1] == "near":
        y1 = layout._strips("n", y0, y1)["near"][1] + r["cont_diff_enclosure"]
    jog = y1 - r["cont_diff_enclosure"] + cap + r["m1_space"] + half
    crossing = {}
    x_low, x_up = x_turn + line, -math.inf
    for k, net in enumerate(sorted(verticals, key=lambda net: -lower_y[net])):
        x_up = max(x_up + line, max(g1, x_turn + pad) + ps + pad)
        if upper_y[net] + reach + r["m1_space"] > last_bottom:
            x_up = max(x_up, x_last + line)
        if upper_y[net] + size / 2.0 + pcds > t.pmos[0]:
            x_up = max(x_up, end["x"][1] + pcds + size / 2.0)
        if x_low > x_up + 1e-9:
            drawing.fail(f"the second crossing's {net} vertical would step left")
        crossing[net] = (x_low, x_up, jog + (len(verticals) - 1 - k) * line)
        x_low += line

    # RIGHT PART: CO'S CARRY NMOS UNDER THE RIGHT CHANNEL, CO INVERTER AT THE END
    # Its start keeps each middle trunk's Cont clear of the NMOS diffusion (Cnt.e), each trunk end clear of
    # the first gate and its pad (Gat.b), the lower pieces clear of the first column and the upper pieces
    # clear of the first gate's branch (M1.b).
    first_column = probe["columns"][0]
    f0, f1 = probe["gates"][0]
    first_pad = (f0 + f1) / 2.0
    start = -math.inf
    for net, (x_low, x_up, _) in list(crossing.items()) + [(band_net, (x_turn, x_turn, None))]:
        y = lower_y[net]
        poly = f0 if y + pad + ps <= t.nband[0] + 1e-9 else min(f0, first_pad - pad)
        start = max(start, x_low + pad + ps - poly)
        if net == band_net:
            continue
        if y - size / 2.0 - pcds < t.nmos[1]:
            start = max(start, x_low + size / 2.0 + pcds)
        start = max(start, x_low + line - first_column, x_up + line - first_pad)
    length = drawing.chain_length("n", right_parts)
    needed = math.ceil((start + length + t.x_in) / t.site - 1e-9)
    if needed != drawing.layout.sites:
        drawing.fail(f"the layout needs {needed} sites, cell.toml gives {drawing.layout.sites}")
    right = drawing.chain("n", drawing.layout.width - t.x_in - length, right_parts)
    for row in drawing.strips:
        if row["x"][0] < t.x_in - 1e-9 or row["x"][1] > drawing.layout.width - t.x_in + 1e-9:
            drawing.fail(f"diffusion {row['x'][0]:.3f}..{row['x'][1]:.3f} breaks ring_diff_space")
    x_co_out = drawing.column(right[-1], "CO")[0]
    probe = drawing.place("p", 0.0, *co_pmos)
    drawing.strip("p", x_co_out - probe["columns"][co_pmos[0].index(("CO", "all", 0))], *co_pmos)

    # GATE PADS AND NODES
    x_s_out = drawing.column(drawing.row("N12"), "S")[0]
    x_in12, x_in13 = x_s_out + keep, x_co_out - keep
    shift = {"N12": x_in12, "P12": x_in12, "N13": x_in13, "P13": x_in13}
    for row in drawing.strips:
        drawing.gate_pads(row, shift)
        drawing.node_metal(row)
    gate = {name: dev[1] for name, dev in drawing.dev.items()}

    # CHANNEL TRUNKS
    def trunks(rows, trunk_y, pad_y, ends):
        """A branch from every input pad of rows to its net's trunk, and the trunks out to their ends."""
        xs = {net: [] for net in INPUTS}
        for row in rows:
            for name in dict.fromkeys(row["names"]):
                net = gate[name]
                if net in INPUTS:
                    xs[net].append(drawing.pads[name])
                elif name not in OUTPUT_STAGES and net not in JUMPERS:
                    drawing.fail(f"the gate of {name} is {net}, which no trunk or jumper carries")
        for net in INPUTS:
            y = trunk_y[net]
            every = xs[net] + ends[net]
            layout.box("GatPoly", min(every) - pad, y - pad, max(every) + pad, y + pad)
            for xp in every:
                layout.contact(xp, y)
            for xp in xs[net]:
                box(xp, pad_y, y + (reach if y > pad_y else -reach))

    trunks(left, upper_y, n_mid - reach, {net: [cross[net][1]] if net in cross else [] for net in INPUTS})
    trunks(middle, lower_y, p_mid + reach,
           {net: [cross[net][0], crossing[net][0]] if net in cross else [x_hand, x_turn] for net in INPUTS})
    trunks(right, upper_y, n_mid - reach, {net: [crossing[net][1]] if net in crossing else [x_turn] for net in INPUTS})
    for net in verticals:
        for x_low, x_up, y_jog in (cross[net], crossing[net]):
            box(x_low, lower_y[net] - reach, y_jog + half)
            layout.box("Metal1", min(x_low, x_up) - half, y_jog - half, max(x_low, x_up) + half, y_jog + half)
            box(x_up, y_jog - half, upper_y[net] + reach)

    # CS_N AND CO_N ON THE POLY JUMPER
    # Each takes one segment: the sum stage's carry gates and both sum-carry columns, then both CO carry
    # columns and the CO inverter's input.
    inverter_inputs = {"S": x_in12, "CO": x_in13}
    segments = []
    for net in JUMPERS:
        ends = [inverter_inputs[out] for out, (_, _, net_in) in INVERTERS.items() if net_in == net]
        for name in drawing.dev:
            if gate[name] == net and name not in OUTPUT_STAGES:
                xp = drawing.pads[name]
                if name.startswith("N"):
                    box(xp, n_mid - reach, jumper + reach)
                else:
                    box(xp, jumper - reach, p_mid + reach)
                ends.append(xp)
        for row in drawing.strips:
            for i, (node, _, _) in enumerate(row["nodes"]):
                if node != net or row["columns"][i] is None:
                    continue
                xc, (c_low, c_high) = row["columns"][i], row["cont"][i]
                if row["kind"] == "n":
                    box(xc, c_low - cap, jumper + reach)
                else:
                    box(xc, jumper - reach, c_high + cap)
                ends.append(xc)
        if len(ends) < 2:
            drawing.fail(f"{net} reaches the jumper at fewer than two points")
        segments.append((min(ends) - pad, max(ends) + pad))
        layout.box("GatPoly", min(ends) - pad, jumper - pad, max(ends) + pad, jumper + pad)
        for xp in ends:
            layout.contact(xp, jumper)
    if segments[0][1] + ps > segments[1][0] + 1e-9:
        drawing.fail(f"the {JUMPERS[0]} and {JUMPERS[1]} segments of the jumper overlap")

    # S_N: NMOS NODE TO N12 ON THE NEAR STRIP, PMOS NODE TO THE CROSSING ON ITS NEAR STRIP, BOTH UP TO A LINE
    sum_n, sum_p = drawing.row("N11"), drawing.row("P11")
    xs, (s_low, _) = drawing.column(sum_n, "s_n")
    layout.strip(sum_n, "near", x_in12, xs)
    box(x_in12, sum_n["strips"]["near"][0], n_mid)
    box(xs, s_low - cap, top_line + half)
    xs_p, _ = drawing.column(sum_p, "s_n")
    layout.strip(sum_p, "near", x_s_n, xs_p)
    box(x_s_n, sum_p["strips"]["near"][0], top_line + half)
    layout.box("Metal1", xs - half, top_line - half, x_s_n + half, top_line + half)

    # INPUT PINS
    # Each pad stands on the Metal2 track nearest one of its net's verticals, at a height where it keeps
    # M1.b from every other net: the lower vertical's pin below the other vertical, the other's at its
    # middle trunk's height, and A's on the middle part's first A branch at the jumper's height.
    half_height = r["via1_size"] / 2.0 + r["via1_m1_endcap"]
    low_net, high_net = sorted(verticals, key=lambda net: lower_y[net])
    first_a = next(drawing.pads[name] for name in middle[0]["names"] if gate[name] == band_net)
    places = {low_net: (cross[low_net][0], rail_keep + half_height), high_net: (cross[high_net][0], lower_y[high_net]),
              band_net: (first_a, jumper)}
    for net in INPUTS:
        drawing.pin(net, *places[net])

    # INVERTERS: INPUT COLUMN, OUTPUT COLUMN, PINS ON THE NEAREST INNER METAL2 TRACK
    for x_in, (n_name, p_name, _), out in ((x_in12, INVERTERS["S"], "S"), (x_in13, INVERTERS["CO"], "CO")):
        box(x_in, n_mid - reach, p_mid + reach)
        xo, (n_low, _) = drawing.column(drawing.row(n_name), out)
        _, (_, p_high) = drawing.column(drawing.row(p_name), out)
        box(xo, n_low - cap, p_high + cap)
        track = math.floor(xo / grid + 1e-9) * grid if out == "S" else math.ceil(xo / grid - 1e-9) * grid
        layout.via_pin(out, track, jumper, wire=(xo - half, xo + half))
    return layout
