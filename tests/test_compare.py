import hashlib
import os
import shutil
import tomllib

import pytest

from egret import cell as _cell
from egret import characterise
from egret import compare as cmp
from egret import kit_adder

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "compare")
REPO = os.path.dirname(HERE)
SMALL = os.path.join(CASES, "small.lib")
MAPPED = os.path.join(CASES, "mapped.v")
FULL_ADDER = os.path.join(HERE, "cases", "characterise", "egret_fa_1.toml")
MIDDLE = (0.3294e-9, 0.0648e-12)

# Every pytest.approx here has abs=0, since its default absolute tolerance (1e-12) would pass any figure in SI units.


def small(tmp_path, edit=None):
    """small.lib, or a copy of it with edit(text) applied."""
    if edit is None:
        return cmp.Library(SMALL)
    with open(SMALL) as handle:
        text = edit(handle.read())
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return cmp.Library(str(path))


# RATIO

def test_ratio_is_ours_over_kit_in_either_order():
    assert cmp.ratio(3e-12, 2e-12) == pytest.approx(1.5, rel=1e-12)
    assert cmp.ratio(2e-12, 3e-12) == pytest.approx(2 / 3, rel=1e-12)
    for kit in (0.0, -1e-12, float("nan")):
        with pytest.raises(cmp.CompareError, match="no ratio"):
            cmp.ratio(1e-12, kit)


def test_rows_put_ours_over_kit():
    library = small(None)
    points, ours, kit, published, _ = cmp.compare_pair(library, library, library, "egret_xor2_1", "sg13g2_xor2_1")
    rows = cmp.pair_table(ours, kit, published, points)
    delay = next(row for row in rows if row.startswith("| delay, output falling (ps) | A to X | middle |"))
    assert delay.split("|")[4:8] == [" 91.2 ", " 45.6 ", " 2.000 ", " 45.6 "]

    points, ours, kit, published, _ = cmp.compare_pair(library, library, library, "sg13g2_xor2_1", "egret_xor2_1")
    rows = cmp.pair_table(ours, kit, published, points)
    delay = next(row for row in rows if row.startswith("| delay, output falling (ps) | A to X | middle |"))
    assert delay.split("|")[4:8] == [" 45.6 ", " 91.2 ", " 0.500 ", " 91.2 "]


# TABLE LOOKUP

def test_value_at_a_named_point_is_the_default_groups():
    library = small(None)
    cell = library.cell("sg13g2_xor2_1")
    timing = cmp.default_group(library, cell, "X", "timing", "A")
    assert cmp.value_at(library, timing, "cell_fall", MIDDLE, "x") == pytest.approx(0.0456e-9, rel=1e-9, abs=0)
    power = cmp.default_group(library, cell, "X", "internal_power", "A")
    assert cmp.value_at(library, power, "rise_power", (2.5074e-9, 0.3e-12), "x") == pytest.approx(0.082e-12, rel=1e-9, abs=0)
    points = cmp.named_points(library, cell)
    assert list(points) == ["first", "middle", "last"]
    assert [value for point in points.values() for value in point] == pytest.approx(
        [0.0186e-9, 0.001e-12, *MIDDLE, 2.5074e-9, 0.3e-12], rel=1e-9, abs=0)


def test_a_point_off_the_index_fails():
    library = small(None)
    timing = cmp.default_group(library, library.cell("sg13g2_xor2_1"), "X", "timing", "A")
    with pytest.raises(cmp.CompareError, match="no point at 0.3294 ns, 0.065 pF"):
        cmp.value_at(library, timing, "cell_fall", (0.3294e-9, 0.065e-12), "x")


