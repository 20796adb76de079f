import json
import os

import numpy as np
import pytest

from egret import cell as egret_cell
from egret import characterise as ch
from egret import converge, liberty

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KEY = ("egret_inv_2", "Y", "A", "-")


# COMPARISON

def test_just_past_each_bound():
    for kind, bound in (("cell_rise", 0.002), ("fall_transition", 0.002), ("rise_power", 0.01)):
        for share, over in ((bound * 0.999, False), (bound * 1.001, True)):
            reference = np.array([[1.0, 2.0]])
            shipped = reference * np.array([[1.0, 1.0 + share]])
            found = converge.compare({KEY + (kind,): shipped}, {KEY + (kind,): reference})
            assert bool(converge.misses(found)) == over, (kind, share)


def test_the_largest_difference_in_either_order():
    reference = np.array([[1.0, 1.0]])
    for shipped, at in ((np.array([[1.003, 1.001]]), (0, 0)), (np.array([[1.001, 1.003]]), (0, 1))):
        share, where, value, other = converge.compare({KEY + ("cell_rise",): shipped}, {KEY + ("cell_rise",): reference})[
            KEY + ("cell_rise",)]
        assert where == at and share == pytest.approx(0.003, rel=1e-9) and other == 1.0


def test_small_energies_against_the_floor():
    share = converge.difference("rise_power", np.array([[2e-5]]), np.array([[1e-5]]))
    assert share[0, 0] == pytest.approx(1e-5 / converge.ENERGY_FLOOR, rel=1e-9)


def test_tables_that_do_not_match_fail():
    with pytest.raises(converge.ConvergeError, match="differ in their tables"):
        converge.compare({KEY + ("cell_rise",): np.ones((1, 2))}, {KEY + ("cell_fall",): np.ones((1, 2))})
    with pytest.raises(converge.ConvergeError, match="shapes"):
        converge.compare({KEY + ("cell_rise",): np.ones((1, 2))}, {KEY + ("cell_rise",): np.ones((2, 2))})
    with pytest.raises(converge.ConvergeError, match="not positive"):
        converge.compare({KEY + ("cell_rise",): np.ones((1, 2))}, {KEY + ("cell_rise",): np.zeros((1, 2))})


def row(shipped, reference):
    return {"cell": "egret_xor2_1", "pin": "X", "related": "A", "side": "B", "rise": 1, "at": [0, 0],
            "shipped": shipped, "reference": reference}


def test_tail_just_past_its_limit_and_a_garbled_row():
    assert converge.long_tails([row(1.0, 1.0099)]) == []
    assert len(converge.long_tails([row(1.0, 1.0101)])) == 1
    with pytest.raises(converge.ConvergeError, match="a tail row lacks pin"):
        converge.long_tails([{"cell": "egret_xor2_1"}])


def write_library(path, value):
    library = {"name": "egret_typ_1p20V_25C", "vdd": 1.2, "temperature": 25, "comment": [], "cells": [{
        "name": "egret_inv_2", "kind": "logic", "area": 16.9, "footprint": "egret_inv_2", "pg_pins": {"VDD": "power", "VSS": "ground"},
        "pins": [{"name": "A", "direction": "input"}, {"name": "Y", "direction": "output", "function": "!A"}],
        "slew_index": np.array([1e-11, 2e-11]), "load_index": np.array([1e-15, 2e-15]),
        "capacitance": {"A": {"rise": 1e-15, "fall": 1e-15}}, "leakage": [{"when": "A", "value": 1e-12}],
        "arcs": [{"pin": "Y", "related": "A", "when": None, "sense": "negative_unate",
                  **{kind: np.full((2, 2), value * (1e-15 if "power" in kind else 1e-10))
                     for kind in converge.KINDS}}]}]}
    path.write_text(liberty.write(library))


