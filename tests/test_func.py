import os
import shutil

import pytest

from func import check
from func.notation import OR_INSIDE_XOR, Parser, ReadError, evaluate, weights

ROOT = check.ROOT
CASES = os.path.join(ROOT, "tests", "cases", "func")
NOVEL = "novel-high-speed-energy-efficient-robust-4-2-compressor.txt"


def case_copy(tmp_path, edit=None, index_edit=None):
    """The conventional case in tmp_path, with its text and index edited."""
    for name in ("conventional.txt", "conventional.toml"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    for name, change in (("conventional.txt", edit), ("conventional.toml", index_edit)):
        if change:
            path = tmp_path / name
            text = path.read_text()
            new = change(text)
            assert new != text, "the edit changed nothing"
            path.write_text(new)
    return str(tmp_path / "conventional.toml"), str(tmp_path)


def paper_copy(tmp_path, edit):
    """The real index and papers in tmp_path, with the novel paper's text edited."""
    papers = tmp_path / "tests" / "fixtures" / "papers"
    shutil.copytree(os.path.join(ROOT, "tests", "fixtures", "papers"), papers)
    (tmp_path / "func").mkdir()
    shutil.copy(check.INDEX, tmp_path / "func" / "equation_sets.toml")
    path = papers / NOVEL
    os.chmod(path, 0o644)
    text = path.read_text(encoding="utf-8")
    new = edit(text)
    assert new != text
    path.write_text(new, encoding="utf-8")
    return str(tmp_path / "func" / "equation_sets.toml"), str(tmp_path)


def by_id(results):
    return {r.set.id: r for r in results}


def vector(x1, x2, x3, x4, cin):
    return {"x1": x1, "x2": x2, "x3": x3, "x4": x4, "cin": cin}


# THE PROJECT'S OWN SET

def test_conventional_compressor_agrees():
    results, table, found = check.run(os.path.join(CASES, "conventional.toml"), CASES)
    r = by_id(results)["conventional"]
    assert r.failing == [] and r.total == 32 and r.cout_free is True


def test_one_operator_changed_fails_on_the_hand_vectors(tmp_path):
    # C_out = (x1 ^ x2) x3 + x1 + x2 is x1 + x2: one too high where x1 != x2 and x3 = 0
    index, root = case_copy(tmp_path, lambda t: t.replace("+ x_1 x_2 \\quad (3)", "+ x_1 + x_2 \\quad (3)"))
    results, _, _ = check.run(index, root)
    failing = sorted(tuple(env.values()) for env, _ in by_id(results)["conventional"].failing)
    by_hand = sorted((x1, x2, 0, x4, cin) for x1, x2 in ((1, 0), (0, 1)) for x4 in (0, 1) for cin in (0, 1))
    assert failing == by_hand


# THE PAPERS

def test_paper_sets_as_printed():
    results, table, found = check.run()
    verdicts = {r.set.id: bool(r.failing) for r in results}
    assert verdicts == {
        "novel_chang_1": False, "novel_chang_2": True, "novel_kumar": True, "novel_fathi": True,
        "novel_proposed_1": True, "novel_proposed_2": False, "lowpower_full_adder": False,
        "lowpower_compressor": False, "investigating_common": True, "investigating_first": False,
        "investigating_second": True,
    }
    assert not any(h.failing == 0 for h in found)


def test_one_paper_vector_by_hand():
    # Kumar et al. as printed: C_out = (X1 ^ X2) X3 + (~X1 ^ ~X2) X1.
    # X1=1, X2=0, X3=0: (1 ^ 0) 0 + (0 ^ 1) 1 = 1, where the identity needs 0 with SUM = 1.
    results, _, _ = check.run()
    r = by_id(results)["novel_kumar"]
    env = vector(1, 0, 0, 0, 0)
    assert r.set.outputs(env)["COUT"] == 1
    assert env in [e for e, _ in r.failing]


def test_proposed_carry_by_hand():
    # (13) before OR at X4=0, Cin=1, X1=X2=X3=0: (X1 xnor X3)(X4 ^ Cin) X2-bar = 1, so CARRY = 1
    results, _, _ = check.run()
    out = by_id(results)["novel_proposed_1"].set.outputs(vector(0, 0, 0, 0, 1))
    assert (out["SUM"], out["CARRY"], out["COUT"]) == (1, 1, 0)


def test_every_form_of_a_chain_is_its_own_set():
    results, _, _ = check.run()
    chang = by_id(results)
    first = [e.text for e in chang["novel_chang_1"].set.equations if e.defines == "CARRY"]
    second = [e.text for e in chang["novel_chang_2"].set.equations if e.defines == "CARRY"]
    assert first == ["(s \\oplus x_4).c_{in} + s.x_4"]
    assert second[0].startswith("(x_1 \\oplus x_2 \\oplus x_3 \\oplus x_4) \\oplus c_{in} +")


# INPUTS THAT MUST FAIL

def test_private_use_glyph_fails(tmp_path):
    index, root = paper_copy(tmp_path, lambda t: t.replace("\\cdot X_2 + (X_1 \\odot X_3) \\cdot X_1 \\tag{12}",
                                                          "\\cdot X_2 + (X_1 \uf0c5 X_3) \\cdot X_1 \\tag{12}"))
    with pytest.raises(ReadError, match=r"Design of Novel.*U\+F0C5"):
        check.run(index, root)


def test_missing_fixture_fails(tmp_path):
    index, root = case_copy(tmp_path)
    os.remove(os.path.join(root, "conventional.txt"))
    with pytest.raises(ReadError, match="missing"):
        check.run(index, root)


def test_set_without_cout_fails(tmp_path):
    index, root = case_copy(tmp_path, edit=lambda t: t.replace("$$C_{out} = ", "C_out, printed as prose: "),
                            index_edit=lambda t: t.replace('  { label = "3", defines = "COUT" },\n', ""))
    with pytest.raises(ReadError, match="lacks COUT"):
        check.run(index, root)


@pytest.mark.parametrize("index_edit, message", [
    (lambda t: t.replace('label = "4"', 'label = "9"'), r"no display equation carries the label \(9\)"),
    (lambda t: t.replace('label = "4"', 'anchor = "x_4"'), "occurs 4 times, not once"),
    (lambda t: t.replace('label = "4"', 'anchor = "no such text"'), "occurs 0 times"),
    (lambda t: t.replace('label = "4", defines = "SUM"', 'label = "4", defines = "CARRY"'), "does not name CARRY"),
    (lambda t: t.replace('label = "2", defines = "s"', 'label = "2", form = 2, defines = "s"'), "form 2 asked, 1 printed"),
    (lambda t: t.replace('label = "2", defines = "s"', 'label = "2", form = "1", defines = "s"'), "not a whole number"),
    (lambda t: t.replace('file = "conventional.txt"', 'file = "conventional.txt"\nshelf = 3'), "unknown keys"),
])
def test_bad_index_fails(tmp_path, index_edit, message):
    index, root = case_copy(tmp_path, index_edit=index_edit)
    with pytest.raises(ReadError, match=message):
        check.run(index, root)


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda t: t.replace("s \\oplus x_4 \\oplus c_{in}", "s \\uplus x_4 \\oplus c_{in}"),
                 r"macro \\uplus", id="unknown_macro"),
    pytest.param(lambda t: t.replace("Table 1:", "$$t = x_1 x_2 \\quad (6)$$\n\nTable 1:"),
                 "in no set", id="equation_in_no_set"),
    pytest.param(lambda t: t.replace("Table 1:", "$$t = x_1 x_2 \\quad (5)$$\n\nTable 1:"),
                 r"label \(5\) stands on lines", id="label_printed_twice"),
    pytest.param(lambda t: t.replace("\\oplus c_{in} \\quad (4)", "\\oplus c_{in} = c_{in} \\oplus s \\oplus x_4 \\quad (4)"),
                 "2 printed forms; the index must name one", id="chain_without_form"),
    pytest.param(lambda t: t.replace("Sum + 2.(Carry", "Sum + 3.(Carry"),
                 "not as the 4:2 identity", id="garbled_identity"),
    pytest.param(lambda t: t.replace("$$Sum = s", "$$OR$$\n\n$$Sum = s"),
                 "OR is followed by a new equation", id="or_without_a_form"),
    pytest.param(lambda t: t.replace("s x_4 \\quad (5)$$", "s x_4 \\quad (5)"),
                 "does not close on its line", id="unclosed_display"),
    pytest.param(lambda t: t.replace("$$s = x_1 \\oplus", "$$s = s \\oplus"),
                 "s is defined through itself", id="intermediate_through_itself"),
    (lambda t: t.replace("1\t1\t1\t1\tX_1\tX_4\tX_2\n", ""), "15 rows"),
    (lambda t: t.replace("1\t1\t1\t1\tX_1", "1\t1\t1\t2\tX_1"), "not 0 and 1"),
    (lambda t: t.replace("1\t1\t1\t1\tX_1\tX_4", "1\t1\t1\t1\tX_1\tY_4"), "unknown name 'Y_4'"),
    (lambda t: t.replace("X_2\tX_3\tX_4\tC_{in}\t", "X_2\tX_3\tX_3\tC_{in}\t"), "not four inputs"),
])
def test_bad_text_fails(tmp_path, edit, message):
    index, root = case_copy(tmp_path, edit)
    with pytest.raises(ReadError, match=message):
        check.run(index, root)


