import argparse
import os
import sys

from egret import cell as _cell
from egret import characterise as ch
from egret import liberty, spice
from egret.cell import signal_pins

DESCRIPTION = ("Check that each arc of a cell with two or more outputs keeps its delay, transition and energy within "
               "1 % when the other outputs' load goes from the load index's first to its last value. An output's "
               "energy is the edge's, less the other switching outputs' shares at their own load, every run of an "
               "edge at one slew integrating to the same time with the same largest step.")
LIMIT = 0.01
PASSES = 3                        # rounds of runs that may widen an edge's shared window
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


def ladder(case, outputs, smallest, load):
    """The sets of loads of an edge's energy split at one load: E_0 with every output at the smallest load,
    then E_k with the first k switching outputs (and those that hold) at `load` and the rest at the smallest."""
    sets = [tuple((out, float(smallest)) for out in outputs)]
    for k in range(1, len(case.switched) + 1):
        swept = set(case.switched[:k]) | set(case.held)
        sets.append(tuple((out, float(load if out in swept else smallest)) for out in outputs))
    return sets


def pairs(cell, slews, loads, chosen=None):
    """{(case, input edge, output, (slew index, load index)): ((loads with the other outputs at the first
    load, at the last), {other load: the energy split's sets of loads there})} at the grid's four corner
    points. chosen, a set of (case, input edge), limits the arcs."""
    _, outputs = signal_pins(cell)
    found = {}
    for case in ch.cases(cell):
        for rise in (1, 0):
            if chosen is not None and (case, rise) not in chosen:
                continue
            for pin in case.switched:
                for i, j in ch.corner_points(slews, loads):
                    ends = tuple(tuple((out, float(loads[j] if out == pin else other)) for out in outputs)
                                 for other in (loads[0], loads[-1]))
                    splits = {other: ladder(case, outputs, loads[0], other) for other in (loads[0], loads[-1])}
                    found[case, rise, pin, (i, j)] = (ends, splits)
    return found


def heaviest(cell, slews, loads, found):
    """{(case, input edge, slew index): Point with every output at the last load}, run first: its window and
    step serve every run of that edge at that slew."""
    _, outputs = signal_pins(cell)
    made = {}
    for (case, rise, _, (i, _)) in found:
        if (case, rise, i) not in made:
            point = ch.Point(case, rise, slews[i], loads[-1], (i, len(loads) - 1))
            step = ch.timing(cell, point)[3]
            made[case, rise, i] = ch.Point(case, rise, slews[i], loads[-1], (i, len(loads) - 1),
                                           tuple((out, float(loads[-1])) for out in outputs), 0, 0.0, step)
    return made


def points(cell, slews, loads, found, windows):
    """{(case, input edge, slew index, loads): Point}: one run for each set of loads, shared by every arc
    and split that needs it. Every run of an edge at one slew takes the window end of its run with every
    output at the last load (windows) and that run's largest step. A floating node's tail goes on drawing
    after the outputs settle, so runs with windows of their own would differ by that tail rather than by
    the other output's load."""
    made = {}
    for (case, rise, _, (i, j)), (ends, splits) in found.items():
        window, step = windows[case, rise, i]
        for each in [*ends, *(sets for group in splits.values() for sets in group)]:
            key = (case, rise, i, each)
            if key not in made:
                made[key] = ch.Point(case, rise, slews[i], max(load for _, load in each), (i, j), each, 0, window, step)
    return made


def chunks(cell, corner, netlist, folder, made):
    """One transient chunk per side state, each point once, in the cases' order."""
    by_case = {}
    for point in made.values():
        by_case.setdefault(point.case, []).append(point)
    numbers = {case: number for number, case in enumerate(ch.cases(cell))}
    return [ch.Chunk(cell, corner, netlist, os.path.join(folder, f"case{numbers[case]:03d}"), points, "transient")
            for case, points in sorted(by_case.items(), key=lambda item: numbers[item[0]])]


def own_energy(case, pin, total, split):
    """An output's energy in a run: the edge's internal energy less the shares of the other switching
    outputs at their load, from the energy split's runs there."""
    others = ch.shares(split)
    return total - sum(share for out, share in zip(case.switched, others) if out != pin)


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
    first = heaviest(cell, slews, loads, found)
    windows = {}
    runs = chunks(cell, corner, netlist, os.path.join(folder, "heaviest"), first)
    for chunk in runs:
        chunk.standing = standing
    for chunk, outcome in zip(runs, ch.run_all(runs, workers)):
        for point, window in zip(chunk.points, outcome.windows):
            windows[point.case, point.rise, point.at[0]] = (window, point.step)

    # A run that settles later than the heaviest (a heavy CO can speed S up) sends its edge and slew round
    # again with that run's window
    made, figures = points(cell, slews, loads, found, windows), {}
    for _ in range(PASSES):
        runs = chunks(cell, corner, netlist, folder, made)
        for chunk in runs:
            chunk.standing = standing
        late = {}
        for chunk, outcome in zip(runs, ch.run_all(runs, workers)):
            for point, (values, _), window in zip(chunk.points, outcome.results, outcome.windows):
                group = (point.case, point.rise, point.at[0])
                if window > point.window * (1 + 1e-6):
                    late[group] = max(late.get(group, 0.0), window)
                figures[(*group, point.loads)] = values
        if not late:
            break
        windows.update({group: (window, windows[group][1]) for group, window in late.items()})
        made = {key: point for key, point in points(cell, slews, loads, found, windows).items() if key[:3] in late}
    else:
        raise ch.CharacteriseError(f"{cell['name']}: runs still settle after their edge's window in pass {PASSES}")

    def run(case, rise, i, each):
        return figures[case, rise, i, each]

    rows = {}
    for (case, rise, pin, at), (ends, splits) in found.items():
        compared = []
        for each, split in zip(ends, splits.values()):
            values = run(case, rise, at[0], each)
            totals = [sum(entry[2] for entry in run(case, rise, at[0], sets).values()) for sets in split]
            total = sum(entry[2] for entry in values.values())
            compared.append([*values[pin][:2], own_energy(case, pin, total, totals)])
        change, figure = largest(*compared)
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
            # As a bench, the figure goes to the configuration's own row, which judges it
            if not args.bench:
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
