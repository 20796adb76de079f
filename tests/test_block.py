import copy
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "block"))
import compare_routed  # noqa: E402
import gen_block  # noqa: E402
import make_platform  # noqa: E402
import report  # noqa: E402
import simulate  # noqa: E402

from egret import rules  # noqa: E402

ROUTED = os.path.join(ROOT, "build", "block", "routed.json")
FLOW = os.path.join(ROOT, "build", "block", "flow")
RESULTS = os.path.join(FLOW, "results", "ihp-sg13g2", gen_block.TOP, "base")


def word_of(nets, port):
    return sum(nets[bit] << i for i, bit in enumerate(gen_block.port_bits(port)))


def vector_of(word, carry):
    return word | carry << gen_block.WIDTH


# GENERATOR AND SIMULATION

def test_every_cell_evaluates_to_the_reference():
    for vector in range(gen_block.VECTORS):
        nets = gen_block.evaluate(vector)
        assert {port: word_of(nets, port) for port in gen_block.OUTPUTS} == gen_block.reference(vector)


def test_reference_by_hand():
    assert gen_block.reference(vector_of(0b10110100, 0)) == {"G": 0b11101110, "R": 0b10110100, "P": 0,
                                                             "D": 0b10100010, "CO": 1}
    assert gen_block.reference(vector_of(0b00000111, 1)) == {"G": 0b00000100, "R": 0b00000111, "P": 1,
                                                             "D": 0b00001100, "CO": 0}


def test_adder_cells_against_python_sum():
    for word in (0, 1, 0x55, 0xAA, 0x7F, 0x80, 0xFF):
        for carry in (0, 1):
            nets = gen_block.evaluate(vector_of(word, carry))
            gray = word ^ (word >> 1)
            assert word_of(nets, "D") + (nets["CO"] << gen_block.WIDTH) == word + gray + carry


def test_full_adders_form_one_ripple_chain():
    adders = [(outputs, inputs) for _, kind, outputs, inputs in gen_block.instances() if kind == "fa"]
    assert len(adders) == gen_block.WIDTH
    assert adders[0][1][2] == "CI" and adders[-1][0][1] == "CO"
    for (upper_outputs, _), (_, lower_inputs) in zip(adders, adders[1:]):
        assert upper_outputs[1] == lower_inputs[2]


def test_every_full_adder_but_the_top_sees_all_eight_input_states():
    """G[7] is B[7], so the top adder sees only its four states with A equal to B."""
    seen = {}
    for vector in range(gen_block.VECTORS):
        nets = gen_block.evaluate(vector)
        for name, kind, _, inputs in gen_block.instances():
            if kind == "fa":
                seen.setdefault(name, set()).add(tuple(nets[n] for n in inputs))
    assert [len(seen[f"sum_fa{i}"]) for i in range(gen_block.WIDTH)] == [8] * (gen_block.WIDTH - 1) + [4]


def test_kit_netlist_differs_only_in_masters_and_full_adders():
    ours, kit = gen_block.verilog().splitlines(), gen_block.verilog(kit=True).splitlines()
    for kind, (egret, sg13g2, _, _) in gen_block.CELLS.items():
        if sg13g2:
            ours = [line.replace(f"  {egret} ", f"  {sg13g2} ") for line in ours]
    kept = [line for line in ours[1:] if "egret_fa_1" not in line and "wire carry" not in line]
    assert [line for line in kit[1:] if "sum_fa" not in line and "wire carry" not in line] == kept
    mapping = sorted(master for _, master, _ in gen_block.kit_full_adder())
    assert mapping == ["sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_xor2_1"]
    added = sorted(line.split()[0] for line in kit if " sum_fa" in line and "(" in line)
    assert added == sorted(mapping * gen_block.WIDTH)


