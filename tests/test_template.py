import os
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from egret import rules, template
from conftest import CELLS, ROOT

T = template.Template()
L = template.LAYERS


def kind(name):
    with open(os.path.join(ROOT, "cells", name, "cell.toml"), "rb") as f:
        return tomllib.load(f)["kind"]


def regions(path, trans=db.Trans()):
    ly = db.Layout()
    ly.read(path)
    c = ly.top_cell()
    out = {}
    for k in ("Activ", "pSD", "NWell", "GatPoly", "prBoundary"):
        r = db.Region()
        li = ly.find_layer(*L[k])
        if li is not None:
            r.insert(c.begin_shapes_rec(li))
        out[k] = r.transformed(trans)
    return out


def merge(*parts):
    out = {}
    for k in parts[0]:
        r = db.Region()
        for p in parts:
            r += p[k]
        out[k] = r.merged()
    return out


def split(g):
    """p+ ring, n+ ring, NMOS and PMOS diffusion and gates of a drawing."""
    act, psd, nw, poly = g["Activ"], g["pSD"], g["NWell"], g["GatPoly"]
    diff = act - poly
    gates = act & poly
    pdiff_all = act & psd
    ndiff_all = act - psd
    pring = (pdiff_all - nw).merged()
    nring = (ndiff_all & nw).merged()
    # Device diffusion: Activ pieces that hold a gate.
    nmos = (ndiff_all - nw).merged().interacting(gates)
    pmos = (pdiff_all & nw).merged().interacting(gates)
    pring = pring - nmos
    nring = nring - pmos
    return pring.merged(), nring.merged(), nmos, pmos, gates


def dbu(v):
    return int(round(v / template.DBU))


@pytest.mark.parametrize("name", CELLS)
def test_rings_closed_and_hold_their_devices(built, name):
    g = regions(built[name])
    pring, nring, nmos, pmos, gates = split(g)
    if kind(name) == "filler":
        assert nmos.is_empty() and pmos.is_empty() and gates.is_empty()
        return
    for ring, devs, what in ((pring, nmos, "p+"), (nring, pmos, "n+")):
        polys = list(ring.each())
        assert len(polys) == 1, f"{name}: {what} ring is {len(polys)} pieces"
        ring_poly = polys[0]
        assert ring_poly.holes() == 1, f"{name}: {what} ring has {ring_poly.holes()} holes"
        hole = db.Region(db.Polygon(list(ring_poly.each_point_hole(0))))
        assert (devs - hole).is_empty(), f"{name}: a device lies outside its {what} ring"
        # side segments flush with the cell edges
        box = ring_poly.bbox()
        assert box.left == 0 and box.right == g["prBoundary"].bbox().right
    assert (g["GatPoly"] & (pring + nring)).is_empty(), f"{name}: poly crosses a ring"
    # every NMOS gate is in the NMOS diffusion inside the p+ ring and vice versa
    assert (gates - nmos - pmos).is_empty()


def test_rings_of_abutted_cells_merge(built):
    logic = [n for n in CELLS if kind(n) != "filler"]
    for a in CELLS:
        for b in CELLS:
            if kind(a) == "filler" and kind(b) == "filler":
                continue
            ga = regions(built[a])
            wa = ga["prBoundary"].bbox().right
            gb = regions(built[b], db.Trans(wa, 0))
            pa, na, _, _, _ = split(ga)
            pb, nb, _, _, _ = split(gb)
            for ra, rb, what in ((pa, pb, "p+"), (na, nb, "n+")):
                both = (ra + rb).merged()
                assert both.count() == 1, f"{a}|{b}: {what} rings do not merge ({both.count()} pieces)"
    assert logic


def test_same_wells_and_implant_heights_in_every_cell(built):
    nwell = set()
    for name in CELLS:
        g = regions(built[name])
        w = g["prBoundary"].bbox().right
        nw = g["NWell"].merged()
        assert nw.count() == 1
        b = nw.bbox()
        assert b.bottom == dbu(T.r["nwell_y"]), name
        assert b.left == -dbu(T.r["nwell_overhang"]) and b.right == w + dbu(T.r["nwell_overhang"]), name
        nwell.add((b.bottom, b.top, b.left, b.right - w))
        pmos_psd = (g["pSD"] & g["NWell"]).merged()
        if not pmos_psd.is_empty():
            pb = pmos_psd.bbox()
            assert (pb.bottom, pb.top) == (dbu(T.psd_pmos[0]), dbu(T.psd_pmos[1])), name
        ring_psd = (g["pSD"] - g["NWell"]).merged().bbox()
        assert (ring_psd.bottom, ring_psd.top) == (dbu(T.psd_frame[0]), dbu(T.psd_frame[1])), name
    assert len(nwell) == 1, f"NWell differs between cells: {nwell}"


