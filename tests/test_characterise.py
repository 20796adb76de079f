import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import one_line_naming, run_read_only
from egret import characterise as ch
from egret import liberty, spice
from egret.cell import CellError
from egret.cell import read as read_cell

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "characterise")
REPO = os.path.dirname(HERE)
SLEWS = np.array([0.0966e-9])
LOADS = np.array([0.001e-12, 0.0468e-12])

# Every pytest.approx here has abs=0, since its default absolute tolerance (1e-12) would pass any figure in SI units.


def make_gds(path, name, width, height):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, height))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(str(path))


def project(tmp_path, netlist="inv.spice", gds=True):
    """A small project tree: an inverter and a filler, the corners, layouts and the inverter's netlist."""
    root = tmp_path / "project"
    for name in ("egret_inv_2", "egret_fill_1"):
        (root / "cells" / name).mkdir(parents=True)
        shutil.copyfile(os.path.join(CASES, f"{name}.toml"), root / "cells" / name / "cell.toml")
        if gds:
            make_gds(root / "build" / "gds" / f"{name}.gds", name, 2.40 if name == "egret_inv_2" else 0.48, 5.04)
    shutil.copyfile(os.path.join(CASES, "budget.csv"), root / "cells" / "budget.csv")
    (root / "signoff").mkdir()
    shutil.copyfile(os.path.join(CASES, "limits.toml"), root / "signoff" / "egret.limits.toml")
    if netlist:
        (root / "build" / "extracted").mkdir(parents=True)
        shutil.copyfile(os.path.join(CASES, netlist), root / "build" / "extracted" / "egret_inv_2.spice")
    return root


def run_cli(root, *words):
    environment = dict(os.environ, PYTHONPATH=REPO, EGRET_JOBS="2")
    return subprocess.run([sys.executable, "-m", "egret.characterise", "--root", str(root), *words],
                          capture_output=True, text=True, env=environment)


# PURE PARTS

def test_worst_is_entry_by_entry_in_either_order():
    a = np.array([[3.0, 1.0], [2.0, 7.0]])
    b = np.array([[1.0, 4.0], [2.5, 6.0]])
    expected = np.array([[3.0, 4.0], [2.5, 7.0]])
    assert (ch.worst([a, b]) == expected).all()
    assert (ch.worst([b, a]) == expected).all()
    with pytest.raises(ch.CharacteriseError):
        ch.worst([a, np.ones((2, 3))])
    with pytest.raises(ch.CharacteriseError):
        ch.worst([a, np.array([[np.nan, 0], [0, 0]])])
    with pytest.raises(ch.CharacteriseError):
        ch.worst([])


def test_sense():
    assert ch.sense([(1, 0), (0, 1)]) == "negative_unate"
    assert ch.sense([(0, 1), (1, 0)]) == "negative_unate"
    assert ch.sense([(1, 1), (0, 0)]) == "positive_unate"
    assert ch.sense([(1, 1), (0, 0), (1, 0), (0, 1)]) == "non_unate"
    with pytest.raises(ch.CharacteriseError):
        ch.sense([])


def two_input(function):
    return {"name": "x", "ports": ["A", "B", "Y", "VDD", "VSS"],
            "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                     "Y": {"direction": "output", "function": function},
                     "VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}}}


def test_side_states():
    assert [(case.pin, case.side) for case in ch.cases(two_input("!(A&B)"))] == [("A", (("B", 1),)), ("B", (("A", 1),))]
    assert [(case.pin, case.side) for case in ch.cases(two_input("A|B"))] == [("A", (("B", 0),)), ("B", (("A", 0),))]
    assert len(ch.cases(two_input("A^B"))) == 4
    assert [case.side for case in ch.cases(two_input("!A"))] == [(("B", 0),), (("B", 1),)]


def test_per_state_groups_up_to_three_inputs():
    for count, expected in ((1, True), (2, True), (3, True), (4, False), (5, False)):
        names = [f"I{k}" for k in range(count)]
        cell = {"ports": ["Y", *names, "VDD", "VSS"],
                "pins": {"Y": {"direction": "output", "function": "&".join(names)}, **{name: {"direction": "input"} for name in names},
                         "VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}}}
        assert ch.per_state(cell) is expected, count


def test_corner_points():
    assert ch.corner_points(np.zeros(3), np.zeros(4)) == [(0, 0), (0, 3), (2, 0), (2, 3)]
    assert ch.corner_points(np.zeros(1), np.zeros(2)) == [(0, 0), (0, 1)]


def screened(cell, rising, falling, slews=None):
    """Screen figures of an XOR's A to Y arcs: rising holds the delays of Y's rising edge at two points for
    B = 0 and B = 1, slews their slews (default: half the delay); falling the delays of Y's falling edge."""
    by_side = {case.side: case for case in ch.cases(cell) if case.pin == "A"}
    low, high = by_side[(("B", 0),)], by_side[(("B", 1),)]

    def figures(delays, slews=None):
        slews = slews or [delay / 2 for delay in delays]
        return {"Y": {point: (delay, slew) for point, delay, slew in zip([(0, 0), (1, 1)], delays, slews)}}

    slews = slews or (None, None)
    return {(low, 1): figures(rising[0], slews[0]), (high, 0): figures(rising[1], slews[1]),
            (low, 0): figures(falling[0]), (high, 1): figures(falling[1])}, low, high


def test_screen_keeps_the_slowest_state_and_those_within_three_percent():
    cell = two_input("A^B")
    falling = ([50e-12, 80e-12], [10e-12, 20e-12])             # B = 0 is slowest at both points
    slow_slew = ((20e-12, 20e-12), (30e-12, 10e-12))
    for rising, slews, kept in ((([100e-12, 50e-12], [97.1e-12, 40e-12]), None, {0, 1}),   # 2.9 % short of the slowest
                                (([100e-12, 50e-12], [96.9e-12, 40e-12]), None, {0}),      # 3.1 % short
                                (([100e-12, 50e-12], [80e-12, 60e-12]), None, {0, 1}),     # each the slowest at one point
                                (([80e-12, 40e-12], [100e-12, 60e-12]), None, {1}),        # the other order
                                (([100e-12, 50e-12], [80e-12, 40e-12]), slow_slew, {0, 1})):  # the faster has the slower slew
        delays, low, high = screened(cell, rising, falling, *([slews] if slews else []))
        chosen = ch.slowest(cell, delays)
        assert {1 if case is high else 0 for case, rise in chosen if (case is low) == (rise == 1)} == kept, rising
        assert (low, 0) in chosen and (high, 1) not in chosen
        assert ch.slowest(cell, dict(reversed(list(delays.items())))) == chosen


def test_a_group_takes_the_slowest_state_entry_by_entry():
    cell = two_input("A^B")
    fast, slow = np.full((2, 2), 10e-12), np.full((2, 2), 10e-12)
    slow[0, 1], fast[1, 0] = 30e-12, 20e-12
    energy = np.full((2, 2), 4e-15)
    runs = {1: [(1, np.array([fast, fast, energy])), (0, np.array([slow, slow, 3 * energy]))],
            0: [(0, np.array([fast, fast, energy])), (1, np.array([slow, slow, energy]))]}
    group = ch.arc_group(cell, "Y", "A", None, runs)
    expected = np.maximum(fast, slow)
    assert (group["cell_rise"] == expected).all() and (group["fall_transition"] == expected).all()
    assert group["rise_power"] == pytest.approx(np.full((2, 2), 8e-15), rel=1e-12, abs=0)
    assert group["sense"] == "non_unate" and group["when"] is None
    group = ch.arc_group(cell, "Y", "A", {"B": 0}, {1: runs[1][:1], 0: runs[0][:1]})
    assert group["sense"] == "positive_unate" and group["when"] == {"B": 0}
    with pytest.raises(ch.CharacteriseError, match="no run makes Y fall from A when !B"):
        ch.arc_group(cell, "Y", "A", {"B": 0}, {1: runs[1][:1]})


def test_jobs(monkeypatch):
    monkeypatch.setenv("EGRET_JOBS", "3")
    assert ch.jobs() == 3
    monkeypatch.delenv("EGRET_JOBS")
    assert ch.jobs() == len(os.sched_getaffinity(0))
    # Under taskset -c 0,1 on a larger machine: two workers, whatever os.cpu_count says
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert ch.jobs() == 2
    for bad in ("0", "two", ""):
        monkeypatch.setenv("EGRET_JOBS", bad)
        with pytest.raises(ch.CharacteriseError):
            ch.jobs()


def test_area_from_the_boundary(tmp_path):
    make_gds(tmp_path / "a.gds", "egret_inv_2", 2.40, 5.04)
    assert ch.cell_area(str(tmp_path / "a.gds"), "egret_inv_2") == pytest.approx(12.096, rel=1e-9, abs=0)
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.cell_area(str(tmp_path / "none.gds"), "egret_inv_2")
    with pytest.raises(ch.CharacteriseError):
        ch.cell_area(str(tmp_path / "a.gds"), "egret_inv_4")
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("egret_inv_2").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "b.gds"))
    with pytest.raises(ch.CharacteriseError, match="prBoundary"):
        ch.cell_area(str(tmp_path / "b.gds"), "egret_inv_2")


def test_subckt_ports(tmp_path):
    assert ch.subckt_ports(os.path.join(CASES, "inv.spice"), "egret_inv_2") == ["Y", "A", "VDD", "VSS"]
    with pytest.raises(ch.CharacteriseError):
        ch.subckt_ports(os.path.join(CASES, "inv.spice"), "egret_inv_4")
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.subckt_ports(str(tmp_path / "none.spice"), "egret_inv_2")


def test_corners_and_cells_are_read_and_checked(tmp_path):
    root = project(tmp_path, netlist=None, gds=False)
    assert [(c["name"], c["process"], c["vdd"], c["temp"]) for c in ch.corners(str(root))] == [
        ("typ_1p20V_25C", "tt", 1.2, 25), ("slow_1p08V_125C", "ss", 1.08, 125)]
    limits = root / "signoff" / "egret.limits.toml"
    limits.write_text(limits.read_text().replace('process = "ss"\n', ""))
    with pytest.raises(ch.CharacteriseError, match="process"):
        ch.corners(str(root))
    toml = root / "cells" / "egret_inv_2" / "cell.toml"
    toml.write_text(toml.read_text().replace('function = "!A"\n', ""))
    with pytest.raises(CellError, match="function"):
        read_cell(str(root), "egret_inv_2")


def test_kit_grid(tmp_path):
    root = str(tmp_path)
    slews, loads = ch.grid(root, {"name": "egret_inv_2", "kit_counterpart": "sg13g2_inv_2", "drive": 2})
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.0186e-9, rel=1e-9, abs=0) and slews[-1] == pytest.approx(2.5074e-9, rel=1e-9, abs=0)
    assert loads[0] == pytest.approx(0.001e-12, rel=1e-9, abs=0) and loads[-1] == pytest.approx(0.6e-12, rel=1e-9, abs=0)
    slews1, loads1 = ch.grid(root, {"name": "egret_inv_3", "kit_counterpart": "", "drive": 3})
    assert loads1[-1] == pytest.approx(3 * 0.3e-12, rel=1e-9, abs=0)
    with pytest.raises(ch.CharacteriseError):
        ch.grid(root, {"name": "egret_inv_2", "kit_counterpart": "nokit_inv_2", "drive": 2})


