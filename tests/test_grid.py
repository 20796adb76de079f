import os
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from egret import grid, liberty

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
LIBERTY = os.path.join(REPO, "lib", "egret_typ_1p20V_25C.lib")
NETLIST = os.path.join(REPO, "build", "extracted", "egret_inv_2.spice")
KIT_SLEWS = np.array([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]) * 1e-9
KIT_LOADS = np.array([0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]) * 1e-12

# The refined grid's worst between-points at the typical corner (reports/grid.md) and the kit grid's
# 135 ps, 23.9 fF point. On a coarser index each falls inside a larger grid cell, whose centre is taken instead.
PROBES = [(1.8852e-9, 0.0038625e-12), (0.4851e-9, 0.0038625e-12), (0.2517e-9, 0.0038625e-12), (0.1353e-9, 0.0239e-12)]
OPPOSITE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
MEASURES = {"cell_fall": "trig v(a{n}) val=0.6 rise=1 targ v(y{n}) val=0.6 fall=1",
            "cell_rise": "trig v(a{n}) val=0.6 fall=1 targ v(y{n}) val=0.6 rise=1",
            "fall_transition": "trig v(y{n}) val=0.96 fall=1 targ v(y{n}) val=0.24 fall=1",
            "rise_transition": "trig v(y{n}) val=0.24 rise=1 targ v(y{n}) val=0.96 rise=1"}


def measured(function, slews=KIT_SLEWS, loads=KIT_LOADS):
    """A dense table (grid and midpoints) of function(slew, load)."""
    wide_slews, wide_loads = grid.dense(slews, liberty.TIME), grid.dense(loads, liberty.CAP)
    return np.array([[function(slew, load) for load in wide_loads] for slew in wide_slews])


def added(function):
    misses = [error for error in grid.compare(KIT_SLEWS, KIT_LOADS, measured(function)) if not error.within]
    _, _, slews, loads = grid.refine(KIT_SLEWS, KIT_LOADS, misses)
    return slews, loads


# REFINEMENT

def test_bilinear_by_hand():
    table = np.array([[10.0, 20.0], [30.0, 60.0]])
    assert grid.bilinear([1.0, 2.0], [1.0, 3.0], table, 1.5, 2.0) == pytest.approx(30.0, rel=1e-12, abs=0)
    assert grid.bilinear([1.0, 2.0], [1.0, 3.0], table, 2.0, 1.0) == pytest.approx(30.0, rel=1e-12, abs=0)
    assert grid.bilinear([1.0, 2.0], [1.0, 3.0], table, 1.25, 3.0) == pytest.approx(30.0, rel=1e-12, abs=0)


def test_a_bilinear_table_needs_no_added_point():
    assert added(lambda slew, load: 20e-12 + 0.4 * slew + 3e3 * load + 5e12 * slew * load) == ([], [])


def test_a_kink_adds_exactly_its_interval_midpoint():
    middle = (KIT_SLEWS[3] + KIT_SLEWS[4]) / 2
    assert added(lambda slew, load: 50e-12 + 2e3 * load + 0.8 * max(0.0, slew - middle)) == (
        [pytest.approx(0.4851e-9, rel=1e-9, abs=0)], [])
    middle = (KIT_LOADS[1] + KIT_LOADS[2]) / 2
    assert added(lambda slew, load: 50e-12 + 0.3 * slew + 8e3 * max(0.0, load - middle)) == (
        [], [pytest.approx(0.0624e-12, rel=1e-9, abs=0)])


def test_a_miss_at_a_centre_alone_adds_both_midpoints():
    slews, loads = KIT_SLEWS[:2], KIT_LOADS[:2]
    table = np.full((3, 3), 100e-12)
    table[1, 1] = 120e-12
    misses = [error for error in grid.compare(slews, loads, table) if not error.within]
    assert [error.point.at for error in misses] == [(1, 1)]
    _, _, added_slews, added_loads = grid.refine(slews, loads, misses)
    assert added_slews == [pytest.approx(0.0576e-9, rel=1e-9, abs=0)]
    assert added_loads == [pytest.approx(0.0239e-12, rel=1e-9, abs=0)]


def test_bounds_just_inside_and_just_outside():
    # 5 % of 100 ps is the looser bound there, 2 ps of 20 ps.
    for reference, margin in ((100e-12, 5e-12), (20e-12, 2e-12)):
        for sign in (1, -1):
            assert grid.within(reference + sign * margin * 0.98, reference)
            assert not grid.within(reference + sign * margin * 1.02, reference)


