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
    with pytest.raises(template.TemplateError, match="the kit ihp-sg13g2 is missing under PDK_ROOT"):
        template.Template()
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(template.TemplateError, match="kit file .*sg13g2.lyp is missing"):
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


# DRAWING HELPERS
def scratch(sites=10):
    return template.CellLayout({"name": "egret_scratch", "sites": sites}, T)


def shapes(layout, layer):
    return db.Region(layout.top.shapes(layout.li[layer])).merged()


def um_box(x0, y0, x1, y1):
    return db.Region(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))


def test_gap_tracks_and_jumper_height():
    assert T.jumper_y == pytest.approx((T.pring_high[1] + T.nring_low[0]) / 2) == pytest.approx(2.32)
    # band centre, half a Cont, the endcap, M1.b and half a line: 0.08 + 0.05 + 0.18 + 0.08
    assert T.gap_track["n"] == pytest.approx(sum(T.nband) / 2 + 0.39) == pytest.approx(1.93)
    assert T.gap_track["p"] == pytest.approx(sum(T.pband) / 2 - 0.39) == pytest.approx(2.71)


def test_jumper_check_at_and_just_past_limit(tmp_path):
    # half the ring gap (0.25) less half a Cont (0.08) and the poly enclosure keeps Gat.d 0.07 up to 0.10
    with pytest.raises(template.TemplateError) as at:
        template.Template(edit_table(tmp_path, "cont_poly_enclosure", "0.10"))
    assert "poly jumper" not in str(at.value)
    with pytest.raises(template.TemplateError, match="poly jumper to the p\\+ ring"):
        template.Template(edit_table(tmp_path, "cont_poly_enclosure", "0.105"))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_mos_strip_positions(kind):
    layout = scratch()
    row = layout.mos_strip(kind, T.x_in, 0.74, ["all", None, "all", "all"], space=[0.1, 0, 0.05, 0])
    (g0, g1), (g2, g3), (g4, g5) = row["gates"]
    assert row["x"][0] == pytest.approx(T.x_in + 0.1)
    assert row["columns"][0] == pytest.approx(row["x"][0] + 0.15)
    assert row["columns"][1] is None and g2 - g1 == pytest.approx(T.r["poly_space"])
    assert row["columns"][2] - g3 == pytest.approx(0.05 + 0.19) and g4 - row["columns"][2] == pytest.approx(0.19)
    assert row["x"][1] - row["columns"][3] == pytest.approx(0.15) and row["columns"][3] - g5 == pytest.approx(0.19)
    assert g1 - g0 == pytest.approx(T.r["gate_length"])
    assert sorted(row["cont"]) == [0, 2, 3]
    assert shapes(layout, "Activ").bbox() == um_box(row["x"][0], row["y"][0], row["x"][1], row["y"][1]).bbox()


def cont_heights(layout, x):
    """(bottom, top) of the Conts whose centre lies at x, in um."""
    out = []
    for polygon in shapes(layout, "Cont").each():
        box = polygon.bbox()
        if box.center().x == dbu(x):
            out.append((round(box.bottom * template.DBU, 3), round(box.top * template.DBU, 3)))
    return sorted(out)


@pytest.mark.parametrize("kind, width, near, far", [
    ("n", 0.74, [(1.02, 1.18)], [(0.58, 0.74)]),
    ("p", 1.12, [(3.46, 3.62), (3.80, 3.96)], [(3.94, 4.10), (4.28, 4.44)]),
])
def test_near_and_far_contacts_leave_the_other_strip_free(kind, width, near, far):
    layout = scratch()
    row = layout.mos_strip(kind, T.x_in, width, ["near", "far"])
    assert cont_heights(layout, row["columns"][0]) == near
    assert cont_heights(layout, row["columns"][1]) == far
    # each column keeps M1.b plus M1.c1 from the strip it leaves free
    gap = T.r["m1_space"] + T.r["m1_endcap"]
    near_strip, far_strip = row["strips"]["near"], row["strips"]["far"]
    (near_low, near_high), (far_low, far_high) = row["cont"][0], row["cont"][1]
    if kind == "n":
        assert near_low - far_strip[1] >= gap - 1e-9 and near_strip[0] - far_high >= gap - 1e-9
    else:
        assert far_strip[0] - near_high >= gap - 1e-9 and far_low - near_strip[1] >= gap - 1e-9


