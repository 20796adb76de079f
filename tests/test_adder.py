import os
import tomllib

import klayout.db as db
import pytest

from egret import adder, template
from conftest import ROOT

FOLDER = os.path.join(ROOT, "cells", "egret_fa_1")
SCHEMATIC = os.path.join(FOLDER, "egret_fa_1.spice")


def sites():
    with open(os.path.join(FOLDER, "cell.toml"), "rb") as handle:
        return tomllib.load(handle)["sites"]


def edited(tmp_path, *changes):
    text = open(SCHEMATIC).read()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "egret_fa_1.spice"
    path.write_text(text)
    return str(path)


def gate_count(layout):
    top = layout.top
    active = db.Region(top.shapes(layout.li["Activ"]))
    poly = db.Region(top.shapes(layout.li["GatPoly"]))
    return (active & poly).count()


def test_sizes_come_from_the_schematic():
    found = adder.devices(SCHEMATIC, "egret_fa_1")
    assert len(found) == 28
    assert found["N0"] == ("carry_n_or", "A", "VSS", 0.74, 1)
    assert found["P13"][3:] == (1.12, 1)


def test_every_device_is_drawn():
    layout = adder.build({"name": "egret_fa_1", "sites": sites()}, SCHEMATIC)
    assert gate_count(layout) == 28


def test_two_finger_inverter_is_drawn_from_the_schematic(tmp_path):
    path = edited(tmp_path, ("S s_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1", "S s_n VSS VSS sg13_lv_nmos w=1.48u ng=2"),
                  ("S s_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1", "S s_n VDD VDD sg13_lv_pmos w=2.24u ng=2"))
    with pytest.raises(template.TemplateError, match=r"the layout needs (\d+) sites") as error:
        adder.build({"name": "egret_fa_1", "sites": 1}, path)
    needed = int(str(error.value).split("needs ")[1].split()[0])
    assert needed > sites()
    assert gate_count(adder.build({"name": "egret_fa_1", "sites": needed}, path)) == 30


def test_resized_stage_device_steps_its_strip(tmp_path):
    path = edited(tmp_path, ("XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.74u", "XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.5u"),
                  ("XP9 sum_p_a A VDD VDD sg13_lv_pmos w=1.12u", "XP9 sum_p_a A VDD VDD sg13_lv_pmos w=0.9u"))
    layout = adder.build({"name": "egret_fa_1", "sites": sites()}, path)
    top = layout.top
    gates = db.Region(top.shapes(layout.li["Activ"])) & db.Region(top.shapes(layout.li["GatPoly"]))
    heights = sorted(round(polygon.bbox().height() * template.DBU, 3) for polygon in gates.each())
    assert heights.count(0.5) == 1 and heights.count(0.9) == 1 and len(heights) == 28


@pytest.mark.parametrize("change, message", [
    (("XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.74u", "XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.8u"),
     "NMOS finger 0.8 um exceeds the NMOS region"),
    (("XN9 sum_n_a A VSS", "XN9 sum_n_ab A VSS"), "N9 joins sum_n_ab and VSS in the schematic"),
    (("XN4 co_n B carry_n_and VSS sg13_lv_nmos w=0.74u l=0.13u ng=1", "XN4 co_n B carry_n_and VSS sg13_lv_nmos w=0.74u ng=2"),
     "N4 has 2 fingers; only the output inverters may have more"),
])
def test_a_schematic_the_layout_cannot_follow_fails(tmp_path, change, message):
    with pytest.raises(template.TemplateError, match=message):
        adder.build({"name": "egret_fa_1", "sites": sites()}, edited(tmp_path, change))
