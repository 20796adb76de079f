import os
import re
import shutil

import numpy as np
import pytest

from egret import characterise, hardening as hd
from egret.cell import read as read_cell

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "hardening")
REPO = os.path.dirname(HERE)
FC = 1e-15
TYP = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def cell(name, function, inputs=("A",)):
    pins = {"Y": {"direction": "output", "function": function}, "VDD": {"direction": "inout", "use": "power"},
            "VSS": {"direction": "inout", "use": "ground"}}
    pins.update({pin: {"direction": "input"} for pin in inputs})
    return {"name": name, "kind": "logic", "ports": ["Y", *inputs, "VDD", "VSS"], "pins": pins, "drive": 1}


def drive(generator, oracle):
    """Run a search against oracle(vector, charge) -> Shot; returns (Bracket, every shot asked for)."""
    asked = []
    request = generator.send(None)
    try:
        while True:
            asked += request
            request = generator.send({(vector, charge): oracle(vector, charge) for vector, charge in request})
    except StopIteration as done:
        return done.value, asked


def threshold(critical, width=100e-12):
    """An oracle whose vectors upset from their own critical charge on, with a glitch growing with charge."""
    def oracle(vector, charge):
        upset = critical[vector] is not None and charge >= critical[vector]
        return hd.Shot(upset, width * charge / hd.CEILING if upset else 0.0)
    return oracle


ONE, TWO = (("A", 0),), (("A", 1),)


# SWITCH MODEL AND SENSITISED VECTORS

def test_exclusive_or_schematic_nets_and_vectors():
    xor = read_cell(REPO, "egret_xor2_1")
    _, devices, nets = hd.subckt(os.path.join(REPO, "cells", "egret_xor2_1", "egret_xor2_1.spice"), "egret_xor2_1")
    groups = {(group.net, group.polarity): [dict(vector) for vector in group.vectors]
              for group in hd.sensitised(xor, devices, nets)}
    # X is high for A != B and a strike pulls it down; the NOR node is high only at A = B = 0.
    assert groups["X", "fall"] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert groups["X", "rise"] == [{"A": 0, "B": 0}, {"A": 1, "B": 1}]
    assert groups["nor_ab", "fall"] == [{"A": 0, "B": 0}]
    # The AOI's stack node is low only with A high, and reaches X only with B high too.
    assert groups["and_series", "rise"] == [{"A": 1, "B": 1}]
    assert not any(net in ("A", "B", "VDD", "VSS") for net, _ in groups)


def test_a_net_that_no_vector_sensitises_is_not_struck():
    buffer = cell("buffer_spare", "A")
    _, devices, nets = hd.subckt(os.path.join(CASES, "buffer_spare.spice"), "buffer_spare")
    groups = hd.sensitised(buffer, devices, nets)
    assert "spare" in nets
    assert sorted((group.net, group.polarity) for group in groups) == [("Y", "fall"), ("Y", "rise"),
                                                                        ("inner", "fall"), ("inner", "rise")]


def test_a_floating_net_is_not_struck():
    xor = read_cell(REPO, "egret_xor2_1")
    _, devices, nets = hd.subckt(os.path.join(REPO, "cells", "egret_xor2_1", "egret_xor2_1.spice"), "egret_xor2_1")
    values = hd.evaluate(devices, {"VDD": 1, "VSS": 0, "A": 1, "B": 1})
    assert values["nor_series"] == hd.Z
    groups = [group for group in hd.sensitised(xor, devices, nets) if group.net == "nor_series"]
    assert all(("A", 1) not in vector or ("B", 1) not in vector for group in groups for vector in group.vectors)


def test_transistors_that_disagree_with_the_function_fail():
    swapped = cell("swapped", "!A")
    _, devices, nets = hd.subckt(os.path.join(CASES, "swapped.spice"), "swapped")
    with pytest.raises(hd.HardeningError, match="at A=0 the transistors give Y = 0, its function 1"):
        hd.sensitised(swapped, devices, nets)