@pytest.mark.parametrize("contacts, space, message", [
    ([None, "all"], None, "contacted node at each end"),
    (["all"], None, "contacted node at each end"),
    (["all", "all"], [0], "space has 1 entries for 2 nodes"),
    (["all", "mid"], None, "contact mode 'mid'"),
])
def test_mos_strip_refuses_a_bad_plan(contacts, space, message):
    with pytest.raises(template.TemplateError, match=message):
        scratch().mos_strip("n", T.x_in, 0.74, contacts, space)


@pytest.mark.parametrize("kind, region", [("n", T.nmos), ("p", T.pmos)])
def test_finger_at_and_just_past_its_region(kind, region):
    room = round(region[1] - region[0], 3)
    scratch().mos_strip(kind, T.x_in, room, ["all", "all"])
    with pytest.raises(template.TemplateError, match="exceeds the"):
        scratch().mos_strip(kind, T.x_in, room + 0.005, ["all", "all"])


def test_strip_at_and_just_past_the_right_ring():
    layout = scratch(sites=4)
    length = 2 * 0.34 + T.r["gate_length"]
    end = layout.width - T.x_in
    layout.mos_strip("n", end - length, 0.74, ["all", "all"])
    with pytest.raises(template.TemplateError, match="breaks ring_diff_space"):
        scratch(sites=4).mos_strip("n", end - length + 0.005, 0.74, ["all", "all"])


def test_gate_segment_holds_its_contacts_and_keeps_off_the_ring():
    layout = scratch()
    edge = T.r["ring_width"] + T.r["poly_diff_space"] + 0.15
    boxes = layout.gate_segment("p", 1.0, 1.13, [edge, 1.8])
    assert [round(b[0] + 0.08, 3) for b in boxes] == [edge, 1.8]
    poly = shapes(layout, "GatPoly")
    assert poly.count() == 1 and poly.bbox() == um_box(edge - 0.15, T.pband[0], 1.95, T.pband[1]).bbox()
    with pytest.raises(template.TemplateError, match="nearer the ring than Gat.d"):
        scratch().gate_segment("p", 1.0, 1.13, [edge - 0.005])
    with pytest.raises(template.TemplateError, match="nearer the ring than Gat.d"):
        layout.gate_segment("n", 1.0, layout.width - edge + 0.15 + 0.005)


def test_poly_jumper_keeps_off_both_rings():
    layout = scratch()
    boxes = layout.poly_jumper(0.48, 4.0)
    poly = shapes(layout, "GatPoly")
    assert poly.count() == 1
    box = poly.bbox()
    assert box.bottom - dbu(T.pring_high[1]) >= dbu(T.r["poly_diff_space"])
    assert dbu(T.nring_low[0]) - box.top >= dbu(T.r["poly_diff_space"])
    assert (box.left, box.right) == (dbu(0.33), dbu(4.15))
    assert [(round(b[0], 3), round(b[1], 3)) for b in boxes] == [(0.4, 2.24), (3.92, 2.24)]
    assert shapes(layout, "Cont").count() == 2 and shapes(layout, "Activ").is_empty()


def test_wire_fills_its_corners_and_refuses_a_slant():
    layout = scratch()
    layout.wire((1.0, 1.0), (1.0, 2.0), (2.0, 2.0))
    metal = shapes(layout, "Metal1")
    assert metal.count() == 1
    assert metal.area() == dbu(1.16) * dbu(0.16) + dbu(1.0) * dbu(0.16)
    with pytest.raises(template.TemplateError, match="not Manhattan"):
        layout.wire((1.0, 1.0), (2.0, 2.0))


