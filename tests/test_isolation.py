import os
import re
import subprocess
import sys

import numpy as np
import pytest

from test_characterise import CASES, REPO, fa_cell, fa_project, project, second_run
from egret import characterise as ch
from egret import isolation
from egret.cell import read as read_cell

SLOW = np.array([2.5074e-9])              # the kit's last slew, where CO's load moves S most
LOADS = np.array([0.001e-12, 0.3e-12])    # the first and last of FA_1's load index


def run_cli(root, *words):
    environment = dict(os.environ, PYTHONPATH=REPO, EGRET_JOBS="2")
    return subprocess.run([sys.executable, "-m", "egret.isolation", "--root", str(root), *words],
                          capture_output=True, text=True, env=environment)


# COMPARISON

def test_limit_just_past_in_both_orders():
    for light, heavy in ((100.0, 101.0), (101.0, 100.0)):
        assert isolation.difference(light, heavy) == pytest.approx(0.01, rel=1e-12, abs=0)
    for first, second in ((100e-12, 101.0001e-12), (101.0001e-12, 100e-12)):
        rows = {"S from A rise when B&!CI": (*isolation.largest([first, 1e-11, 5e-15], [second, 1e-11, 5e-15]), (0, 0))}
        assert isolation.failures(rows) == ["S from A rise when B&!CI"]
    for first, second in ((100e-12, 100.9999e-12), (100.9999e-12, 100e-12)):
        rows = {"S from A rise when B&!CI": (*isolation.largest([first, 1e-11, 5e-15], [second, 1e-11, 5e-15]), (0, 0))}
        assert isolation.failures(rows) == []


def test_largest_figure_in_either_order():
    light, heavy = [100e-12, 20e-12, 5.0e-15], [100.5e-12, 20e-12, 5.2e-15]
    assert isolation.largest(light, heavy) == (pytest.approx(0.04, rel=1e-9, abs=0), "energy")
    assert isolation.largest(heavy, light) == (pytest.approx(0.04, rel=1e-9, abs=0), "energy")
    light, heavy = [100e-12, 20e-12, 5.0e-15], [103e-12, 20e-12, 5.1e-15]
    assert isolation.largest(heavy, light)[1] == isolation.largest(light, heavy)[1] == "delay"


def test_garbled_figures_fail():
    with pytest.raises(ch.CharacteriseError, match="zero"):
        isolation.difference(0.0, 1e-12)
    with pytest.raises(ch.CharacteriseError, match="expected delay, transition, energy"):
        isolation.largest([1e-12, 1e-12], [1e-12, 1e-12, 1e-15])


def test_pairs_share_runs_and_hold_the_switching_load():
    cell = fa_cell()
    found = isolation.pairs(cell, SLOW, LOADS)
    both = next(case for case in ch.cases(cell) if case.pin == "A" and case.side == (("B", 1), ("CI", 0)))
    for (case, rise, pin, (i, j)), (ends, splits) in found.items():
        for each, other in zip(ends, (LOADS[0], LOADS[-1])):
            assert dict(each) == {out: (LOADS[j] if out == pin else other) for out in ("S", "CO")}
        assert list(splits) == [LOADS[0], LOADS[-1]]
    # S and CO both switch: the split at the last load runs S alone at it, then both
    _, splits = found[both, 1, "S", (0, 0)]
    assert [dict(each) for each in splits[LOADS[-1]]] == [{"S": LOADS[0], "CO": LOADS[0]}, {"S": LOADS[-1], "CO": LOADS[0]},
                                                          {"S": LOADS[-1], "CO": LOADS[-1]}]
    # Four sets of loads at each slew for an edge that switches both outputs, shared by its arcs and splits
    windows = {key: (5e-9, 1e-11) for key in isolation.heaviest(cell, SLOW, LOADS, found)}
    assert len(windows) == len(ch.cases(cell)) * 2
    made = isolation.points(cell, SLOW, LOADS, found, windows)
    assert {(point.window, point.step) for point in made.values()} == {(5e-9, 1e-11)}
    assert len([key for key in made if key[0] == both and key[1] == 1]) == 4
    assert len(found) == sum(len(case.switched) for case in ch.cases(cell)) * 2 * 2


