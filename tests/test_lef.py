import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from egret import lef, rules, template
from egret.cell import read as read_cell
from conftest import CELLS, ROOT, one_line_naming, run_read_only

T = rules.Table()
TEMPLATE = template.Template()
INVERTER = "egret_inv_2"


def parse(text):
    macro = {}
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    macro["size"] = (float(m.group(1)), float(m.group(2)))
    macro["site"] = re.search(r"SITE (\S+) ;", text).group(1)
    macro["class"] = re.search(r"CLASS ([A-Z ]+) ;", text).group(1)
    pins = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1\n", text, re.S):
        layers = re.findall(r"^ *LAYER (\S+) ;", body, re.M)
        rects = [tuple(map(float, r)) for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)]
        use = re.search(r"USE (\S+) ;", body).group(1)
        gate = re.search(r"ANTENNAGATEAREA (\S+) LAYER Metal1 ;", body)
        diffusion = re.search(r"ANTENNADIFFAREA (\S+) LAYER Metal1 ;", body)
        pins[name] = {"layers": layers, "rects": rects, "use": use,
                      "gate": gate and gate.group(1), "diffusion": diffusion and diffusion.group(1)}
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
    # Y's pad cut back by 5 nm holds no Via1 on its Metal2 track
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


def edited(built, tmp_path, layer, change):
    """The inverter's GDS with one layer replaced by change(layout, cell, region)."""
    layout = db.Layout()
    layout.read(built[INVERTER])
    cell = layout.top_cell()
    index = layout.find_layer(*template.LAYERS[layer])
    region = db.Region(cell.shapes(index))
    region = change(layout, cell, region)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    path = str(tmp_path / f"{INVERTER}.gds")
    layout.write(path)
    return path


def inverter(path, info=None):
    return parse(lef.cell_lef(INVERTER, path, T, info or read_cell(ROOT, INVERTER)))


def channels(layout, cell):
    activ = db.Region(cell.shapes(layout.find_layer(*template.LAYERS["Activ"])))
    poly = db.Region(cell.shapes(layout.find_layer(*template.LAYERS["GatPoly"])))
    return sorted((activ & poly).each(), key=lambda polygon: polygon.bbox().left)


def cut_from_band(layout, cell, channel):
    # 20 nm of poly is left on the channel side, the rest of the gap to the band is removed
    box = channel.bbox()
    if box.top <= template.um(TEMPLATE.nmos[1]):
        return db.Box(box.left - 10, box.top + 20, box.right + 10, template.um(TEMPLATE.nband[0]))
    return db.Box(box.left - 10, template.um(TEMPLATE.pband[1]), box.right + 10, box.bottom - 20)


def test_inverter_gate_area(built):
    pins = inverter(built[INVERTER])["pins"]
    hand = 2 * 0.74 * 0.13 + 3 * 0.86 * 0.13   # 0.1924 + 0.3354
    assert pins["A"]["gate"] == f"{hand:.4f}" == "0.5278"
    assert pins["A"]["diffusion"] is None


def test_inverter_drain_area(built):
    pins = inverter(built[INVERTER])["pins"]
    drain = 2 * T.cont_gate_space + T.cont_size   # Cnt.f, Cont, Cnt.f between the fingers: 0.38
    end = T.cont_diff_enclosure + T.cont_size + T.cont_gate_space   # a strip end to its finger: 0.34
    hand = drain * 0.74 + (drain + end) * 0.86    # two NMOS fingers, three PMOS: 0.2812 + 0.6192
    assert drain == pytest.approx(0.38)
    assert pins["Y"]["diffusion"] == f"{hand:.4f}" == "0.9004"
    assert pins["Y"]["gate"] is None


@pytest.mark.parametrize("name", [name for name in CELLS if read_cell(ROOT, name)["kind"] != "logic"])
def test_no_antenna_without_signal_pins(built, name):
    assert "ANTENNA" not in lef.cell_lef(name, built[name], T, read_cell(ROOT, name))


def test_finger_cut_from_gate_contact_drops_its_area(built, tmp_path):
    def cut(layout, cell, poly):
        return poly - db.Region(cut_from_band(layout, cell, channels(layout, cell)[0]))

    pins = inverter(edited(built, tmp_path, "GatPoly", cut))["pins"]
    hand = 0.74 * 0.13 + 3 * 0.86 * 0.13       # one NMOS finger left of two
    assert pins["A"]["gate"] == f"{hand:.4f}" == "0.4316"


