import os
import shutil

import pytest

from egret import rules

REAL = rules.TABLE


def copy_with(tmp_path, edit):
    p = tmp_path / "rule_table.csv"
    lines = open(REAL).read().splitlines()
    lines = edit(lines)
    p.write_text("\n".join(lines) + "\n")
    return str(p)


def set_field(lines, name, column, value):
    out = []
    for line in lines:
        f = line.split(",")
        if f[0] == name:
            f[rules.COLUMNS.index(column)] = value
            line = ",".join(f)
        out.append(line)
    return out


def set_value(lines, name, value):
    return set_field(lines, name, "value", value)


def kit_copy(tmp_path, edit=None):
    """A PDK_ROOT holding copies of the kit files the table cites; edit(relative, text) may change one."""
    root = tmp_path / "pdk"
    for relative in (rules.DRC_VALUES, rules.TECH_LEF, rules.CELL_LEF):
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], relative), target)
        if edit:
            target.write_text(edit(relative, target.read_text()))
    return str(root)


# REAL TABLE
def test_real_table_reads():
    t = rules.read()
    assert t["site_width"].value == 0.48
    assert t["row_height"].value == 5.04
    assert all(r.value >= r.kit_value for r in t.values())


@pytest.mark.parametrize("name, source, kit_value, kit_rule", [
    ("cont_size", "drc:Cnt_a", 0.16, "Cnt.a"),
    ("nwell_y", "drc:NW_b1", 1.80, "NW.b1"),
    ("site_width", "lef:Metal2 PITCH", 0.48, "Metal2 PITCH"),
    ("metal1_pitch", "lef:Metal1 PITCH", 0.42, "Metal1 PITCH"),
    ("row_height", "lef:SITE CoreSite height", 3.78, "SITE CoreSite height"),
])
def test_each_source_kind_reads(name, source, kit_value, kit_rule):
    rule = rules.read()[name]
    assert (rule.source, rule.kit_value, rule.kit_rule) == (source, kit_value, kit_rule)


def test_site_width_and_height_read_from_the_cell_lef():
    kit = rules.Kit()
    assert kit.lookup("lef:SITE CoreSite width") == (0.48, os.path.join(os.environ["PDK_ROOT"], rules.CELL_LEF))
    assert kit.lookup("lef:SITE CoreSite height")[0] == 3.78


# OWN VALUES
def test_one_grid_step_below_kit_value_fails(tmp_path):
    # ring_width extends Act.a 0.15: 0.145 is one 5 nm step below
    p = copy_with(tmp_path, lambda ls: set_value(ls, "ring_width", "0.145"))
    with pytest.raises(rules.RuleTableError, match="ring_width = 0.145 um is below Act.a"):
        rules.read(p)


def test_value_at_kit_value_passes(tmp_path):
    p = copy_with(tmp_path, lambda ls: set_value(ls, "ring_width", "0.15"))
    assert rules.read(p)["ring_width"].value == 0.15


def test_off_grid_value_fails(tmp_path):
    p = copy_with(tmp_path, lambda ls: set_value(ls, "ring_width", "0.302"))
    with pytest.raises(rules.RuleTableError, match="off the 5 nm grid"):
        rules.read(p)


# KIT VALUES AND THEIR SOURCES
@pytest.mark.parametrize("name, kit_value, kit_file", [
    ("ring_width", "0.145", "sg13g2_tech_default.json"),
    ("metal1_pitch", "0.415", "sg13g2_tech.lef"),
    ("row_height", "3.775", "sg13g2_stdcell.lef"),
])
def test_kit_value_one_grid_step_off_its_source_fails(tmp_path, name, kit_value, kit_file):
    p = copy_with(tmp_path, lambda ls: set_field(ls, name, "kit_value", kit_value))
    with pytest.raises(rules.RuleTableError, match=rf":\d+: {name}: kit value {kit_value} um differs .*{kit_file}$"):
        rules.read(p)


@pytest.mark.parametrize("source, message", [
    ("", "ring_width: field source is empty"),
    ("Act.a", "ring_width: source 'Act.a' is none of"),
    ("drc:Act.a", "is none of"),
    ("lef:SITE CoreSite depth", "is none of"),
])
def test_row_without_a_source_fails(tmp_path, source, message):
    p = copy_with(tmp_path, lambda ls: set_field(ls, "ring_width", "source", source))
    with pytest.raises(rules.RuleTableError, match=message):
        rules.read(p)


