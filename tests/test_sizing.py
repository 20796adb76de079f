import itertools
import os
import re
import shutil
import subprocess

import pytest

from egret import characterise, sizing

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(REPO, sizing.SCHEMATIC)


def outcome(name, width, ok):
    return sizing.Outcome(sizing.Candidate(name, ()), width, ok, {}, {}, 0.0)


def test_pick_is_the_least_passing_width_in_either_order():
    narrow, wide, narrower_but_failing = outcome("narrow", 30.0, True), outcome("wide", 32.0, True), outcome("x", 28.0, False)
    for order in itertools.permutations([narrow, wide, narrower_but_failing]):
        assert sizing.pick(list(order)) is narrow
    assert sizing.pick([narrower_but_failing]) is None


def test_margin_just_past_two_steps():
    kit = 14e-15
    bound = kit * sizing.STEP ** 2
    assert sizing.passes(bound, kit)
    assert not sizing.passes(bound * (1 - 1e-9), kit)
    # One bisection step is the ratio of a bracket's ends after eight halvings of 2048 in log charge.
    assert sizing.STEP == pytest.approx(2 ** (11 / 256), rel=1e-12)


def test_resize_scales_its_groups_only():
    with open(SCHEMATIC) as handle:
        text = handle.read()
    bigger = sizing.resized(text, sizing.Candidate("test", (("s_out", 1.5),)))
    widths = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(X\w+) .*?w=([\d.]+)u", bigger)}
    before = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(X\w+) .*?w=([\d.]+)u", text)}
    for device, width in widths.items():
        factor = 1.5 if device in sizing.GROUPS["s_out"] else 1.0
        assert width == pytest.approx(round(before[device] * factor / 0.005) * 0.005, abs=1e-9), device
    assert sizing.total_width(bigger) > sizing.total_width(text)
    with pytest.raises(sizing.SizingError, match="no device group"):
        sizing.resized(text, sizing.Candidate("bad", (("nowhere", 2.0),)))
    with pytest.raises(sizing.SizingError, match="has no device XN13"):
        sizing.resized(text.replace("XN13 ", "XM13 "), sizing.Candidate("committed", ()))


@pytest.mark.parametrize("corner", characterise.corners(REPO), ids=lambda corner: corner["name"])
def test_schematic_through_every_vector(corner, tmp_path):
    """The FA_1 schematic's S and CO at each of the eight input vectors, from DC operating points."""
    pdk = os.environ["PDK_ROOT"]
    shutil.copyfile(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    vdd = corner["vdd"]
    lines = ["* FA_1 schematic, every vector", *characterise.spice.model_lines(corner["process"]), f'.include "{SCHEMATIC}"',
             f".temp {corner['temp']}", f"vdd vdd 0 {vdd}", "vss vss 0 0", "va a 0 0", "vb b 0 0", "vc ci 0 0",
             "x1 s co a b ci vdd vss egret_fa_1", ".control"]
    vectors = list(itertools.product((0, 1), repeat=3))
    for a, b, c in vectors:
        lines += [f"alter va {a * vdd}", f"alter vb {b * vdd}", f"alter vc {c * vdd}", "op",
                  f"echo VECTOR {a}{b}{c} $&v(s) $&v(co)"]
    (tmp_path / "deck.sp").write_text("\n".join(lines + ["quit", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = {m[1]: (float(m[2]), float(m[3])) for m in re.finditer(r"(?m)^VECTOR (\d{3}) (\S+) (\S+)", done.stdout)}
    assert len(found) == 8, done.stdout[-2000:]
    for a, b, c in vectors:
        s, co = found[f"{a}{b}{c}"]
        assert s == pytest.approx(((a + b + c) % 2) * vdd, abs=0.01 * vdd), (a, b, c)
        assert co == pytest.approx(int(a + b + c >= 2) * vdd, abs=0.01 * vdd), (a, b, c)