@pytest.mark.parametrize("name", CELLS)
def test_flipped_rows_meet(built, name):
    g = regions(built[name])
    h = dbu(T.height)
    # the flipped row above shares VDD: mirror about y = row_height
    up = regions(built[name], db.Trans(db.Trans.M0, 0, 2 * h))
    nw = (g["NWell"] + up["NWell"]).merged()
    assert nw.count() == 1, f"{name}: NWells of rows sharing VDD do not merge"
    # the flipped row below shares VSS: its NWell starts 2 * nwell_y below ours
    down = regions(built[name], db.Trans(db.Trans.M0, 0, 0))
    gap = g["NWell"].bbox().bottom - down["NWell"].bbox().top
    assert gap == 2 * dbu(T.r["nwell_y"])
    # the n+ ring segments under the shared VDD rail lie on each other exactly
    half = dbu(T.r["ring_width"]) // 2
    band = db.Region(db.Box(-dbu(1), h - half, g["prBoundary"].bbox().right + dbu(1), h + half))
    assert ((g["Activ"] & band) ^ (up["Activ"] & band)).is_empty(), f"{name}: ring segments under VDD differ"
    if kind(name) != "filler":
        _, nr, _, _, _ = split(g)
        _, nr_up, _, _, _ = split(up)
        assert (nr + nr_up).merged().count() == 1, f"{name}: n+ rings under the shared VDD rail do not merge"


def edit_table(tmp_path, name, value):
    p = tmp_path / "rule_table.csv"
    out = []
    for line in open(rules.TABLE).read().splitlines():
        f = line.split(",")
        if f[0] == name:
            f[1] = value
        out.append(",".join(f))
    p.write_text("\n".join(out) + "\n")
    return str(p)


def test_template_check_at_and_just_past_limit(tmp_path):
    # NWell to NMOS diffusion is nwell_y - (nwell_y - nwell_pring_space - ring_width - gate_contact_space)
    actual = T.r["nwell_y"] - T.nmos[1]
    at = f"{actual:.2f}"
    template.Template(edit_table(tmp_path, "nwell_nmos_space", at))
    past = f"{actual + 0.005:.3f}"
    with pytest.raises(template.TemplateError, match="NWell to NMOS diffusion"):
        template.Template(edit_table(tmp_path, "nwell_nmos_space", past))


def test_template_check_empty_region_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="NMOS region"):
        template.Template(edit_table(tmp_path, "gate_contact_space", "1.70"))


# KIT LAYERS
def kit_number(kit_name):
    path = os.path.join(os.environ["PDK_ROOT"], template.LAYER_PROPERTIES)
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        if entry.findtext("name") == kit_name:
            layer, datatype = entry.findtext("source").split("/")
            return int(layer), int(datatype)
    raise AssertionError(f"{path} has no {kit_name}")


def lyp_copy(tmp_path, old, new):
    root = tmp_path / "pdk"
    target = root / template.LAYER_PROPERTIES
    target.parent.mkdir(parents=True)
    text = open(os.path.join(os.environ["PDK_ROOT"], template.LAYER_PROPERTIES)).read()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return str(root)


def test_template_layers_match_the_kit():
    template.check_layers()
    assert template.LAYERS["Metal1.pin"] == kit_number("Metal1.pin")
    assert template.LAYERS["prBoundary"] == kit_number("prBoundary.boundary")


@pytest.mark.parametrize("name, number, message", [
    ("Metal1.pin", (16, 2), "layer Metal1.pin is 16/2 but .*sg13g2.lyp gives Metal1.pin as 8/2"),
    ("Metal1.pin", (8, 3), "layer Metal1.pin is 8/3 but"),
    ("prBoundary", (189, 0), "layer prBoundary is 189/0 but .* gives prBoundary.boundary as 189/4"),
])
def test_layer_moved_to_another_number_fails(monkeypatch, name, number, message):
    monkeypatch.setitem(template.LAYERS, name, number)
    with pytest.raises(template.TemplateError, match=message):
        template.Template()


def test_unknown_layer_name_fails(monkeypatch):
    monkeypatch.setitem(template.KIT_NAMES, "Metal1.pin", "Metal1.pins")
    with pytest.raises(template.TemplateError, match="layer Metal1.pin: .*sg13g2.lyp has no layer Metal1.pins"):
        template.Template()


def test_layer_without_kit_name_fails(monkeypatch):
    monkeypatch.setitem(template.LAYERS, "Metal9", (67, 0))
    with pytest.raises(template.TemplateError, match="layer Metal9 has no kit name"):
        template.Template()


def test_missing_kit_layer_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(template.TemplateError, match="kit layer file .*sg13g2.lyp is missing"):
        template.Template()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(template.TemplateError, match="PDK_ROOT is not set"):
        template.Template()


@pytest.mark.parametrize("old, new, message", [
    ("<source>8/2</source>", "<source>8/2@1</source>", "gives Metal1.pin as '8/2@1', not LAYER/DATATYPE"),
    ("<name>Metal1.label</name>", "<name>Metal1.pin</name>", "gives Metal1.pin as 8/1 and 8/2"),
    ("</layer-properties>", "", "is no XML"),
])
def test_garbled_kit_layer_file_fails(tmp_path, old, new, message):
    with pytest.raises(template.TemplateError, match=message):
        template.check_layers(lyp_copy(tmp_path, old, new))