def test_the_largest_error_in_either_order():
    point = grid.Between(1e-10, 1e-14, 0, None, (1, 0))
    small = grid.Error("egret_inv_2", "typ_1p20V_25C", ("Y", "A", ""), "cell_rise", point, 103e-12, 100e-12)
    big = grid.Error("egret_inv_2", "typ_1p20V_25C", ("Y", "A", ""), "cell_fall", point, 30e-12, 26e-12)
    assert grid.largest([small, big]) is big
    assert grid.largest([big, small]) is big
    assert big.share == pytest.approx(2.0, rel=1e-9, abs=0) and small.share == pytest.approx(0.6, rel=1e-9, abs=0)
    with pytest.raises(grid.GridError):
        grid.largest([])


def test_garbled_tables_fail():
    table = measured(lambda slew, load: 1e-11)
    with pytest.raises(grid.GridError, match="shape"):
        grid.compare(KIT_SLEWS, KIT_LOADS, table[:-1])
    table[3, 4] = np.nan
    with pytest.raises(grid.GridError, match="finite"):
        grid.compare(KIT_SLEWS, KIT_LOADS, table)


def fake_check(missing_rounds):
    """A check whose first missing_rounds calls miss at the centre of the first grid cell."""
    calls = []

    def check(root, cell, corners, slews, loads, folder, workers):
        calls.append((len(slews), len(loads)))
        table = measured(lambda slew, load: 50e-12, slews, loads)
        if len(calls) <= missing_rounds:
            table[1, 1] = 80e-12
        return grid.compare(slews, loads, table, "egret_inv_2", "typ_1p20V_25C", ("Y", "A", ""), "cell_fall")
    return check, calls


@pytest.mark.parametrize("missing_rounds, checks, left", [(2, 3, 0), (3, 3, 1)])
def test_rounds_stop_at_their_count(monkeypatch, missing_rounds, checks, left):
    check, calls = fake_check(missing_rounds)
    monkeypatch.setattr(grid, "check", check)
    monkeypatch.setattr(grid, "characteriser_grid", lambda cell: (KIT_SLEWS, KIT_LOADS))
    history = grid.study("", {"name": "egret_inv_2"}, [], "", 1, rounds=2)
    assert len(history) == checks and calls == [(7, 7), (8, 8), (9, 9)]
    assert len(history[-1].misses) == left
    assert [len(entry.added_slews) for entry in history] == [1, 1, 0]


def test_report_lists_what_stays_out_of_bounds(monkeypatch):
    corners = [{"name": "typ_1p20V_25C"}]
    run = {"command": "python3 -m egret.grid", "commit": "0123456789ab", "date": "today", "jobs": "3", "cores": 8, "load": "1.0"}
    times = {("kit", "typ_1p20V_25C"): 9.0, ("final", "typ_1p20V_25C"): 14.0}
    monkeypatch.setattr(grid, "characteriser_grid", lambda cell: (KIT_SLEWS, KIT_LOADS))
    for missing_rounds, listed in ((3, True), (2, False)):
        check, _ = fake_check(missing_rounds)
        monkeypatch.setattr(grid, "check", check)
        text = grid.report(run, {"egret_inv_2": grid.study("", {"name": "egret_inv_2"}, [], "", 1, rounds=2)}, times, corners)
        assert text.splitlines()[0] == "<!-- Generated by egret.grid (egret/grid.py); do not edit. -->"
        assert "`python3 -m egret.grid` at commit 0123456789ab, today, EGRET_JOBS=3 on 8 cores" in text
        assert ("`plan:case:grid_egret_inv_2_cell_fall_typ_1p20V_25C`" in text) == listed
        assert ("None. Every between-point" in text) != listed


# GRID FILE

def test_grid_file_reads_back(tmp_path):
    path = tmp_path / "grid.toml"
    grid.write_grid(str(path), [0.1353e-9, 0.0576e-9], [0.0239e-12])
    text = path.read_text()
    assert text.splitlines()[0] == "# Generated by egret.grid (egret/grid.py); do not edit."
    assert set(tomllib.loads(text)) == {"added_slews_ns", "added_loads_pf"}
    slews, loads = grid.read_grid(str(path))
    assert slews == pytest.approx([0.0576e-9, 0.1353e-9], rel=1e-9, abs=0)
    assert loads == pytest.approx([0.0239e-12], rel=1e-9, abs=0)
    grid.write_grid(str(path), [], [])
    assert [list(values) for values in grid.read_grid(str(path))] == [[], []]