@pytest.mark.parametrize("value, listed", [("0.01011", True), ("0.01009", False)])
def test_a_published_state_just_past_one_percent_is_listed(tmp_path, value, listed):
    library = small(tmp_path, lambda text: text.replace("0.0999", value))
    points = cmp.named_points(library, library.cell("sg13g2_xor2_1"))
    found = cmp.slower_states(library, "sg13g2_xor2_1", [("A", "X")], points)
    first = [entry for entry in found if entry[:3] == ("cell_rise", "A to X", "first")]
    assert first == ([("cell_rise", "A to X", "first", pytest.approx(0.01e-9, rel=1e-9, abs=0),
                       pytest.approx(float(value) * 1e-9, rel=1e-9, abs=0), "!B")] if listed else [])


# MISSING PARTS

def test_missing_default_group_fails(tmp_path):
    library = small(tmp_path, lambda text: text.replace("timing_sense : non_unate;", 'timing_sense : non_unate;\n        when : "B";'))
    with pytest.raises(cmp.CompareError, match="has 0 timing groups from A without when"):
        cmp.default_group(library, library.cell("sg13g2_xor2_1"), "X", "timing", "A")


def test_two_default_groups_fail(tmp_path):
    library = small(tmp_path, lambda text: text.replace('when : "!B";', ""))
    with pytest.raises(cmp.CompareError, match="has 2 timing groups from A without when"):
        cmp.default_group(library, library.cell("sg13g2_xor2_1"), "X", "timing", "A")


def test_missing_table_cell_or_file_fails(tmp_path):
    library = small(tmp_path, lambda text: text.replace("cell_fall (delay_3x3)", "cell_fell (delay_3x3)"))
    with pytest.raises(cmp.CompareError, match="0 cell_fall tables"):
        cmp.compare_pair(library, library, library, "egret_xor2_1", "sg13g2_xor2_1")
    with pytest.raises(cmp.CompareError, match="0 cells nokit_xor2_1"):
        small(None).cell("nokit_xor2_1")
    with pytest.raises(cmp.CompareError, match="missing"):
        cmp.Library(str(tmp_path / "none.lib"))
    with pytest.raises(cmp.CompareError, match="time_unit"):
        small(tmp_path, lambda text: text.replace('time_unit : "1ns";', ""))


# CELL.TOML OF A KIT CELL

def test_cell_toml_of_a_kit_cell(tmp_path):
    netlist = os.path.join(CASES, "sg13g2_xor2_1.spice")
    ports = characterise.subckt_ports(netlist, "sg13g2_xor2_1")
    sites, uses = cmp.macro(cmp.rules.Kit(), "sg13g2_xor2_1")
    kit = characterise.kit_library()
    text = cmp.cell_toml("sg13g2_xor2_1", ports, cmp.library_cell(kit, "sg13g2_xor2_1", "kit"), sites, uses)
    assert text.startswith(f"# {cmp.GENERATED}\n")
    folder = tmp_path / "cells" / "sg13g2_xor2_1"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(text)
    cell = _cell.read(str(tmp_path), "sg13g2_xor2_1")
    assert cell["ports"] == ["X", "A", "B", "VDD", "VSS"]
    assert (cell["kit_counterpart"], cell["drive"], cell["sites"], cell["footprint"]) == ("sg13g2_xor2_1", 1, 8, "xor2")
    assert cell["pins"]["X"] == {"direction": "output", "function": "(A^B)"}
    assert _cell.supply_pins(cell) == {"VDD": "power", "VSS": "ground"}


def test_a_port_of_no_kind_fails():
    kit = characterise.kit_library()
    sites, uses = cmp.macro(cmp.rules.Kit(), "sg13g2_inv_2")
    with pytest.raises(cmp.CompareError, match="port VPW is neither"):
        cmp.cell_toml("sg13g2_inv_2", ["Y", "A", "VDD", "VSS", "VPW"], cmp.library_cell(kit, "sg13g2_inv_2", "kit"), sites, uses)
    with pytest.raises(cmp.CompareError, match="lacks the Liberty pins A"):
        cmp.cell_toml("sg13g2_inv_2", ["Y", "VDD", "VSS"], cmp.library_cell(kit, "sg13g2_inv_2", "kit"), sites, uses)


