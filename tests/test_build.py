import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, one_line_naming, run_read_only


def tree(tmp_path):
    """A copy of what `make gds` reads, so a test can break it."""
    root = tmp_path / "project"
    for part in ("cells", "egret", "rules", "scripts"):
        shutil.copytree(os.path.join(ROOT, part), root / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copyfile(os.path.join(ROOT, "Makefile"), root / "Makefile")
    return root


def make(root, *words):
    return subprocess.run(["make", "--no-print-directory", "-C", str(root), f"PYTHON={sys.executable}", *words],
                          capture_output=True, text=True)


def test_gds_fails_when_the_rule_table_is_missing(tmp_path):
    root = tree(tmp_path)
    assert make(root, "gds").returncode == 0
    os.remove(root / "rules" / "rule_table.csv")
    done = make(root, "gds")
    assert done.returncode != 0 and "rules/rule_table.csv is missing" in done.stderr


def test_gds_fails_while_a_module_of_the_layouts_is_broken(tmp_path):
    root = tree(tmp_path)
    assert make(root, "gds").returncode == 0
    module = root / "egret" / "exclusive.py"
    module.write_text(module.read_text() + "\nraise RuntimeError('broken')\n")
    assert make(root, "gds").returncode != 0
    assert make(root, "-q", "build/gds/egret_xor2_1.gds").returncode == 1
    assert make(root, "-q", "build/gds/egret_inv_2.gds").returncode == 0


# BUILD GRAPH
# CI builds every view before pytest, so a missing view fails these tests rather than skipping them.

def question(*words):
    """Exit code of `make -q`: 0 when the targets are up to date, 1 when something would be made."""
    return subprocess.run(["make", "--no-print-directory", "-q", "-C", ROOT, *words], capture_output=True, text=True).returncode


def test_make_has_nothing_to_do_after_the_build():
    pending = subprocess.run(["make", "--no-print-directory", "-n", "-C", ROOT, "all"], capture_output=True, text=True).stdout
    assert question("all") == 0, pending


@pytest.mark.parametrize("module, stale, current", [
    ("egret/exclusive.py", ["build/gds/egret_xor2_1.gds", "build/gds/egret_xnor2_1.gds", "lef", "extract", "lib", "verilog"],
     ["build/gds/egret_inv_2.gds", "build/gds/egret_fill_1.gds", "build/gds/egret_tapcap.gds"]),
    ("egret/liberty.py", ["gds", "lef", "extract", "lib", "verilog"], []),
    ("egret/characterise.py", ["lib", "verilog"], ["gds", "lef", "extract"]),
    ("egret/verilog.py", ["verilog"], ["gds", "lef", "extract", "lib"]),
])
def test_a_touched_module_makes_exactly_its_views_out_of_date(module, stale, current):
    assert question("all") == 0
    assert [target for target in stale if question("-W", module, target) != 1] == []
    assert [target for target in current if question("-W", module, target) != 0] == []


# WRITE AND KIT FAULTS

def test_layout_script_on_a_read_only_build_folder_fails_in_one_line(tmp_path):
    target = tmp_path / "build" / "gds" / "egret_inv_2.gds"
    done = run_read_only(tmp_path / "build", [sys.executable, os.path.join(ROOT, "cells", "egret_inv_2", "egret_inv_2.py"), str(target)])
    assert one_line_naming(done, target), done.stderr
    assert done.stderr.startswith("egret_inv_2.py: error: cannot write ")


@pytest.mark.parametrize("command", [
    ["cells/egret_inv_2/egret_inv_2.py", "{out}/egret_inv_2.gds"],
    ["-m", "egret.lef", "--out", "{out}"],
    ["-m", "egret.characterise", "--out", "{out}", "--work", "{out}"],
])
def test_a_missing_kit_is_named_under_pdk_root_not_in_a_table_row(tmp_path, command):
    (tmp_path / "nokit").mkdir()
    words = [word.format(out=tmp_path / "out") for word in command]
    done = subprocess.run([sys.executable, *words], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert one_line_naming(done, tmp_path / "ihp-sg13g2"), done.stderr
    assert "the kit ihp-sg13g2 is missing under PDK_ROOT" in done.stderr and "rule_table.csv" not in done.stderr
    assert not (tmp_path / "out").exists()


def test_cell_names_the_known_cells_for_an_unknown_one():
    done = make(ROOT, "cell", "CELL=egret_nothing")
    assert done.returncode != 0
    assert "no cell egret_nothing" in done.stderr and "egret_inv_2" in done.stderr and "egret_tapcap" in done.stderr


def table_row(text, name, value):
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith(name + ","):
            lines[k] = value(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda t: table_row(t, "poly_space", lambda line: line.replace("poly_space,0.18,", "poly_space,0.175,")), "below"),
    (lambda t: table_row(t, "ring_width", lambda line: line.replace("ring_width,0.30,", "ring_width,0.302,")), "off the 5 nm grid"),
    (lambda t: table_row(t, "m1_space", lambda line: "m1_space,0.18"), "fields"),
    (lambda t: table_row(t, "ring_width", lambda line: ""), "empty row"),
    (lambda t: t.replace(next(line for line in t.splitlines() if line.startswith("ring_width,")) + "\n", ""),
     "the rule table has no row ring_width"),
])
def test_layout_script_ends_in_one_line_on_a_bad_rule_table(tmp_path, edit, message):
    root = tree(tmp_path)
    table = root / "rules" / "rule_table.csv"
    table.write_text(edit(table.read_text()))
    done = subprocess.run([sys.executable, str(root / "cells" / "egret_inv_2" / "egret_inv_2.py"), str(tmp_path / "x.gds")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith("egret_inv_2.py: error: ") and message in done.stderr
    assert not (tmp_path / "x.gds").exists()


def test_layout_script_ends_in_one_line_on_a_moved_layer(tmp_path):
    root = tree(tmp_path)
    script = root / "egret" / "template.py"
    text = script.read_text()
    assert '"Metal1.pin": (8, 2),' in text
    script.write_text(text.replace('"Metal1.pin": (8, 2),', '"Metal1.pin": (16, 2),'))
    done = subprocess.run([sys.executable, str(root / "cells" / "egret_inv_2" / "egret_inv_2.py"), str(tmp_path / "x.gds")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith("egret_inv_2.py: error: layer Metal1.pin is 16/2 but ")
    assert not (tmp_path / "x.gds").exists()


# XNOR2_1's stack strip from 0.54 um (two ends of 0.34, two contacted nodes of 0.38, three fingers of 0.13)
# ends at 2.37 um. The break (0.21) and the right strip (1.97) then end at 4.55 um, past the
# 10 * 0.48 - 0.54 = 4.26 um that 10 sites leave inside the ring.
@pytest.mark.parametrize("name, sites", [("egret_xor2_1", 10), ("egret_xnor2_1", 11)])
def test_exclusive_or_one_site_narrower_fails_in_one_line(tmp_path, name, sites):
    root = tree(tmp_path)
    toml = root / "cells" / name / "cell.toml"
    text = toml.read_text()
    assert f"\nsites = {sites}\n" in text
    toml.write_text(text.replace(f"\nsites = {sites}\n", f"\nsites = {sites - 1}\n"))
    done = subprocess.run([sys.executable, str(root / "cells" / name / f"{name}.py"), str(tmp_path / "x.gds")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith(f"{name}.py: error: {name}: diffusion ") and "breaks ring_diff_space" in done.stderr
    assert not (tmp_path / "x.gds").exists()
