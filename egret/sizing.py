import argparse
import dataclasses
import math
import os
import re
import sys

from egret import characterise, hardening, spice
from egret.grid import commit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESCRIPTION = "Size FA_1 on its schematic with the hardening bench and write reports/sizing_fa_1.md."
CELL = "egret_fa_1"
REFERENCE = "sg13g2_xor2_1"       # the kit cell on any adder's sum path
SCHEMATIC = os.path.join("cells", CELL, f"{CELL}.spice")
REPORT = os.path.join("reports", "sizing_fa_1.md")
STEP = 2 ** (math.log2(hardening.CEILING / hardening.FLOOR) / 2 ** hardening.STEPS)  # one bisection step
MARGIN_STEPS = 2                  # the worst node's lower bracket must clear the kit's upper one by this many steps
SLEW, LOAD = 0.0966e-9, 10e-15   # the point of the delay and energy figures

# The cell as the hardening bench reads it, before its cell.toml lands with its layout.
FA = {"name": CELL, "kind": "logic", "drive": 1, "ports": ["S", "CO", "A", "B", "CI", "VDD", "VSS"],
      "pins": {"S": {"direction": "output", "function": "A^B^CI"},
               "CO": {"direction": "output", "function": "(A&B)|(CI&(A|B))"},
               "A": {"direction": "input"}, "B": {"direction": "input"}, "CI": {"direction": "input"},
               "VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}}}

# Devices of each group, by the schematic's instance names
GROUPS = {
    "carry_n": ["XN0", "XN1", "XN2", "XN3", "XN4"],
    "carry_p": ["XP0", "XP1", "XP2", "XP3", "XP4"],
    "sum_carry_n": ["XN14", "XN15", "XN16", "XN17", "XN18"],
    "sum_carry_p": ["XP14", "XP15", "XP16", "XP17", "XP18"],
    "sum_n": ["XN5", "XN6", "XN7", "XN8", "XN9", "XN10", "XN11"],
    "sum_p": ["XP5", "XP6", "XP7", "XP8", "XP9", "XP10", "XP11"],
    "s_out": ["XN12", "XP12"],
    "co_out": ["XN13", "XP13"],
}


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    scale: tuple          # ((group, factor), ...) on the committed schematic's widths


@dataclasses.dataclass
class Outcome:
    candidate: Candidate
    width: float          # um of gate width over every device
    passes: bool
    corners: dict         # corner -> (worst node, lower C, upper C, kit upper C)
    delays: dict          # figure -> s
    energy: float         # J per cycle


# The committed sizes hold s_n, the worst node, two steps above the kit's at the typical corner. The sum
# stage's carry copy drives two gates only, so it is the first place to save width; the other candidates
# show how far each group can shrink.
CANDIDATES = [
    Candidate("committed", ()),
    Candidate("sum carry x0.8", (("sum_carry_n", 0.8), ("sum_carry_p", 0.8))),
    Candidate("sum carry x0.67", (("sum_carry_n", 2 / 3), ("sum_carry_p", 2 / 3))),
    Candidate("sum carry x1.33", (("sum_carry_n", 4 / 3), ("sum_carry_p", 4 / 3))),
    Candidate("CO carry x0.75", (("carry_n", 0.75), ("carry_p", 0.75))),
    Candidate("S inverter x0.8", (("s_out", 0.8),)),
]

_DEVICE = re.compile(r"^(X\w+)\s+(.*?)\bw=([\d.]+)u(.*)$", re.I)


def resized(text, candidate):
    """The schematic's text with each group's widths times its factor (rounded to the 5 nm grid)."""
    factors = {}
    for group, factor in candidate.scale:
        if group not in GROUPS:
            raise SizingError(f"{candidate.name}: no device group {group}")
        for device in GROUPS[group]:
            factors[device.upper()] = factor
    out, seen = [], set()
    for line in text.splitlines():
        match = _DEVICE.match(line)
        if match:
            name = match.group(1).upper()
            seen.add(name)
            width = round(float(match.group(3)) * factors.get(name, 1.0) / 0.005) * 0.005
            line = f"{match.group(1)} {match.group(2)}w={width:.3f}u{match.group(4)}"
        out.append(line)
    missing = sorted({device for devices in GROUPS.values() for device in devices} - seen)
    if missing:
        raise SizingError(f"the schematic has no device {', '.join(missing)}")
    return "\n".join(out) + "\n"


def total_width(text):
    return sum(float(match.group(3)) for match in map(_DEVICE.match, text.splitlines()) if match)


def passes(lower, kit_upper):
    return lower >= kit_upper * STEP ** MARGIN_STEPS


def pick(outcomes):
    """The passing candidate of least total width; a tie goes to the first given."""
    passing = [outcome for outcome in outcomes if outcome.passes]
    if not passing:
        return None
    return min(passing, key=lambda outcome: outcome.width)


def timing_deck(netlist, corner):
    vdd = corner["vdd"]
    ramp = SLEW / 0.6
    edge = lambda at: f"{at:.6g} 0 {at + ramp:.6g} {vdd}"  # noqa: E731
    return "\n".join([
        f"* egret.sizing: {CELL} delay and energy", *spice.model_lines(corner["process"]),
        f'.include "{os.path.abspath(netlist)}"', f".temp {corner['temp']}", characterise.OPTIONS,
        f"vdd vdd 0 {vdd}", "vss vss 0 0",
        # A rises at 0.1 ns and falls at 2.1 ns with B = CI = 0 (S follows A); then CI rises at 4.1 ns and
        # falls at 6.1 ns with A = 1, B = 0 from 3 ns (CO follows CI).
        f"va a 0 pwl(0 0 {edge(0.1e-9)} {2.1e-9:.6g} {vdd} {2.1e-9 + ramp:.6g} 0 3e-9 0 {3e-9 + ramp:.6g} {vdd})",
        "vb b 0 0",
        f"vc ci 0 pwl(0 0 {edge(4.1e-9)} {6.1e-9:.6g} {vdd} {6.1e-9 + ramp:.6g} 0)",
        f"cs s 0 {LOAD:.6g}", f"cco co 0 {LOAD:.6g}", f"x1 s co a b ci vdd vss {CELL}",
        ".tran 1p 8e-9",
        f".meas tran a_to_s trig v(a) val={vdd / 2} rise=1 targ v(s) val={vdd / 2} rise=1",
        f".meas tran ci_to_co trig v(ci) val={vdd / 2} rise=1 targ v(co) val={vdd / 2} rise=1",
        ".meas tran qcycle integ i(vdd) from=0 to=2.9e-9",
        ".end", ""])


def timing(netlist, corner, folder):
    text = spice.run(timing_deck(netlist, corner), folder, "timing")
    found = {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", text)
             if re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", match[2])}
    for name in ("a_to_s", "ci_to_co", "qcycle"):
        if name not in found:
            raise SizingError(f"{folder}/timing.sp: no {name}")
    # One cycle of A with its load: what VDD gives, less C * VDD^2 of the load on S.
    energy = -corner["vdd"] * found["qcycle"] - LOAD * corner["vdd"] ** 2
    return {"A to S": found["a_to_s"], "CI to CO": found["ci_to_co"]}, energy


def evaluate(candidate, corners, kit, work):
    with open(os.path.join(ROOT, SCHEMATIC)) as handle:
        text = resized(handle.read(), candidate)
    folder = os.path.join(work, re.sub(r"\W+", "_", candidate.name))
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, f"{CELL}.spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    found = {}
    for corner in corners:
        bench = hardening.prepare(FA, netlist, corner["vdd"], hardening.own_header(corner),
                                  os.path.join(folder, corner["name"]))
        study = hardening.study(bench, corner["name"])
        worst = hardening.worst_node(study.brackets)
        if worst is None:
            worst = ("none", hardening.CEILING)
        net, lower = worst
        upper = study.brackets[net].upper if net in study.brackets else None
        found[corner["name"]] = (net, lower, upper, kit[corner["name"]])
    delays, energy = timing(netlist, corners[0], os.path.join(folder, "timing"))
    ok = all(passes(lower, kit_upper) for _, lower, _, kit_upper in found.values())
    return Outcome(candidate, total_width(text), ok, found, delays, energy)


def report(outcomes, chosen, run):
    lines = [f"<!-- Generated by egret.sizing ({run}) at commit {commit(ROOT)}; do not edit. -->",
             "# Sizing of FA_1", "",
             f"Each candidate scales groups of the committed schematic's widths. Its worst node's lower bracket"
             f" must stand at least {MARGIN_STEPS} bisection steps ({STEP ** MARGIN_STEPS:.4f} times) above"
             f" {REFERENCE}'s upper bracket on the same bench at both corners. The pick is the passing candidate"
             f" of least total gate width. Delay and energy are at the typical corner, {SLEW * 1e9:g} ns and"
             f" {LOAD * 1e15:g} fF on each output; the energy is one cycle of A with B = CI = 0, less the load's"
             " C * VDD^2.", ""]
    corners = list(outcomes[0].corners)
    head = "| candidate | width (um) | " + " | ".join(f"worst node, bracket (fC), ratio at {c}" for c in corners)
    lines += [head + " | A to S (ps) | CI to CO (ps) | energy (fJ) | passes |",
              "|---" * (6 + len(corners)) + "|"]
    for outcome in outcomes:
        cells = []
        for corner in corners:
            net, lower, upper, kit_upper = outcome.corners[corner]
            bracket = f"{lower * 1e15:.4g} to {upper * 1e15:.4g}" if upper else f"over {lower * 1e15:.4g}"
            cells.append(f"{net}, {bracket}, {lower / kit_upper:.3f}")
        lines.append(f"| {outcome.candidate.name} | {outcome.width:.2f} | " + " | ".join(cells)
                     + f" | {outcome.delays['A to S'] * 1e12:.1f} | {outcome.delays['CI to CO'] * 1e12:.1f} | "
                     f"{outcome.energy * 1e15:.3f} | {'yes' if outcome.passes else 'no'} |")
    lines += ["", f"Pick: {chosen.candidate.name}." if chosen else "Pick: none passes."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.sizing", description=DESCRIPTION)
    parser.add_argument("--run", required=True, help="the command that ran the study")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "sizing"))
    args = parser.parse_args(argv)
    try:
        corners = characterise.corners(ROOT)
        kit = {}
        for corner in corners:
            upper, _, _ = hardening.kit_figures(os.path.join(ROOT, hardening.KIT_FIGURES), REFERENCE, corner["name"],
                                                os.path.join(ROOT, "build", "kit", "extracted", f"{REFERENCE}.spice"))
            kit[corner["name"]] = upper
        outcomes = characterise.run_all(CANDIDATES, characterise.jobs(),
                                        lambda candidate: evaluate(candidate, corners, kit, args.work))
    except (SizingError, hardening.HardeningError, characterise.CharacteriseError, spice.SpiceError, OSError) as error:
        print(f"egret.sizing: error: {error}", file=sys.stderr)
        return 1
    chosen = pick(outcomes)
    with open(os.path.join(ROOT, REPORT), "w") as handle:
        handle.write(report(outcomes, chosen, args.run))
    print(f"egret.sizing: wrote {REPORT}; pick: {chosen.candidate.name if chosen else 'none passes'}")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