def test_own_energy_takes_the_other_share_at_its_load():
    cell = fa_cell()
    both = next(case for case in ch.cases(cell) if case.pin == "A" and case.side == (("B", 1), ("CI", 0)))
    assert both.switched == ("S", "CO")
    # E_0 = 10, S alone at the load 14, both 20: S's share 9, CO's 11
    assert ch.shares([10.0, 14.0, 20.0]) == [9.0, 11.0]
    assert isolation.own_energy(both, "S", 22.0, [10.0, 14.0, 20.0]) == 11.0
    assert isolation.own_energy(both, "CO", 22.0, [10.0, 14.0, 20.0]) == 13.0
    with pytest.raises(ch.CharacteriseError, match="at least one"):
        ch.shares([10.0])


# NGSPICE

def test_isolation_against_a_second_simulation(tmp_path):
    """FA_1's first schematic, B falling with A = 0 and CI = 1 at the slowest slew: S rises and CO falls.
    CO's load moves S's edge through co_n, which also drives the sum stage, past the limit. With CO held
    (A = CI = 0) it does not."""
    root = fa_project(tmp_path, os.path.join(CASES, "fa_one_carry.spice"))
    cell = read_cell(str(root), "egret_fa_1")
    corner = ch.corners(str(root))[0]
    cases = {case.side: case for case in ch.cases(cell) if case.pin == "B"}
    chosen = {(cases[(("A", 0), ("CI", 1))], 0), (cases[(("A", 0), ("CI", 0))], 0)}
    rows = isolation.measure(cell, corner, str(root / "build" / "extracted" / "egret_fa_1.spice"), str(tmp_path / "work"),
                             SLOW, LOADS, 2, chosen)
    assert sorted(rows) == ["CO from B fall when !A&CI", "S from B fall when !A&!CI", "S from B fall when !A&CI"]
    assert isolation.failures(rows) == ["S from B fall when !A&CI"]
    change, figure, at = rows["S from B fall when !A&CI"]
    assert (figure, at) == ("transition", (0, 0))

    ramp = SLOW[0] / 0.6
    found = {}
    for name, load in (("light", LOADS[0]), ("heavy", LOADS[-1])):
        body = (f"va a 0 0\nvci ci 0 1.2\nvb b 0 pwl(0 1.2 100p 1.2 {100e-12 + ramp:.6g} 0)\n"
                f"cs s 0 {LOADS[0]:.6g}\ncco co 0 {load:.6g}\nx1 s co a b ci vdd vss egret_fa_1\n.tran 1p 8n 0 1p\n"
                ".meas tran slew trig v(s) val=0.24 rise=1 targ v(s) val=0.96 rise=1\n")
        found[name] = second_run(root, tmp_path, body, f"isolation_{name}", cell="egret_fa_1")["slew"]
    # Measured: 9.41 % against 9.36 % (38.7 ps with CO at 1 fF, 35.4 ps at 0.3 pF).
    assert change == pytest.approx(isolation.difference(found["light"], found["heavy"]), rel=0.05, abs=0)
    assert found["heavy"] < found["light"]
    assert rows["S from B fall when !A&!CI"][0] < 0.1 * isolation.LIMIT


def test_second_carry_stage_keeps_s_from_co_load(tmp_path):
    """The committed schematic on the same edge: the sum stage's own carry node leaves S alone, and each
    output's energy, less the other's share at its own load, stays within 0.1 %."""
    root = fa_project(tmp_path)
    cell = read_cell(str(root), "egret_fa_1")
    corner = ch.corners(str(root))[0]
    case = next(case for case in ch.cases(cell) if case.pin == "B" and case.side == (("A", 0), ("CI", 1)))
    rows = isolation.measure(cell, corner, str(root / "build" / "extracted" / "egret_fa_1.spice"), str(tmp_path / "work"),
                             SLOW, LOADS, 2, {(case, 0)})
    assert sorted(rows) == ["CO from B fall when !A&CI", "S from B fall when !A&CI"]
    assert max(change for change, _, _ in rows.values()) < 0.1 * isolation.LIMIT


def test_one_output_or_missing_netlist_fails(tmp_path):
    root = project(tmp_path)
    done = run_cli(root, "egret_inv_2", "--corner", "typ_1p20V_25C")
    assert done.returncode == 1 and "has one output" in done.stderr
    root = fa_project(tmp_path / "second")
    os.remove(root / "build" / "extracted" / "egret_fa_1.spice")
    done = run_cli(root, "egret_fa_1", "--corner", "typ_1p20V_25C")
    assert done.returncode == 1 and re.search(r"netlist .*egret_fa_1.spice is missing", done.stderr)
    done = run_cli(root, "egret_fa_1", "--bench")
    assert done.returncode == 1 and "run as a signoff bench" in done.stderr
