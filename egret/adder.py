import math
import os
import re

from egret import spice
from egret.template import CellLayout, TemplateError

_VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
_SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
GRID = 0.005

# DIFFUSION STRIPS
# Each strip lists its nodes as (net, contacts, room) with the devices between them. The NMOS strips
# sit under the empty PMOS region of the left part and the PMOS strips over the empty NMOS region of
# the right part, so that each empty region is a channel of GatPoly trunks under Metal1 branches.
LOOSE = 0.17       # extra space at an uncontacted series node, so that the two gate pads fit
BRANCH = 0.085     # extra space either side of a node whose column rises through the gate band
SUM_N = ([("VSS", "far", 0), ("sum_n_a", None, LOOSE), ("sum_n_ab", None, LOOSE), ("s_n", "near", BRANCH),
          ("sum_n_or", "near", 0), ("VSS", "far", 0), ("sum_n_or", "near", 0), ("VSS", "far", 0)],
         ["N9", "N10", "N11", "N8", "N5", "N6", "N7"])
CARRY_N = ([("VSS", "far", 0), ("carry_n_and", None, LOOSE), ("co_n", "all", BRANCH), ("carry_n_or", "near", 0),
            ("VSS", "far", 0), ("carry_n_or", "near", 0)],
           ["N3", "N4", "N2", "N0", "N1"])
SUM_P = ([("VDD", "far", 0), ("sum_p_a", None, LOOSE), ("sum_p_ab", None, LOOSE), ("s_n", "near", 0),
          ("sum_p_or", "near", 0), ("VDD", "far", 0), ("sum_p_or", "near", 0), ("VDD", "far", 0)],
         ["P9", "P10", "P11", "P8", "P5", "P6", "P7"])
CARRY_P = ([("VDD", "far", 0), ("carry_p_and", None, LOOSE), ("co_n", "all", BRANCH), ("carry_p_or", "near", 0),
            ("VDD", "far", 0), ("carry_p_or", "near", 0)],
           ["P3", "P4", "P2", "P0", "P1"])
LINKED = ("sum_n_or", "carry_n_or", "sum_p_or", "carry_p_or")
INPUTS = ("A", "B", "CI")
OUTPUT_STAGES = ("N12", "P12", "N13", "P13")