def test_input_without_gate_fails(built, tmp_path):
    def cut(layout, cell, poly):
        for channel in channels(layout, cell):
            poly -= db.Region(cut_from_band(layout, cell, channel))
        return poly

    with pytest.raises(lef.LefError, match="input A connects to no gate"):
        inverter(edited(built, tmp_path, "GatPoly", cut))


def test_output_without_diffusion_fails(built, tmp_path):
    def uncontact(layout, cell, contacts):
        pins = db.Region(cell.shapes(layout.find_layer(*template.LAYERS["Metal1.pin"])))
        labels = db.Texts(cell.shapes(layout.find_layer(*template.LAYERS["Metal1.text"])))
        return contacts - contacts.interacting(pins.interacting(labels.with_text("Y", False)))

    with pytest.raises(lef.LefError, match="output Y connects to no diffusion"):
        inverter(edited(built, tmp_path, "Cont", uncontact))


@pytest.mark.parametrize("sites", [6, 8])
def test_width_other_than_cell_toml_fails(built, sites):
    info = read_cell(ROOT, INVERTER)
    info["sites"] = sites
    with pytest.raises(lef.LefError, match=f"7 sites wide, cell.toml says {sites}$"):
        inverter(built[INVERTER], info)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / f"{INVERTER}.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(lef.LefError, match="no readable GDS"):
        inverter(str(path))


def test_main_on_missing_gds(tmp_path):
    command = [sys.executable, "-m", "egret.lef", "--gds", str(tmp_path), "--out", str(tmp_path / "lef"), INVERTER]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert (run.returncode, run.stderr) == (1, f"egret.lef: layout {tmp_path}/{INVERTER}.gds is missing\n")


def test_main_on_a_read_only_build_folder_fails_in_one_line(built, tmp_path):
    folder = tmp_path / "build"
    command = [sys.executable, "-m", "egret.lef", "--gds", os.path.dirname(built[INVERTER]), "--out", str(folder / "lef")]
    run = run_read_only(folder, command, cwd=ROOT)
    assert one_line_naming(run, folder / "lef" / "egret_site.lef"), run.stderr
    assert run.stderr.startswith("egret.lef: cannot write ")


def test_tap_ring_is_no_diffusion(built):
    layout = db.Layout()
    layout.read(built[INVERTER])
    cell = layout.top_cell()
    index = {key: layout.find_layer(*pair) for key, pair in template.LAYERS.items()}
    ground = [diffusion for wire, _, diffusion in lef.net_areas(layout, cell, index) if wire.bbox().bottom < 0]
    source = T.cont_diff_enclosure + T.cont_size + T.cont_gate_space   # 0.07 + 0.16 + 0.11 = 0.34
    assert source == pytest.approx(0.34)
    assert ground == [round(2 * source * 0.74 * 1e6)]                  # 0.5032 um2, the p+ ring left out


XOR = "egret_xor2_1"


def test_xor2_1_input_gate_area(built):
    pins = parse(lef.cell_lef(XOR, built[XOR], T, read_cell(ROOT, XOR)))["pins"]
    hand = 2 * 0.74 * 0.13 + 2 * 1.12 * 0.13   # two NMOS and two PMOS gates: 0.1924 + 0.2912
    assert pins["A"]["gate"] == f"{hand:.4f}" == "0.4836"
    # B reaches the gates at its right-hand end through the poly jumper alone, and they count too
    assert pins["B"]["gate"] == f"{hand:.4f}"
    assert pins["A"]["diffusion"] is None and pins["B"]["diffusion"] is None


def test_xor2_1_output_drain_area(built):
    pins = parse(lef.cell_lef(XOR, built[XOR], T, read_cell(ROOT, XOR)))["pins"]
    end = T.cont_diff_enclosure + T.cont_size + T.cont_gate_space   # 0.34 from a strip end to its finger
    drain = 2 * T.cont_gate_space + T.cont_size                     # 0.38 between two fingers
    hand = 2 * end * 0.74 + drain * 1.12                            # two NMOS strip ends, XP4's middle: 0.5032 + 0.4256
    assert pins["X"]["diffusion"] == f"{hand:.4f}" == "0.9288"
    assert pins["X"]["gate"] is None