def test_inv_2_pins_lie_on_the_kit_metal1_pin_layer(built):
    ly = db.Layout()
    ly.read(built["egret_inv_2"])
    top = ly.top_cell()
    pin_layer = ly.find_layer(*kit_number("Metal1.pin"))
    text_layer = ly.find_layer(*kit_number("Metal1.text"))
    assert pin_layer is not None and text_layer is not None
    pins = db.Region(top.begin_shapes_rec(pin_layer)).merged()
    width = top.bbox_per_layer(ly.find_layer(*kit_number("prBoundary.boundary"))).right
    labels = {}
    for shape in top.shapes(text_layer).each():
        if shape.is_text():
            labels[shape.text_string] = shape.text_pos
    assert sorted(labels) == ["A", "VDD", "VSS", "Y"]
    for net, point in labels.items():
        under = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        assert under.count() == 1, f"{net}: no Metal1 pin shape under its label"
        if net in ("VDD", "VSS"):
            assert under.bbox().left <= 0 and under.bbox().right >= width, f"{net}: the pin shape is not the whole rail"


# STRIPS AND THE JUMPER
def scratch_cell(sites=12):
    return {"name": "egret_scratch", "sites": sites}


def test_strip_places_columns_gates_and_junctions_by_hand():
    layout = template.CellLayout(scratch_cell())
    placed = layout.strip("n", T.x_in, 0.74, ["c", "A", "u", "B", 0.1, "c"])
    first = T.x_in + 0.07 + 0.08                  # Cnt.c, half a Cont
    a0 = first + 0.08 + 0.11                      # half a Cont, Cnt.f
    b0 = a0 + 0.13 + 0.18                         # gate length, Gat.b
    last = b0 + 0.13 + 0.1 + 0.11 + 0.08          # gate, added length, Cnt.f, half a Cont
    assert placed["columns"] == [pytest.approx(first), pytest.approx(last)]
    assert placed["gates"]["A"] == (pytest.approx(a0), pytest.approx(a0 + 0.13))
    assert placed["gates"]["B"] == (pytest.approx(b0), pytest.approx(b0 + 0.13))
    assert placed["x"] == (T.x_in, pytest.approx(last + 0.08 + 0.07))
    assert placed["y"] == (pytest.approx(T.nmos[1] - 0.74), pytest.approx(T.nmos[1]))
    assert layout.strip("p", T.x_in, 1.12, ["c", "A", "c"], draw=False)["y"] == (T.pmos[0], pytest.approx(T.pmos[0] + 1.12))


@pytest.mark.parametrize("kind, width, items, message", [
    ("n", 0.74, ["A", "c"], "starts and ends with a contacted column"),
    ("n", 0.74, ["c", "A"], "starts and ends with a contacted column"),
    ("n", 0.74, ["c", "u", "A", "c"], "must follow a gate"),
    ("n", 0.74, ["c", "A", "B", "c"], "gate B must follow a column or a junction"),
    ("n", 0.74, ["c", "A", "c", "A", "c"], "names a gate twice"),
    ("n", 0.745, ["c", "A", "c"], "NMOS finger 0.745 um exceeds"),
    ("p", 1.145, ["c", "A", "c"], "PMOS finger 1.145 um exceeds"),
    ("n", 0.74, ["c", "A", 4.0, "c"], "breaks ring_diff_space"),
])
def test_bad_strip_fails(kind, width, items, message):
    with pytest.raises(template.TemplateError, match=message):
        template.CellLayout(scratch_cell(sites=5)).strip(kind, T.x_in, width, items)


def test_jumper_lies_between_the_rings():
    assert T.jumper == (pytest.approx(T.pring_high[1] + 0.07), pytest.approx(T.nring_low[0] - 0.07))   # Gat.d
    assert T.jumper[1] - T.jumper[0] >= 0.16 + 2 * 0.07 - 1e-9                                          # Cnt.d
    centre = sum(T.jumper) / 2.0
    assert centre - 0.08 - T.pring_high[1] >= 0.14 - 1e-9 and T.nring_low[0] - centre - 0.08 >= 0.14 - 1e-9   # Cnt.e


def test_template_check_fails_when_the_jumper_contact_meets_a_ring(tmp_path):
    # The contact stands 0.17 um from each ring; an own Cnt.e of 0.18 leaves no room.
    with pytest.raises(template.TemplateError, match="jumper contact to the p\\+ ring"):
        template.Template(edit_table(tmp_path, "polycont_diff_space", "0.18"))


def test_exclusive_cells_refuse_a_wrong_size_or_row(monkeypatch):
    from egret import cell, exclusive
    xor = cell.read(ROOT, "egret_xor2_1")
    monkeypatch.setitem(exclusive.WIDTH, "n", 0.75)
    with pytest.raises(template.TemplateError, match="NMOS finger 0.75 um exceeds"):
        exclusive.build(xor, "n")
    monkeypatch.setitem(exclusive.WIDTH, "n", 0.74)
    with pytest.raises(template.TemplateError, match="pair row"):
        exclusive.build(xor, "x")
    narrow = dict(xor, sites=11)
    with pytest.raises(template.TemplateError, match="breaks ring_diff_space"):
        exclusive.build(narrow, "n")