def project(tmp_path, kit_cell="sg13g2_inv_2", parasitics="c"):
    """Our INV_2 with its grid.toml, the kit configuration and the kit cell's netlist."""
    root = tmp_path / "project"
    (root / "cells" / "egret_inv_2").mkdir(parents=True)
    for name in ("cell.toml", "grid.toml"):
        shutil.copyfile(os.path.join(REPO, "cells", "egret_inv_2", name), root / "cells" / "egret_inv_2" / name)
    (root / "signoff").mkdir()
    (root / "signoff" / "kit.toml").write_text(f'kind = "models"\nkit = "ihp-sg13g2"\n\n[library]\n'
                                               f'cells = ["{kit_cell}"]\nparasitics = "{parasitics}"\n')
    (root / "build" / "kit" / "extracted").mkdir(parents=True)
    (root / "build" / "kit" / "extracted" / f"{kit_cell}.spice").write_text(
        f"* {kit_cell}\n.subckt {kit_cell} Y A VDD VSS\n.ends {kit_cell}\n")
    return root


def test_prepare_writes_the_kit_cells_root(tmp_path):
    root = project(tmp_path)
    kit = root / "build" / "kit"
    assert cmp.prepare(str(root), str(root / "signoff" / "kit.toml"), str(kit)) == ["sg13g2_inv_2"]
    assert (kit / "cells" / "sg13g2_inv_2" / "grid.toml").read_bytes() == (root / "cells" / "egret_inv_2" / "grid.toml").read_bytes()
    assert _cell.read(str(kit), "sg13g2_inv_2")["sites"] == 4
    area = characterise.cell_area(str(kit / "gds" / "sg13g2_inv_2.gds"), "sg13g2_inv_2")
    assert area == pytest.approx(1.92 * 3.78, rel=1e-9, abs=0)


def test_prepare_needs_a_counterpart_and_c_parasitics(tmp_path):
    root = project(tmp_path, kit_cell="sg13g2_inv_4")
    with pytest.raises(cmp.CompareError, match="no cell of ours names sg13g2_inv_4"):
        cmp.prepare(str(root), str(root / "signoff" / "kit.toml"), str(root / "build" / "kit"), ["sg13g2_inv_4"])
    with pytest.raises(cmp.CompareError, match="no kit cell of .* is the counterpart of a cell of ours"):
        cmp.prepare(str(root), str(root / "signoff" / "kit.toml"), str(root / "build" / "kit"))
    root = project(tmp_path / "rc", parasitics="rc")
    with pytest.raises(cmp.CompareError, match="parasitics is 'rc'"):
        cmp.prepare(str(root), str(root / "signoff" / "kit.toml"), str(root / "build" / "kit"))


# THE KIT'S GATE-LEVEL ADDER

def full_adder():
    with open(FULL_ADDER, "rb") as handle:
        return tomllib.load(handle)


def stand_in(ports):
    """A kit cell's extracted netlist in miniature: a transistor from its output, one from its second input,
    an inner node and a capacitor."""
    elements = [["X0", ports[0], ports[1], "net1", "VSS", "sg13_lv_nmos", "w=0.74u", "l=0.13u"],
                ["X1", "net1", ports[2], "VSS", "VSS", "sg13_lv_nmos", "w=0.74u", "l=0.13u"],
                ["Cw0", ports[1], "VDD", "1e-16"]]
    return ports, elements, {"VDD": "power", "VSS": "ground"}


PARTS = {"sg13g2_and2_1": stand_in(["X", "A", "B", "VDD", "VSS"]), "sg13g2_xor2_1": stand_in(["X", "A", "B", "VDD", "VSS"]),
         "sg13g2_a21o_1": stand_in(["X", "A1", "A2", "B1", "VDD", "VSS"])}