# TRUTH-TABLE HYPOTHESES

def test_hypotheses_of_a_correct_table():
    _, table, found = check.run(os.path.join(CASES, "conventional.toml"), CASES)
    assert len(found) == 120
    holding = [h for h in found if h.failing == 0]
    assert ("x1", ("x2", "x3", "x4", "cin")) in [(h.left_out, h.columns) for h in holding]
    # SUM cells name X_1, so a reading with X1 under a column cannot hold
    assert all(h.left_out == "x1" for h in holding)


@pytest.mark.parametrize("order", [(5, 2, 7, 2), (2, 7, 2, 5)])
def test_nearest_takes_the_fewest_failing(order):
    found = [check.Hypothesis(k, (), f) for k, f in zip("abcd", order)]
    assert sorted((h.left_out, h.failing) for h in check.nearest(found)) == sorted(
        (k, 2) for k, f in zip("abcd", order) if f == 2)


# PENDING LIST

def test_disagreement_without_its_row_fails(tmp_path):
    index, root = case_copy(tmp_path, lambda t: t.replace("+ x_1 x_2 \\quad (3)", "+ x_1 + x_2 \\quad (3)"))
    pending = tmp_path / "pending"
    pending.write_text("plan:cell:egret_fa_1   not drawn yet\n")
    argv = ["--index", index, "--root", root, "--pending", str(pending), "--report", str(tmp_path / "r.md")]
    assert check.main(argv) == 1
    pending.write_text("plan:func:conventional   breaks the identity\n")
    assert check.main(argv) == 0