@pytest.mark.parametrize("name, message", [
    ("resistor", "R0, which is no capacitor"),
    ("nokit", "XN0, which is no capacitor"),
    ("missing", "is missing"),
])
def test_a_netlist_the_switch_model_cannot_read_fails(name, message):
    with pytest.raises(hd.HardeningError, match=message):
        hd.subckt(os.path.join(CASES, f"{name}.spice"), name)


def test_a_netlist_cut_short_names_the_file(tmp_path):
    path = tmp_path / "swapped.spice"
    text = open(os.path.join(CASES, "swapped.spice")).read()
    path.write_text(text[:text.index(".ends")])
    with pytest.raises(hd.HardeningError, match=f"netlist {re.escape(str(path))} is cut short"):
        hd.subckt(str(path), "swapped")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(hd.HardeningError, match="has no .subckt other"):
        hd.subckt(os.path.join(CASES, "swapped.spice"), "other")


# SEARCH

def test_bisection_brackets_the_critical_charge_within_three_percent():
    bracket, asked = drive(hd.search((ONE,)), threshold({ONE: 20 * FC}))
    assert bracket.lower < 20 * FC <= bracket.upper
    assert bracket.upper / bracket.lower == pytest.approx(2048 ** (1 / 256), rel=1e-9, abs=0)
    assert bracket.vector == ONE
    # One shot at the ceiling, eight bisection steps, one at the reference charge.
    assert len(asked) == 1 + hd.STEPS + 1
    assert asked[-1] == (ONE, hd.REFERENCE)
    assert bracket.width > 0


def test_no_upset_at_the_ceiling_gives_no_upper_bracket():
    bracket, asked = drive(hd.search((ONE, TWO)), threshold({ONE: None, TWO: None}))
    assert bracket.upper is None and bracket.vector is None
    assert asked == [(ONE, hd.CEILING), (TWO, hd.CEILING)]


def test_no_upset_at_the_ceiling_is_kept_out_of_the_minimum():
    found = {"masked": hd.Bracket(hd.CEILING, None, None, 0.0), "output": hd.Bracket(30 * FC, 31 * FC, ONE, 1e-11)}
    assert hd.worst_node(found) == ("output", 30 * FC)
    assert hd.worst_node({"masked": found["masked"]}) is None
    assert hd.kit_worst_node(found) == ("output", 31 * FC)


def test_bisection_is_on_the_vector_with_the_widest_glitch():
    widths = {ONE: 1e-11, TWO: 5e-11}

    def oracle(vector, charge):
        upset = charge >= 10 * FC
        return hd.Shot(upset, widths[vector] if upset else 0.0)
    bracket, asked = drive(hd.search((ONE, TWO)), oracle)
    assert asked[2][0] == TWO
    assert bracket.vector == TWO


@pytest.mark.parametrize("other, rebisected", [(0.969, True), (0.975, False)])
def test_a_vector_just_under_the_confirming_charge_is_bisected_again(other, rebisected):
    # ONE has the wider glitch at the ceiling and is bisected first; TWO upsets from other x ONE's charge.
    critical = {ONE: 40 * FC, TWO: other * 40 * FC}

    def oracle(vector, charge):
        upset = charge >= critical[vector]
        return hd.Shot(upset, (2e-11 if vector == ONE else 1e-11) if upset else 0.0)
    bracket, asked = drive(hd.search((ONE, TWO)), oracle)
    assert bracket.lower < min(critical.values()) <= bracket.upper
    assert (bracket.vector == TWO) == rebisected
    assert sum(1 for vector, _ in asked if vector == TWO) == 2 + (hd.STEPS + 1 if rebisected else 0)


def test_lower_bracket_is_the_least_charge_known_not_to_upset_any_vector():
    critical = {ONE: 40 * FC, TWO: 41 * FC}

    def oracle(vector, charge):
        upset = charge >= critical[vector]
        return hd.Shot(upset, (2e-11 if vector == ONE else 1e-11) if upset else 0.0)
    bracket, asked = drive(hd.search((ONE, TWO)), oracle)
    confirming = [charge for vector, charge in asked if vector == TWO and charge < hd.CEILING]
    assert confirming == [pytest.approx(hd.CONFIRM * bracket.upper, rel=1e-12, abs=0)]
    assert bracket.lower == min(confirming[0], max(charge for vector, charge in asked
                                                    if vector == ONE and charge < critical[ONE]))