@pytest.mark.parametrize("source, message", [
    ("drc:Act_z", "sg13g2_tech_default.json has no drc_rules key Act_z"),
    ("lef:Metal9 PITCH", "sg13g2_tech.lef has no LAYER Metal9"),
    ("lef:GatPoly PITCH", "LAYER GatPoly in .*sg13g2_tech.lef has 0 PITCH statements"),
    ("lef:SITE NoSite width", "sg13g2_stdcell.lef has no SITE NoSite"),
])
def test_unknown_source_key_fails(tmp_path, source, message):
    p = copy_with(tmp_path, lambda ls: set_field(ls, "ring_width", "source", source))
    with pytest.raises(rules.RuleTableError, match=rf"ring_width: .*{message}"):
        rules.read(p)


def test_pdk_root_without_the_kit_names_the_kit_not_a_row(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RuleTableError) as caught:
        rules.read()
    assert str(caught.value) == f"the kit ihp-sg13g2 is missing under PDK_ROOT: {tmp_path}/ihp-sg13g2 is no folder"


def test_kit_without_a_file_names_the_row(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RuleTableError, match=r":2: site_width: kit file .*sg13g2_tech.lef is missing"):
        rules.read()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleTableError, match="^PDK_ROOT is not set, so the kit ihp-sg13g2 cannot be read$"):
        rules.read()


def test_kit_copy_reads(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", kit_copy(tmp_path))
    assert rules.read()["row_height"].kit_value == 3.78


@pytest.mark.parametrize("relative, old, new, message", [
    (rules.DRC_VALUES, '"drc_rules": {', '"drc_rules": {{', "is no JSON object"),
    (rules.DRC_VALUES, '"Act_a": 0.15', '"Act_a": "0.15"', "Act_a in .* is '0.15', not a number"),
    (rules.DRC_VALUES, '"Act_b": 0.21', '"Act_a": 0.21', "key 'Act_a' appears twice"),
    (rules.TECH_LEF, "PITCH\t\t0.42 ;", "PITCH\t\tO.42 ;", "LAYER Metal1 PITCH in .* is 'O.42', not a number"),
    (rules.TECH_LEF, "PITCH\t\t0.42 ;", "PITCH\t\t0.42 0.42 ;", "not one number"),
    (rules.CELL_LEF, "SIZE        0.48 BY 3.78 ;", "SIZE        0.48 3.78 ;", "not W BY H"),
    (rules.DRC_VALUES, '"grid": 0.005', '"grid": 0.001', "grid of 5 nm differs from drc:grid = 0.001 um"),
])
def test_garbled_kit_file_fails(tmp_path, monkeypatch, relative, old, new, message):
    def edit(name, text):
        if name != relative:
            return text
        assert old in text
        return text.replace(old, new, 1)
    monkeypatch.setenv("PDK_ROOT", kit_copy(tmp_path, edit))
    with pytest.raises(rules.RuleTableError, match=message):
        rules.read()


# TABLE FORM
def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleTableError, match="missing"):
        rules.read(str(tmp_path / "none.csv"))


@pytest.mark.parametrize("bad, msg", [
    ("ring_width,0.30,drc:Act_a,0.15,um", "5 fields"),
    ("ring_width,0.3O,drc:Act_a,0.15,um,why", "not a number"),
    ("ring_width,,drc:Act_a,0.15,um,why", "value is empty"),
    ("ring_width,0.30,drc:Act_a,nan,um,why", "not a finite number"),
    ("ring_width,0.30,drc:Act_a,0.15,nm,why", "unit"),
])
def test_garbled_row_fails(tmp_path, bad, msg):
    p = copy_with(tmp_path, lambda ls: [bad if l.startswith("ring_width,") else l for l in ls])
    with pytest.raises(rules.RuleTableError, match=msg):
        rules.read(p)


def test_repeated_name_fails(tmp_path):
    p = copy_with(tmp_path, lambda ls: ls + [l for l in ls if l.startswith("ring_width,")])
    with pytest.raises(rules.RuleTableError, match="twice"):
        rules.read(p)


def test_bad_header_fails(tmp_path):
    p = copy_with(tmp_path, lambda ls: ["name,value,kit_rule,kit_value,unit,why"] + ls[1:])
    with pytest.raises(rules.RuleTableError, match="header"):
        rules.read(p)