def test_missing_kit_fails_the_kit_netlist(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    gen_block.kit_full_adder.cache_clear()
    try:
        with pytest.raises(gen_block.BlockError, match="PDK_ROOT"):
            gen_block.verilog(kit=True)
    finally:
        gen_block.kit_full_adder.cache_clear()


def test_icarus_runs_every_vector(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text(gen_block.verilog())
    assert simulate.compare(simulate.run(str(netlist), str(tmp_path / "sim"))) == []


def test_icarus_runs_every_vector_on_the_kit_cells(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text(gen_block.verilog(kit=True))
    assert simulate.compare(simulate.run(str(netlist), str(tmp_path / "sim"))) == []


def simulated(vectors):
    lines = []
    for vector in vectors:
        want = gen_block.reference(vector)
        fields = [format(want[port], f"0{gen_block.PORTS[port][1]}b") for port in gen_block.OUTPUTS]
        lines.append(" ".join([f"vector {vector}"] + fields))
    return lines


def test_wrong_output_bit_fails():
    lines = simulated(range(gen_block.VECTORS))
    lines[5] = "vector 5 00000110 00000101 1 00001100 0"
    bad = simulate.compare("\n".join(lines + ["done"]))
    assert bad == ["B=00000101 CI=0: G is 00000110, expected 00000111", "B=00000101 CI=0: P is 1, expected 0"]


def test_wrong_sum_or_carry_fails():
    lines = simulated(range(gen_block.VECTORS))
    lines[vector_of(0xFF, 1)] = lines[vector_of(0xFF, 1)][:-10] + "10000001 0"
    bad = simulate.compare("\n".join(lines + ["done"]))
    assert bad == ["B=11111111 CI=1: D is 10000001, expected 10000000", "B=11111111 CI=1: CO is 0, expected 1"]


def test_unknown_output_fails():
    lines = simulated(range(gen_block.VECTORS))
    lines[9] = lines[9][:-1] + "x"
    assert simulate.compare("\n".join(lines + ["done"]))


def test_missing_vectors_unfinished_or_garbled_output_fails():
    bad = simulate.compare("\n".join(simulated(range(gen_block.VECTORS - 1)) + ["done"]))
    assert any("not simulated" in line for line in bad)
    assert simulate.compare("\n".join(simulated(range(gen_block.VECTORS)))) == ["the simulation did not finish"]
    garbled = simulated(range(gen_block.VECTORS)) + ["vector 3 zz", "done"]
    assert any("unparsed" in line for line in simulate.compare("\n".join(garbled)))
    short = simulated(range(gen_block.VECTORS))
    short[7] = short[7].rsplit(" ", 1)[0]
    assert any("unparsed" in line for line in simulate.compare("\n".join(short + ["done"])))
    assert simulate.compare("") == ["the simulation did not finish"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run(str(tmp_path / "none.v"), str(tmp_path / "sim"))


def test_netlist_that_does_not_compile_fails(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text(gen_block.verilog().replace("egret_inv_2 g_out0", "egret_inv_9 g_out0"))
    with pytest.raises(simulate.SimulationError, match="iverilog failed"):
        simulate.run(str(netlist), str(tmp_path / "sim"))


# PLATFORM

def test_tracks_follow_the_technology_lef_not_the_kit_platform():
    text = make_platform.tracks_tcl(rules.read())
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert re.search(rf"make_tracks {layer} -x_offset \$x0 -x_pitch 0.48 -y_offset \$y0 -y_pitch 0.42$",
                         text, re.M)


def test_rails_at_the_rule_table_width():
    table = rules.read()
    assert f"-layer Metal1 -width {table['rail_width'].value} -followpins" in make_platform.pdn_tcl(table)


def test_merged_lef_holds_site_and_macros(tmp_path):
    lef = os.path.join(ROOT, "lef")
    text = make_platform.merged_lef(lef, ["egret_inv_2", "egret_tapcap"])
    assert len(re.findall(r"^SITE EgretSite$", text, re.M)) == 1
    assert "MACRO egret_inv_2" in text and "MACRO egret_tapcap" in text
    assert text.count("END LIBRARY") == 1


def test_garbled_or_missing_lef_fails(tmp_path):
    (tmp_path / "egret_site.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(make_platform.PlatformError, match="no SITE or MACRO"):
        make_platform.merged_lef(str(tmp_path), [])
    with pytest.raises(make_platform.PlatformError, match="missing"):
        make_platform.merged_lef(os.path.join(ROOT, "lef"), ["egret_none"])


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(make_platform.PlatformError, match="FLOW_HOME"):
        make_platform.kit_platform()


# ROUTED AGAINST GENERATED

@pytest.fixture(scope="module")
def routed():
    assert os.path.isfile(ROUTED), f"{ROUTED} is missing: run make block"
    with open(ROUTED) as f:
        return json.load(f)


def test_routed_block_is_the_generated_netlist(routed):
    want = compare_routed.generated()
    physical = compare_routed.physical_masters()
    assert compare_routed.netlist_differences(want, routed, physical) == []
    assert compare_routed.platform_differences(routed, rules.read()) == []


def test_every_filler_and_tap_has_its_rails(routed):
    physical = compare_routed.physical_masters()
    cells = [i for i in routed["instances"].values() if i["master"] in physical]
    assert cells and all(i["pins"] == {"VDD": "VDD", "VSS": "VSS"} for i in cells)


def differences(routed, change):
    copy_ = copy.deepcopy(routed)
    change(copy_["instances"])
    return compare_routed.netlist_differences(compare_routed.generated(), copy_,
                                              compare_routed.physical_masters())


def test_swapped_master_fails(routed):
    def swap(instances):
        instances["back_xor3"]["master"] = "egret_xnor2_1"
    assert differences(routed, swap) == ["back_xor3: master egret_xnor2_1, generated as egret_xor2_1"]


def test_removed_or_added_cell_fails(routed):
    def remove(instances):
        del instances["r_pre2"]
    assert differences(routed, remove) == ["r_pre2: missing from the routed block"]

    def add(instances):
        instances["rebuffer1"] = copy.deepcopy(instances["g_out0"])
    assert differences(routed, add) == ["rebuffer1: egret_inv_2 was added by the flow"]


def test_swapped_adder_pins_fail(routed):
    def swap(instances):
        pins = instances["sum_fa3"]["pins"]
        pins["A"], pins["CI"] = pins["CI"], pins["A"]
    assert differences(routed, swap) and all(line.startswith("sum_fa3: pins") for line in differences(routed, swap))


def test_moved_connection_fails(routed):
    def move(instances):
        pins = instances["parity_xnor1_0"]["pins"]
        pins["A"], pins["B"] = pins["B"], "ng_1"
    assert len(differences(routed, move)) == 1


def test_unconnected_filler_rail_fails(routed):
    def cut(instances):
        filler = next(i for i in instances.values() if i["master"] == "egret_fill_1")
        filler["pins"]["VSS"] = None
    assert any("has its rails on" in line for line in differences(routed, cut))


def test_empty_routed_database_fails():
    assert compare_routed.netlist_differences(compare_routed.generated(), {}, set())


def test_kit_track_pitches_rail_and_site_fail(routed):
    table = rules.read()
    swapped = copy.deepcopy(routed)
    swapped["tracks"]["Metal2"].update(x_pitch=0.42, y_pitch=0.48)
    assert len(compare_routed.platform_differences(swapped, table)) == 2
    off = copy.deepcopy(routed)
    off["tracks"]["Metal4"]["x_first"] += 0.24
    assert any("off the site grid" in line for line in compare_routed.platform_differences(off, table))
    thin = copy.deepcopy(routed)
    thin["metal1_supply_widths"] = [0.44, 0.16]
    assert any("Metal1 supply" in line for line in compare_routed.platform_differences(thin, table))
    site = copy.deepcopy(routed)
    site["sites"] = ["CoreSite"]
    assert any("rows of sites" in line for line in compare_routed.platform_differences(site, table))


# REPORT

def lef_area(name):
    with open(os.path.join(ROOT, "lef", f"{name}.lef")) as f:
        width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", f.read()).groups()
    return float(width) * float(height)


def test_logic_area_by_hand():
    data = report.metrics(FLOW)
    masters = gen_block.masters()
    by_hand = sum(lef_area(masters[kind]) for _, kind, _, _ in gen_block.instances())
    assert data["6_report.json"]["logic_area"] == pytest.approx(by_hand, abs=0.01)
    assert data["6_report.json"]["logic_count"] == len(gen_block.instances())


def test_slack_against_opensta(tmp_path):
    """The report's worst slack, again from the sta binary on the final netlist and parasitics."""
    script = tmp_path / "slack.tcl"
    script.write_text("\n".join([
        f"read_liberty {ROOT}/build/platform/lib/egret_typ_1p20V_25C.lib",
        f"read_verilog {RESULTS}/6_final.v",
        f"link_design {gen_block.TOP}",
        f"read_sdc {ROOT}/block/{gen_block.TOP}.sdc",
        f"read_spef {RESULTS}/6_final.spef",
        "puts \"worst [sta::format_time [sta::worst_slack_cmd max] 4]\"",
        "exit"]) + "\n")
    out = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True).stdout
    match = re.search(r"^worst (-?[\d.]+)", out, re.M)
    assert match, out
    data = report.metrics(FLOW)
    assert float(match.group(1)) == pytest.approx(data["6_report.json"]["finish__timing__setup__ws"], abs=0.002)


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.metrics(str(tmp_path))


def test_wire_length_and_core_against_the_database(routed):
    """The flow's wire length and core area, again from the routed database's own wires and rows."""
    data = report.metrics(FLOW)
    flow_length = data["5_2_route.json"]["detailedroute__route__wirelength"]
    assert routed["signal_wire_length"] == pytest.approx(flow_length, rel=0.03)
    x0, y0, x1, y1 = routed["core"]
    final = data["6_report.json"]
    assert (x1 - x0) * (y1 - y0) == pytest.approx(final["finish__design__core__area"], abs=0.01)
    taps = final["finish__design__instance__area__class:tap_cell"]
    assert final["utilisation"] == pytest.approx(100 * (final["logic_area"] + taps) / ((x1 - x0) * (y1 - y0)),
                                                 abs=0.01)


def test_garbled_routed_file_fails(tmp_path, capsys):
    path = tmp_path / "routed.json"
    path.write_text("{not json")
    assert compare_routed.main([str(path)]) == 1
    assert compare_routed.main([str(tmp_path / "none.json")]) == 1
    assert "routed.json" in capsys.readouterr().err
