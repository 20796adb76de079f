import os
import shutil
import subprocess
import sys

import pytest

from egret import cell
from egret.characterise import subckt_ports
from conftest import CELLS, ROOT

CASES = os.path.join(ROOT, "tests", "cases", "characterise")


def copy_cell(tmp_path, edit=None, name="egret_inv_2"):
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True)
    text = open(os.path.join(ROOT, "cells", name, "cell.toml")).read()
    (folder / "cell.toml").write_text(edit(text) if edit else text)
    return str(tmp_path)


def drop_pin(text, pin):
    """cell.toml text without PIN in ports and without its [pins.PIN] table."""
    text = text.replace(f'"{pin}", ', "")
    head, rest = text.split(f"[pins.{pin}]\n", 1)
    return head + rest.split("\n\n", 1)[1]


@pytest.mark.parametrize("name", CELLS)
def test_every_cell_reads_and_its_schematic_has_its_port_order(name):
    info = cell.read(ROOT, name)
    assert info["name"] == name and info["sites"] >= 1
    ports = subckt_ports(os.path.join(ROOT, "cells", name, f"{name}.spice"), name)
    assert ports == info["ports"]


def test_inverter_ports_as_the_kit_orders_them():
    info = cell.read(ROOT, "egret_inv_2")
    assert info["ports"] == ["Y", "A", "VDD", "VSS"]
    assert cell.signal_pins(info) == (["A"], ["Y"])
    assert cell.supply_pins(info) == {"VDD": "power", "VSS": "ground"}


def test_pin_dropped_from_ports_and_pins_fails(tmp_path):
    root = copy_cell(tmp_path, lambda text: drop_pin(text, "A"))
    with pytest.raises(cell.CellError, match=r"cell\.toml: output Y: the function '!A' reads A, which is no input pin"):
        cell.read(root, "egret_inv_2")


def test_function_of_a_pin_that_is_no_input_fails(tmp_path):
    root = copy_cell(tmp_path, lambda text: text.replace('function = "!A"', 'function = "!B"'))
    with pytest.raises(cell.CellError, match=r"egret_inv_2/cell\.toml: output Y: .* reads B, which is no input pin"):
        cell.read(root, "egret_inv_2")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace('["Y", "A", "VDD", "VSS"]', '["A", "Y", "VDD", "VSS"]'), "outputs first"),
    (lambda t: t.replace('["Y", "A", "VDD", "VSS"]', '["Y", "VDD", "A", "VSS"]'), "outputs first"),
    (lambda t: t.replace("sites = 7\n", ""), "sites is missing"),
    (lambda t: t.replace("sites = 7", "sites = 0"), "no whole number of sites"),
    (lambda t: t.replace("sites = 7", "sites = 2.5"), "no whole number of sites"),
    (lambda t: t.replace('"Y", "A", ', '"Y", "A", "A", '), "twice"),
    (lambda t: t.replace('"Y", "A", ', '"Y", '), "pin A is not in ports"),
    (lambda t: t.replace("[pins.A]\ndirection", "[pins.B]\ndirection"), "port A has no"),
    (lambda t: t.replace('function = "!A"', 'function = "!(A"'), "output Y"),
    (lambda t: t.replace('use = "ground"', 'use = "earth"'), "use"),
    (lambda t: t.replace("drive = 2\n", ""), "positive drive"),
    (lambda t: t + "[garbled", "cell.toml"),
])
def test_garbled_cell_toml_fails(tmp_path, edit, message):
    root = copy_cell(tmp_path, edit)
    with pytest.raises(cell.CellError, match=message):
        cell.read(root, "egret_inv_2")


def test_missing_cell_lists_the_cells(tmp_path):
    root = copy_cell(tmp_path)
    with pytest.raises(cell.CellError, match=r"egret_nothing/cell\.toml is missing \(cells: egret_inv_2\)"):
        cell.read(root, "egret_nothing")


def test_filler_with_a_signal_pin_fails(tmp_path):
    root = copy_cell(tmp_path, lambda t: t.replace('ports = ["VDD", "VSS"]', 'ports = ["A", "VDD", "VSS"]')
                     + '\n[pins.A]\ndirection = "input"\n', name="egret_fill_1")
    with pytest.raises(cell.CellError, match="supply pins only"):
        cell.read(root, "egret_fill_1")


def test_verilog_writer_stops_on_a_dropped_pin(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "cells", "egret_inv_2"), root / "cells" / "egret_inv_2")
    toml = root / "cells" / "egret_inv_2" / "cell.toml"
    toml.write_text(drop_pin(toml.read_text(), "A"))
    (root / "signoff").mkdir()
    shutil.copyfile(os.path.join(CASES, "limits.toml"), root / "signoff" / "egret.limits.toml")
    done = subprocess.run([sys.executable, "-m", "egret.verilog", "--root", str(root), "--out", str(tmp_path / "v")],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=ROOT))
    assert done.returncode == 1
    assert "cell.toml: output Y" in done.stderr and "reads A" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "v").exists()