def test_adder_netlist_follows_the_map():
    ports, instances = kit_adder.wiring(MAPPED)
    lines = cmp.adder_netlist(full_adder(), ports, instances, PARTS).splitlines()
    assert lines[0] == f"* {cmp.GENERATED}"
    assert ".subckt kit_adder S CO A B CI VDD VSS" in lines and lines[-1] == ".ends kit_adder"
    # and2 _2_ (a, c), xor2 _3_ (a, c), a21o _4_ (b, _1_, _0_) and xor2 _5_ (b, _1_) in the map
    for line in ("Xu2_0 n0 A u2_net1 VSS sg13_lv_nmos w=0.74u l=0.13u", "Xu2_1 u2_net1 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
                 "Xu3_0 n1 A u3_net1 VSS sg13_lv_nmos w=0.74u l=0.13u", "Xu4_0 CO B u4_net1 VSS sg13_lv_nmos w=0.74u l=0.13u",
                 "Xu4_1 u4_net1 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "Xu5_1 u5_net1 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
                 "Xu5_0 S B u5_net1 VSS sg13_lv_nmos w=0.74u l=0.13u", "Cu4_w0 B VDD 1e-16"):
        assert line in lines


def test_a_part_pin_off_the_map_fails():
    ports, instances = kit_adder.wiring(MAPPED)
    parts = dict(PARTS, sg13g2_a21o_1=stand_in(["X", "A1", "A2", "B1", "C1", "VDD", "VSS"]))
    with pytest.raises(cmp.CompareError, match="port C1 of sg13g2_a21o_1 is on no mapped net"):
        cmp.adder_netlist(full_adder(), ports, instances, parts)
    with pytest.raises(cmp.CompareError, match="the mapped adder has the ports"):
        cmp.adder_netlist(full_adder(), dict(ports, co="input"), instances, PARTS)


@pytest.mark.parametrize("old, new, error", [
    (".B(c),", ".B(c)", "has the connection"),
    ("endmodule", "assign s = _1_;\nendmodule", "cannot read the statement 'assign s = _1_'"),
    (".X(_0_)", ".X(_9_)", "_9_ is connected but not declared"),
    ("input c;", "", "lists ports a, b, c, s, co and declares")])
def test_a_garbled_map_fails(tmp_path, old, new, error):
    with open(MAPPED) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "mapped.v"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(kit_adder.AdderError, match=error):
        kit_adder.wiring(str(path))


def adder_project(tmp_path, listed):
    """FA_1 alone, and stand-ins of the extracted kit cells of the adder."""
    root = tmp_path / "project"
    (root / "cells" / "egret_fa_1").mkdir(parents=True)
    shutil.copyfile(FULL_ADDER, root / "cells" / "egret_fa_1" / "cell.toml")
    (root / "signoff").mkdir()
    (root / "signoff" / "kit.toml").write_text('kind = "models"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ['
                                               + ", ".join(f'"{name}"' for name in listed) + ']\nparasitics = "c"\n')
    (root / "build" / "kit" / "extracted").mkdir(parents=True)
    for name, (ports, elements, _) in PARTS.items():
        text = "\n".join([f".subckt {name} {' '.join(ports)}", *(" ".join(words) for words in elements), f".ends {name}"])
        (root / "build" / "kit" / "extracted" / f"{name}.spice").write_text(text + "\n")
    return root


def test_prepare_writes_the_adder_as_one_cell(tmp_path):
    root = adder_project(tmp_path, ["sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1"])
    kit = root / "build" / "kit"
    assert cmp.prepare(str(root), str(root / "signoff" / "kit.toml"), str(kit)) == ["kit_adder"]
    cell = _cell.read(str(kit), "kit_adder")
    assert (cell["ports"], cell["sites"], cell["pins"]["CO"]["function"]) == (
        ["S", "CO", "A", "B", "CI", "VDD", "VSS"], 28, "(A&B)|(CI&(A|B))")
    assert characterise.subckt_ports(str(kit / "extracted" / "kit_adder.spice"), "kit_adder") == cell["ports"]
    # the four cells of reports/kit_adder.md abutted
    area = characterise.cell_area(str(kit / "gds" / "kit_adder.gds"), "kit_adder")
    assert area == pytest.approx(50.8032, rel=1e-6, abs=0)