INV_2 = {"name": "egret_inv_2", "kit_counterpart": "sg13g2_inv_2", "drive": 2}


def added_grid(tmp_path, text):
    folder = tmp_path / "cells" / "egret_inv_2"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "grid.toml").write_text("# Generated by egret.grid; do not edit.\n" + text)
    return ch.grid(str(tmp_path), INV_2)


def test_added_grid_points_are_merged(tmp_path):
    kit_slews, kit_loads = ch.grid(str(tmp_path), INV_2)
    slews, loads = added_grid(tmp_path, "added_slews_ns = [2.0, 0.135]\nadded_loads_pf = []\n")
    assert slews * 1e9 == pytest.approx([0.0186, 0.0966, 0.135, 0.174, 0.3294, 0.6408, 1.263, 2.0, 2.5074], rel=1e-9, abs=0)
    assert (loads == kit_loads).all()

    # Just inside the kit's first and last points
    slews, loads = added_grid(tmp_path, "added_slews_ns = []\nadded_loads_pf = [0.599999, 0.001001, 0.0239]\n")
    assert (slews == kit_slews).all()
    assert loads * 1e12 == pytest.approx([0.001, 0.001001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.599999, 0.6],
                                         rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    ("added_slews_ns = [0.0186]\nadded_loads_pf = []\n", "strictly between"),
    ("added_slews_ns = [2.5074]\nadded_loads_pf = []\n", "strictly between"),
    ("added_slews_ns = [0.01]\nadded_loads_pf = []\n", "strictly between"),
    ("added_slews_ns = []\nadded_loads_pf = [0.7]\n", "strictly between"),
    ("added_slews_ns = []\nadded_loads_pf = [-0.1]\n", "strictly between"),
    ("added_slews_ns = [0.174]\nadded_loads_pf = []\n", "repeats"),
    ("added_slews_ns = [0.135, 0.135]\nadded_loads_pf = []\n", "repeats"),
    ("added_slews_ns = []\nadded_loads_pf = [0.0239, 0.0239]\n", "repeats"),
    ("added_slews_ns = [0.135\nadded_loads_pf = []\n", "grid.toml"),
    ("added_slews_ns = []\nadded_loads_pf = []\nadded_points = []\n", "unknown key added_points"),
    ("added_slews_ns = []\n", "added_loads_pf must be a list"),
    ("added_slews_ns = ['0.135']\nadded_loads_pf = []\n", "added_slews_ns must be a list"),
    ("added_slews_ns = 0.135\nadded_loads_pf = []\n", "added_slews_ns must be a list"),
    ("added_slews_ns = [true]\nadded_loads_pf = []\n", "added_slews_ns must be a list"),
    ("added_slews_ns = [nan]\nadded_loads_pf = []\n", "added_slews_ns must be a list"),
])
def test_bad_added_grid_points_fail(tmp_path, text, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        added_grid(tmp_path, text)


def test_split_energy_with_two_outputs_at_their_own_loads():
    # A full adder's A edge: VDD gives 500 fJ, VSS takes 300 fJ; S at 0.3 pF holds 216 fJ, CO at 0.1 pF 72 fJ.
    energies = ch.split_energy(500e-15, 300e-15, {"S": 0.3e-12 * 1.2, "CO": -0.1e-12 * 1.2}, 1.2, "A")
    assert set(energies) == {"S", "CO"}
    assert energies["S"] == pytest.approx((400e-15 - 216e-15 - 72e-15) / 2, rel=1e-9, abs=0)
    assert energies["CO"] == pytest.approx(56e-15, rel=1e-9, abs=0)


def test_split_energy_with_no_output_goes_on_the_input():
    # A multiplexer's S edge with A0 = A1: the mean of 10 fJ and 6 fJ, and no load term.
    assert ch.split_energy(10e-15, 6e-15, {}, 1.2, "S") == {"S": pytest.approx(8e-15, rel=1e-9, abs=0)}


def test_split_energy_over_a_cycle_keeps_the_sum():
    # 20 fF on Y. Y rises: VDD gives 26 fC, VSS takes 3 fC. Y falls: VDD gives 1 fC, VSS takes 24 fC.
    vdd, load = 1.2, 20e-15
    rise = ch.split_energy(vdd * 26e-15, vdd * 3e-15, {"Y": load * vdd}, vdd, "A")["Y"]
    fall = ch.split_energy(vdd * 1e-15, vdd * 24e-15, {"Y": -load * vdd}, vdd, "A")["Y"]
    assert rise == pytest.approx(17.4e-15 - 14.4e-15, rel=1e-9, abs=0)
    assert fall == pytest.approx(15.0e-15 - 14.4e-15, rel=1e-9, abs=0)
    # VDD over the cycle less C * V^2: 32.4 fJ - 28.8 fJ
    assert rise + fall == pytest.approx(3.6e-15, rel=1e-9, abs=0)


NO_CURRENT = {"A": 0.0, "VDD": 0.0, "VSS": 0.0}


def synthetic(rise=0, begin=None, end=None, settled=0.3e-9):
    """A point of the inverter into 10 fF (its input falls unless rise is 1), and printed figures for it:
    the output settles at `settled` and the window ends MARGIN of that span later."""
    with open(os.path.join(CASES, "egret_inv_2.toml"), "rb") as handle:
        cell = tomllib.load(handle)
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    point = ch.Point(ch.cases(cell)[0], rise, 0.1e-9, 10e-15, (0, 0))
    start, end_of_ramp, _, _ = ch.timing(cell, point)
    window = ch.window_end(start, end_of_ramp, settled)
    found = {"tin": 1.0e-10, "tset": settled, "twin": window, "tend": window, "points": 400,
             "tmid0": 1.3e-10, "tlow0": 1.2e-10, "thigh0": 1.5e-10,
             "vbegin0": 1.2 * rise if begin is None else begin, "vend0": 1.2 * (1 - rise) if end is None else end,
             "qload0": -12e-15 if rise else 12e-15, "qdd": -20e-15, "qss": 5e-15, "qin": 7e-15}
    return cell, corner, point, found


def test_transient_figures_by_hand():
    cell, corner, point, found = synthetic()
    figures, charge = ch.transient_figures(cell, corner, point, found, "deck.sp", NO_CURRENT)
    delay, transition, energy = figures["Y"]
    assert delay == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert transition == pytest.approx(30e-12, rel=1e-9, abs=0)
    # VDD gave 20 fC at 1.2 V = 24 fJ, VSS took 5 fC = 6 fJ; half of the 12 fC its 10 fF load took, times
    # 1.2 V, is the load's.
    assert energy == pytest.approx(15e-15 - 7.2e-15, rel=1e-9, abs=0)
    assert charge == pytest.approx(7e-15, rel=1e-9, abs=0)

    # The load term is the load's own integrated charge, not C * VDD: 11.9 fC leaves 0.06 fJ more.
    figures, _ = ch.transient_figures(cell, corner, point, dict(found, qload0=11.9e-15), "deck.sp", NO_CURRENT)
    assert figures["Y"][2] == pytest.approx(15e-15 - 7.14e-15, rel=1e-9, abs=0)

    # The window: settled at 300 ps, after the ramp's end at 20 + 166.7 ps, so it ends at 300 ps + half of
    # the 280 ps since the edge's start, 440 ps. A standing 1 uA from VDD to VSS over those 420 ps is removed.
    start = ch.timing(cell, point)[0]
    assert found["twin"] - start == pytest.approx(420e-12, rel=1e-9, abs=0)
    figures, _ = ch.transient_figures(cell, corner, point, found, "deck.sp", {"A": 0.0, "VDD": -1e-6, "VSS": 1e-6})
    standing = 1.2 * 1e-6 * 420e-12
    assert figures["Y"][2] == pytest.approx(15e-15 - standing - 7.2e-15, rel=1e-9, abs=0)


def test_window_ends_after_the_ramp_too():
    # A slow ramp ends after the output settles: the window runs from the ramp's end.
    assert ch.window_end(20e-12, 4.2e-9, 3.0e-9) == pytest.approx(4.2e-9 + 0.5 * 4.18e-9, rel=1e-12, abs=0)
    assert ch.window_end(20e-12, 4.2e-9, 5.0e-9) == pytest.approx(5.0e-9 + 0.5 * 4.98e-9, rel=1e-12, abs=0)
    # The run is long enough for the reference's window of a point that settles just before the limit.
    for reference in (False, True):
        limit = 1e-9
        window = ch.window_end(0.0, 0.5e-9, limit)
        if reference:
            window *= ch.REFERENCE_WINDOW
        assert ch.run_length(limit, reference) > window


def test_unsettled_short_or_misplaced_window_fails():
    cell, corner, point, found = synthetic()
    limit = ch.timing(cell, point)[2]
    for change, message in (({"tset": limit}, "had not settled"), ({"tend": found["twin"] * 0.999}, "before its window"),
                            ({"twin": found["twin"] * 1.001}, "the window ends at")):
        bad = dict(found, **change)
        with pytest.raises(ch.CharacteriseError, match=message):
            ch.transient_figures(cell, corner, point, bad, "deck.sp", NO_CURRENT)


def check_limit(rise, begin, end, message):
    cell, corner, point, found = synthetic(rise, begin, end)
    if message is None:
        ch.transient_figures(cell, corner, point, found, "deck.sp", NO_CURRENT)
    else:
        with pytest.raises(ch.CharacteriseError, match=message):
            ch.transient_figures(cell, corner, point, found, "deck.sp", NO_CURRENT)


def test_settling_and_start_limits():
    for end, message in ((1.2 - 0.0009 * 1.2, None), (1.2 - 0.0011 * 1.2, "settled")):
        check_limit(0, None, end, message)
    for begin, message in ((0.099 * 1.2, None), (0.101 * 1.2, "starts")):
        check_limit(0, begin, None, message)

    # Exactly at each limit passes and the next float past it fails. Y starts low when A falls and
    # ends low when A rises, so the distance from the rail is the figure itself, with no rounding.
    started, settled = ch.STARTED * 1.2, ch.SETTLED * 1.2
    for begin in (started, -started):
        check_limit(0, begin, None, None)
        check_limit(0, math.nextafter(begin, math.copysign(math.inf, begin)), None, "starts")
    for end in (settled, -settled):
        check_limit(1, None, end, None)
        check_limit(1, None, math.nextafter(end, math.copysign(math.inf, end)), "settled")


def test_missing_or_garbled_figures_fail(tmp_path):
    root = project(tmp_path)
    cell = read_cell(str(root), "egret_inv_2")
    corner = ch.corners(str(root))[0]
    chunks = ch.plan(cell, corner, str(root / "build" / "extracted" / "egret_inv_2.spice"), str(tmp_path / "w"), SLEWS, LOADS)
    transient, leakage = chunks[0], chunks[-1]
    transient.standing = {ch.state_key(state): NO_CURRENT for state in leakage.points}
    for chunk in (transient, leakage):
        with pytest.raises(ch.CharacteriseError, match="lacks the figures") as error:
            ch.read_log(chunk, "EGRET begin 0\nEGRET end 0\n")
        assert ch.deck_path(chunk) in str(error.value)
        with pytest.raises(ch.CharacteriseError, match="printed nothing"):
            ch.read_log(chunk, "")
        with pytest.raises(ch.CharacteriseError, match="no number") as error:
            ch.read_log(chunk, "EGRET begin 0\ntin = 1.0e-10x\nEGRET end 0\n")
        assert ch.deck_path(chunk) in str(error.value)
    with pytest.raises(ch.CharacteriseError) as error:
        ch.read_log(transient, "EGRET begin 0\nEGRET end 0\n")
    assert "vbegin0" in str(error.value) and "qss" in str(error.value)

    # One figure short of a whole point
    for name in ("vbegin0", "qss", "twin", "points"):
        cell, corner, point, found = synthetic()
        del found[name]
        with pytest.raises(ch.CharacteriseError, match=f"deck.sp: .* lacks the figure {name}$"):
            ch.transient_figures(cell, corner, point, found, "deck.sp", NO_CURRENT)
    with pytest.raises(ch.CharacteriseError, match="lacks the figures i_vdd, i_vss$"):
        ch.leakage_figure(cell, corner, {"A": 1}, {"i_a": 1e-12}, "deck.sp")

    # A transient whose final state has no operating point
    transient.standing = {}
    with pytest.raises(ch.CharacteriseError, match="no operating point of the state"):
        ch.read_log(transient, "EGRET begin 0\nEGRET end 0\n")


def test_help_prints_the_description(capsys):
    with pytest.raises(SystemExit):
        ch.main(["--help"])
    assert ch.DESCRIPTION in capsys.readouterr().out.replace("\n", " ")


# NGSPICE

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """The inverter fixture characterised once at the typical corner on the 1 x 2 grid."""
    root = project(tmp_path_factory.mktemp("characterised"))
    corner = ch.corners(str(root))[0]
    out = root / "build" / "lib"
    paths = ch.characterise(str(root), ["egret_inv_2", "egret_fill_1"], [corner], str(out), str(root / "build" / "extracted"),
                            str(root / "build" / "gds"), str(root / "build" / "work"), workers=2,
                            grids={"egret_inv_2": (SLEWS, LOADS)})
    assert [os.path.basename(path) for path in paths] == ["egret_typ_1p20V_25C.lib"]
    return root, liberty.read_file(paths[0])


def second_run(root, tmp_path, body, name, cell="egret_inv_2"):
    """Run an independent deck (netlist-level .meas), and return {name: value} of what it measured."""
    folder = tmp_path / name
    folder.mkdir()
    pdk = os.environ["PDK_ROOT"]
    shutil.copyfile(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    deck = (f"* second run: {name}\n.lib {models} mos_tt\n.include {root}/build/extracted/{cell}.spice\n.temp 25\n"
            ".option method=gear reltol=1e-5\nvdd vdd 0 1.2\nvss vss 0 0\n" + body + "\n.end\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error|failed", text), text
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", text)}


def test_one_point_against_a_second_simulation(characterised, tmp_path):
    root, library = characterised
    cell = library.find("cell", "egret_inv_2")
    timing = cell.find("pin", "Y").all("timing")[0]
    tables = {kind: timing.all(kind)[0].table()[2] * 1e-9 for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    ramp = SLEWS[0] / 0.6                        # the whole ramp of a 20-80 % slew
    heavy, light = LOADS[1], LOADS[0]
    body = (f"vin a 0 pwl(0 0 100p 0 {100e-12 + ramp:.6g} 1.2 2n 1.2 {2e-9 + ramp:.6g} 0)\n"
            f"cl y 0 {heavy:.6g}\nx1 y a vdd vss egret_inv_2\n.tran 0.5p 4n\n"
            ".meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n"
            ".meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1\n"
            ".meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1\n"
            ".meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1\n")
    found = second_run(root, tmp_path, body, "timing")
    for kind, name in (("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
                       ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")):
        assert tables[kind][0, 1] == pytest.approx(found[name], rel=0.02, abs=0), kind
    # Rise and fall differ here, so a swap would show.
    assert abs(found["rise_delay"] / found["fall_delay"] - 1) > 0.1
    assert abs(tables["cell_rise"][0, 1] / tables["cell_fall"][0, 1] - 1) > 0.1


def test_energy_capacitance_and_leakage_against_second_simulations(characterised, tmp_path):
    root, library = characterised
    cell = library.find("cell", "egret_inv_2")
    power = cell.find("pin", "Y").all("internal_power")[0]
    rise_power = power.all("rise_power")[0].table()[2][0, 0] * 1e-12          # pJ -> J
    fall_power = power.all("fall_power")[0].table()[2][0, 0] * 1e-12
    ramp, load = SLEWS[0] / 0.6, LOADS[0]
    # Energy: one whole cycle, as VDD gives it: both internal energies plus C * V^2 of the load.
    body = (f"vin a 0 pwl(0 0 100p 0 {100e-12 + ramp:.6g} 1.2 2n 1.2 {2e-9 + ramp:.6g} 0)\n"
            f"cl y 0 {load:.6g}\nx1 y a vdd vss egret_inv_2\n.tran 0.5p 4n\n.meas tran qcycle integ i(vdd) from=0 to=4n\n")
    cycle = -1.2 * second_run(root, tmp_path, body, "energy")["qcycle"]
    assert rise_power + fall_power + load * 1.44 == pytest.approx(cycle, rel=0.03, abs=0)
    # Each edge: the mean of VDD's and VSS's energy over its own window, standing current removed, less half C * V^2.
    body = (f"vin a 0 pwl(0 0 100p 0 {100e-12 + ramp:.6g} 1.2 2n 1.2 {2e-9 + ramp:.6g} 0)\n"
            f"cl y 0 {load:.6g}\nx1 y a vdd vss egret_inv_2\n.tran 0.5p 4n\n"
            ".meas tran qddup integ i(vdd) from=100p to=2n\n.meas tran qssup integ i(vss) from=100p to=2n\n"
            ".meas tran iddup find i(vdd) at=2n\n.meas tran issup find i(vss) at=2n\n"
            ".meas tran qdddown integ i(vdd) from=2n to=4n\n.meas tran qssdown integ i(vss) from=2n to=4n\n"
            ".meas tran idddown find i(vdd) at=4n\n.meas tran issdown find i(vss) at=4n\n")
    found = second_run(root, tmp_path, body, "edges")
    edge = {}
    for name in ("up", "down"):
        span = 1.9e-9 if name == "up" else 2e-9
        supplied = -1.2 * (found[f"qdd{name}"] - found[f"idd{name}"] * span)
        taken = 1.2 * (found[f"qss{name}"] - found[f"iss{name}"] * span)
        edge[name] = (supplied + taken) / 2 - load * 1.44 / 2
    assert fall_power == pytest.approx(edge["up"], rel=0.03, abs=0)       # A rises, Y falls
    assert rise_power == pytest.approx(edge["down"], rel=0.03, abs=0)
    # The two edges differ here, so a swap would show.
    assert abs(edge["down"] / edge["up"] - 1) > 0.1
    # Capacitance: the charge through a 10 kOhm resistor, from the voltage across it, over a full swing each way.
    body = ("vs s 0 pwl(0 0 100p 0 110p 1.2 3n 1.2 3.01n 0)\nrs s a 10k\nbacross across 0 v=v(s)-v(a)\n"
            f"cl y 0 {load:.6g}\nx1 y a vdd vss egret_inv_2\n.tran 0.5p 6n\n"
            ".meas tran vrise integ v(across) from=0 to=3n\n.meas tran vfall integ v(across) from=3n to=6n\n")
    found = second_run(root, tmp_path, body, "capacitance")
    pin = cell.find("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) * 1e-12 == pytest.approx(found["vrise"] / 10e3 / 1.2, rel=0.02, abs=0)
    assert float(pin.attributes["fall_capacitance"]) * 1e-12 == pytest.approx(-found["vfall"] / 10e3 / 1.2, rel=0.02, abs=0)
    # Leakage: a DC sweep of the input over both levels; the power of every source.
    body = ("vin a 0 0\nx1 y a vdd vss egret_inv_2\n.dc vin 0 1.2 1.2\n"
            ".meas dc idd0 find i(vdd) at=0\n.meas dc idd1 find i(vdd) at=1.2\n.meas dc iin1 find i(vin) at=1.2\n")
    found = second_run(root, tmp_path, body, "leakage")
    states = {group.attributes["when"]: float(group.attributes["value"]) * 1e-12 for group in cell.all("leakage_power")}
    assert states["!A"] == pytest.approx(-1.2 * found["idd0"], rel=0.02, abs=0)
    assert states["A"] == pytest.approx(-1.2 * (found["idd1"] + found["iin1"]), rel=0.02, abs=0)
    assert float(cell.attributes["cell_leakage_power"]) * 1e-12 == pytest.approx((states["A"] + states["!A"]) / 2, rel=1e-4, abs=0)
    assert float(cell.attributes["area"]) == pytest.approx(12.096, rel=1e-9, abs=0)
    assert float(library.find("cell", "egret_fill_1").attributes["area"]) == pytest.approx(0.48 * 5.04, rel=1e-9, abs=0)


def test_cycle_energy_keeps_the_sum_of_the_vdd_only_split(characterised):
    root, library = characterised
    power = library.find("cell", "egret_inv_2").find("pin", "Y").all("internal_power")[0]
    rise_power = power.all("rise_power")[0].table()[2][0] * 1e-12
    fall_power = power.all("fall_power")[0].table()[2][0] * 1e-12

    # From the same runs' logs: VDD's energy over both edges, standing current removed, less C * V^2.
    cell = read_cell(str(root), "egret_inv_2")
    corner = ch.corners(str(root))[0]
    chunks = ch.plan(cell, corner, str(root / "build" / "extracted" / "egret_inv_2.spice"), str(root / "build" / "work"),
                     SLEWS, LOADS)
    chunk, leakage = chunks[0], chunks[-1]
    with open(os.path.join(leakage.folder, "deck.log")) as handle:
        states = ch.spice.blocks(handle.read())
    standing = {state["A"]: states[number]["i_vdd"] for number, state in enumerate(leakage.points)}
    with open(os.path.join(chunk.folder, "deck.log")) as handle:
        printed = ch.spice.blocks(handle.read())
    supplied, moved = np.zeros(len(LOADS)), np.zeros(len(LOADS))
    for number, point in enumerate(chunk.points):
        start = ch.timing(cell, point)[0]
        found = printed[number]
        supplied[point.at[1]] += -1.2 * (found["qdd"] - standing[point.rise] * (found["twin"] - start))
        moved[point.at[1]] += abs(found["qload0"]) / 2
    # The load's charge is what the run integrated, within 0.1 % of C * VDD each way.
    assert moved == pytest.approx(LOADS * 1.2, rel=1e-3, abs=0)
    assert rise_power + fall_power == pytest.approx(supplied - 1.2 * moved, rel=1e-3, abs=0)

    # A VDD-only split left fall_power below zero at these points.
    assert (fall_power > 0).all() and (rise_power > 0).all()


def test_ngspice_error_fails_and_writes_no_liberty(tmp_path):
    root = project(tmp_path, netlist="nokit_inv.spice")
    done = run_cli(root, "--corner", "typ_1p20V_25C")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    out = root / "build" / "lib"
    assert not out.exists() or os.listdir(out) == []


def test_failed_measurement_fails_and_writes_no_liberty(tmp_path):
    root = project(tmp_path, netlist="stuck_inv.spice")
    done = run_cli(root, "--corner", "typ_1p20V_25C", "--cells", "egret_inv_2")
    assert done.returncode != 0, done.stdout
    out = root / "build" / "lib"
    assert not out.exists() or os.listdir(out) == []


def test_missing_inputs_fail(tmp_path):
    root = project(tmp_path, netlist=None)
    done = run_cli(root, "--corner", "typ_1p20V_25C")
    assert done.returncode != 0 and "netlist" in done.stderr and "missing" in done.stderr
    root = project(tmp_path / "second", gds=False)
    done = run_cli(root, "--corner", "typ_1p20V_25C")
    assert done.returncode != 0 and "layout" in done.stderr and "missing" in done.stderr
    done = run_cli(root, "--corner", "nokit_corner")
    assert done.returncode != 0 and "no corner" in done.stderr


@pytest.mark.parametrize("cut", [
    lambda text: text[:text.index(".ends")],
    lambda text: text[:text.index(".ends") + len(".ends egret_inv")],
    lambda text: text[:len(text) // 2],
])
def test_netlist_cut_short_is_named_before_ngspice(tmp_path, cut):
    root = project(tmp_path)
    netlist = root / "build" / "extracted" / "egret_inv_2.spice"
    netlist.write_text(cut(netlist.read_text()))
    done = run_cli(root, "--corner", "typ_1p20V_25C")
    assert one_line_naming(done, netlist), done.stderr
    assert "cut short" in done.stderr
    assert not (root / "build" / "characterise").exists()


@pytest.mark.parametrize("text, fault", [
    (".subckt a x\n.ends a\n", None),
    (".subckt a x\n.subckt b y\n.ends\n.ends a\n", None),
    (".subckt a x\n.subckt b y\n.ends b\n", "is cut short: .subckt a has no .ends"),
    (".subckt a x\n.ends a\n.ends a\n", ".ends with no .subckt open"),
    (".subckt a x\nr1 x 0 1k\n.end\n", "is cut short: .subckt a has no .ends"),
])
def test_check_netlist_pairs_every_subckt_with_its_ends(tmp_path, text, fault):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    if fault is None:
        spice.check_netlist(str(path))
    else:
        with pytest.raises(spice.SpiceError, match=re.escape(fault)):
            spice.check_netlist(str(path))


def test_read_only_build_folder_fails_in_one_line_before_any_run(tmp_path):
    root = project(tmp_path)
    environment = dict(os.environ, PYTHONPATH=REPO, EGRET_JOBS="2")
    done = run_read_only(root / "build", [sys.executable, "-m", "egret.characterise", "--root", str(root), "--corner", "typ_1p20V_25C"],
                         env=environment)
    assert one_line_naming(done, root / "build" / "characterise"), done.stderr
    assert "cannot write" in done.stderr and not (root / "build" / "lib").exists()


def test_decks_keep_memory_bounded(tmp_path):
    root = project(tmp_path)
    cell = read_cell(str(root), "egret_inv_2")
    corner = ch.corners(str(root))[0]
    chunks = ch.plan(cell, corner, str(root / "build" / "extracted" / "egret_inv_2.spice"), str(tmp_path / "w"),
                     SLEWS, LOADS)
    assert len({chunk.folder for chunk in chunks}) == len(chunks)
    for chunk in chunks:
        text = ch.deck(chunk)
        lines = [line.strip() for line in text.splitlines()]
        saves = {line for line in lines if line.startswith("save ")}
        assert saves == {"save v(n_a) v(n_y) i(v_a) i(v_vdd) i(v_vss) i(v_load_y)"}, saves
        analyses = [line for line in lines if line.startswith(("tran ", "op"))]
        destroys = [line for line in lines if line == "destroy all"]
        assert len(analyses) == len(chunk.points) == len(destroys)
        assert not any(line.startswith(("write", "set filetype", ".save", "rawfile")) for line in lines)
        # destroy all follows each analysis before the next one starts, and the saves, which delete all
        # drops with the stop conditions, stand again before every analysis.
        order = [("run" if line.startswith(("tran ", "op")) else "destroy" if line == "destroy all"
                  else "save" if line.startswith("save ") else "delete")
                 for line in lines if line.startswith(("tran ", "op", "save ")) or line in ("destroy all", "delete all")]
        runs = [word for word in order if word in ("run", "destroy")]
        assert runs == ["run", "destroy"] * len(chunk.points)
        for k, word in enumerate(order):
            if word == "run":
                last = max((j for j in range(k) if order[j] in ("save", "delete")), default=None)
                assert last is not None and order[last] == "save"


# SIDE STATES IN NGSPICE

def xor_project(tmp_path):
    root = tmp_path / "project"
    (root / "cells" / "egret_xor2_1").mkdir(parents=True)
    shutil.copyfile(os.path.join(CASES, "egret_xor2_1.toml"), root / "cells" / "egret_xor2_1" / "cell.toml")
    make_gds(root / "build" / "gds" / "egret_xor2_1.gds", "egret_xor2_1", 4.80, 5.04)
    (root / "signoff").mkdir()
    shutil.copyfile(os.path.join(CASES, "limits.toml"), root / "signoff" / "egret.limits.toml")
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copyfile(os.path.join(CASES, "xor.spice"), root / "build" / "extracted" / "egret_xor2_1.spice")
    return root


def xor_library(root):
    corner = ch.corners(str(root))[0]
    paths = ch.characterise(str(root), ["egret_xor2_1"], [corner], str(root / "build" / "lib"), str(root / "build" / "extracted"),
                            str(root / "build" / "gds"), str(root / "build" / "work"), workers=2,
                            grids={"egret_xor2_1": (SLEWS, LOADS)})
    return liberty.read_file(paths[0]).find("cell", "egret_xor2_1").find("pin", "X")


def groups(pin, kind):
    """{(related pin, when): group} of one kind of group."""
    return {(group.attributes["related_pin"].strip('"'), group.attributes.get("when", "").strip('"')): group
            for group in pin.all(kind)}


@pytest.fixture(scope="module")
def xor_characterised(tmp_path_factory):
    root = xor_project(tmp_path_factory.mktemp("xor"))
    return root, xor_library(root)


def test_xor_has_a_group_per_side_state_and_a_slowest_default(xor_characterised):
    _, pin = xor_characterised
    timing, power = groups(pin, "timing"), groups(pin, "internal_power")
    assert sorted(timing) == sorted(power) == [("A", ""), ("A", "!B"), ("A", "B"), ("B", ""), ("B", "!A"), ("B", "A")]
    for related, other in (("A", "B"), ("B", "A")):
        low, high, default = timing[related, f"!{other}"], timing[related, other], timing[related, ""]
        assert low.attributes["timing_sense"] == "positive_unate" and high.attributes["timing_sense"] == "negative_unate"
        assert default.attributes["timing_sense"] == "non_unate"
        assert low.attributes["sdf_cond"] == f"({other} == 1'b0)"
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            states = [group.all(kind)[0].table()[2] for group in (low, high)]
            assert (default.all(kind)[0].table()[2] == np.maximum(*states)).all(), kind
        # The side state changes the energy of an edge by far more than the figures' accuracy.
        falls = [power[related, state].all("fall_power")[0].table()[2][0, 0] for state in (f"!{other}", other)]
        assert max(falls) / min(falls) > 1.5


def test_xor_state_energy_against_a_second_simulation(xor_characterised, tmp_path):
    """The floating-node point: with A and B high the NOR2's series node floats and drifts for far longer
    than the window. A second simulation integrates the same edge over 20 ns, removing the final state's DC
    currents from its own operating point; what it gains over our window is the tail that the window leaves
    to the state's leakage."""
    root, pin = xor_characterised
    state = groups(pin, "internal_power")["A", "B"]
    fall_power = state.all("fall_power")[0].table()[2][0, 0] * 1e-12          # A rises, X falls
    rise_power = state.all("rise_power")[0].table()[2][0, 0] * 1e-12          # A falls, X rises
    ramp, load = SLEWS[0] / 0.6, LOADS[0]
    found = second_run(root, tmp_path, "vb b 0 1.2\nva a 0 1.2\nx1 x a b vdd vss egret_xor2_1\n.dc va 0 1.2 1.2\n"
                       ".meas dc iddop find i(vdd) at=1.2\n.meas dc issop find i(vss) at=1.2\n", "xor_op", cell="egret_xor2_1")
    standing = (found["iddop"], found["issop"])
    body = (f"vb b 0 1.2\nva a 0 pwl(0 0 100p 0 {100e-12 + ramp:.6g} 1.2)\n"
            f"cl x 0 {load:.6g}\nx1 x a b vdd vss egret_xor2_1\n.tran 0.5p 20.1n\n"
            ".meas tran qdd integ i(vdd) from=100p to=20.1n\n.meas tran qss integ i(vss) from=100p to=20.1n\n")
    found = second_run(root, tmp_path, body, "xor_long", cell="egret_xor2_1")
    supplied = -1.2 * (found["qdd"] - standing[0] * 20e-9)
    taken = 1.2 * (found["qss"] - standing[1] * 20e-9)
    long = (supplied + taken) / 2 - load * 1.44 / 2
    # Measured at this point: 3.30 fJ in our window, 8.9 % more over 20 ns. The tail must be there, and bounded.
    assert 0.005 < long / fall_power - 1 < 0.12
    # The other edge ends in A low and B high, where no node floats: it differs by far more, so a swap would show.
    assert rise_power / fall_power > 1.3


def test_screen_of_a_wide_cell_keeps_one_group_of_the_slowest_states(xor_characterised, tmp_path, monkeypatch, capsys):
    _, per_state = xor_characterised
    monkeypatch.setattr(ch, "PER_STATE_INPUTS", 1)
    pin = xor_library(xor_project(tmp_path))
    assert "4 side states, 16 screen and" in capsys.readouterr().out
    timing = groups(pin, "timing")
    assert sorted(timing) == [("A", ""), ("B", "")]
    for related in ("A", "B"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            expected = groups(per_state, "timing")[related, ""].all(kind)[0].table()[2]
            assert timing[related, ""].all(kind)[0].table()[2] == pytest.approx(expected, rel=1e-6, abs=0), kind


def test_another_limits_file_and_library_name(tmp_path):
    root = project(tmp_path)
    limits = tmp_path / "kit.limits.toml"
    limits.write_text('[[corner]]\nname = "slow_1p08V_125C"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n')
    done = run_cli(root, "--limits", str(limits), "--library", "kit", "--cells", "egret_fill_1", "--out", str(tmp_path / "lib"))
    assert done.returncode == 0, done.stderr
    assert os.listdir(tmp_path / "lib") == ["kit_slow_1p08V_125C.lib"]
    text = (tmp_path / "lib" / "kit_slow_1p08V_125C.lib").read_text()
    assert "library (kit_slow_1p08V_125C)" in text and "Library kit_slow_1p08V_125C:" in text
    done = run_cli(root, "--limits", str(tmp_path / "none.toml"), "--cells", "egret_fill_1")
    assert done.returncode == 1 and "none.toml is missing" in done.stderr


# COUNT BUDGET

def budget_file(tmp_path, rows, header="cell,corner,transients,time_points,why"):
    path = tmp_path / "budget.csv"
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return str(path)


def test_budget_just_past_each_limit(tmp_path):
    path = budget_file(tmp_path, ["egret_inv_2,typ_1p20V_25C,198,70000,grid"])
    limits = ch.read_budget(path)
    ch.check_budget(limits, path, "egret_inv_2", "typ_1p20V_25C", ch.Counts(198, 70000, 1.0))
    with pytest.raises(ch.CharacteriseError, match="199 transients pass the budget of 198"):
        ch.check_budget(limits, path, "egret_inv_2", "typ_1p20V_25C", ch.Counts(199, 70000, 1.0))
    with pytest.raises(ch.CharacteriseError, match="70001 time points pass the budget of 70000"):
        ch.check_budget(limits, path, "egret_inv_2", "typ_1p20V_25C", ch.Counts(198, 70001, 1.0))
    with pytest.raises(ch.CharacteriseError, match="no budget for egret_inv_2 at slow_1p08V_125C"):
        ch.check_budget(limits, path, "egret_inv_2", "slow_1p08V_125C", ch.Counts(1, 1, 1.0))


@pytest.mark.parametrize("rows, header, message", [
    (["egret_inv_2,typ_1p20V_25C,198,many,grid"], None, "no whole number"),
    (["egret_inv_2,typ_1p20V_25C,198,70000"], None, "filled fields"),
    (["egret_inv_2,typ_1p20V_25C,198,70000,"], None, "filled fields"),
    (["egret_inv_2,typ_1p20V_25C,0,70000,grid"], None, "below 1"),
    (["egret_inv_2,typ_1p20V_25C,1,2,a", "egret_inv_2,typ_1p20V_25C,1,2,b"], None, "given twice"),
    (["egret_inv_2,typ_1p20V_25C,1,2,a"], "cell,corner,transients,points,why", "header"),
])
def test_garbled_budget_fails(tmp_path, rows, header, message):
    path = budget_file(tmp_path, rows, header or "cell,corner,transients,time_points,why")
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.read_budget(path)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="count budget .* is missing"):
        ch.read_budget(str(tmp_path / "none.csv"))


def test_run_past_its_budget_fails_before_its_transients(tmp_path):
    root = project(tmp_path)
    (root / "cells" / "budget.csv").write_text("cell,corner,transients,time_points,why\n"
                                               "egret_inv_2,typ_1p20V_25C,4,10,too few transients\n")
    done = run_cli(root, "--corner", "typ_1p20V_25C", "--cells", "egret_inv_2")
    assert done.returncode == 1
    assert re.search(r"egret_inv_2 at typ_1p20V_25C: \d+ transients pass the budget of 4", done.stderr)
    assert not os.path.isdir(root / "build" / "characterise" / "typ_1p20V_25C" / "egret_inv_2" / "case000_slew0")


def test_counts_are_printed(characterised, capsys):
    root, _ = characterised
    corner = ch.corners(str(root))[0]
    budget = budget_file(root, ["egret_inv_2,typ_1p20V_25C,4,10,too few time points"])
    with pytest.raises(ch.CharacteriseError, match="time points pass the budget of 10"):
        ch.characterise(str(root), ["egret_inv_2"], [corner], str(root / "build" / "lib2"), str(root / "build" / "extracted"),
                        str(root / "build" / "gds"), str(root / "build" / "work2"), workers=2,
                        grids={"egret_inv_2": (SLEWS, LOADS)}, budget=budget)
    assert re.search(r"egret_inv_2 at typ_1p20V_25C: 4 transients, \d+ time points, [\d.]+ CPU s", capsys.readouterr().out)


def test_committed_budget_covers_every_logic_cell_at_every_corner():
    limits = ch.read_budget(os.path.join(REPO, ch.BUDGET))
    corners = [corner["name"] for corner in ch.corners(REPO)]
    logic = [name for name in ch._cell.names(REPO) if read_cell(REPO, name)["kind"] == "logic"]
    assert sorted(limits) == sorted((name, corner) for name in logic for corner in corners)


# TWO OUTPUTS

def fa_cell():
    with open(os.path.join(CASES, "egret_fa_1.toml"), "rb") as handle:
        return tomllib.load(handle)


def held_point(side, held_top=0.0, held_bottom=0.0):
    """A full adder's A rising edge that switches S alone, with CO held, and printed figures for it."""
    cell = fa_cell()
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    case = next(case for case in ch.cases(cell) if case.pin == "A" and case.side == side)
    assert case.switched == ("S",) and case.held == ("CO",)
    point = ch.Point(case, 1, 0.1e-9, 10e-15, (0, 0))
    start, end_of_ramp, _, _ = ch.timing(cell, point)
    window = ch.window_end(start, end_of_ramp, 0.3e-9)
    after = liberty.evaluate(liberty.parse_function(cell["pins"]["S"]["function"]), ch.final_state(point))
    found = {"tin": 1.0e-10, "tset": 0.3e-9, "twin": window, "tend": window, "points": 400,
             "tmid0": 1.3e-10, "tlow0": 1.2e-10, "thigh0": 1.5e-10, "vbegin0": 1.2 * (1 - after), "vend0": 1.2 * after,
             "qload0": 12e-15, "vtop0": held_top, "vbottom0": held_bottom, "qdd": -20e-15, "qss": 5e-15, "qin": 7e-15}
    return cell, corner, point, found


NO_CURRENT_FA = {"A": 0.0, "B": 0.0, "CI": 0.0, "VDD": 0.0, "VSS": 0.0}


def check_held(side, top, bottom, fails):
    cell, corner, point, found = held_point(side, top, bottom)
    if not fails:
        ch.transient_figures(cell, corner, point, found, "deck.sp", NO_CURRENT_FA)
        return
    with pytest.raises(ch.CharacteriseError, match=r"^deck.sp: egret_fa_1 A rise side .* at \(0, 0\): CO moves .* past 10%"):
        ch.transient_figures(cell, corner, point, found, "deck.sp", NO_CURRENT_FA)


def test_excursion_limit_of_an_output_that_holds():
    # CO held low (B = CI = 0): the distance from the rail is the figure itself, so the limit is exact.
    low, limit = (("B", 0), ("CI", 0)), ch.HELD * 1.2
    check_held(low, limit, 0.0, False)
    check_held(low, math.nextafter(limit, math.inf), 0.0, True)
    check_held(low, 0.0, -limit, False)
    check_held(low, 0.0, math.nextafter(-limit, -math.inf), True)
    # CO held high (B = CI = 1): a dip below VDD or a rise above it
    high = (("B", 1), ("CI", 1))
    check_held(high, 1.2, 1.2 - limit * (1 - 1e-9), False)
    check_held(high, 1.2, 1.2 - limit * (1 + 1e-9), True)
    check_held(high, 1.2 + limit * (1 + 1e-9), 1.2, True)
    # Both figures past the rail: the greater one counts, in either order.
    cell, corner, point, found = held_point(low, 0.05, -0.07)
    assert ch.excursions(cell, corner, point, found) == {"CO": pytest.approx(0.07, rel=1e-12, abs=0)}
    cell, corner, point, found = held_point(low, 0.07, -0.05)
    assert ch.excursions(cell, corner, point, found) == {"CO": pytest.approx(0.07, rel=1e-12, abs=0)}
    # A missing figure fails.
    cell, corner, point, found = held_point(low)
    del found["vbottom0"]
    with pytest.raises(ch.CharacteriseError, match="lacks the figure vbottom0$"):
        ch.transient_figures(cell, corner, point, found, "deck.sp", NO_CURRENT_FA)


def test_largest_excursion_in_either_order():
    cell, corner = fa_cell(), {"name": "typ_1p20V_25C", "vdd": 1.2}
    cases = {case.side: case for case in ch.cases(cell) if case.pin == "A" and case.held}
    first = ch.Point(cases[(("B", 0), ("CI", 0))], 1, 0.1e-9, 1e-15, (0, 0))
    second = ch.Point(cases[(("B", 1), ("CI", 1))], 0, 0.1e-9, 1e-15, (0, 1))
    chunks = [ch.Chunk(cell, corner, "", "a", [first], "transient"), ch.Chunk(cell, corner, "", "b", [second], "transient")]
    for small, large in ((0.01, 0.03), (0.03, 0.01)):
        outcomes = [ch.Outcome([], 1, 1, 0.0, excursions=[{"CO": small}]), ch.Outcome([], 1, 1, 0.0, excursions=[{"CO": large}])]
        volts, pin, point = ch.largest_excursion(chunks, outcomes)
        assert (volts, pin, point) == (max(small, large), "CO", second if large > small else first)
    line = ch.excursion_line(cell, corner, (0.03, "CO", second))
    assert "largest excursion of an output that holds 30 mV (2.50% of the swing), CO on A fall when B&CI at (0, 1)" in line
    leakage = ch.Chunk(cell, corner, "", "c", [{"A": 0}], "leakage")
    assert ch.largest_excursion([leakage], [ch.Outcome([], 0, 0, 0.0)]) is None
    assert "every edge switches every output" in ch.excursion_line(cell, corner, None)


def fa_project(tmp_path, netlist=os.path.join(REPO, "cells", "egret_fa_1", "egret_fa_1.spice")):
    """FA_1's cell, on its committed schematic unless another netlist is given."""
    root = tmp_path / "project"
    (root / "cells" / "egret_fa_1").mkdir(parents=True)
    shutil.copyfile(os.path.join(CASES, "egret_fa_1.toml"), root / "cells" / "egret_fa_1" / "cell.toml")
    make_gds(root / "build" / "gds" / "egret_fa_1.gds", "egret_fa_1", 24 * 0.48, 5.04)
    (root / "signoff").mkdir()
    shutil.copyfile(os.path.join(CASES, "limits.toml"), root / "signoff" / "egret.limits.toml")
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copyfile(netlist, root / "build" / "extracted" / "egret_fa_1.spice")
    return root


@pytest.fixture(scope="module")
def fa_characterised(tmp_path_factory):
    """FA_1's schematic at the typical corner on the 1 x 2 grid, and what the characteriser printed."""
    import contextlib
    import io
    root = fa_project(tmp_path_factory.mktemp("fa"))
    corner = ch.corners(str(root))[0]
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        paths = ch.characterise(str(root), ["egret_fa_1"], [corner], str(root / "build" / "lib"), str(root / "build" / "extracted"),
                                str(root / "build" / "gds"), str(root / "build" / "work"), workers=2,
                                grids={"egret_fa_1": (SLEWS, LOADS)})
    return root, liberty.read_file(paths[0]).find("cell", "egret_fa_1"), printed.getvalue()


def test_fa_has_every_side_state_group_and_a_slowest_default(fa_characterised):
    _, cell, printed = fa_characterised
    others = {"A": ("B", "CI"), "B": ("A", "CI"), "CI": ("A", "B")}
    for output in ("S", "CO"):
        timing, power = groups(cell.find("pin", output), "timing"), groups(cell.find("pin", output), "internal_power")
        expected = []
        for related, (first, second) in others.items():
            # S follows every input in all four side states; CO only where the other two inputs differ.
            levels = [(a, b) for a in (0, 1) for b in (0, 1) if output == "S" or a != b]
            states = [f"{'' if a else '!'}{first}&{'' if b else '!'}{second}" for a, b in levels]
            expected += [(related, "")] + [(related, state) for state in states]
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tables = [timing[related, state].all(kind)[0].table()[2] for state in states]
                assert (timing[related, ""].all(kind)[0].table()[2] == np.maximum.reduce(tables)).all(), (output, related, kind)
        assert sorted(timing) == sorted(power) == sorted(expected), output
    # No edge failed the excursion check (the run would have stopped), and the largest is printed.
    match = re.search(r"egret_fa_1 at typ_1p20V_25C: largest excursion of an output that holds ([\d.]+) mV "
                      r"\(([\d.]+)% of the swing\), (.*)", printed)
    assert match, printed
    assert 0 < float(match[1]) < 1e3 * ch.HELD * 1.2
    assert match[3] == "CO on B rise when A&CI at (0, 0)"


def test_fa_excursion_against_a_second_simulation(fa_characterised, tmp_path):
    """B rises with A and CI high: CO holds high while S rises, and the coupling of the stages moves it off VDD."""
    root, _, printed = fa_characterised
    ours = float(re.search(r"largest excursion of an output that holds ([\d.]+) mV", printed)[1]) * 1e-3
    ramp, load = SLEWS[0] / 0.6, LOADS[0]
    body = (f"va a 0 1.2\nvci ci 0 1.2\nvb b 0 pwl(0 0 100p 0 {100e-12 + ramp:.6g} 1.2)\n"
            f"cs s 0 {load:.6g}\ncco co 0 {load:.6g}\nx1 s co a b ci vdd vss egret_fa_1\n.tran 0.5p 2n\n"
            ".meas tran top max v(co) from=100p to=2n\n.meas tran bottom min v(co) from=100p to=2n\n")
    found = second_run(root, tmp_path, body, "fa_excursion", cell="egret_fa_1")
    # Measured: 1.71 mV under VDD, 1.64 mV over it. A reading from ground would be near 1.2 V.
    assert ours == pytest.approx(max(found["top"] - 1.2, 1.2 - found["bottom"]), rel=0.05, abs=0)


def test_fa_energy_split_against_a_second_simulation(fa_characterised, tmp_path):
    """A rises with B = 1 and CI = 0: S falls and CO rises together. At the second load S takes the edge's
    energy with CO at the first load, less half of that with both at the first load, and CO takes the rest
    of the edge's energy with both at the second load. A rises with B = CI = 0: S rises alone and takes all."""
    root, cell, _ = fa_characterised
    s_power, co_power = groups(cell.find("pin", "S"), "internal_power"), groups(cell.find("pin", "CO"), "internal_power")
    ours = {"S": s_power["A", "B&!CI"].all("fall_power")[0].table()[2][0] * 1e-12,
            "CO": co_power["A", "B&!CI"].all("rise_power")[0].table()[2][0] * 1e-12}
    alone = s_power["A", "!B&!CI"].all("rise_power")[0].table()[2][0, 1] * 1e-12
    ramp, (light, heavy) = SLEWS[0] / 0.6, LOADS
    standing = {}
    for b in (1.2, 0.0):
        found = second_run(root, tmp_path, f"vb b 0 {b}\nvci ci 0 0\nva a 0 1.2\nx1 s co a b ci vdd vss egret_fa_1\n"
                           ".dc va 0 1.2 1.2\n.meas dc iddop find i(vdd) at=1.2\n.meas dc issop find i(vss) at=1.2\n",
                           f"fa_op_{b:g}", cell="egret_fa_1")
        standing[b] = (found["iddop"], found["issop"])

    def edge(b, s_load, co_load):
        """The edge's internal energy in a window that ends as the characteriser's does: half its length
        after the last switching output comes within 0.1 % of its rail."""
        # S falls where CO rises with it (B = 1) and rises alone (B = 0)
        marks = ["meas tran ts when v(s)=0.0012 fall=last" if b else "meas tran ts when v(s)=1.1988 rise=last"]
        if b:
            marks += ["meas tran tc when v(co)=1.1988 rise=last", "if tc > ts", "let ts = tc", "end"]
        body = (f"vb b 0 {b}\nvci ci 0 0\nva a 0 pwl(0 0 100p 0 {100e-12 + ramp:.6g} 1.2)\n"
                f"cs s 0 {s_load:.6g}\ncco co 0 {co_load:.6g}\nx1 s co a b ci vdd vss egret_fa_1\n"
                ".control\ntran 0.5p 4n\n" + "\n".join(marks) + "\n"
                "let tw = ts + 0.5 * (ts - 100p)\nlet span = tw - 100p\nprint tw\n"
                "meas tran qdd integ i(vdd) from=100p to=$&tw\nmeas tran qss integ i(vss) from=100p to=$&tw\n"
                ".endc\n")
        found = second_run(root, tmp_path, body, f"fa_edge_{b:g}_{s_load:g}_{co_load:g}", cell="egret_fa_1")
        span = found["tw"] - 100e-12
        supplied = -1.2 * (found["qdd"] - standing[b][0] * span)
        taken = 1.2 * (found["qss"] - standing[b][1] * span)
        switching = s_load + (co_load if b else 0.0)
        return (supplied + taken) / 2 - switching * 1.44 / 2

    first, s_alone, both, co_alone = (edge(1.2, light, light), edge(1.2, heavy, light), edge(1.2, heavy, heavy),
                                      edge(1.2, light, heavy))
    # Measured: 12.48 fJ each at the first load; 13.22 fJ for S and 13.03 fJ for CO at the second, each
    # within 0.02 % of this deck, so a swap of the two tables (1.4 %) or a factor of 2 would show.
    assert ours["S"][0] == pytest.approx(first / 2, rel=0.003, abs=0)
    assert ours["CO"][0] == pytest.approx(first / 2, rel=0.003, abs=0)
    assert ours["S"][1] == pytest.approx(s_alone - first / 2, rel=0.003, abs=0)
    assert ours["CO"][1] == pytest.approx(both - s_alone + first / 2, rel=0.003, abs=0)
    assert ours["S"][1] - ours["CO"][1] == pytest.approx(2 * s_alone - first - both, rel=0.1, abs=0)
    assert alone == pytest.approx(edge(0.0, heavy, heavy), rel=0.003, abs=0)

    # Liberty adds the shares at each output's own load, here S light and CO heavy. The run's own window
    # follows CO's settling and takes in more of a floating node's tail (0.44 % over the sum).
    assert ours["S"][0] + ours["CO"][1] == pytest.approx(co_alone, rel=0.01, abs=0)


def test_energy_split_without_its_rung_runs_fails():
    """An edge that switches S and CO whose run with S alone at the second load is missing."""
    cell = fa_cell()
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    case = next(case for case in ch.cases(cell) if case.pin == "A" and case.side == (("B", 1), ("CI", 0)))
    points = [ch.Point(case, 1, SLEWS[0], load, (0, j)) for j, load in enumerate(LOADS)]
    figures = [({"S": [1e-10, 2e-11, 5e-15], "CO": [1e-10, 2e-11, 5e-15]}, 1e-15) for _ in points]
    chunk = ch.Chunk(cell, corner, "fa.spice", "work", points, "transient")
    with pytest.raises(ch.CharacteriseError, match="lacks runs of its energy split"):
        ch.assemble(cell, corner, SLEWS, LOADS, [chunk], [figures], 1.0)
    # With the rung run the split goes through (and stops later at the other edges' missing tables)
    rung = ch.Point(case, 1, SLEWS[0], LOADS[1], (0, 1), ch.rung_loads(case, 1, LOADS[0]), 1)
    chunk = ch.Chunk(cell, corner, "fa.spice", "work", points + [rung], "transient")
    with pytest.raises(ch.CharacteriseError, match="no run switches|lacks grid points|no run makes"):
        ch.assemble(cell, corner, SLEWS, LOADS, [chunk], [figures + figures[:1]], 1.0)
