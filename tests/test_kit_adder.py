import pytest

from egret import kit_adder


def test_mapped_adder_and_its_area_by_hand(tmp_path):
    lib = kit_adder.kit_liberty()
    cells, area = kit_adder.mapped(lib, str(tmp_path))
    assert sorted(cells.values()) == ["sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_xor2_1"]
    # The kit's typical Liberty gives 14.5152 um2 for xor2_1, 9.072 for and2_1 and 12.7008 for a21o_1.
    assert area == pytest.approx(2 * 14.5152 + 9.072 + 12.7008, abs=1e-3)
    assert kit_adder.liberty_area(lib, cells.values()) == pytest.approx(area, abs=1e-3)


def test_missing_tool_or_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit_adder.shutil, "which", lambda name: None)
    with pytest.raises(kit_adder.AdderError, match="yosys is not on PATH"):
        kit_adder.mapped("any.lib", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit_adder.AdderError, match="missing under PDK_ROOT"):
        kit_adder.kit_liberty()