def test_prepare_needs_every_cell_of_the_adder(tmp_path):
    root = adder_project(tmp_path, ["sg13g2_xor2_1", "sg13g2_and2_1"])
    with pytest.raises(cmp.CompareError, match="does not extract sg13g2_a21o_1"):
        cmp.prepare(str(root), str(root / "signoff" / "kit.toml"), str(root / "build" / "kit"))


def test_adder_rows_take_a_to_s_and_ci_to_co():
    library = cmp.Library(os.path.join(CASES, "adder.lib"))
    points = cmp.index_points([0.0186e-9, 2.5074e-9], [0.001e-12, 0.3e-12])
    found = cmp.adder_figures(library, "egret_fa_1", points)
    rows = cmp.adder_table(found, {key: value / 2 for key, value in found.items()})
    # Delays from the groups without when; those of B, of the other output and with when hold decoys from
    # 0.8 up. The energy of a cycle is the input's when groups over both outputs, over its four side states:
    # A's one group on S (183 fJ) and CI's one on CO (171 fJ).
    for row in ("| area (um2) |  |  | 89.51 | 44.76 | 2.000 |",
                "| delay, output rising (ps) | A to S | first | 110 | 55 | 2.000 |",
                "| delay, output falling (ps) | A to S | last | 120 | 60 | 2.000 |",
                "| delay, output rising (ps) | CI to CO | middle | 210 | 105 | 2.000 |",
                "| delay, output falling (ps) | CI to CO | first | 220 | 110 | 2.000 |",
                "| energy per cycle (fJ) | A cycle | middle | 45.75 | 22.87 | 2.000 |",
                "| energy per cycle (fJ) | CI cycle | last | 42.75 | 21.37 | 2.000 |"):
        assert row in rows
    assert len(rows) == 2 + 1 + 2 * 3 * 3


def test_cycle_energy_of_an_input_with_no_when_group_fails():
    library = cmp.Library(os.path.join(CASES, "adder.lib"))
    point = (0.0186e-9, 0.001e-12)
    assert cmp.cycle_energy(library, library.cell("egret_fa_1"), "A", point) == pytest.approx(45.75e-15, rel=1e-9, abs=0)
    with pytest.raises(cmp.CompareError, match="no internal_power group with when for B"):
        cmp.cycle_energy(library, library.cell("egret_fa_1"), "B", point)


def test_qcrit_of_another_netlist_fails(tmp_path):
    netlists = {}
    for name in ("egret_fa_1", "kit_adder"):
        netlists[name] = tmp_path / f"{name}.spice"
        netlists[name].write_text(f".subckt {name}\n.ends {name}\n")
    rows = "".join(f'[[cell]]\nname = "{name}"\ncorner = "typ_1p20V_25C"\nnetlist_sha256 = "{cmp.sha256(path)}"\n'
                   f'worst = "S fall"\nvector = "A=0 B=0 CI=0"\nlower_fc = {lower}\nupper_fc = {upper}\n\n'
                   for (name, path), (lower, upper) in zip(netlists.items(), ((20.0, 20.6), (14.0, 14.5))))
    (tmp_path / "qcrit.toml").write_text(rows)
    entries = cmp.read_qcrit(str(tmp_path / "qcrit.toml"), netlists, "typ_1p20V_25C")
    table = cmp.qcrit_table(entries, ("sg13g2_xor2_1", 16e-15, "X fall", [{"name": "X fall", "vector": "A=1 B=1", "lower_fc": 15.5}]))
    assert "| kit_adder | S fall | A=0 B=0 CI=0 | 14.00 to 14.50 | 1.379 |" in table
    assert "| sg13g2_xor2_1, egret_fa_1's qcrit_reference | X fall | A=1 B=1 | 15.50 to 16.00 | 1.250 |" in table
    netlists["kit_adder"].write_text(".subckt kit_adder S\n.ends kit_adder\n")
    with pytest.raises(cmp.CompareError, match="kit_adder at typ_1p20V_25C was measured on another netlist"):
        cmp.read_qcrit(str(tmp_path / "qcrit.toml"), netlists, "typ_1p20V_25C")


