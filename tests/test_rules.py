"""Rule-table reader: the real table reads; each fault of a copy fails with a clear message."""
import os

import pytest

from egret import rules

REAL = rules.TABLE


def copy_with(tmp_path, edit):
    p = tmp_path / "rule_table.csv"
    lines = open(REAL).read().splitlines()
    lines = edit(lines)
    p.write_text("\n".join(lines) + "\n")
    return str(p)


def set_value(lines, name, value):
    out = []
    for line in lines:
        f = line.split(",")
        if f[0] == name:
            f[1] = value
            line = ",".join(f)
        out.append(line)
    return out


def test_real_table_reads():
    t = rules.read()
    assert t["site_width"].value == 0.48
    assert t["row_height"].value == 5.04
    assert all(r.value >= r.kit_value for r in t.values())


def test_one_grid_step_below_kit_value_fails(tmp_path):
    # ring_width extends Act.a 0.15: 0.145 is one 5 nm step below
    p = copy_with(tmp_path, lambda ls: set_value(ls, "ring_width", "0.145"))
    with pytest.raises(rules.RuleTableError, match="below Act.a"):
        rules.read(p)


def test_value_at_kit_value_passes(tmp_path):
    p = copy_with(tmp_path, lambda ls: set_value(ls, "ring_width", "0.15"))
    assert rules.read(p)["ring_width"].value == 0.15


def test_off_grid_value_fails(tmp_path):
    p = copy_with(tmp_path, lambda ls: set_value(ls, "ring_width", "0.302"))
    with pytest.raises(rules.RuleTableError, match="off the 5 nm grid"):
        rules.read(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleTableError, match="missing"):
        rules.read(str(tmp_path / "none.csv"))


@pytest.mark.parametrize("bad, msg", [
    ("ring_width,0.30,Act.a,0.15,um", "5 fields"),
    ("ring_width,0.3O,Act.a,0.15,um,why", "not a number"),
    ("ring_width,,Act.a,0.15,um,why", "value is empty"),
    ("ring_width,0.30,Act.a,nan,um,why", "not a finite number"),
    ("ring_width,0.30,Act.a,0.15,nm,why", "unit"),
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
    p = copy_with(tmp_path, lambda ls: ["name,value,rule,kit,unit,why"] + ls[1:])
    with pytest.raises(rules.RuleTableError, match="header"):
        rules.read(p)