def test_an_upset_at_the_floor_fails():
    with pytest.raises(hd.HardeningError, match="the bisection's floor"):
        drive(hd.search((ONE,)), threshold({ONE: hd.FLOOR / 2}))


def test_the_floor_is_shot_where_no_step_came_below_it():
    bracket, asked = drive(hd.search((ONE,)), threshold({ONE: hd.FLOOR * 1.01}))
    assert (ONE, hd.FLOOR) in asked
    assert bracket.lower == hd.FLOOR


# WORST NODE AND RATIO

@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_node_is_the_least_lower_bracket_in_either_order(order):
    brackets = {"small": hd.Bracket(12 * FC, 12.4 * FC, ONE, 0.0), "large": hd.Bracket(30 * FC, 31 * FC, TWO, 0.0)}
    found = {name: brackets[name] for name in order}
    worst = hd.worst_node(found)
    assert worst == ("small", 12 * FC), f"picked {worst}, not the least node"
    kit = hd.kit_worst_node(found)
    assert kit == ("small", 12.4 * FC), f"picked {kit}, not the least node"


@pytest.mark.parametrize("ours, kit", [(1.005, 1.025), (1.025, 1.005)])
def test_ratio_on_brackets_never_reads_over_the_true_ratio(ours, kit):
    # Both true charges lie in one bisection step above about 20 fC, where upper over upper reads 1.00.
    step, _ = drive(hd.search((ONE,)), threshold({ONE: 20 * FC}))
    mine, _ = drive(hd.search((ONE,)), threshold({ONE: ours * step.lower}))
    theirs, _ = drive(hd.search((ONE,)), threshold({ONE: kit * step.lower}))
    assert mine.upper == theirs.upper == step.upper
    read = hd.ratio(mine.lower, theirs.upper)
    assert read <= ours / kit
    if ours < kit:
        assert read < 1.0


def test_ratio_without_a_kit_bracket_fails():
    with pytest.raises(hd.HardeningError, match="gives no ratio"):
        hd.ratio(10 * FC, None)


# ONE SHOT

def shot_bench(function="A", name="buffer_spare"):
    return hd.Bench(cell(name, function), os.path.join(CASES, f"{name}.spice"), 1.2, [], [], "unused")


def printed(begin=0.0, peak=0.1, end=0.0, width=0.0):
    return {"begin_y": begin, "peak_y": peak, "end_y": end, "width_y": width, "points": 300.0}


def test_a_shot_reads_its_upset_and_width():
    bench = shot_bench()
    shot, points = hd.read_shot(bench, ONE, printed(peak=0.9, width=1e-10), "case", 50 * FC)
    assert shot == hd.Shot(True, 1e-10) and points == 300
    shot, _ = hd.read_shot(bench, ONE, printed(peak=0.5), "case", 50 * FC)
    assert shot == hd.Shot(False, 0.0)
    # A high output upsets downwards.
    shot, _ = hd.read_shot(bench, TWO, printed(1.2, 0.55, 1.2, 2e-11), "case", 50 * FC)
    assert shot.upset


def test_an_upset_at_zero_charge_fails():
    with pytest.raises(hd.HardeningError, match="with no charge"):
        hd.read_shot(shot_bench(), ONE, printed(peak=0.9, width=1e-10), "case", 0.0)


@pytest.mark.parametrize("moment, volts, fails", [("begin", 0.119, False), ("begin", 0.121, True),
                                                  ("end", 0.119, False), ("end", 0.121, True)])
def test_output_level_before_and_after_within_a_tenth_of_the_swing(moment, volts, fails):
    found = printed(**{moment: volts})
    if fails:
        with pytest.raises(hd.HardeningError, match="not 0 V"):
            hd.read_shot(shot_bench(), ONE, found, "case", 50 * FC)
    else:
        hd.read_shot(shot_bench(), ONE, found, "case", 50 * FC)


