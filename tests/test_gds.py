"""Flat-GDS check (design review O2): one top cell named as the file, no subcells, no cell name in
two files."""
import klayout.db as db

from egret import gds


def write(path, top, child=None):
    ly = db.Layout()
    c = ly.create_cell(top)
    c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    if child:
        s = ly.create_cell(child)
        s.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
        c.insert(db.CellInstArray(s.cell_index(), db.Trans()))
    ly.write(str(path))
    return str(path)


def test_built_cells_are_flat_and_unique(built):
    assert gds.faults(sorted(built.values())) == []


def test_shared_cell_name_fails(tmp_path):
    a = write(tmp_path / "egret_a.gds", "egret_a", child="via_piece")
    (tmp_path / "b").mkdir()
    b = write(tmp_path / "b" / "egret_b.gds", "egret_b", child="via_piece")
    f = gds.faults([a, b])
    assert any("via_piece is also in" in x for x in f)


def test_subcell_fails(tmp_path):
    a = write(tmp_path / "egret_a.gds", "egret_a", child="piece")
    assert any("must be flat" in x for x in gds.faults([a]))


def test_wrong_top_name_fails(tmp_path):
    a = write(tmp_path / "egret_a.gds", "egret_b")
    assert any("expected only egret_a" in x for x in gds.faults([a]))


def test_missing_or_no_file_fails(tmp_path):
    assert gds.faults([str(tmp_path / "none.gds")])
    assert gds.faults([])
    bad = tmp_path / "egret_c.gds"
    bad.write_text("not a layout")
    assert any("unreadable" in x for x in gds.faults([str(bad)]))
