import os
import re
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


def cell(count=None):
    return {"name": "egret_fa_1", "sites": count or sites()}


def edited(tmp_path, *changes):
    text = open(SCHEMATIC).read()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "egret_fa_1.spice"
    path.write_text(text)
    return str(path)


def needed(path):
    with pytest.raises(template.TemplateError, match=r"the layout needs (\d+) sites") as error:
        adder.build(cell(1), path)
    return int(re.search(r"needs (\d+) sites", str(error.value)).group(1))


def gate_heights(layout):
    """Channel widths (um) of the drawn gates, NMOS and PMOS apart."""
    top = layout.top
    gates = db.Region(top.shapes(layout.li["Activ"])) & db.Region(top.shapes(layout.li["GatPoly"]))
    nwell = db.Region(top.shapes(layout.li["NWell"]))
    return ([round(p.bbox().height() * template.DBU, 3) for p in gates.not_interacting(nwell).each()],
            [round(p.bbox().height() * template.DBU, 3) for p in gates.interacting(nwell).each()])


# SCHEMATIC
def test_sizes_come_from_the_schematic():
    found = adder.devices(SCHEMATIC, "egret_fa_1")
    assert len(found) == 38
    assert found["N0"] == ("carry_n_or", "A", "VSS", 0.74, 1)
    assert found["N14"] == ("cs_n_or", "A", "VSS", 0.555, 1)
    assert found["N12"][3:] == (0.925, 1)
    assert found["P13"][3:] == (1.12, 1)


def test_fingers_share_the_width_on_the_grid():
    assert adder.split(0.925, 2) == [0.465, 0.46]
    assert adder.split(1.4, 2) == [0.7, 0.7]
    assert adder.split(0.74, 1) == [0.74]


# LAYOUT
def test_every_device_is_drawn_at_its_width():
    found = adder.devices(SCHEMATIC, "egret_fa_1")
    nmos, pmos = gate_heights(adder.build(cell(), SCHEMATIC))
    assert len(nmos) == len(pmos) == 20          # 19 of each, the S inverter's folded in two
    assert sum(nmos) == pytest.approx(sum(w for name, (*_, w, _) in found.items() if name.startswith("N")))
    assert sum(pmos) == pytest.approx(sum(w for name, (*_, w, _) in found.items() if name.startswith("P")))
    assert sorted(nmos)[:7] == [0.46, 0.465] + [0.555] * 5


def test_cell_toml_gives_the_sites_the_layout_needs():
    assert needed(SCHEMATIC) == sites()


def test_inverter_that_fits_its_region_takes_one_finger(tmp_path):
    path = edited(tmp_path, ("XN12 S s_n VSS VSS sg13_lv_nmos w=0.925u", "XN12 S s_n VSS VSS sg13_lv_nmos w=0.74u"),
                  ("XP12 S s_n VDD VDD sg13_lv_pmos w=1.40u", "XP12 S s_n VDD VDD sg13_lv_pmos w=1.12u"))
    count = needed(path)
    assert count < sites()
    nmos, pmos = gate_heights(adder.build(cell(count), path))
    assert len(nmos) == len(pmos) == 19


def test_narrower_sum_carry_stage_follows_the_schematic(tmp_path):
    text = re.sub(r"^(XN1[4-8] .*) w=0\.555u", r"\1 w=0.37u", open(SCHEMATIC).read(), flags=re.M)
    path = tmp_path / "egret_fa_1.spice"
    path.write_text(re.sub(r"^(XP1[4-8] .*) w=0\.84u", r"\1 w=0.56u", text, flags=re.M))
    nmos, pmos = gate_heights(adder.build(cell(needed(str(path))), str(path)))
    assert nmos.count(0.37) == 5 and pmos.count(0.56) == 5


def test_resized_stage_device_steps_its_strip(tmp_path):
    path = edited(tmp_path, ("XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.74u", "XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.5u"),
                  ("XP9 sum_p_a A VDD VDD sg13_lv_pmos w=1.12u", "XP9 sum_p_a A VDD VDD sg13_lv_pmos w=0.9u"))
    nmos, pmos = gate_heights(adder.build(cell(needed(path)), path))
    assert nmos.count(0.5) == 1 and pmos.count(0.9) == 1


# SCHEMATICS THE LAYOUT CANNOT FOLLOW
@pytest.mark.parametrize("change, message", [
    (("XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.74u", "XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.8u"),
     "NMOS finger 0.8 um exceeds the NMOS region"),
    (("XN9 sum_n_a A VSS", "XN9 sum_n_ab A VSS"), "N9 joins sum_n_ab and VSS in the schematic"),
    (("XN4 co_n B carry_n_and VSS sg13_lv_nmos w=0.74u l=0.13u ng=1", "XN4 co_n B carry_n_and VSS sg13_lv_nmos w=0.74u ng=2"),
     "N4 has 2 fingers; only the output inverters may have more"),
    (("XN13 CO co_n VSS", "XN19 spare A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\nXN13 CO co_n VSS"),
     "no strip of the layout holds N19 of the schematic"),
    (("XN16 cs_n CI cs_n_or VSS sg13_lv_nmos w=0.555u l=0.13u ng=1\n", ""), "the schematic has no device N16"),
    (("XN13 CO co_n VSS", "XN13 CO s_n VSS"), "N13 is CO s_n VSS in the schematic; the layout draws it as the CO inverter"),
    (("XP12 S s_n VDD VDD sg13_lv_pmos w=1.40u", "XP12 S s_n VDD VDD sg13_lv_pmos w=2.40u"),
     "N12 and P12 need 3 fingers; the layout takes 1 or 2"),
    (("XN8 s_n cs_n sum_n_or", "XN8 s_n co_n sum_n_or"), "the cs_n and co_n segments of the jumper overlap"),
    (("XN14 cs_n_or A VSS", "XN14 cs_n_or B VSS"), "N14 ends a part with gate B; the crossing needs A there"),
])
def test_a_schematic_the_layout_cannot_follow_fails(tmp_path, change, message):
    with pytest.raises(template.TemplateError, match=message):
        adder.build(cell(), edited(tmp_path, change))