def test_a_missing_measure_fails():
    found = printed()
    del found["width_y"]
    with pytest.raises(hd.HardeningError, match="lacks width_y"):
        hd.read_shot(shot_bench(), ONE, found, "case", 50 * FC)


def test_a_crossing_without_a_width_fails():
    with pytest.raises(hd.HardeningError, match="with a width of 0"):
        hd.read_shot(shot_bench(), ONE, printed(peak=0.9), "case", 50 * FC)


# KIT FIGURES

def kit_file(tmp_path, digest, upper="12.5"):
    path = tmp_path / "kit.toml"
    path.write_text(f'[[cell]]\nname = "sg13g2_inv_2"\ncorner = "typ_1p20V_25C"\nnetlist_sha256 = "{digest}"\n'
                    f'worst = "Y fall"\nupper_fc = {upper}\n')
    return str(path)


def test_kit_figures_are_read_where_the_netlist_is_unchanged(tmp_path):
    netlist = os.path.join(CASES, "buffer_spare.spice")
    upper, worst, _ = hd.kit_figures(kit_file(tmp_path, hd.netlist_hash(netlist)), "sg13g2_inv_2", "typ_1p20V_25C", netlist)
    assert upper == pytest.approx(12.5 * FC, rel=1e-12, abs=0) and worst == "Y fall"


def test_kit_figures_of_another_netlist_fail(tmp_path):
    netlist = os.path.join(CASES, "buffer_spare.spice")
    with pytest.raises(hd.HardeningError, match="run make hardening-kit"):
        hd.kit_figures(kit_file(tmp_path, "0" * 64), "sg13g2_inv_2", "typ_1p20V_25C", netlist)


@pytest.mark.parametrize("name, corner, upper, message", [
    ("sg13g2_xor2_1", "typ_1p20V_25C", "12.5", "0 entries"),
    ("sg13g2_inv_2", "slow_1p08V_125C", "12.5", "0 entries"),
    ("sg13g2_inv_2", "typ_1p20V_25C", "-1.0", "has upper_fc"),
    ("sg13g2_inv_2", "typ_1p20V_25C", '"twelve"', "has upper_fc"),
])
def test_missing_or_garbled_kit_figures_fail(tmp_path, name, corner, upper, message):
    netlist = os.path.join(CASES, "buffer_spare.spice")
    with pytest.raises(hd.HardeningError, match=message):
        hd.kit_figures(kit_file(tmp_path, hd.netlist_hash(netlist), upper), name, corner, netlist)


def test_missing_kit_file_or_netlist_fails(tmp_path):
    netlist = os.path.join(CASES, "buffer_spare.spice")
    with pytest.raises(characterise.CharacteriseError, match="is missing"):
        hd.kit_figures(str(tmp_path / "none.toml"), "sg13g2_inv_2", "typ_1p20V_25C", netlist)
    with pytest.raises(hd.HardeningError, match="is missing"):
        hd.kit_figures(kit_file(tmp_path, "0" * 64), "sg13g2_inv_2", "typ_1p20V_25C", str(tmp_path / "none.spice"))


def test_the_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert hd.main(["bench", "egret_inv_2"]) == 1
    assert "run as a signoff bench" in capsys.readouterr().err


# SIMULATION

def held_node_drop(capacitance, resistance):
    """The drop of a node held by a resistor to VDD, per coulomb of the double-exponential strike, on a fine
    time grid from the strike: the node's response to each exponential term in closed form."""
    tau = resistance * capacitance
    time = np.linspace(0, 2e-9, 200001)

    def response(term):
        return (np.exp(-time / term) - np.exp(-time / tau)) / (1 / tau - 1 / term)
    return time, (response(hd.TAU_FALL) - response(hd.TAU_RISE)) / capacitance / (hd.TAU_FALL - hd.TAU_RISE)


@pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the kit")
def test_critical_charge_and_glitch_of_a_held_node_against_a_hand_calculation(tmp_path):
    held = cell("rc_hold", "A|!A")
    group = hd.Group("Y", "fall", (TWO,))
    bench = hd.Bench(held, os.path.join(CASES, "rc_hold.spice"), 1.2, hd.own_header(TYP), [group], str(tmp_path))
    found = hd.study(bench, TYP["name"])
    bracket = found.brackets["Y fall"]
    assert found.transients == 2 + 1 + hd.STEPS + 1

    # 20 fF in the cell and the bench's 5 fF load: C VDD / 2 is 15 fC, and the 10 kOhm hold adds to it.
    time, drop = held_node_drop(20e-15 + hd.LOAD, 10e3)
    expected = 0.6 / drop.max()
    assert 15 * FC < expected < 30 * FC
    assert bracket.lower * 0.99 <= expected <= bracket.upper * 1.01

    below = time[hd.REFERENCE * drop > 0.6]
    assert bracket.width == pytest.approx(below[-1] - below[0], rel=0.03, abs=0)


# PRINTED FIGURES

def test_bench_prints_our_lower_over_the_kit_upper(capsys):
    found = hd.Study("egret_inv_2", "typ_1p20V_25C", [], {"Y fall": hd.Bracket(10 * FC, 10.3 * FC, ONE, 5e-11),
                                                          "Y rise": hd.Bracket(hd.CEILING, None, None, 0.0)}, 12, 3000)
    hd.print_bench(found, "sg13g2_inv_2", 20 * FC, "Y fall")
    text = capsys.readouterr().out
    assert text.splitlines()[-1] == "qcrit_ratio = 0.5"
    assert "Y rise: no upset up to 200 fC" in text


def test_bench_with_no_upset_prints_the_ceiling_as_a_lower_bound(capsys):
    found = hd.Study("egret_inv_2", "typ_1p20V_25C", [], {"Y fall": hd.Bracket(hd.CEILING, None, None, 0.0)}, 1, 300)
    hd.print_bench(found, "sg13g2_inv_2", 40 * FC, "Y fall")
    assert capsys.readouterr().out.splitlines()[-1] == "qcrit_ratio = 5"


def test_report_lists_every_net_and_the_ratio():
    found = hd.Study("egret_inv_2", "typ_1p20V_25C", [], {"Y fall": hd.Bracket(10 * FC, 10.3 * FC, ONE, 5e-11),
                                                          "Y rise": hd.Bracket(hd.CEILING, None, None, 0.0)}, 12, 3000)
    kit_nets = [{"name": "Y fall", "lower_fc": 19.4, "upper_fc": 20.0, "vector": "A=0", "width_ps": 40.0}]
    kits = {("egret_inv_2", "typ_1p20V_25C"): ("sg13g2_inv_2", 20 * FC, "Y fall", kit_nets)}
    run = {"command": "test", "commit": "none", "date": "today"}
    text = hd.report_text([found], kits, {"cells": {}, "abutment": {}}, run)
    assert "| egret_inv_2 | typ_1p20V_25C | Y fall | A=0 | 10.00 to 10.30 | sg13g2_inv_2 | Y fall | 20.00 | 0.500 |" in text
    assert "| Y | rise | | no upset up to 200 fC | |" in text
    assert "| Y | fall | A=0 | 19.40 to 20.00 | 40 |" in text


def test_critical_charge_reference_over_the_kit_counterpart():
    assert hd.counterpart({"name": "egret_xor2_1", "kit_counterpart": "sg13g2_xor2_1"}) == "sg13g2_xor2_1"
    assert hd.counterpart({"name": "egret_fa_1", "qcrit_reference": "sg13g2_xor2_1"}) == "sg13g2_xor2_1"
    assert hd.counterpart({"name": "egret_x", "kit_counterpart": "sg13g2_a", "qcrit_reference": "sg13g2_b"}) == "sg13g2_b"
    with pytest.raises(hd.HardeningError, match="names no kit cell"):
        hd.counterpart({"name": "egret_fa_1"})
