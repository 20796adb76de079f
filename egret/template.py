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
    root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    if not root:
        raise TemplateError(f"PDK_ROOT is not set, so {LAYER_PROPERTIES} cannot be read")
    path = os.path.join(root, LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise TemplateError(f"kit layer file {path} is missing")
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
        # Poly jumper track between the rings
        self.jumper = (self.pring_high[1] + r["poly_diff_space"], self.nring_low[0] - r["poly_diff_space"])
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
            ("poly jumper holds a contact", self.jumper[1] - self.jumper[0], v["cont_size"] + 2 * v["cont_poly_enclosure"], "Cnt.d"),
            ("jumper contact to the p+ ring", sum(self.jumper) / 2.0 - v["cont_size"] / 2.0 - self.pring_high[1], v["polycont_diff_space"], "Cnt.e"),
            ("jumper contact to the n+ ring", self.nring_low[0] - sum(self.jumper) / 2.0 - v["cont_size"] / 2.0, v["polycont_diff_space"], "Cnt.e"),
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

    def contact_span(self, y0, y1):
        """(lowest, highest Cont edge, count) of a contact column on diffusion [y0, y1]."""
        enc, size, space = self.r["cont_diff_enclosure"], self.r["cont_size"], self.r["cont_space"]
        room = (y1 - y0) - 2 * enc
        n = int(math.floor((room + space) / (size + space) + 1e-9))
        if n < 1:
            raise TemplateError(f"{self.name}: diffusion {y1 - y0:.3f} um holds no Cont")
        used = n * size + (n - 1) * space
        start = y0 + (y1 - y0 - used) / 2.0
        start = round(round(start / 0.005) * 0.005, 4)
        return start, start + used, n

    def contact_column(self, xc, y0, y1):
        """Contacts on diffusion [y0, y1] at x centre xc; returns (lowest, highest) Cont edge."""
        size, space = self.r["cont_size"], self.r["cont_space"]
        start, end, n = self.contact_span(y0, y1)
        for i in range(n):
            yb = start + i * (size + space)
            self.contact(xc, yb + size / 2.0)
        return start, end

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
        """A row of fingers on one diffusion starting at x0, width w per finger, a contact column between
        every two. NMOS diffusion hangs from the top of the NMOS region (next to its gate band), PMOS from
        the bottom of the PMOS region. Returns dict: columns (x centres of S/D contact columns),
        gates (x0, x1 of each finger), y (diffusion y0, y1), cont (lowest, highest Cont edge)."""
        items = ["c"]
        for finger in range(fingers):
            items += [f"finger{finger}", "c"]
        placed = self.strip(kind, x0, w, items)
        return {"columns": placed["columns"], "gates": list(placed["gates"].values()), "y": placed["y"], "cont": placed["cont"]}

    def strip(self, kind, x0, w, items, draw=True):
        """One diffusion strip from x0, w wide, hung as mos_row hangs its fingers. items run left to right:
        "c" a contacted column, "u" a junction of two gates with no contact, a number that much more
        diffusion, any other string a gate of that name. The strip starts and ends with "c". Returns dict
        columns (x centres), gates ({name: (x0, x1)}), y (diffusion y0, y1), x (x0, x1) and cont (lowest,
        highest Cont edge). draw=False only places it."""
        r, t = self.r, self.t
        if not items or items[0] != "c" or items[-1] != "c":
            raise TemplateError(f"{self.name}: a strip starts and ends with a contacted column, not {items}")
        y0, y1 = self._rows(kind, w)
        size, enclosure, to_gate = r["cont_size"], r["cont_diff_enclosure"], r["cont_gate_space"]
        columns, gates, x, last = [], [], x0, None
        for item in items:
            if isinstance(item, (int, float)):
                x += item
            elif item == "c":
                x += enclosure if last is None else to_gate
                columns.append(x + size / 2.0)
                x += size
                last = "c"
            elif item == "u":
                if last != "gate":
                    raise TemplateError(f"{self.name}: a junction with no contact must follow a gate")
                x += r["poly_space"]
                last = "u"
            else:
                if last == "c":
                    x += to_gate
                elif last != "u":
                    raise TemplateError(f"{self.name}: gate {item} must follow a column or a junction")
                gates.append((item, x, x + r["gate_length"]))
                x += r["gate_length"]
                last = "gate"
        x += enclosure
        names = [name for name, _, _ in gates]
        if len(set(names)) != len(names):
            raise TemplateError(f"{self.name}: a strip names a gate twice: {names}")
        placed = {"columns": columns, "gates": {name: (g0, g1) for name, g0, g1 in gates}, "y": (y0, y1), "x": (x0, x),
                  "cont": self.contact_span(y0, y1)[:2]}
        if not draw:
            return placed
        if x0 < t.x_in - 1e-9 or x > self.width - t.x_in + 1e-9:
            raise TemplateError(f"{self.name}: diffusion {x0:.3f}..{x:.3f} breaks ring_diff_space")
        self.box("Activ", x0, y0, x, y1)
        for xc in columns:
            self.contact_column(xc, y0, y1)
        band = t.nband if kind == "n" else t.pband
        for _, g0, g1 in gates:
            if kind == "n":
                self.box("GatPoly", g0, y0 - r["poly_endcap"], g1, band[1])
            else:
                self.box("GatPoly", g0, band[0], g1, y1 + r["poly_endcap"])
        return placed

    def _rows(self, kind, w):
        t = self.t
        if kind == "n":
            if t.nmos[1] - w < t.nmos[0] - 1e-9:
                raise TemplateError(f"{self.name}: NMOS finger {w} um exceeds the NMOS region")
            return t.nmos[1] - w, t.nmos[1]
        if t.pmos[0] + w > t.pmos[1] + 1e-9:
            raise TemplateError(f"{self.name}: PMOS finger {w} um exceeds the PMOS region")
        return t.pmos[0], t.pmos[0] + w

    def jumper(self, x0, x1):
        """Field poly in the gap between the p+ ring and the n+ ring, to pass one net under Metal1."""
        y0, y1 = self.t.jumper
        self.box("GatPoly", x0, y0, x1, y1)

    def jumper_contact(self, xc):
        """One Cont on the jumper at x centre xc; returns the Cont box."""
        yc = sum(self.t.jumper) / 2.0
        s = self.r["cont_size"] / 2.0
        self.contact(xc, yc)
        return (xc - s, yc - s, xc + s, yc + s)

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

    # OUTPUT
    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        self.layout.write(path, opt)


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