def test_row_naming_no_disagreement_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:func:conventional   a row left over\n")
    argv = ["--index", os.path.join(CASES, "conventional.toml"), "--root", CASES,
            "--pending", str(pending), "--report", str(tmp_path / "r.md")]
    assert check.main(argv) == 1


def test_unreadable_input_exits_2(tmp_path, capsys):
    index, root = case_copy(tmp_path, lambda t: t.replace("s x_4 \\quad (5)", "s \\# x_4 \\quad (5)"))
    argv = ["--index", index, "--root", root, "--pending", str(tmp_path / "p"), "--report", str(tmp_path / "r.md")]
    assert check.main(argv) == 2
    assert "Conventional compressor of two full adders" in capsys.readouterr().err


def test_committed_report_is_current(tmp_path):
    fresh = tmp_path / "disagreements.md"
    assert check.main(["--report", str(fresh)]) == 0
    with open(check.REPORT, encoding="utf-8") as f:
        assert f.read() == fresh.read_text(encoding="utf-8"), "run `make func` and commit func/disagreements.md"


# NOTATION

def names(name):
    return ("var", name.lower().replace("_", "")) if name in ("a", "b", "c", "X_1", "X_2") else None


@pytest.mark.parametrize("text, env, value", [
    ("a \\oplus b + c", {"a": 1, "b": 1, "c": 1}, 1),          # (a ^ b) + c
    ("a + b \\oplus c", {"a": 1, "b": 0, "c": 1}, 1),          # a + (b ^ c)
    ("ab + c", {"a": 1, "b": 0, "c": 0}, 0),                   # juxtaposed names
    ("\\bar{X}_2", {"x2": 1}, 0),
    ("(a \\oplus b)' c", {"a": 1, "b": 1, "c": 1}, 1),
    ("\\overline{a b}", {"a": 1, "b": 1}, 0),
    ("a \\odot b", {"a": 0, "b": 0}, 1),
])
def test_reading(text, env, value):
    assert evaluate(Parser(text, names).parse(), env) == value


def test_other_precedence_reads_or_inside_xor():
    env = {"a": 1, "b": 1, "c": 1}
    assert evaluate(Parser("a \\oplus b + c", names, OR_INSIDE_XOR).parse(), env) == 0


def test_majority_takes_three_arguments():
    resolve = check.resolver("compressor", set(), "M")
    assert evaluate(Parser("M(X_1, X_2, C_{in})", resolve).parse(), vector(1, 0, 0, 0, 1)) == 1
    with pytest.raises(ReadError, match="three arguments"):
        Parser("M(X_1, X_2)", resolve).parse()
    with pytest.raises(ReadError, match="unknown name 'M'"):
        Parser("M(X_1, X_2, X_3)", check.resolver("compressor", set(), None)).parse()


@pytest.mark.parametrize("text, message", [
    ("a \\oplus", "missing"), ("(a + b", r"expected '\)'"), ("a ; b", "cannot read ';'"), ("", "empty"),
])
def test_garbled_expression_fails(text, message):
    with pytest.raises(ReadError, match=message):
        Parser(text, names).parse()


def test_identity_weights():
    assert weights("Sum + 2.(Carry + C_{out})") == {"sum": 1, "carry": 2, "cout": 2}
    assert weights("\\text{Sum} + 2 \\times (\\text{Carry} + \\text{Cout})") == {"sum": 1, "carry": 2, "cout": 2}
    with pytest.raises(ReadError):
        weights("Sum + 2.(Carry")