def _micron(text, where):
    match = _VALUE.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise TemplateError(f"{where}: cannot read {text!r} as a length")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def devices(path, name):
    """{device: (drain, gate, source, finger width in um, fingers)} of .subckt NAME in a SPICE file."""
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
        width = round(_micron(params["w"], where) / fingers / GRID) * GRID
        found[words[0][1:] if head[0] == "x" else words[0]] = (words[1], words[2], words[3], round(width, 4), fingers)
    if not found:
        raise TemplateError(f"{path} has no devices in .subckt {name}")
    return found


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

    def fail(self, text):
        raise TemplateError(f"{self.name}: {text}")

    def check(self, nodes, names):
        for (left, _, _), (right, _, _), name in zip(nodes, nodes[1:], names):
            if name not in self.dev:
                self.fail(f"the schematic has no device {name}")
            drain, _, source = self.dev[name][:3]
            if {drain, source} != {left, right}:
                self.fail(f"{name} joins {drain} and {source} in the schematic, but its strip puts it between "
                          f"{left} and {right}")

    # STRIPS
    def strip(self, kind, x0, nodes, names, draw=True):
        r, layout = self.r, self.layout
        enc, size, cgs, gl, ps = (r["cont_diff_enclosure"], r["cont_size"], r["cont_gate_space"], r["gate_length"],
                                  r["poly_space"])
        gap = r["poly_diff_space"]

        # Each gate is as wide as its device's finger. A contacted node is as tall as its wider neighbour,
        # and a node contacted on one strip only is kept tall enough for that Cont and the free strip beside
        # it. Where a node is taller than a gate beside it, only its Cont column takes the full height, and
        # that column keeps Gat.d from the narrower gate.
        split = 2 * (enc + size) + r["m1_space"] + r["m1_endcap"]
        widths = [self.dev[name][3] for name in names]
        last = len(nodes) - 1
        sides = [(widths[i - 1] if i > 0 else None, widths[i] if i < last else None) for i in range(len(nodes))]
        heights = [max([w for w in side if w] + ([split] if mode in ("near", "far") else []))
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
        if not draw:
            return x - x0
        self.check(nodes, names)

        def active(x_low, x_high, width):
            y0, y1 = layout._diffusion_y(kind, width)
            layout.box("Activ", x_low, y0, x_high, y1)

        edges = [x0] + [edge for gate in gates for edge in gate] + [x]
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
        for (g0, g1), width in zip(gates, widths):
            y0, y1 = layout._diffusion_y(kind, width)
            layout.box("Activ", g0, y0, g1, y1)
            if kind == "n":
                layout.box("GatPoly", g0, y0 - r["poly_endcap"], g1, band[1])
            else:
                layout.box("GatPoly", g0, band[0], g1, y1 + r["poly_endcap"])
        y0, y1 = layout._diffusion_y(kind, max(widths))
        strips = layout._strips(kind, y0, y1)
        row = {"kind": kind, "nodes": nodes, "names": names, "columns": cols, "gates": gates, "cont": cont,
               "y": (y0, y1), "strips": strips, "x": (x0, x)}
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
            if n == net:
                return row["columns"][i], row["cont"][i]
        self.fail(f"no node {net}")

    def gate_pads(self, row, shift):
        """One band segment and Cont for each device, at its gate's centre unless shift names a pad x."""
        half = self.r["cont_size"] / 2.0 + self.r["cont_poly_enclosure"]
        for name in dict.fromkeys(row["names"]):
            same = [row["gates"][k] for k, n in enumerate(row["names"]) if n == name]
            xc = shift.get(name, sum(same[0]) / 2.0)
            self.layout.gate_segment(row["kind"], min(same[0][0], xc - half), max(same[-1][1], xc + half), [xc])
            self.pads[name] = xc

    def row(self, name):
        for row in self.strips:
            if name in row["names"]:
                return row
        self.fail(f"no strip holds {name}")

    def chain(self, kind, x, parts):
        """Strips of parts in order; two neighbours that end and begin on one net share that node,
        otherwise a diffusion break parts them."""
        merged = []
        for nodes, names in parts:
            if merged and merged[-1][0][-1][0] == nodes[0][0]:
                end = merged[-1][0][-1]
                shared = (end[0], end[1], max(end[2], nodes[0][2]))
                merged[-1] = (merged[-1][0][:-1] + [shared] + nodes[1:], merged[-1][1] + names)
            else:
                merged.append((list(nodes), list(names)))
        rows = []
        for nodes, names in merged:
            rows.append(self.strip(kind, x, nodes, names))
            x = rows[-1]["x"][1] + self.r["diff_space"]
        return rows


def build(cell, path):
    drawing = _Adder(cell, path)
    layout, t, r = drawing.layout, drawing.t, drawing.r
    layout.frame()
    layout.psd_pmos()
    half, cap = r["m1_width"] / 2.0, r["m1_endcap"]
    line = r["m1_width"] + r["m1_space"]
    pad = r["cont_size"] / 2.0 + r["cont_poly_enclosure"]
    grid = r["pin_grid"]
    n_mid, p_mid, jumper = sum(t.nband) / 2.0, sum(t.pband) / 2.0, t.jumper_y
    reach = r["cont_size"] / 2.0 + cap                    # Metal1 past a Cont centre at a branch end
    pitch = 2 * pad + r["poly_space"]                      # GatPoly trunks with a Cont anywhere

    def box(x, y0, y1):
        layout.box("Metal1", x - half, min(y0, y1), x + half, max(y0, y1))

    # INVERTERS
    # The pad of an inverter sits over its supply node, a pin pad's width from the output column, so
    # that node takes a little room before the next gate's pad.
    keep = r["via1_size"] / 2.0 + r["via1_m1_enclosure"] + r["m1_space"] + half
    fixed = 1.5 * r["cont_size"] + 3 * r["cont_gate_space"] + 1.5 * r["gate_length"]   # output column to next gate
    room = math.ceil(max(0.0, keep + pitch - fixed) / 2.0 / GRID - 1e-9) * GRID

    def inverter(net, power, name):
        fingers = drawing.dev[name][4]
        if fingers == 1:
            nodes = [(net, "all", 0), (power, "far", room)]
            return (nodes if net == "S" else nodes[::-1]), [name]
        if fingers == 2:
            return [(power, "far", room), (net, "all", 0), (power, "far", room)], [name, name]
        drawing.fail(f"{name} has {fingers} fingers; the layout takes 1 or 2")

    for n_name, p_name in (("N12", "P12"), ("N13", "P13")):
        for name in (n_name, p_name):
            if name not in drawing.dev:
                drawing.fail(f"the schematic has no device {name}")
        if drawing.dev[n_name][4] != drawing.dev[p_name][4]:
            drawing.fail(f"{n_name} and {p_name} have {drawing.dev[n_name][4]} and {drawing.dev[p_name][4]} fingers; "
                   "the layout needs one count")

    # LEFT PART: S INVERTER, SUM AND CARRY NMOS UNDER THE LEFT CHANNEL
    left = drawing.chain("n", t.x_in, [inverter("S", "VSS", "N12"), SUM_N, CARRY_N])
    drawing.chain("p", t.x_in, [inverter("S", "VDD", "P12")])
    left_end = left[-1]["x"][1]

    # CHANNEL TRUNK HEIGHTS
    # Left channel in the empty PMOS region, right channel in the empty NMOS region, one GatPoly trunk
    # for each input. The lowest right trunk clears the VSS rail with its Cont's Metal1.
    left_y = {net: t.nring_low[1] + r["polycont_diff_space"] + r["cont_size"] / 2.0 + k * pitch
              for k, net in enumerate(INPUTS)}
    rail_keep = r["rail_width"] / 2.0 + r["rail_space"]
    low = max(t.pring_low[1] + r["polycont_diff_space"] + r["cont_size"] / 2.0, rail_keep + reach)
    right_y = {net: low + k * pitch for k, net in enumerate(reversed(INPUTS))}
    if max(right_y.values()) + r["cont_size"] / 2.0 + r["polycont_diff_space"] > t.pring_high[0] + 1e-9:
        drawing.fail("the right channel holds no third trunk")
    top_line = max(left_y.values()) + reach + r["m1_space"] + half
    if top_line + half > t.height - rail_keep + 1e-9:
        drawing.fail("the left channel holds no Metal1 line above its trunks")

    # CROSSING: A, B AND CI EACH ON ONE METAL2 TRACK, S_N JUST RIGHT OF THEM
    # A vertical keeps M1.b from the last NMOS column, and Cnt.e from the NMOS diffusion where its
    # right trunk lies as low as the diffusion (A's lies above it).
    last_column = max(x for x in left[-1]["columns"] if x is not None)

    def bound(net):
        clear = right_y[net] - r["cont_size"] / 2.0 - r["polycont_diff_space"] >= t.nmos[1] - 1e-9
        below = left_end + r["polycont_diff_space"] + r["cont_size"] / 2.0
        return max(last_column + line, -math.inf if clear else below)

    first = math.ceil(max(bound(net) - k * grid for k, net in enumerate(INPUTS)) / grid - 1e-9) * grid
    cross = {net: first + k * grid for k, net in enumerate(INPUTS)}
    x_s_n = cross[INPUTS[-1]] + line
    right_start = x_s_n + line - r["cont_diff_enclosure"] - r["cont_size"] / 2.0

    # RIGHT PART: SUM AND CARRY PMOS OVER THE RIGHT CHANNEL, CO INVERTER AT THE END
    right = drawing.chain("p", right_start, [SUM_P, CARRY_P])
    co_n_spec, co_p_spec = inverter("CO", "VSS", "N13"), inverter("CO", "VDD", "P13")
    length = drawing.strip("n", 0, *co_n_spec, draw=False)
    needed = math.ceil((right[-1]["x"][1] + r["diff_space"] + length + t.x_in) / t.site - 1e-9)
    if needed != drawing.layout.sites:
        drawing.fail(f"the layout needs {needed} sites, cell.toml gives {drawing.layout.sites}")
    x = drawing.layout.width - t.x_in - length
    drawing.strip("n", x, *co_n_spec)
    drawing.strip("p", x, *co_p_spec)

    # GATE PADS AND NODES
    x_s_out = drawing.column(drawing.row("N12"), "S")[0]
    x_co_out = drawing.column(drawing.row("N13"), "CO")[0]
    x_in12, x_in13 = x_s_out + keep, x_co_out - keep
    shift = {"N12": x_in12, "P12": x_in12, "N13": x_in13, "P13": x_in13}
    for row in drawing.strips:
        drawing.gate_pads(row, shift)
        drawing.node_metal(row)
    gate = {name: dev[1] for name, dev in drawing.dev.items()}

    # CHANNEL TRUNKS
    def trunks(rows, trunk_y, pad_y):
        """A branch from every input pad of rows to its net's trunk, and the trunks out to the crossing."""
        xs = {net: [cross[net]] for net in INPUTS}
        for row in rows:
            for name in dict.fromkeys(row["names"]):
                net = gate[name]
                if net in INPUTS:
                    xs[net].append(drawing.pads[name])
        for net in INPUTS:
            y = trunk_y[net]
            layout.box("GatPoly", min(xs[net]) - pad, y - pad, max(xs[net]) + pad, y + pad)
            for xp in xs[net]:
                layout.contact(xp, y)
                box(xp, pad_y, y + (reach if y > pad_y else -reach))

    trunks(left, left_y, n_mid - reach)
    trunks(right, right_y, p_mid + reach)
    for net in INPUTS:
        box(cross[net], right_y[net] - reach, left_y[net] + reach)
        layout.via_pin(net, cross[net], jumper)

    # CO_N ON THE POLY JUMPER
    ends = [drawing.pads["N8"], drawing.pads["P8"], x_in13]
    box(drawing.pads["N8"], n_mid - reach, jumper + reach)
    box(drawing.pads["P8"], jumper - reach, p_mid + reach)
    xc, (c_low, _) = drawing.column(drawing.row("N4"), "co_n")
    box(xc, c_low - cap, jumper + reach)
    ends.append(xc)
    xc, (_, c_high) = drawing.column(drawing.row("P4"), "co_n")
    box(xc, jumper - reach, c_high + cap)
    ends.append(xc)
    layout.box("GatPoly", min(ends) - pad, jumper - pad, max(ends) + pad, jumper + pad)
    for xp in ends:
        layout.contact(xp, jumper)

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

    # INVERTERS: INPUT COLUMN, OUTPUT COLUMN, PINS ON THE NEAREST INNER METAL2 TRACK
    for x_in, device, out in ((x_in12, "12", "S"), (x_in13, "13", "CO")):
        box(x_in, n_mid - reach, p_mid + reach)
        xo, (n_low, _) = drawing.column(drawing.row("N" + device), out)
        _, (_, p_high) = drawing.column(drawing.row("P" + device), out)
        box(xo, n_low - cap, p_high + cap)
        track = math.floor(xo / grid + 1e-9) * grid if out == "S" else math.ceil(xo / grid - 1e-9) * grid
        layout.via_pin(out, track, jumper, wire=(xo - half, xo + half))
    return layout