@pytest.mark.parametrize("text, message", [
    ("added_slews_ns = [0.0576\nadded_loads_pf = []\n", "grid.toml"),
    ("added_slews_ns = [0.0576]\n", "added_loads_pf must be a list of numbers, has None"),
    ("added_slews_ns = [0.1353, 0.0576]\nadded_loads_pf = []\n", "each above the last"),
    ("added_slews_ns = [0.0576]\nadded_loads_pf = [-0.01]\n", "positive"),
    ("added_slews_ns = [\"0.0576\"]\nadded_loads_pf = []\n", "added_slews_ns must be a list of numbers"),
    ("added_slews_ns = []\nadded_loads_pf = []\nslews_ns = [0.0186]\n", "unknown key"),
])
def test_garbled_grid_file_fails(tmp_path, text, message):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    with pytest.raises(grid.GridError, match=message):
        grid.read_grid(str(path))


def test_missing_grid_file_fails(tmp_path):
    with pytest.raises(grid.GridError, match="missing"):
        grid.read_grid(str(tmp_path / "grid.toml"))


# NGSPICE

def committed_tables():
    assert os.path.isfile(LIBERTY), f"{LIBERTY} is missing"
    tables = grid.arc_tables(liberty.read_file(LIBERTY), "egret_inv_2")
    assert list(tables) == [("Y", "A", "")]
    return tables["Y", "A", ""]


def test_committed_index_holds_the_added_points():
    added_slews, added_loads = grid.read_grid(os.path.join(REPO, "cells", "egret_inv_2", "grid.toml"))
    wanted = (sorted([*KIT_SLEWS, *added_slews]), sorted([*KIT_LOADS, *added_loads]))
    for kind, index in committed_tables().items():
        for found, points, name, scale in zip(index, wanted, ("index_1", "index_2"), (liberty.TIME, liberty.CAP)):
            shown = [", ".join(f"{value / scale:.6g}" for value in values) for values in (found, points)]
            assert len(found) == len(points) and np.allclose(found, points, rtol=1e-6, atol=0), (
                f"{kind} {name} of the committed Liberty is ({shown[0]}), and grid.toml makes ({shown[1]})")


def centre(index, value):
    """The centre of the interval that holds value; one on a grid line takes the interval below."""
    k = int(np.clip(np.searchsorted(index, value, side="left") - 1, 0, len(index) - 2))
    return (index[k] + index[k + 1]) / 2


def test_between_points_against_a_second_simulation(tmp_path):
    assert os.path.isfile(NETLIST), f"{NETLIST} is missing (make extract)"
    tables = committed_tables()
    slews, loads, _ = tables["cell_rise"]

    # One inverter per probe, each driven by its own ramps: A rises (Y falls), settles, then falls (Y rises).
    lines, stop, points = [], 0.0, []
    for number, (slew, load) in enumerate(PROBES):
        slew, load = centre(slews, slew), centre(loads, load)
        points.append((slew, load))
        ramp, settle = slew / 0.6, slew / 0.6 + 0.5e-9 + 40 * 4e3 * (load + 10e-15)
        up, down = 0.1e-9, 0.1e-9 + settle
        stop = max(stop, down + settle)
        lines += [f"va{number} a{number} 0 pwl(0 0 {up:.6g} 0 {up + ramp:.6g} 1.2 {down:.6g} 1.2 {down + ramp:.6g} 0)",
                  f"cl{number} y{number} 0 {load:.6g}", f"x{number} y{number} a{number} vdd vss egret_inv_2"]
        lines += [f".meas tran {kind}_{number} {measure.format(n=number)}" for kind, measure in MEASURES.items()]

    pdk = os.environ["PDK_ROOT"]
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    deck = "\n".join(["* between-points of egret_inv_2", f".lib {models} mos_tt", f".include {NETLIST}", ".temp 25",
                      ".option method=gear reltol=1e-5", "vdd vdd 0 1.2", "vss vss 0 0", *lines,
                      f".tran 1p {stop:.6g}", ".end", ""])
    shutil.copyfile(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error|failed", text), text
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+_\d)\s*=\s*(\S+)", text)}
    assert len(found) == len(PROBES) * len(MEASURES), text

    # Every table at every point, and a swapped edge would show at one point of each kind or more.
    misses, swaps = [], set()
    for number, (slew, load) in enumerate(points):
        for kind, (first, second, values) in tables.items():
            value = grid.bilinear(first, second, values, slew, load)
            reference = found[f"{kind}_{number}"]
            if not grid.within(value, reference):
                misses.append(f"{kind} at {slew * 1e9:.6g} ns, {load * 1e12:.6g} pF: "
                              f"{value * 1e12:.2f} ps interpolated, {reference * 1e12:.2f} ps simulated")
            if not grid.within(value, found[f"{OPPOSITE[kind]}_{number}"]):
                swaps.add(kind)
    assert not misses, "; ".join(misses)
    assert swaps == set(MEASURES), swaps