def test_via_pin_pad_and_its_overhang_beside_a_wire():
    layout = scratch()
    layout.via_pin("A", 0.96, 2.0)
    layout.via_pin("B", 0.48, 3.0, wire=(0.40, 0.60))
    pins = list(shapes(layout, "Metal1.pin").each())
    boxes = sorted((round(p.bbox().left * template.DBU, 3), round(p.bbox().bottom * template.DBU, 3),
                    round(p.bbox().right * template.DBU, 3), round(p.bbox().top * template.DBU, 3)) for p in pins)
    # Via1 0.19 with 0.01 on its sides and 0.05 at its ends; the pad beside a wire overhangs it by 0.025
    assert boxes == [(0.375, 2.855, 0.625, 3.145), (0.855, 1.855, 1.065, 2.145)]
    labels = sorted((s.text_string, s.text_pos.x, s.text_pos.y) for s in layout.top.shapes(layout.li["Metal1.text"]).each())
    assert labels == [("A", 960, 2000), ("B", 500, 3000)]


def test_column_metal_strap_and_strip():
    layout = scratch()
    n_row = layout.mos_strip("n", T.x_in, 0.74, ["far", "near"])
    p_row = layout.mos_strip("p", T.x_in, 1.12, ["all", "far"])
    assert layout.facing_gap("n", n_row, 1) == pytest.approx(n_row["cont"][1][1])
    assert layout.facing_gap("p", p_row, 0) == pytest.approx(p_row["cont"][0][0])
    assert layout.band_y("n") == pytest.approx(sum(T.nband) / 2) and layout.band_y("p") == pytest.approx(sum(T.pband) / 2)
    layout.rail_strap("n", n_row, 0)
    layout.rail_strap("p", p_row, 1)
    layout.column_metal(n_row, 1)
    layout.strip(p_row, "near", p_row["columns"][0], p_row["columns"][1])
    metal = list(shapes(layout, "Metal1").each())
    tops = sorted((round(p.bbox().bottom * template.DBU, 3), round(p.bbox().top * template.DBU, 3)) for p in metal)
    assert (0.0, round(n_row["cont"][0][1] + 0.05, 3)) in tops
    assert (round(n_row["cont"][1][0] - 0.05, 3), round(n_row["cont"][1][1] + 0.05, 3)) in tops
    # the far column's strap stops short of the near strip, which it leaves free
    assert (round(p_row["strips"]["near"][0], 3), round(p_row["strips"]["near"][1], 3)) in tops
    assert (round(p_row["cont"][1][0] - 0.05, 3), T.height) in tops


@pytest.mark.parametrize("kind, width, count", [
    ("p", 1.03, 2), ("p", 1.025, 1), ("p", 0.69, 1), ("p", 0.685, 0), ("n", 0.69, 1), ("n", 0.685, 0),
])
def test_near_contact_count_at_and_just_past_each_step(kind, width, count):
    # Cnt.c 0.07, then room up to M1.b plus M1.c1 (0.23) past the far strip's Cont (0.23 from its edge)
    layout = scratch()
    if count == 0:
        with pytest.raises(template.TemplateError, match="holds no near Cont"):
            layout.mos_strip(kind, T.x_in, width, ["near", "all"])
        return
    row = layout.mos_strip(kind, T.x_in, width, ["near", "all"])
    assert len(cont_heights(layout, row["columns"][0])) == count


def test_exclusive_cells_refuse_a_wrong_row_or_size(monkeypatch):
    from egret import cell, exclusive
    xor = cell.read(ROOT, "egret_xor2_1")
    with pytest.raises(template.TemplateError, match="the pair row is 'x', not n or p"):
        exclusive.build(xor, "x")
    monkeypatch.setitem(exclusive.WIDTH, "n", 0.745)
    with pytest.raises(template.TemplateError, match="NMOS finger 0.745 um exceeds the NMOS region"):
        exclusive.build(xor, "n")
