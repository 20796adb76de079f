"""LEF writer: size, site and class from the layout; every signal pin on Metal1 covering a Metal2
track crossing with room for a Via1; faults in the inputs fail."""
import os
import re

import klayout.db as db
import pytest

from egret import lef, rules, template
from egret.cell import read as read_cell
from conftest import CELLS, ROOT

T = rules.Table()


def parse(text):
    macro = {}
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    macro["size"] = (float(m.group(1)), float(m.group(2)))
    macro["site"] = re.search(r"SITE (\S+) ;", text).group(1)
    macro["class"] = re.search(r"CLASS ([A-Z ]+) ;", text).group(1)
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1\n", text, re.S):
        layers = re.findall(r"LAYER (\S+) ;", body)
        rects = [tuple(map(float, r)) for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)]
        use = re.search(r"USE (\S+) ;", body).group(1)
        pins[name] = {"layers": layers, "rects": rects, "use": use}
    macro["pins"] = pins
    return macro


def via_fits(rect, x):
    pw = T.via1_size / 2 + T.via1_m1_enclosure
    ph = T.via1_size / 2 + T.via1_m1_endcap
    lo = T.rail_width / 2 + T.rail_space
    hi = T.row_height - lo
    x0, y0, x1, y1 = rect
    y0, y1 = max(y0, lo), min(y1, hi)
    return x0 <= x - pw + 1e-9 and x1 >= x + pw - 1e-9 and y1 - y0 >= 2 * ph - 1e-9


@pytest.mark.parametrize("name", CELLS)
def test_cell_lef(built, name):
    info = read_cell(ROOT, name)
    m = parse(lef.cell_lef(name, built[name], T, info))
    ly = db.Layout()
    ly.read(built[name])
    bnd = ly.top_cell().bbox_per_layer(ly.find_layer(*template.LAYERS["prBoundary"]))
    assert m["size"] == (round(bnd.width() * ly.dbu, 3), round(bnd.height() * ly.dbu, 3))
    assert m["size"][1] == T.row_height
    assert abs(m["size"][0] / T.site_width - round(m["size"][0] / T.site_width)) < 1e-9
    assert m["site"] == "EgretSite"
    assert m["class"] == {"logic": "CORE", "filler": "CORE SPACER", "tapcap": "CORE WELLTAP"}[info["kind"]]
    assert set(m["pins"]) == set(info["pins"])
    for pin, p in m["pins"].items():
        assert p["layers"] == ["Metal1"], pin
        if p["use"] in ("POWER", "GROUND"):
            continue
        tracks = [k * T.pin_grid for k in range(1, int(round(m["size"][0] / T.pin_grid)))]
        assert any(via_fits(r, x) for r in p["rects"] for x in tracks), f"{name}.{pin}: no Via1 on a track"


def test_site_lef():
    text = lef.site_lef(T)
    assert "SITE EgretSite" in text and "SYMMETRY Y ;" in text and "CLASS CORE ;" in text
    assert "SIZE 0.48 BY 5.04 ;" in text


def stripe(x0, x1, y0=1.0, y1=3.0):
    return db.Region(db.Box(int(round(x0 * 1000)), int(round(y0 * 1000)), int(round(x1 * 1000)), int(round(y1 * 1000))))


def test_pin_access_at_and_just_past_limit():
    pw = T.via1_size / 2 + T.via1_m1_enclosure       # 0.105
    x = T.pin_grid
    assert lef.pin_access(stripe(x - pw, x + pw), 2400, T, 0.001) == [x]
    assert lef.pin_access(stripe(x - pw + 0.005, x + pw), 2400, T, 0.001) == []
    ph = T.via1_size / 2 + T.via1_m1_endcap          # 0.145
    assert lef.pin_access(stripe(x - pw, x + pw, 2.0, 2.0 + 2 * ph), 2400, T, 0.001) == [x]
    assert lef.pin_access(stripe(x - pw, x + pw, 2.0, 2.0 + 2 * ph - 0.005), 2400, T, 0.001) == []
    # too near the VSS rail: the pad must start rail_width / 2 + rail_space above the edge
    lo = T.rail_width / 2 + T.rail_space
    assert lef.pin_access(stripe(x - pw, x + pw, lo, lo + 2 * ph), 2400, T, 0.001) == [x]
    assert lef.pin_access(stripe(x - pw, x + pw, lo - 0.3, lo + 2 * ph - 0.005), 2400, T, 0.001) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="missing"):
        lef.cell_lef("egret_inv_2", str(tmp_path / "none.gds"), T, read_cell(ROOT, "egret_inv_2"))


def test_pin_named_in_toml_but_absent_fails(built):
    info = read_cell(ROOT, "egret_inv_2")
    info["pins"]["B"] = {"direction": "input"}
    with pytest.raises(lef.LefError, match=r"pins \['B'\] that the layout lacks"):
        lef.cell_lef("egret_inv_2", built["egret_inv_2"], T, info)


def test_pin_in_layout_but_not_toml_fails(built):
    info = read_cell(ROOT, "egret_inv_2")
    del info["pins"]["A"]
    with pytest.raises(lef.LefError, match=r"labels pins \['A'\]"):
        lef.cell_lef("egret_inv_2", built["egret_inv_2"], T, info)


def test_unlabelled_pin_shape_fails(built, tmp_path):
    ly = db.Layout()
    ly.read(built["egret_inv_2"])
    c = ly.top_cell()
    li = ly.find_layer(*template.LAYERS["Metal1.text"])
    c.shapes(li).clear()
    p = str(tmp_path / "egret_inv_2.gds")
    ly.write(p)
    with pytest.raises(lef.LefError, match="labels"):
        lef.cell_lef("egret_inv_2", p, T, read_cell(ROOT, "egret_inv_2"))


def test_pin_without_track_access_fails(built, tmp_path):
    """Cut the Y pad back by one grid step: Y no longer holds a Via1 on a Metal2 track."""
    ly = db.Layout()
    ly.read(built["egret_inv_2"])
    c = ly.top_cell()
    for lname in ("Metal1", "Metal1.pin"):
        li = ly.find_layer(*template.LAYERS[lname])
        keep = db.Region(c.shapes(li))
        pad = db.Region(db.Box(1540, 2000, 1545, 2600))
        c.shapes(li).clear()
        c.shapes(li).insert(keep - pad)
    p = str(tmp_path / "egret_inv_2.gds")
    ly.write(p)
    with pytest.raises(lef.LefError, match="pin Y covers no Metal2 track"):
        lef.cell_lef("egret_inv_2", p, T, read_cell(ROOT, "egret_inv_2"))
