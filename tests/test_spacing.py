import os

import klayout.db as db
import pytest

from egret import spacing
from egret.cell import read as read_cell
from egret.spacing import SpacingError
from egret.template import LAYERS
from conftest import CELLS, ROOT

CASES = os.path.join(ROOT, "tests", "cases", "spacing")
SUPPLIES = {"VDD", "VSS"}
HEIGHT = 5040
NMOS_Y, PMOS_Y, STRIP = 600, 3400, 500


class Sketch:
    """A flat test cell with rails, transistor strips and one Metal2 track per signal net, and its schematic.
    Nets in hidden are drawn without a label."""

    def __init__(self, width, name="t", hidden=()):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.hidden = set(hidden)
        self.tracks = {}
        self.devices = []
        self.box("prBoundary", 0, 0, width, HEIGHT)
        self.box("NWell", -250, 2400, width + 250, HEIGHT + 400)
        for net, y in (("VSS", 0), ("VDD", HEIGHT)):
            self.box("Metal1", 0, y - 200, width, y + 200)
            self.label(net, width // 2, y)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(text, db.Trans(x, y)))

    def strip(self, x, pieces, well="n", bottom=None, gate=130):
        """pieces: [(width, net)] from left to right with a gate between neighbours."""
        bottom = (NMOS_Y if well == "n" else PMOS_Y) if bottom is None else bottom
        top = bottom + STRIP
        start = x
        for number, (width, net) in enumerate(pieces):
            if number:
                self.box("GatPoly", x, bottom - 200, x + gate, top + 200)
                self.devices.append((well, pieces[number - 1][1], net, gate))
                x += gate
            self.wire(x + width // 2, bottom + STRIP // 2, net)
            x += width
        self.box("Activ", start, bottom, x, top)
        if well == "p":
            self.box("pSD", start - 100, bottom - 100, x + 100, top + 100)

    def wire(self, x, y, net):
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        if net not in self.hidden:
            self.label(net, x, y)
        if net in SUPPLIES:
            rail = 0 if net == "VSS" else HEIGHT
            self.box("Metal1", x - 100, min(y, rail), x + 100, max(y, rail))
            return
        track = self.tracks.setdefault(net, (1500 + 300 * len(self.tracks), []))
        self.box("Metal1", x - 100, min(y, track[0]) - 100, x + 100, max(y, track[0]) + 100)
        self.box("Via1", x - 80, track[0] - 80, x + 80, track[0] + 80)
        track[1].append(x)

    def netlist(self):
        """The schematic as drawn, each gate on a net of its own."""
        ports = sorted((set(self.tracks) | SUPPLIES) - self.hidden)
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(ports)}"]
        for number, (well, left, right, gate) in enumerate(self.devices):
            model, bulk = ("sg13_lv_nmos", "VSS") if well == "n" else ("sg13_lv_pmos", "VDD")
            lines.append(f"X{well.upper()}{number} {left} gate{number} {right} {bulk} {model} "
                         f"w={STRIP / 1000}u l={gate / 1000}u ng=1")
        return "\n".join(lines + [f".ends {self.name}", ""])

    def save(self, folder, schematic=None):
        """(GDS, schematic) written into folder; schematic replaces the drawn one."""
        for y, xs in self.tracks.values():
            self.box("Metal2", min(xs) - 100, y - 100, max(xs) + 100, y + 100)
        gds = folder / f"{self.name}.gds"
        self.layout.write(str(gds))
        if schematic is None:
            schematic = folder / f"{self.name}.spice"
            schematic.write_text(self.netlist())
        return str(gds), str(schematic)


def read(tmp_path, sketch, schematic=None):
    gds, netlist = sketch.save(tmp_path, schematic)
    return spacing.read_drains(gds, sketch.name, SUPPLIES, netlist)


def measure(tmp_path, sketch, separate_strips=False):
    return spacing.inside(read(tmp_path, sketch), separate_strips)


# INSIDE ONE CELL

def test_two_nmos_at_drawn_distance(tmp_path):
    sketch = Sketch(3000)
    sketch.strip(0, [(400, "VSS"), (400, "Y1")])            # Y1 from 530 to 930
    sketch.strip(1230, [(400, "Y2"), (400, "VSS")])         # Y2 from 1230
    found = measure(tmp_path, sketch)
    assert found["n"] == spacing.Inside(0.3, "n", ("Y1", "Y2"), False)
    assert found["p"] is None


def test_shared_strip_is_channel_length(tmp_path):
    sketch = Sketch(3000)
    sketch.strip(0, [(400, "VSS"), (400, "P1"), (400, "Y")], gate=150)
    assert measure(tmp_path, sketch)["n"] == spacing.Inside(0.15, "n", ("P1", "Y"), True)
    assert measure(tmp_path, sketch, separate_strips=True)["n"] is None


def test_diagonal_is_euclidean(tmp_path):
    sketch = Sketch(3000)
    sketch.strip(0, [(400, "VSS"), (400, "Y1")])
    sketch.strip(1230, [(400, "Y2"), (400, "VSS")], bottom=1500)    # 300 right of and 400 above Y1
    assert measure(tmp_path, sketch)["n"].distance == 0.5


@pytest.mark.parametrize("gaps", [(300, 450), (450, 300)])
def test_least_of_unequal_gaps(tmp_path, gaps):
    sketch = Sketch(6000)
    x = 0
    for gap, (left, right) in zip(gaps, (("A", "B"), ("C", "D"))):
        sketch.strip(x, [(400, "VSS"), (400, left)])
        sketch.strip(x + 930 + gap, [(400, right), (400, "VSS")])
        x += 1860 + gap + 300
    found = measure(tmp_path, sketch)["n"]
    assert found.distance == 0.3
    assert found.nets == (("A", "B") if gaps[0] == 300 else ("C", "D"))


def test_one_net_does_not_count(tmp_path):
    sketch = Sketch(3000)
    sketch.strip(0, [(400, "VSS"), (400, "Y")])
    sketch.strip(1230, [(400, "Y"), (400, "VSS")])                 # 300 right of the first Y
    sketch.strip(0, [(400, "VSS"), (400, "Z")], bottom=1600)       # 500 above the first Y
    assert measure(tmp_path, sketch)["n"] == spacing.Inside(0.5, "n", ("Y", "Z"), False)


def test_supply_does_not_count(tmp_path):
    sketch = Sketch(3000)
    sketch.strip(0, [(400, "VSS"), (400, "Y1")])
    sketch.strip(1130, [(300, "VSS"), (300, "VSS")])               # 200 right of Y1
    sketch.strip(0, [(400, "VSS"), (400, "Y2")], bottom=1700)      # 600 above Y1
    assert measure(tmp_path, sketch)["n"] == spacing.Inside(0.6, "n", ("Y1", "Y2"), False)


def test_pmos_in_nwell(tmp_path):
    sketch = Sketch(3000)
    sketch.strip(0, [(400, "VDD"), (400, "P1"), (400, "P2")], well="p")
    sketch.strip(0, [(400, "VSS"), (400, "P1")])
    cell = read(tmp_path, sketch)
    assert sorted((drain.net, drain.well) for drain in cell.drains) == [("P1", "n"), ("P1", "p"), ("P2", "p")]
    found = spacing.inside(cell)
    assert found["p"] == spacing.Inside(0.13, "p", ("P1", "P2"), True)
    assert found["n"] is None


def test_filler_has_no_figure(tmp_path):
    assert measure(tmp_path, Sketch(480)) is None


# SCHEMATIC NAMES

def named_pair():
    """Y1 from 530 to 930 and the unlabelled nor_ab from 1230, both pulled down to VSS."""
    sketch = Sketch(3000, hidden={"nor_ab"})
    sketch.strip(0, [(400, "VSS"), (400, "Y1")])
    sketch.strip(1230, [(400, "nor_ab"), (400, "VSS")])
    return sketch


def test_unlabelled_net_takes_schematic_name(tmp_path):
    assert measure(tmp_path, named_pair())["n"] == spacing.Inside(0.3, "n", ("Y1", "nor_ab"), False)


def doubled():
    """Y1 on two NMOS, Y2 on one."""
    sketch = Sketch(4000)
    sketch.strip(0, [(400, "VSS"), (400, "Y1"), (400, "VSS")])
    sketch.strip(2000, [(400, "VSS"), (400, "Y2")])
    return sketch


@pytest.mark.parametrize("make, case, message", [
    (named_pair, "mismatch.spice", "does not match .*in the schematic: .*net nor_ab"),
    (named_pair, "wider.spice", "does not match"),
    (doubled, "swapped.spice", "labelled Y1 matches Y2"),
    (named_pair, "three_nodes.spice", "no readable schematic: XN0 has 2 nodes"),
    (named_pair, "other_cell.spice", "has no .subckt t"),
    (named_pair, "none.spice", "schematic .* is missing"),
])
def test_schematic_fault_raises(tmp_path, make, case, message):
    with pytest.raises(SpacingError, match=message):
        read(tmp_path, make(), os.path.join(CASES, case))


# ACROSS AN ABUTMENT

def abutting(tmp_path):
    """Cell L has its drain Y 300 from its left edge, cell R its drain Z 300 from its right edge."""
    left, right = Sketch(2000, "L"), Sketch(2000, "R")
    left.strip(300, [(400, "Y"), (400, "VSS")])             # Y from 300 to 700, mirrored 1300 to 1700
    right.strip(770, [(400, "VSS"), (400, "Z")])            # Z from 1300 to 1700, mirrored 300 to 700
    return {sketch.name: read(tmp_path, sketch) for sketch in (left, right)}


@pytest.mark.parametrize("pair, nets, orientation", [
    (("R", "L"), ("Z", "Y"), ("R0", "R0")),
    (("L", "R"), ("Y", "Z"), ("M90", "M90")),
    (("L", "L"), ("Y", "Y"), ("M90", "R0")),
    (("R", "R"), ("Z", "Z"), ("R0", "M90")),
])
def test_abutment(tmp_path, pair, nets, orientation):
    cells = abutting(tmp_path)
    found = spacing.abutment(cells[pair[0]], cells[pair[1]])
    # 300 from the shared edge on each side, against 1.6 um or 2.6 um in the other orientations
    assert found["n"] == spacing.Abutment(0.6, "n", nets, orientation)
    assert found["p"] is None


# FAULTS

def garbled(tmp_path):
    path = tmp_path / "t.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)) * 4)
    return str(path), "t", SUPPLIES, str(tmp_path / "t.spice")


def saved(make, name="t", supplies=SUPPLIES):
    def case(tmp_path):
        gds, schematic = make().save(tmp_path)
        return gds, name, supplies, schematic
    return case


def unbounded():
    sketch = Sketch(1000)
    sketch.layout.clear_layer(sketch.layout.layer(*LAYERS["prBoundary"]))
    return sketch


def nmos_in_nwell():
    sketch = Sketch(1000)
    sketch.strip(0, [(400, "VSS"), (400, "Y")], bottom=PMOS_Y)
    return sketch


def shorted():
    sketch = Sketch(1000)
    sketch.label("Y", 100, 0)
    return sketch


@pytest.mark.parametrize("case, message", [
    (lambda tmp_path: (str(tmp_path / "none.gds"), "t", SUPPLIES, str(tmp_path / "none.spice")),
     "layout .* is missing"),
    (saved(lambda: Sketch(1000), name="u"), "has no cell u"),
    (garbled, "no readable GDS"),
    (saved(unbounded), "no prBoundary"),
    (saved(nmos_in_nwell), "neither NMOS"),
    (saved(lambda: Sketch(1000), supplies={"VDD", "GND"}), "no net labelled GND"),
    (saved(shorted), "labels VSS, Y"),
])
def test_fault_raises(tmp_path, case, message):
    with pytest.raises(SpacingError, match=message):
        spacing.read_drains(*case(tmp_path))


# BUILT CELLS

def schematic_nets(path):
    """(every net, the nets on a source or drain) of the one .subckt in a hand-written schematic."""
    nets, diffusion = set(), set()
    with open(path) as handle:
        for words in (line.split() for line in handle):
            if words and words[0].lower() == ".subckt":
                nets.update(words[2:])
            elif words and words[0][0] in "Xx":
                nets.update(words[1:5])
                diffusion.update((words[1], words[3]))
    return nets, diffusion


def test_xor_nets_carry_schematic_names(built):
    name = "egret_xor2_1"
    path = os.path.join(ROOT, "cells", name, f"{name}.spice")
    nets, diffusion = schematic_nets(path)
    assert {"nor_ab", "nor_series", "and_series", "pull_up", "X"} <= diffusion
    cell = spacing.read_drains(built[name], name, SUPPLIES, path)
    assert {drain.net for drain in cell.drains} == diffusion - SUPPLIES

    entry = spacing.spacings(os.path.dirname(built[name]), [name], ROOT)["cells"][name]
    found = [figure for figures in (entry["inside"], entry["separate_strips"]) for figure in figures.values() if figure]
    assert found
    for figure in found:
        assert set(figure.nets) <= nets


def test_built_cells(built):
    folder = os.path.dirname(built[CELLS[0]])
    logic = [name for name in CELLS if read_cell(ROOT, name)["kind"] == "logic"]
    assert logic
    result = spacing.spacings(folder, CELLS, ROOT)
    assert sorted(result["cells"]) == CELLS
    assert sorted(result["abutment"]) == [(left, right) for left in logic for right in logic]
    for name, entry in result["cells"].items():
        assert (entry["inside"] is None) == (name not in logic)
        for figure in list((entry["inside"] or {}).values()) + list((entry["separate_strips"] or {}).values()):
            assert figure is None or figure.distance > 0
    for entry in result["abutment"].values():
        assert all(entry[well].distance > 0 for well in spacing.WELLS)
    with pytest.raises(SpacingError, match="no cells"):
        spacing.spacings(folder, [], ROOT)
