import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from egret import cell as _cell
from egret import rules as _rules

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
KIT_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "pSD": "pSD.drawing",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",   # the kit's cells carry their outline on 189/4, not prBoundary.drawing
}
LAYER_PROPERTIES = os.path.join(_rules.KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
DBU = 0.001


def um(v):
    """um -> database units; every template value lies on the 5 nm grid."""
    return int(round(v / DBU))


class TemplateError(Exception):
    pass


def kit_layers(pdk_root=None):
    """(path, {kit name: [source, ...]}) from the kit's KLayout layer properties."""
    try:
        path = _rules.kit_file(LAYER_PROPERTIES, pdk_root)
    except _rules.KitError as error:
        raise TemplateError(str(error)) from None
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise TemplateError(f"kit layer file {path} is no XML: {error}") from None
    out = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        if name:
            out.setdefault(name, []).append((entry.findtext("source") or "").strip())
    return path, out


def check_layers(pdk_root=None):
    path, kit = kit_layers(pdk_root)
    for name, number in LAYERS.items():
        kit_name = KIT_NAMES.get(name)
        if kit_name is None:
            raise TemplateError(f"layer {name} has no kit name")
        sources = sorted(set(kit.get(kit_name, [])))
        if not sources:
            raise TemplateError(f"layer {name}: {path} has no layer {kit_name}")
        if len(sources) > 1:
            raise TemplateError(f"layer {name}: {path} gives {kit_name} as {' and '.join(sources)}")
        match = re.fullmatch(r"(\d+)/(\d+)", sources[0])
        if not match:
            raise TemplateError(f"layer {name}: {path} gives {kit_name} as {sources[0]!r}, not LAYER/DATATYPE")
        held = (int(match[1]), int(match[2]))
        if tuple(number) != held:
            raise TemplateError(
                f"layer {name} is {number[0]}/{number[1]} but {path} gives {kit_name} as {held[0]}/{held[1]}")


class _Values(dict):
    def __missing__(self, name):
        raise TemplateError(f"the rule table has no row {name}")


class Template:
    """Derived heights of the template; check() holds each derived spacing to its kit value."""

    def __init__(self, table_path=_rules.TABLE):
        check_layers()
        self.rules = _rules.read(table_path)
        r = _Values((k, v.value) for k, v in self.rules.items())
        self.r = r
        h, rw = r["row_height"], r["ring_width"]
        self.height = h
        self.site = r["site_width"]
        half = rw / 2.0
        # p+ ring segments
        self.pring_low = (-half, half)
        top = r["nwell_y"] - r["nwell_pring_space"]
        self.pring_high = (top - rw, top)
        # n+ ring segments
        low = r["nwell_y"] + r["nwell_overhang"]
        self.nring_low = (low, low + rw)
        self.nring_high = (h - half, h + half)
        # Device regions
        self.nmos = (half + r["gate_end_space"], self.pring_high[0] - r["gate_contact_space"])
        self.pmos = (self.nring_low[1] + r["gate_contact_space"], h - half - r["gate_end_space"])
        # Gate contact bands
        band = r["cont_size"] + 2 * r["cont_poly_enclosure"]
        self.nband = (self.nmos[1] + r["polycont_diff_space"],
                      self.nmos[1] + r["polycont_diff_space"] + band)
        self.pband = (self.pmos[0] - r["polycont_diff_space"] - band,
                      self.pmos[0] - r["polycont_diff_space"])
        # Implant and well
        e = r["ring_psd_enclosure"]
        self.psd_frame = (self.pring_low[0] - e, self.pring_high[1] + e)
        self.psd_pmos = (self.nring_low[1] + r["psd_ntie_space"],
                         self.nring_high[0] - r["psd_ntie_space"])
        self.nwell = (r["nwell_y"], self.nring_high[1] + r["nwell_overhang"])
        # First device x past the left ring
        self.x_in = rw + r["ring_diff_space"]
        # Gap between the rings: one poly jumper level and a Metal1 track beside each gate band
        self.jumper_y = (self.pring_high[1] + self.nring_low[0]) / 2.0
        reach = r["cont_size"] / 2.0 + r["m1_endcap"] + r["m1_space"] + r["m1_width"] / 2.0
        self.gap_track = {"n": sum(self.nband) / 2.0 + reach, "p": sum(self.pband) / 2.0 - reach}
        self.check()

    def spacings(self):
        """(what, measured, needed, rule) for every spacing the heights must keep."""
        r = self.rules
        v = self.r
        return [
            ("NMOS region is not empty", self.nmos[1] - self.nmos[0], v["cont_size"] + 2 * v["cont_diff_enclosure"], "Cnt.c"),
            ("PMOS region is not empty", self.pmos[1] - self.pmos[0], v["cont_size"] + 2 * v["cont_diff_enclosure"], "Cnt.c"),
            ("NWell to the p+ ring's upper segment", v["nwell_y"] - self.pring_high[1], r["nwell_pring_space"].kit_value, "NW.f"),
            ("NWell around the n+ ring's lower segment", self.nring_low[0] - v["nwell_y"], r["nwell_overhang"].kit_value, "NW.e"),
            ("NWell to NMOS diffusion (own rule)", v["nwell_y"] - self.nmos[1], v["nwell_nmos_space"], "nwell_nmos_space"),
            ("PWell between NWells of rows sharing VSS", 2 * v["nwell_y"], r["nwell_y"].kit_value, "NW.b1"),
            ("NMOS gate band to the p+ ring", self.pring_high[0] - self.nband[1], v["poly_diff_space"], "Gat.d"),
            ("PMOS gate band to the n+ ring", self.pband[0] - self.nring_low[1], v["poly_diff_space"], "Gat.d"),
            ("NMOS gate end past diffusion to the lower ring", self.nmos[0] - v["poly_endcap"] - self.pring_low[1], v["poly_diff_space"], "Gat.d"),
            ("PMOS gate end past diffusion to the upper ring", self.nring_high[0] - self.pmos[1] - v["poly_endcap"], v["poly_diff_space"], "Gat.d"),
            ("p+ ring pSD to NMOS gate (lower)", self.nmos[0] - self.pring_low[1] - v["ring_psd_enclosure"], r["gate_end_space"].kit_value, "pSD.j"),
            ("p+ ring pSD to NMOS gate (upper)", self.pring_high[0] - v["ring_psd_enclosure"] - self.nmos[1], r["gate_end_space"].kit_value, "pSD.j"),
            ("PMOS pSD around the PMOS gate (lower)", self.pmos[0] - self.psd_pmos[0], r["gate_end_space"].kit_value, "pSD.i"),
            ("PMOS pSD around the PMOS gate (upper)", self.psd_pmos[1] - self.pmos[1], r["gate_end_space"].kit_value, "pSD.i"),
            ("ring to diffusion (own rule), lower", self.nmos[0] - self.pring_low[1], v["ring_diff_space"], "ring_diff_space"),
            ("ring to diffusion (own rule), upper", self.nring_high[0] - self.pmos[1], v["ring_diff_space"], "ring_diff_space"),
            ("Metal1 track count", v["row_height"] / v["metal1_pitch"], 12.0, "row_height"),
            ("poly jumper to the p+ ring", self.jumper_y - v["cont_size"] / 2.0 - v["cont_poly_enclosure"] - self.pring_high[1],
             v["poly_diff_space"], "Gat.d"),
            ("poly jumper contact to the n+ ring", self.nring_low[0] - self.jumper_y - v["cont_size"] / 2.0,
             v["polycont_diff_space"], "Cnt.e"),
            ("gap tracks apart", self.gap_track["p"] - self.gap_track["n"], v["m1_width"] + v["m1_space"], "M1.b"),
        ]

    def check(self):
        bad = [f"{what}: {got:.3f} um < {need:.3f} um ({rule})"
               for what, got, need, rule in self.spacings() if got < need - 1e-9]
        if bad:
            raise TemplateError("the template breaks the rule table: " + "; ".join(bad))
        steps = self.site / self.r["pin_grid"]
        if abs(steps - round(steps)) > 1e-9:
            raise TemplateError("site_width is no whole number of pin_grid steps")


class CellLayout:
    """One flat cell drawn on the template: frame() draws rails, rings, wells and implants."""

    def __init__(self, cell, template=None):
        self.t = template or Template()
        self.r = self.t.r
        self.cell = cell
        self.name = cell["name"]
        self.sites = cell["sites"]
        self.width = self.sites * self.t.site
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(self.name)
        self.li = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    # PRIMITIVES
    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.top.shapes(self.li[layer]).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def label(self, text, x, y):
        self.top.shapes(self.li["Metal1.text"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, net, x0, y0, x1, y1):
        """A Metal1 pin shape: drawn metal, pin purpose and a label at its centre."""
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        self.label(net, (x0 + x1) / 2.0, (y0 + y1) / 2.0)

    def contact(self, xc, yc):
        s = self.r["cont_size"] / 2.0
        self.box("Cont", xc - s, yc - s, xc + s, yc + s)

    def contact_column(self, xc, y0, y1):
        """Contacts on diffusion [y0, y1] at x centre xc; returns (lowest, highest) Cont edge."""
        enc, size, space = self.r["cont_diff_enclosure"], self.r["cont_size"], self.r["cont_space"]
        room = (y1 - y0) - 2 * enc
        n = int(math.floor((room + space) / (size + space) + 1e-9))
        if n < 1:
            raise TemplateError(f"{self.name}: diffusion {y1 - y0:.3f} um holds no Cont")
        used = n * size + (n - 1) * space
        start = y0 + (y1 - y0 - used) / 2.0
        start = round(round(start / 0.005) * 0.005, 4)
        for i in range(n):
            yb = start + i * (size + space)
            self.contact(xc, yb + size / 2.0)
        return start, start + used

    # FRAME
    def frame(self, closed=True, tap_contacts=True):
        """Rails, rings, NWell, pSD and boundary. closed=False draws only the horizontal ring
        segments (fillers carry them across)."""
        t, r, w, h = self.t, self.r, self.width, self.t.height
        rw = r["ring_width"]
        self.box("prBoundary", 0, 0, w, h)
        half_rail = r["rail_width"] / 2.0
        self.box("Metal1", 0, -half_rail, w, half_rail)
        self.box("Metal1", 0, h - half_rail, w, h + half_rail)
        self.box("Metal1.pin", 0, -half_rail, w, half_rail)
        self.box("Metal1.pin", 0, h - half_rail, w, h + half_rail)
        self.label("VSS", w / 2.0, 0)
        self.label("VDD", w / 2.0, h)
        # Ring segments
        for y0, y1 in (t.pring_low, t.pring_high, t.nring_low, t.nring_high):
            self.box("Activ", 0, y0, w, y1)
        if closed:
            for y0, y1 in ((t.pring_low[0], t.pring_high[1]), (t.nring_low[0], t.nring_high[1])):
                self.box("Activ", 0, y0, rw, y1)
                self.box("Activ", w - rw, y0, w, y1)
        # Ring contacts under the rails, one per site
        if tap_contacts:
            for k in range(self.sites):
                xc = (k + 0.5) * t.site
                self.contact(xc, 0.0)
                self.contact(xc, h)
        # A filler's inner ring segments join no closed ring: contact each under every site and
        # strap it to its rail on Metal1, so a row of fillers keeps its ties contacted (LU.d).
        if not closed:
            half_m1, cap = r["cont_size"] / 2.0, r["m1_endcap"]
            for k in range(self.sites):
                xc = (k + 0.5) * t.site
                yp = sum(t.pring_high) / 2.0
                yn = sum(t.nring_low) / 2.0
                self.contact(xc, yp)
                self.contact(xc, yn)
                self.box("Metal1", xc - half_m1, 0, xc + half_m1, yp + half_m1 + cap)
                self.box("Metal1", xc - half_m1, yn - half_m1 - cap, xc + half_m1, h)
        # pSD frame around the p+ ring
        e = r["ring_psd_enclosure"]
        for y0, y1 in (t.pring_low, t.pring_high):
            self.box("pSD", -e, y0 - e, w + e, y1 + e)
        if closed:
            self.box("pSD", -e, t.psd_frame[0], rw + e, t.psd_frame[1])
            self.box("pSD", w - rw - e, t.psd_frame[0], w + e, t.psd_frame[1])
        # NWell past the sides and the top edge
        o = r["nwell_overhang"]
        self.box("NWell", -o, t.nwell[0], w + o, t.nwell[1])

    def psd_pmos(self):
        """pSD over the PMOS region, inside the n+ ring, psd_ntie_space off it."""
        r, t = self.r, self.t
        s = r["ring_width"] + r["psd_ntie_space"]
        self.box("pSD", s, t.psd_pmos[0], self.width - s, t.psd_pmos[1])

    def psd_fill_pring(self):
        """pSD over the whole p+ ring and its hole (cells with no NMOS: no pSD notch)."""
        r, t = self.r, self.t
        e = r["ring_psd_enclosure"]
        self.box("pSD", -e, t.psd_frame[0], self.width + e, t.psd_frame[1])

    # DEVICES
    def mos_row(self, kind, x0, w, fingers):
        """A row of fingers on one diffusion starting at x0, width w per finger, a centred contact column
        on every node (mos_strip with "all" throughout). Returns dict: columns (x centres of S/D contact
        columns), gates (x0, x1 of each finger), y (diffusion y0, y1), cont (lowest, highest Cont edge)."""
        placed = self.mos_strip(kind, x0, w, ["all"] * (fingers + 1))
        return {"columns": placed["columns"], "gates": placed["gates"], "y": placed["y"], "cont": placed["cont"][fingers]}

    def gate_band(self, kind, x0, x1):
        """GatPoly band joining fingers in the gate band of the NMOS or PMOS region."""
        band = self.t.nband if kind == "n" else self.t.pband
        self.box("GatPoly", x0, band[0], x1, band[1])

    def gate_contact(self, kind, xc):
        """One Cont on the gate band at x centre xc; returns the Cont box (x0, y0, x1, y1)."""
        band = self.t.nband if kind == "n" else self.t.pband
        yc = (band[0] + band[1]) / 2.0
        s = self.r["cont_size"] / 2.0
        self.contact(xc, yc)
        return (xc - s, yc - s, xc + s, yc + s)

    def gate_segment(self, kind, x0, x1, contacts=()):
        """One net's GatPoly in a gate band from x0 to x1, widened to hold a Cont at each x centre.
        Returns the Cont boxes."""
        r = self.r
        half = r["cont_size"] / 2.0 + r["cont_poly_enclosure"]
        low = min([x0] + [xc - half for xc in contacts])
        high = max([x1] + [xc + half for xc in contacts])
        side = r["ring_width"] + r["poly_diff_space"]
        if low < side - 1e-9 or high > self.width - side + 1e-9:
            raise TemplateError(f"{self.name}: gate band {low:.3f}..{high:.3f} comes nearer the ring than Gat.d")
        self.gate_band(kind, low, high)
        return [self.gate_contact(kind, xc) for xc in contacts]

    def mos_strip(self, kind, x0, w, contacts, space=None):
        """One diffusion strip of len(contacts) - 1 fingers, width w each, from x0.
        contacts holds one entry per diffusion node, left to right: "all" (centred column, as
        mos_row), "near" (packed from the gate-band edge), "far" (packed from the rail edge) or None
        for a series node between two fingers, which then sit poly_space apart. "near" and "far"
        leave the other edge free for a Metal1 strip (see strips). space adds width on the left of
        each node (space[0] shifts the whole strip). Returns dict: columns (x centre or None),
        gates (x0, x1 of each finger), y (diffusion), cont ({node: (lowest, highest) Cont edge}),
        strips ({"near"|"far": (y0, y1)}) and x (x0, x1 of the diffusion)."""
        r, t = self.r, self.t
        if len(contacts) < 2 or contacts[0] is None or contacts[-1] is None:
            raise TemplateError(f"{self.name}: a strip needs a contacted node at each end and a finger between")
        space = list(space or [0.0] * len(contacts))
        if len(space) != len(contacts):
            raise TemplateError(f"{self.name}: space has {len(space)} entries for {len(contacts)} nodes")
        y0, y1 = self._diffusion_y(kind, w)
        strips = self._strips(kind, y0, y1)
        enc, size, cgs, gl = r["cont_diff_enclosure"], r["cont_size"], r["cont_gate_space"], r["gate_length"]
        start = x0 + space[0]
        x = start
        columns, gates = [], []
        for i, mode in enumerate(contacts):
            if i == 0:
                columns.append(x + enc + size / 2.0)
                x += enc + size + cgs
            elif mode is None:
                columns.append(None)
                x += r["poly_space"] + space[i]
            else:
                columns.append(x + space[i] + cgs + size / 2.0)
                x += space[i] + cgs + size + (cgs if i < len(contacts) - 1 else enc)
            if i < len(contacts) - 1:
                gates.append((x, x + gl))
                x += gl
        end = x
        if start < t.x_in - 1e-9 or end > self.width - t.x_in + 1e-9:
            raise TemplateError(f"{self.name}: diffusion {start:.3f}..{end:.3f} breaks ring_diff_space")
        self.box("Activ", start, y0, end, y1)
        cont = {}
        for i, (mode, xc) in enumerate(zip(contacts, columns)):
            if mode is not None:
                cont[i] = self._column(kind, mode, xc, y0, y1, strips)
        band = t.nband if kind == "n" else t.pband
        for g0, g1 in gates:
            if kind == "n":
                self.box("GatPoly", g0, y0 - r["poly_endcap"], g1, band[1])
            else:
                self.box("GatPoly", g0, band[0], g1, y1 + r["poly_endcap"])
        return {"columns": columns, "gates": gates, "y": (y0, y1), "cont": cont, "strips": strips, "x": (start, end)}

    def _diffusion_y(self, kind, w):
        t = self.t
        if kind == "n":
            if t.nmos[1] - w < t.nmos[0] - 1e-9:
                raise TemplateError(f"{self.name}: NMOS finger {w} um exceeds the NMOS region")
            return t.nmos[1] - w, t.nmos[1]
        if t.pmos[0] + w > t.pmos[1] + 1e-9:
            raise TemplateError(f"{self.name}: PMOS finger {w} um exceeds the PMOS region")
        return t.pmos[0], t.pmos[0] + w

    def _strips(self, kind, y0, y1):
        """Heights of the Metal1 strips over a diffusion: "near" along the gate-band edge, "far"
        along the rail edge, each as tall as one Cont."""
        enc, size = self.r["cont_diff_enclosure"], self.r["cont_size"]
        low = (y0 + enc, y0 + enc + size)
        high = (y1 - enc - size, y1 - enc)
        return {"near": high, "far": low} if kind == "n" else {"near": low, "far": high}

    def _column(self, kind, mode, xc, y0, y1, strips):
        """Conts of one column; "near" and "far" keep m1_space plus m1_endcap from the other strip."""
        r = self.r
        if mode == "all":
            return self.contact_column(xc, y0, y1)
        if mode not in ("near", "far"):
            raise TemplateError(f"{self.name}: contact mode {mode!r} is none of all, near, far")
        enc, size, space = r["cont_diff_enclosure"], r["cont_size"], r["cont_space"]
        keep = r["m1_space"] + r["m1_endcap"]
        other = strips["far" if mode == "near" else "near"]
        from_top = (kind == "n") == (mode == "near")
        if from_top:
            top, bottom = y1 - enc, other[1] + keep
        else:
            top, bottom = other[0] - keep, y0 + enc
        n = int(math.floor((top - bottom + space) / (size + space) + 1e-9))
        if n < 1:
            raise TemplateError(f"{self.name}: diffusion {y1 - y0:.3f} um holds no {mode} Cont")
        used = n * size + (n - 1) * space
        first = top - used if from_top else bottom
        for i in range(n):
            self.contact(xc, first + i * (size + space) + size / 2.0)
        return first, first + used

    def poly_jumper(self, x0, x1):
        """GatPoly across the gap between the rings, contacted at x0 and x1, at jumper_y. It touches
        no Activ, so it draws no device. Returns the two Cont boxes."""
        r, t = self.r, self.t
        half = r["cont_size"] / 2.0 + r["cont_poly_enclosure"]
        yc = t.jumper_y
        self.box("GatPoly", min(x0, x1) - half, yc - half, max(x0, x1) + half, yc + half)
        s = r["cont_size"] / 2.0
        boxes = []
        for xc in (x0, x1):
            self.contact(xc, yc)
            boxes.append((xc - s, yc - s, xc + s, yc + s))
        return boxes

    # METAL1
    def column_metal(self, row, k):
        """Metal1 over the Conts of node k of a mos_strip, m1_endcap past the end ones."""
        half, cap = self.r["m1_width"] / 2.0, self.r["m1_endcap"]
        low, high = row["cont"][k]
        xc = row["columns"][k]
        self.box("Metal1", xc - half, low - cap, xc + half, high + cap)

    def rail_strap(self, kind, row, k):
        """Metal1 from node k of a mos_strip to its rail: VSS for NMOS, VDD for PMOS."""
        half, cap = self.r["m1_width"] / 2.0, self.r["m1_endcap"]
        low, high = row["cont"][k]
        xc = row["columns"][k]
        if kind == "n":
            self.box("Metal1", xc - half, 0, xc + half, high + cap)
        else:
            self.box("Metal1", xc - half, low - cap, xc + half, self.t.height)

    def facing_gap(self, kind, row, k):
        """y of the Cont edge of node k that faces the gap between the rings."""
        low, high = row["cont"][k]
        return high if kind == "n" else low

    def band_y(self, kind):
        band = self.t.nband if kind == "n" else self.t.pband
        return (band[0] + band[1]) / 2.0

    def strip(self, row, side, x0, x1):
        """Metal1 along the "near" or "far" strip of a mos_strip, between two x centres."""
        half = self.r["m1_width"] / 2.0
        y0, y1 = row["strips"][side]
        self.box("Metal1", min(x0, x1) - half, y0, max(x0, x1) + half, y1)

    def wire(self, *points):
        """Metal1 of m1_width along a Manhattan path; each segment runs half a width past its ends
        so that corners fill."""
        half = self.r["m1_width"] / 2.0
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise TemplateError(f"{self.name}: wire ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            self.box("Metal1", min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def cont_metal(self, box):
        """Metal1 over one Cont box, m1_endcap past it above and below."""
        cap = self.r["m1_endcap"]
        x0, y0, x1, y1 = box
        self.box("Metal1", x0, y0 - cap, x1, y1 + cap)

    def via_pin(self, net, x, y, wire=None):
        """A pin pad on the Metal2 track at x: room for one Via1 and its Metal1 enclosure, on the
        Metal1 and pin layers, labelled at its centre. A pad on a vertical wire (x0, x1) off the track
        also overhangs the wire's far side, as it would a wire on the track, so that the pad is one
        rectangle of the LEF port."""
        half_width = self.r["via1_size"] / 2.0 + self.r["via1_m1_enclosure"]
        half_height = self.r["via1_size"] / 2.0 + self.r["via1_m1_endcap"]
        left, right = x - half_width, x + half_width
        if wire is not None:
            overhang = half_width - self.r["m1_width"] / 2.0
            left, right = min(left, wire[0] - overhang), max(right, wire[1] + overhang)
        self.pin(net, left, y - half_height, right, y + half_height)

    # OUTPUT
    def write(self, path):
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        try:
            os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
            self.layout.write(path, opt)
        except OSError as error:
            raise TemplateError(f"cannot write {path}: {error.strerror}") from None
        except RuntimeError as error:
            # KLayout reports a file it cannot open as a RuntimeError naming the file.
            raise TemplateError(f"cannot write {path}: {str(error).splitlines()[0]}") from None


def out_path(name, argv):
    """The GDS path a cell script writes: its first argument, else build/gds/NAME.gds."""
    if len(argv) > 1:
        return argv[1]
    return os.path.join(_rules.ROOT, "build", "gds", name + ".gds")


def filler(cell):
    """A filler: rails, NWell and the horizontal ring segments only (no device)."""
    layout = CellLayout(cell)
    layout.frame(closed=False)
    return layout


def main(build, script, argv):
    """Entry point of a cell script: read the cell.toml beside it, build the cell, write its GDS.
    A fault of the rule table, the cell.toml or the template ends in one line and exit code 1."""
    name = os.path.basename(os.path.dirname(os.path.abspath(script)))
    try:
        cell = _cell.read(_rules.ROOT, name)
        build(cell).write(out_path(name, argv))
    except (_rules.RuleTableError, _cell.CellError, TemplateError) as error:
        print(f"{os.path.basename(script)}: error: {error}", file=sys.stderr)
        sys.exit(1)