def test_report_asks_for_a_row_for_each_miss(tmp_path):
    (tmp_path / "shipped").mkdir()
    (tmp_path / "reference").mkdir()
    write_library(tmp_path / "shipped" / "egret_typ_1p20V_25C.lib", 1.0)
    write_library(tmp_path / "reference" / "egret_typ_1p20V_25C.lib", 1.01)
    (tmp_path / "reference" / "tails_typ_1p20V_25C.json").write_text(json.dumps([row(1.0, 1.02)]))
    pending = tmp_path / "pending"
    pending.write_text("plan:case:converge_egret_inv_2_delay   listed\n")
    arguments = ["--run", "test", "--shipped", str(tmp_path / "shipped"), "--reference", str(tmp_path / "reference"),
                 "--out", str(tmp_path / "report.md"), "--pending", str(pending)]
    assert converge.main(arguments) == 1
    text = (tmp_path / "report.md").read_text()
    assert "1 of 1 points have a tail over 1 %" in text and "| egret_inv_2 | delay | 2 |" in text
    pending.write_text("".join(f"plan:case:converge_{cell}_{figure}   listed\n" for cell, figure in (
        ("egret_inv_2", "delay"), ("egret_inv_2", "transition"), ("egret_inv_2", "energy"), ("egret_xor2_1", "tail"))))
    assert converge.main(arguments) == 0


def test_missing_reference_fails(tmp_path):
    assert converge.main(["--run", "test", "--reference", str(tmp_path), "--out", str(tmp_path / "r.md")]) == 1
    (tmp_path / "tails_typ_1p20V_25C.json").write_text("not json")
    assert converge.main(["--run", "test", "--reference", str(tmp_path), "--out", str(tmp_path / "r.md")]) == 1


# ONE POINT OF EACH CELL AGAINST A FINER RUN

# (cell, input, side, input edge, slew index, load index, output edge); XOR2_1's point ends in A = B = 1,
# where the NOR2's series node floats.
POINTS = [("egret_inv_2", "A", (), 1, 3, 4, "fall"),
          ("egret_xor2_1", "A", (("B", 1),), 1, 4, 1, "fall"),
          ("egret_xnor2_1", "B", (("A", 0),), 0, 2, 5, "rise")]


def shipped_table(library, cell, pin, related, side, kind):
    for group in library.find("cell", cell).find("pin", pin).all("timing" if kind.startswith(("cell", "rise_t", "fall_t"))
                                                                  else "internal_power"):
        if group.attributes.get("related_pin", "").strip('"') != related:
            continue
        if group.attributes.get("when", "").strip('"') == ch.when(dict(side)) if side else "when" not in group.attributes:
            return group.all(kind)[0].table()[2]
    raise AssertionError(f"{cell}: no {kind} group of {related} when {side}")


@pytest.mark.parametrize("name, related, side, rise, i, j, out_edge", POINTS)
def test_one_point_against_a_finer_run(name, related, side, rise, i, j, out_edge, tmp_path):
    corner = ch.corners(REPO)[0]
    lib = os.path.join(REPO, "build", "lib", f"egret_{corner['name']}.lib")
    netlist = os.path.join(REPO, "build", "extracted", f"{name}.spice")
    assert os.path.isfile(lib) and os.path.isfile(netlist), "build the views first (make lib)"
    cell = egret_cell.read(REPO, name)
    slews, loads = ch.grid(REPO, cell)
    case = next(c for c in ch.cases(cell) if c.pin == related and c.side == side)
    leak = ch.plan(cell, corner, netlist, str(tmp_path), slews, loads)[-1]
    leak.standing = None
    standing = {ch.state_key(state): currents for state, (_, currents) in zip(leak.points, ch.run_chunk(leak).results)}
    point = ch.Point(case, rise, slews[i], loads[j], (i, j))
    chunk = ch.Chunk(cell, corner, netlist, str(tmp_path / "finer"), [point], "transient", standing, True)
    outcome = ch.run_chunk(chunk)
    (delay, transition, energy), _ = outcome.results[0][0][case.switched[0]], None
    shipped_energy, reference_energy = outcome.tails[0][case.switched[0]]

    library = liberty.read_file(lib)
    pin = case.switched[0]
    assert shipped_table(library, name, pin, related, side, f"cell_{out_edge}")[i, j] * 1e-9 == pytest.approx(delay, rel=0.002)
    assert shipped_table(library, name, pin, related, side, f"{out_edge}_transition")[i, j] * 1e-9 == pytest.approx(
        transition, rel=0.002)
    ours = shipped_table(library, name, pin, related, side, f"{out_edge}_power")[i, j] * 1e-12
    # Finer steps over the same window agree within 1 %; the reference's longer window adds the tail, which
    # at XOR2_1's floating-node point is 1.5 %.
    assert ours == pytest.approx(shipped_energy, rel=0.01)
    assert reference_energy == pytest.approx(ours, rel=0.03)
