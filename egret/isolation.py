import argparse
import os
import sys

from egret import cell as _cell
from egret import characterise as ch
from egret import liberty, spice
from egret.cell import signal_pins

DESCRIPTION = ("Check that each arc of a cell with two or more outputs keeps its delay, transition and energy within "
               "1 % when the other outputs' load goes from the load index's first to its last value.")
LIMIT = 0.01
FIGURES = ("delay", "transition", "energy")
BENCH = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
         "SIGNOFF_TEMP")


# COMPARISON

def difference(first, second):
    """|first - second| over the smaller magnitude, so the order of the two runs does not matter."""
    smaller = min(abs(first), abs(second))
    if not smaller > 0:
        raise ch.CharacteriseError(f"cannot compare {first:g} with {second:g}: a figure is zero")
    return abs(first - second) / smaller


def largest(light, heavy):
    """(difference, figure name) of the figure that moves most between the two runs."""
    if len(light) != len(FIGURES) or len(heavy) != len(FIGURES):
        raise ch.CharacteriseError(f"expected {', '.join(FIGURES)}, found {light!r} and {heavy!r}")
    return max((difference(a, b), name) for a, b, name in zip(light, heavy, FIGURES))


def failures(rows):
    """The arcs of {arc: (difference, figure, point)} past LIMIT."""
    return [arc for arc, (found, _, _) in rows.items() if found > LIMIT]


# POINTS

def label(case, rise, pin):
    return f"{pin} from {case.pin} {'rise' if rise else 'fall'} when {ch.when(dict(case.side))}"


def pairs(cell, slews, loads, chosen=None):
    """{(case, input edge, output, (slew index, load index)): (point with the other outputs at the first load,
    point with them at the last)} at the grid's four corner points. chosen, a set of (case, input edge),
    limits the arcs."""
    _, outputs = signal_pins(cell)
    found, made = {}, {}
    for case in ch.cases(cell):
        for rise in (1, 0):
            if chosen is not None and (case, rise) not in chosen:
                continue
            for pin in case.switched:
                for i, j in ch.corner_points(slews, loads):
                    ends = []
                    for other in (loads[0], loads[-1]):
                        # One point per set of loads, so an edge that switches two outputs shares its runs
                        each = tuple((out, float(loads[j] if out == pin else other)) for out in outputs)
                        key = (case, rise, i, each)
                        made.setdefault(key, ch.Point(case, rise, slews[i], loads[j], (i, j), each))
                        ends.append(made[key])
                    found[case, rise, pin, (i, j)] = tuple(ends)
    return found


def chunks(cell, corner, netlist, folder, found):
    """One transient chunk per side state, each point once, in the cases' order."""
    by_case = {}
    for ends in found.values():
        for point in ends:
            points = by_case.setdefault(point.case, [])
            if point not in points:
                points.append(point)
    numbers = {case: number for number, case in enumerate(ch.cases(cell))}
    return [ch.Chunk(cell, corner, netlist, os.path.join(folder, f"case{numbers[case]:03d}"), points, "transient")
            for case, points in by_case.items()]


# RUN

def measure(cell, corner, netlist, work, slews, loads, workers, chosen=None):
    """{arc label: (largest difference, figure, (slew index, load index))} of a cell at one corner."""
    if len(signal_pins(cell)[1]) < 2:
        raise ch.CharacteriseError(f"{cell['name']} has one output, so no other output's load can reach it")
    ports = ch.subckt_ports(netlist, cell["name"])
    if [port.lower() for port in ports] != [port.lower() for port in cell["ports"]]:
        raise ch.CharacteriseError(f"{netlist}: .subckt {cell['name']} has ports {ports}, cell.toml {cell['ports']}")
    found = pairs(cell, slews, loads, chosen)
    if not found:
        raise ch.CharacteriseError(f"{cell['name']}: no arc to check")

    folder = os.path.join(work, corner["name"], cell["name"], "isolation")
    leakage = ch.Chunk(cell, corner, netlist, os.path.join(folder, "leakage"), ch.leakage_states(cell), "leakage")
    standing = {ch.state_key(state): currents
                for state, (_, currents) in zip(leakage.points, ch.run_all([leakage], workers)[0].results)}
    runs = chunks(cell, corner, netlist, folder, found)
    for chunk in runs:
        chunk.standing = standing
    figures = {}
    for chunk, outcome in zip(runs, ch.run_all(runs, workers)):
        for point, (values, _) in zip(chunk.points, outcome.results):
            figures[point] = values

    rows = {}
    for (case, rise, pin, at), (light, heavy) in found.items():
        change, figure = largest(figures[light][pin], figures[heavy][pin])
        arc = label(case, rise, pin)
        if arc not in rows or change > rows[arc][0]:
            rows[arc] = (change, figure, at)
    return rows


def report(cell, corner, rows):
    lines = [f"egret.isolation: {cell['name']} at {corner['name']}: {arc}: {change:.3%} ({figure} at {at})"
             for arc, (change, figure, at) in rows.items()]
    worst = max(change for change, _, _ in rows.values())
    return lines + [f"isolation_pct = {worst * 100:.6g}"]


def bench_corner():
    missing = [key for key in BENCH if not os.environ.get(key)]
    if missing:
        raise ch.CharacteriseError(f"signoff sets none of {', '.join(missing)} (run as a signoff bench)")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ch.CharacteriseError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']!r} "
                                   "is no number") from None
    return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"], "vdd": vdd, "temp": temp,
            "header": os.environ["SIGNOFF_HEADER"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.isolation", description=DESCRIPTION)
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", help="corner name (repeatable; default: every corner)")
    parser.add_argument("--bench", action="store_true",
                        help="run as signoff's bench: corner, header, netlist and folder from SIGNOFF_*")
    parser.add_argument("--netlists", default=None, help="folder of CELL.spice (default: build/extracted)")
    parser.add_argument("--work", default=None, help="folder of decks and logs (default: build/characterise)")
    parser.add_argument("--root", default=ch.ROOT, help="the root holding cells/NAME/cell.toml (default: this checkout)")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)
    failed = []
    try:
        cell = _cell.read(root, args.cell)
        if args.bench:
            chosen = [bench_corner()]
            netlist, work = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
        else:
            known = {corner["name"]: corner for corner in ch.corners(root)}
            unknown = [name for name in args.corner or [] if name not in known]
            if unknown:
                raise ch.CharacteriseError(f"no corner {', '.join(unknown)} (there are {', '.join(known)})")
            chosen = [known[name] for name in args.corner] if args.corner else list(known.values())
            netlist = os.path.join(os.path.abspath(args.netlists or os.path.join(root, "build", "extracted")), f"{args.cell}.spice")
            work = os.path.abspath(args.work or os.path.join(root, "build", "characterise"))
        slews, loads = ch.grid(root, cell)
        for corner in chosen:
            rows = measure(cell, corner, netlist, work, slews, loads, ch.jobs())
            print("\n".join(report(cell, corner, rows)))
            failed += [f"{arc} at {corner['name']}" for arc in failures(rows)]
    except (ch.CharacteriseError, _cell.CellError, liberty.LibertyError, spice.SpiceError) as error:
        print(f"egret.isolation: error: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"egret.isolation: error: past {LIMIT:.0%}: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