# REPORT

def report_project(tmp_path):
    """A project of XOR2_1 whose own, kit and published Liberty files are all small.lib."""
    root = tmp_path / "project"
    (root / "cells" / "egret_xor2_1").mkdir(parents=True)
    shutil.copyfile(os.path.join(REPO, "cells", "egret_xor2_1", "cell.toml"), root / "cells" / "egret_xor2_1" / "cell.toml")
    (root / "signoff").mkdir()
    (root / "signoff" / "egret.limits.toml").write_text('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    (root / "signoff" / "kit.toml").write_text('kind = "models"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["sg13g2_xor2_1"]\nparasitics = "c"\n')
    for folder in ("build/lib", "build/kit/lib", "build/kit/extracted", "published"):
        (root / folder).mkdir(parents=True)
    shutil.copyfile(os.path.join(CASES, "sg13g2_xor2_1.spice"), root / "build" / "kit" / "extracted" / "sg13g2_xor2_1.spice")
    for path in ("build/lib/egret_typ_1p20V_25C.lib", "build/kit/lib/kit_typ_1p20V_25C.lib", "published/typ_1p20V_25C.lib"):
        shutil.copyfile(SMALL, root / path)
    return root


def run_report(root, published="{corner}.lib"):
    return cmp.report(str(root), str(root / "signoff" / "kit.toml"), str(root / "build" / "kit"), str(root / "build" / "lib"),
                      run="make compare", published=str(root / "published" / published))


def test_report_names_command_and_netlist_hash(tmp_path):
    root = report_project(tmp_path)
    text = run_report(root)
    digest = hashlib.sha256((root / "build" / "kit" / "extracted" / "sg13g2_xor2_1.spice").read_bytes()).hexdigest()
    lines = text.splitlines()
    assert lines[0] == f"<!-- {cmp.GENERATED} -->"
    assert lines[4].startswith("Run: `make compare` at commit ")
    assert f"| build/kit/extracted/sg13g2_xor2_1.spice | {digest} |" in lines[:10]
    assert "| delay, output falling (ps) | A to X | middle | 91.2 | 45.6 | 2.000 | 45.6 |" in lines
    assert "| pin capacitance (fF) | B |  | 11.4 | 5.7 | 2.000 | 5.7 |" in lines
    assert "| delay, output rising (ps) | A to X | first | 10 | 99.9 | !B |" in lines


def test_report_fails_on_a_missing_or_stale_file(tmp_path):
    root = report_project(tmp_path)
    with pytest.raises(cmp.CompareError, match="nokit.lib is missing"):
        run_report(root, published="nokit.lib")
    netlist = root / "build" / "kit" / "extracted" / "sg13g2_xor2_1.spice"
    library = root / "build" / "kit" / "lib" / "kit_typ_1p20V_25C.lib"
    os.utime(library, (1000, 1000))
    os.utime(netlist, (1000, 1000))
    run_report(root)
    os.utime(netlist, (1001, 1001))
    with pytest.raises(cmp.CompareError, match="is older than"):
        run_report(root)
    netlist.unlink()
    with pytest.raises(cmp.CompareError, match="sg13g2_xor2_1.spice is missing"):
        run_report(root)


def test_main_fails_in_one_line(tmp_path, capsys):
    root = report_project(tmp_path)
    (root / "build" / "lib" / "egret_typ_1p20V_25C.lib").unlink()
    assert cmp.main(["report", "--root", str(root), "--out", str(tmp_path / "out.md"), "sg13g2_xor2_1"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "egret_typ_1p20V_25C.lib is missing" in error
    assert not (tmp_path / "out.md").exists()
