import argparse
import concurrent.futures
import csv
import dataclasses
import itertools
import json
import math
import os
import sys
import tomllib

import numpy as np

from egret import cell as _cell
from egret import files, liberty, spice
from egret.cell import signal_pins, supply_pins

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESCRIPTION = "Characterise the egret cells in ngspice and write one Liberty file per corner."
KIT_LIB = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SLEW_CELL, X1_CELL = "sg13g2_inv_2", "sg13g2_inv_1"
ADDED = {"added_slews_ns": liberty.TIME, "added_loads_pf": liberty.CAP}  # grid.toml keys and their units
SAME_POINT = 1e-9                  # relative distance under which two index points are one
RAMP_PER_SLEW = 1 / 0.6            # 0-100 % ramp time per 20-80 % slew
LEAD = 20e-12                      # quiet time before each edge
R_X1 = 8e3                         # a generous output resistance of a drive-1 cell, only for the step and the run's limit
SELF_CAP = 10e-15                  # and a generous self-loading
SETTLED, STARTED = 0.001, 0.10     # share of the swing
HELD = 0.10                        # an output that holds may move this share of the swing
MARGIN = 0.5                       # the window runs on past settling by this share of its length
RAMP_STEPS, TAU_STEPS = 200, 100   # least numbers of time steps over the ramp and over the output's time constant
OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 trtol=0.3"
REFERENCE_STEPS, REFERENCE_WINDOW = 4, 2  # the converged reference: steps this much finer, window this much longer
PER_STATE_INPUTS = 3               # cells of up to three inputs get a group per side state
NEAR_SLOWEST = 0.03                # the screen keeps states within 3 % of the slowest
GENERATOR = "egret.characterise (egret/characterise.py, Liberty text by egret/liberty.py)"


class CharacteriseError(RuntimeError):
    pass


# INPUTS

def read_toml(path):
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path} is missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CharacteriseError(f"{path}: {error}") from None


LIMITS = os.path.join("signoff", "egret.limits.toml")
LIBRARY = "egret"                  # Liberty files are LIBRARY_<corner>.lib


def corners(root, path=None):
    """The [[corner]] entries of a limits file (default: the project's), each {name, process, vdd, temp}."""
    path = path or os.path.join(root, LIMITS)
    found = read_toml(path).get("corner")
    if not isinstance(found, list) or not found:
        raise CharacteriseError(f"{path} has no [[corner]]")
    for corner in found:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise CharacteriseError(f"{path}: a corner lacks {', '.join(missing)}")
        if corner["process"] not in spice.SECTIONS or not corner["vdd"] > 0:
            raise CharacteriseError(f"{path}: corner {corner['name']} has process {corner['process']!r}, vdd {corner['vdd']!r}")
    return found


def read_layout(gds, name, missing):
    """A GDS file read with KLayout that must hold the cell NAME; missing is the error for no file."""
    import klayout.db as db
    if not os.path.isfile(gds):
        raise CharacteriseError(missing)
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(name):
        raise CharacteriseError(f"{gds} has no cell {name}")
    return layout


def cell_area(gds, name):
    """um2 of the prBoundary (189/4) bounding box of the top cell NAME."""
    import klayout.db as db
    layout = read_layout(gds, name, f"layout {gds} is missing: the area comes from it (make the layout first)")
    layer = layout.find_layer(189, 4)
    box = layout.cell(name).bbox_per_layer(layer) if layer is not None else db.Box()
    if box.empty():
        raise CharacteriseError(f"{gds}: cell {name} has no prBoundary (189/4)")
    return box.width() * layout.dbu * box.height() * layout.dbu


def subckt_ports(path, name):
    """The ports of .subckt NAME in a SPICE file (continuation lines read)."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"netlist {path} is missing (run signoff extract first)")
    spice.check_netlist(path)
    for line in spice.joined_lines(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise CharacteriseError(f"{path} has no .subckt {name}")


_KIT_CACHE = {}


def kit_library():
    path = os.path.join(spice.pdk_root(), *KIT_LIB)
    if path not in _KIT_CACHE:
        if not os.path.isfile(path):
            raise CharacteriseError(f"the kit's Liberty {path} is missing")
        _KIT_CACHE[path] = liberty.read_file(path)
    return _KIT_CACHE[path]


def kit_index(cell_name):
    """(index_1, index_2) in s and F of the first cell_rise table of a kit cell."""
    library = kit_library()
    cells = [group for group in library.all("cell") if group.name == cell_name]
    if len(cells) != 1:
        raise CharacteriseError(f"the kit's typical Liberty has no cell {cell_name}")
    for pin in cells[0].all("pin"):
        for timing in pin.all("timing"):
            for table in timing.all("cell_rise"):
                first, second, _ = table.table()
                return first * liberty.TIME, second * liberty.CAP
    raise CharacteriseError(f"{cell_name} has no cell_rise table in the kit's typical Liberty")


def kit_grid(cell):
    """(slew index in s, load index in F) of the kit: sg13g2_inv_2's slews, the counterpart's loads."""
    slews = kit_index(SLEW_CELL)[0]
    if cell.get("kit_counterpart"):
        return slews, kit_index(cell["kit_counterpart"])[1]
    return slews, kit_index(X1_CELL)[1] * cell["drive"]


def added_points(path):
    """{key: [points in s or F]} of a grid.toml, in the file's order."""
    found = read_toml(path)
    unknown = sorted(set(found) - set(ADDED))
    if unknown:
        raise CharacteriseError(f"{path}: unknown key {', '.join(unknown)} (it may hold {', '.join(ADDED)})")
    points = {}
    for key, unit in ADDED.items():
        values = found.get(key)
        if not isinstance(values, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                   and math.isfinite(value) for value in values):
            raise CharacteriseError(f"{path}: {key} must be a list of numbers, has {values!r}")
        points[key] = [value * unit for value in values]
    return points


def grid(root, cell):
    """The kit's grid with the points of cells/NAME/grid.toml added, where that file exists."""
    slews, loads = kit_grid(cell)
    path = os.path.join(root, "cells", cell["name"], "grid.toml")
    if not os.path.isfile(path):
        return slews, loads
    merged = []
    for (key, values), (unit, kit) in zip(added_points(path).items(), zip(ADDED.values(), (slews, loads))):
        points = list(kit)
        for point in values:
            if not kit[0] < point < kit[-1]:
                raise CharacteriseError(f"{path}: {key} has {point / unit:g}, not strictly between the kit's "
                                        f"{kit[0] / unit:g} and {kit[-1] / unit:g}")
            if any(math.isclose(point, other, rel_tol=SAME_POINT) for other in points):
                raise CharacteriseError(f"{path}: {key} repeats {point / unit:g}")
            points.append(point)
        merged.append(np.array(sorted(points)))
    return tuple(merged)


# CASES

@dataclasses.dataclass(frozen=True)
class Case:
    """An input that switches at least one output, with the other inputs held (side)."""
    pin: str
    side: tuple          # ((pin, level), ...) in port order
    switched: tuple      # outputs that the input switches from this side state
    held: tuple = ()     # outputs that hold their level on this edge


def functions(cell):
    return _cell.functions(cell)


def cases(cell):
    """Every input and side state in which the input switches some output, in port order."""
    inputs, outputs = signal_pins(cell)
    trees, found = functions(cell), []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            switched = tuple(out for out in outputs
                             if liberty.evaluate(trees[out], dict(side, **{pin: 0})) != liberty.evaluate(trees[out], dict(side, **{pin: 1})))
            if switched:
                found.append(Case(pin, side, switched, tuple(out for out in outputs if out not in switched)))
    return found


def sense(pairs):
    """Timing sense from (input edge, output edge) pairs, each 1 for rise and 0 for fall."""
    pairs = set(pairs)
    if not pairs:
        raise CharacteriseError("no edge to take a sense from")
    if all(a == b for a, b in pairs):
        return "positive_unate"
    if all(a != b for a, b in pairs):
        return "negative_unate"
    return "non_unate"


def worst(tables):
    """Entry by entry, the greatest of equally shaped tables (the slowest side state)."""
    if not tables:
        raise CharacteriseError("no table to pick the worst of")
    arrays = [np.asarray(table, float) for table in tables]
    if arrays[0].ndim != 2 or any(array.shape != arrays[0].shape for array in arrays):
        raise CharacteriseError("tables of different shapes")
    stack = np.array(arrays)
    if not np.isfinite(stack).all():
        raise CharacteriseError("a table holds a value that is not finite")
    return stack.max(axis=0)


# DECKS

def node(pin):
    return f"n_{pin.lower()}"


def source(pin):
    return f"v_{pin.lower()}"


def rail(cell, use):
    return next(pin for pin, kind in supply_pins(cell).items() if kind == use)


def supplies(cell, vdd):
    return {pin: (vdd if use == "power" else 0.0) for pin, use in supply_pins(cell).items()}


def deck_head(cell, corner, netlist, title):
    inputs, outputs = signal_pins(cell)
    vdd = corner["vdd"]
    # A signoff bench brings its own header of models and temperature
    if corner.get("header"):
        setting = [f'.include "{os.path.abspath(corner["header"])}"']
    else:
        setting = [*spice.model_lines(corner["process"]), f".temp {corner['temp']}"]
    lines = [f"* {title}", "* Generated by egret.characterise; do not edit.", *setting,
             f'.include "{os.path.abspath(netlist)}"', OPTIONS]
    lines += [f"{source(pin)} {node(pin)} 0 {volts:.9g}" for pin, volts in supplies(cell, vdd).items()]
    lines += [f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    # Each load hangs from a 0 V source, so that its charge is integrated from the same time points as
    # the supplies' and the two integration errors cancel in the internal energy.
    for pin in outputs:
        lines += [f"{load_source(pin)} {node(pin)} {node(pin)}_load 0", f"c_{pin.lower()} {node(pin)}_load 0 1f"]
    lines.append(f"xdut {' '.join(node(port) for port in cell['ports'])} {cell['name']}")
    lines += [".control", "set num_threads=1", "set numdgt=12", save_line(cell)]
    return lines


def load_source(pin):
    return f"v_load_{pin.lower()}"


def save_line(cell):
    inputs, outputs = signal_pins(cell)
    saved = [f"v({node(pin)})" for pin in inputs + outputs]
    saved += [f"i({source(pin)})" for pin in inputs + [rail(cell, "power"), rail(cell, "ground")]]
    saved += [f"i({load_source(pin)})" for pin in outputs]
    return f"save {' '.join(saved)}"


def pwl(points):
    return "[ " + " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points) + " ]"


@dataclasses.dataclass(frozen=True)
class Point:
    case: Case
    rise: int            # 1: the input rises
    slew: float
    load: float
    at: tuple            # (slew index, load index)
    loads: tuple = ()    # ((output, F), ...) where an output's load is not `load`
    rung: int = 0        # k > 0: a run of the energy split, the first k switching outputs at `load`
    window: float = 0.0  # the window ends no earlier than this (s); 0 leaves it to the outputs' settling
    step: float = 0.0    # the largest time step (s); 0 takes the point's own from timing()


def load_on(point, pin):
    return dict(point.loads).get(pin, point.load)


def timing(cell, point):
    """(edge start, edge end, settling limit, largest step) of a point. The window itself ends where the
    run finds the outputs settled; the limit only stops a run whose outputs never settle."""
    ramp = point.slew * RAMP_PER_SLEW
    heaviest = max([point.load, *dict(point.loads).values()])
    tau = R_X1 / cell["drive"] * (heaviest + SELF_CAP)
    start, end = LEAD, LEAD + ramp
    limit = end + 2e-10 + 12 * tau
    return start, end, limit, max(ramp / RAMP_STEPS, tau / TAU_STEPS)


def run_length(limit, reference=False):
    """The run's stop time: past the latest window end that a run settling just before the limit can ask for."""
    return (1 + MARGIN) * limit * (REFERENCE_WINDOW if reference else 1) * 1.01


def window_end(start, end, settled):
    """End of a point's window: the later of the outputs' settling and the ramp's end, and MARGIN of that
    span again."""
    base = max(settled, end)
    return base + MARGIN * (base - start)


def transient_names(case, reference=False):
    names = ["tin", "tset", "twin", "tend", "points"]
    for k in range(len(case.switched)):
        names += [f"tmid{k}", f"tlow{k}", f"thigh{k}", f"vbegin{k}", f"vend{k}", f"qload{k}"]
    for k in range(len(case.held)):
        names += [f"vtop{k}", f"vbottom{k}"]
    names += ["qdd", "qss", "qin"]
    if reference:
        names += ["tship", "qddship", "qssship", "qinship"] + [f"qload{k}ship" for k in range(len(case.switched))]
    return names


def transient_lines(cell, corner, point, number, reference=False):
    inputs, outputs = signal_pins(cell)
    vdd, case = corner["vdd"], point.case
    power, ground = rail(cell, "power"), rail(cell, "ground")
    start, end, limit, step = timing(cell, point)
    step = (point.step or step) / (REFERENCE_STEPS if reference else 1)
    low, high = (0.0, vdd) if point.rise else (vdd, 0.0)
    lines = [f"alter @{source(case.pin)}[pwl] = {pwl([(0, low), (start, low), (end, high)])}"]
    lines += [f"alter @{source(pin)}[pwl] = {pwl([(0, level * vdd), (1e-3, level * vdd)])}" for pin, level in case.side]
    lines += [f"alter c_{pin.lower()} = {load_on(point, pin):.9g}" for pin in outputs]

    # Window: the run halts once every switching output is within SETTLED of its rail, one output at a
    # time (a condition already met halts at the next step), then goes on to window_end. The limit
    # only bounds a run that never settles; it must exceed any window end.
    trees, levels = functions(cell), dict(case.side)
    afters = [liberty.evaluate(trees[pin], dict(levels, **{case.pin: point.rise})) for pin in case.switched]
    for k, (pin, after) in enumerate(zip(case.switched, afters)):
        test = f"> {vdd * (1 - SETTLED):.9g}" if after else f"< {vdd * SETTLED:.9g}"
        lines.append(f"stop when v({node(pin)}) {test}")
        stop = max(run_length(limit, reference), point.window * (REFERENCE_WINDOW if reference else 1) * 1.01)
        lines.append(f"tran {step:.6g} {stop:.12g} 0 {step:.6g}" if k == 0 else "resume")
        lines.append("delete all")
    lines += ["let tset = time[length(time) - 1]", f"let twin = tset",
              f"if tset < {end:.12g}", f"let twin = {end:.12g}", "end",
              f"let twin = twin + {MARGIN:g} * (twin - {start:.12g})"]
    if point.window:
        lines += [f"if twin < {point.window:.12g}", f"let twin = {point.window:.12g}", "end"]
    if reference:
        lines += ["let tship = twin", f"let twin = {start:.12g} + {REFERENCE_WINDOW:g} * (twin - {start:.12g})"]
    # The run goes a little past the window, because $& prints it to seven digits only.
    # delete all also drops the saves, so they are given again for the next point.
    lines += ["let tstop = twin * 1.00001", "stop when time > $&tstop", "resume", "delete all", save_line(cell),
              "let points = length(time)", "let tend = time[length(time) - 1]"]

    edge = "rise" if point.rise else "fall"
    lines.append(f"meas tran tin when v({node(case.pin)})={vdd / 2:.9g} {edge}=1")
    for k, (pin, after) in enumerate(zip(case.switched, afters)):
        out = "rise" if after else "fall"
        lines += [f"meas tran tmid{k} when v({node(pin)})={vdd / 2:.9g} {out}=LAST",
                  f"meas tran tlow{k} when v({node(pin)})={0.2 * vdd:.9g} {out}=LAST",
                  f"meas tran thigh{k} when v({node(pin)})={0.8 * vdd:.9g} {out}=LAST",
                  f"meas tran vbegin{k} find v({node(pin)}) at={start:.12g}",
                  f"meas tran vend{k} find v({node(pin)}) at=$&twin",
                  f"meas tran qload{k} integ i({load_source(pin)}) from={start:.12g} to=$&twin"]
        if reference:
            lines.append(f"meas tran qload{k}ship integ i({load_source(pin)}) from={start:.12g} to=$&tship")
    for k, pin in enumerate(case.held):
        lines += [f"meas tran vtop{k} max v({node(pin)}) from={start:.12g} to=$&twin",
                  f"meas tran vbottom{k} min v({node(pin)}) from={start:.12g} to=$&twin"]
    for name, pin in (("dd", power), ("ss", ground), ("in", case.pin)):
        lines.append(f"meas tran q{name} integ i({source(pin)}) from={start:.12g} to=$&twin")
        if reference:
            lines.append(f"meas tran q{name}ship integ i({source(pin)}) from={start:.12g} to=$&tship")
    names = " ".join(transient_names(case, reference))
    return lines + [f"echo EGRET begin {number}", f"print {names}", f"echo EGRET end {number}", "destroy all"]


def require(found, names, deck, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{deck}: {what} lacks the figure{'s' if len(missing) > 1 else ''} {', '.join(missing)}")


# ENERGY

def split_energy(supplied, taken, charges, vdd, pin):
    """Internal energy of one input edge: {output: J} for the outputs it switches, or {input pin: J} when none.
    supplied is what VDD gives and taken what VSS takes over the edge (J, standing current removed); charges
    is {switching output: the charge its load took or gave (C)}, C * VDD for a full swing."""
    internal = (supplied + taken) / 2
    if not charges:
        return {pin: internal}
    internal -= sum(abs(charge) * vdd / 2 for charge in charges.values())
    return {output: internal / len(charges) for output in charges}


def shares(totals):
    """Each switching output's share of an edge's internal energy, following its own load. totals is
    [E_0, ..., E_m] for an edge that switches m outputs: E_k is the edge's internal energy with its first k
    switching outputs at the load in question and the others at the smallest load, so E_0 has all at the
    smallest and E_m all at the same load. Output k takes E_k - E_(k-1) plus an equal part of E_0, and the
    shares of outputs at unequal loads add up to the edge's energy as far as each output's own stage
    decides its part (the isolation bench checks that)."""
    count = len(totals) - 1
    if count < 1:
        raise CharacteriseError("an energy split needs at least one switching output")
    return [totals[k] - totals[k - 1] + totals[0] / count for k in range(1, count + 1)]


def rung_loads(case, k, smallest):
    """((output, F), ...) of rung k of an edge's energy split: its switching outputs past the first k at the
    smallest load."""
    return tuple((out, float(smallest)) for out in case.switched[k:])


# FIGURES

def final_state(point):
    """{input: level} after the point's edge."""
    return dict(point.case.side, **{point.case.pin: point.rise})


def excursions(cell, corner, point, found):
    """{output that holds on the point's edge: how far it moved from its rail over the window (V)}."""
    levels, trees = final_state(point), functions(cell)
    moved = {}
    for k, pin in enumerate(point.case.held):
        rail_volts = liberty.evaluate(trees[pin], levels) * corner["vdd"]
        moved[pin] = max(found[f"vtop{k}"] - rail_volts, rail_volts - found[f"vbottom{k}"])
    return moved


def transient_figures(cell, corner, point, found, deck, standing, reference=False):
    """{output: [delay, transition, internal energy]} and the input's charge, from a point's printed figures.
    standing is {pin: DC current of its source} in the state after the edge, from an operating point."""
    vdd, case = corner["vdd"], point.case
    start, end, limit, _ = timing(cell, point)
    trees, levels = functions(cell), dict(case.side)
    what = f"{cell['name']} {case.pin} {'rise' if point.rise else 'fall'} side {dict(case.side)} at {point.at}"
    require(found, transient_names(case, reference), deck, what)
    if found["tset"] >= limit:
        raise CharacteriseError(f"{deck}: {what}: the outputs had not settled by {limit:.4g} s")
    expected = max(window_end(start, end, found["tset"]), point.window)
    if reference:
        expected = start + REFERENCE_WINDOW * (expected - start)
    if abs(found["twin"] - expected) > 1e-6 * expected:
        raise CharacteriseError(f"{deck}: {what}: the window ends at {found['twin']:.6g} s, expected {expected:.6g} s")
    if found["tend"] < found["twin"]:
        raise CharacteriseError(f"{deck}: {what}: the run ended at {found['tend']:.6g} s, before its window's end")
    figures = {}
    for k, pin in enumerate(case.switched):
        before = liberty.evaluate(trees[pin], dict(levels, **{case.pin: 1 - point.rise}))
        after = 1 - before
        if abs(found[f"vbegin{k}"] - before * vdd) > STARTED * vdd:
            raise CharacteriseError(f"{what}: {pin} starts at {found[f'vbegin{k}']:.4g} V, not at {before * vdd:g} V")
        if abs(found[f"vend{k}"] - after * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"{what}: {pin} ends at {found[f'vend{k}']:.4g} V, not settled at {after * vdd:g} V")
        delay = found[f"tmid{k}"] - found["tin"]
        transition = abs(found[f"thigh{k}"] - found[f"tlow{k}"])
        figures[pin] = [delay, transition]

    # A glitch on an output that holds would put its load's energy into the switching outputs' tables
    for pin, volts in excursions(cell, corner, point, found).items():
        if volts > HELD * vdd:
            raise CharacteriseError(f"{deck}: {what}: {pin} moves {volts:.4g} V from its rail, past {HELD:.0%} of the swing")

    # Source currents are positive into the source's + node: VDD's is negative while it gives. The
    # standing current is the final state's DC current, not the current at the window's end, which
    # holds the tail of any node that the state leaves floating.
    power, ground = rail(cell, "power"), rail(cell, "ground")
    span = found["twin"] - start
    supplied = -vdd * (found["qdd"] - standing[power] * span)
    taken = vdd * (found["qss"] - standing[ground] * span)
    energies = split_energy(supplied, taken, {pin: found[f"qload{k}"] for k, pin in enumerate(case.switched)}, vdd, case.pin)
    for pin in case.switched:
        figures[pin].append(energies[pin])
    charge = -(found["qin"] - standing[case.pin] * span)
    return figures, abs(charge)


# LEAKAGE

def leakage_states(cell):
    inputs, _ = signal_pins(cell)
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def leakage_pins(cell, state):
    return [*state, rail(cell, "power"), rail(cell, "ground")]


def leakage_names(cell, state):
    return [f"i_{pin.lower()}" for pin in leakage_pins(cell, state)]


def leakage_lines(cell, corner, state, number):
    vdd = corner["vdd"]
    lines = [f"alter @{source(pin)}[pwl] = {pwl([(0, level * vdd), (1e-3, level * vdd)])}" for pin, level in state.items()]
    lines += ["op"] + [f"let i_{pin.lower()} = i({source(pin)})" for pin in leakage_pins(cell, state)]
    names = " ".join(leakage_names(cell, state))
    return lines + [f"echo EGRET begin {number}", f"print {names}", f"echo EGRET end {number}", "destroy all"]


def leakage_figure(cell, corner, state, found, deck):
    vdd = corner["vdd"]
    require(found, leakage_names(cell, state), deck, f"{cell['name']} leakage at {when(state)}")
    power = rail(cell, "power")
    watts = -vdd * found[f"i_{power.lower()}"] - sum(level * vdd * found[f"i_{pin.lower()}"] for pin, level in state.items())
    if watts < 0:
        raise CharacteriseError(f"{cell['name']} leakage at {when(state)}: the sources take {-watts:.4g} W back")
    return watts


def standing_currents(cell, state, found):
    """{pin: DC current of its source} at an input state, from the leakage run's printed figures."""
    return {pin: found[f"i_{pin.lower()}"] for pin in leakage_pins(cell, state)}


def state_key(state):
    return tuple(sorted(state.items()))


# CHUNKS

@dataclasses.dataclass
class Chunk:
    cell: dict
    corner: dict
    netlist: str
    folder: str
    points: list         # Points, or leakage states (dicts)
    kind: str            # "transient", "screen" (transients at the grid's corners) or "leakage"
    standing: dict = None  # {state_key: {pin: DC current}} of the cell at this corner, for transients
    reference: bool = False  # a run of the converged reference: finer steps, a longer window


@dataclasses.dataclass
class Outcome:
    results: list        # per point: (figures, charge) of a transient, or (watts, currents) of a leakage state
    transients: int
    time_points: int
    cpu_seconds: float
    tails: list = None   # of a reference chunk: per point {output: (energy in the shipped window, in the reference window)}
    excursions: list = None  # of a transient chunk: per point {output that holds: its excursion (V)}
    windows: list = None  # of a transient chunk: per point, the end of its window (s)


def plan(cell, corner, netlist, work, slews, loads, chosen=None):
    """The full-grid chunks of one cell at one corner, in a fixed order, and its leakage chunk. chosen, a
    set of (case, input edge), limits the runs to those (the screen's pick); None runs every one."""
    chunks = []
    for number, case in enumerate(cases(cell)):
        edges = [rise for rise in (1, 0) if chosen is None or (case, rise) in chosen]
        if not edges:
            continue
        for i, slew in enumerate(slews):
            points = [Point(case, rise, slew, load, (i, j)) for rise in edges for j, load in enumerate(loads)]
            # An edge that switches m outputs runs m - 1 more times at each load but the smallest, for its
            # energy split
            points += [Point(case, rise, slew, load, (i, j), rung_loads(case, k, loads[0]), k)
                       for rise in edges for k in range(1, len(case.switched)) for j, load in enumerate(loads) if j]
            folder = os.path.join(work, corner["name"], cell["name"], f"case{number:03d}_slew{i}")
            chunks.append(Chunk(cell, corner, netlist, folder, points, "transient"))
    states = leakage_states(cell)
    chunks.append(Chunk(cell, corner, netlist, os.path.join(work, corner["name"], cell["name"], "leakage"), states, "leakage"))
    return chunks


# SIDE STATES

def per_state(cell):
    """True for a cell that gets one timing and power group per side state. Wider cells keep one group
    per arc, the slowest state found by the screen, because every per-state group needs its full table."""
    return len(signal_pins(cell)[0]) <= PER_STATE_INPUTS


def corner_points(slews, loads):
    """(slew index, load index) of the grid's four corners."""
    return sorted({(i, j) for i in (0, len(slews) - 1) for j in (0, len(loads) - 1)})


def screen_plan(cell, corner, netlist, work, slews, loads):
    """One chunk per side state: both input edges at the grid's four corner points."""
    chunks = []
    for number, case in enumerate(cases(cell)):
        points = [Point(case, rise, slews[i], loads[j], (i, j)) for rise in (1, 0) for i, j in corner_points(slews, loads)]
        folder = os.path.join(work, corner["name"], cell["name"], f"screen{number:03d}")
        chunks.append(Chunk(cell, corner, netlist, folder, points, "screen"))
    return chunks


def output_edge(cell, case, rise, pin):
    """1 where the output rises on this input edge in this side state, else 0."""
    return liberty.evaluate(functions(cell)[pin], dict(case.side, **{case.pin: rise}))


def slowest(cell, screened):
    """The (case, input edge) pairs to run on the full grid: for each arc and output edge, the side state
    with the greatest delay or slew at any of the screen's points, and every state within NEAR_SLOWEST of
    it there. screened is {(case, input edge): {output: {point: (delay, slew)}}}."""
    candidates = {}
    for (case, rise), outputs in screened.items():
        for pin in outputs:
            key = (pin, case.pin, output_edge(cell, case, rise, pin))
            candidates.setdefault(key, []).append((case, rise))
    chosen = set()
    for (pin, _, _), pairs in candidates.items():
        for point in sorted(screened[pairs[0]][pin]):
            for figure in (0, 1):
                top = max(screened[pair][pin][point][figure] for pair in pairs)
                chosen.update(pair for pair in pairs if screened[pair][pin][point][figure] >= (1 - NEAR_SLOWEST) * top)
    return chosen


def screened_figures(chunks, results):
    """{(case, input edge): {output: {point: (delay, slew)}}} from the screen's chunks."""
    screened = {}
    for chunk, found in zip(chunks, results):
        for point, (figures, _) in zip(chunk.points, found):
            for pin, (delay, transition, _) in figures.items():
                screened.setdefault((point.case, point.rise), {}).setdefault(pin, {})[point.at] = (delay, transition)
    return screened


def deck(chunk):
    """One ngspice deck per chunk, a .control loop over its points. Only stimulus, outputs and supply
    currents are saved and every plot is destroyed after its point, to keep long chunks in bounded memory."""
    cell, corner = chunk.cell, chunk.corner
    title = f"egret.characterise: {cell['name']} at {corner['name']}, {os.path.basename(chunk.folder)}"
    lines = deck_head(cell, corner, chunk.netlist, title)
    for number, point in enumerate(chunk.points):
        if chunk.kind == "leakage":
            lines += leakage_lines(cell, corner, point, number)
        else:
            lines += transient_lines(cell, corner, point, number, chunk.reference)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_path(chunk):
    return os.path.join(chunk.folder, "deck.sp")


def read_log(chunk, text):
    """The figures of every point of a chunk from its ngspice log."""
    try:
        printed = spice.blocks(text)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{deck_path(chunk)}: {error}") from None
    results = []
    for number, point in enumerate(chunk.points):
        found = printed.get(number)
        if found is None:
            raise CharacteriseError(f"{deck_path(chunk)}: point {number} printed nothing")
        if chunk.kind == "leakage":
            results.append((leakage_figure(chunk.cell, chunk.corner, point, found, deck_path(chunk)),
                            standing_currents(chunk.cell, point, found)))
            continue
        results.append(transient_figures(chunk.cell, chunk.corner, point, found, deck_path(chunk), standing_of(chunk, point),
                                         chunk.reference))
    return results


def standing_of(chunk, point):
    standing = (chunk.standing or {}).get(state_key(final_state(point)))
    if standing is None:
        raise CharacteriseError(f"{deck_path(chunk)}: no operating point of the state {when(final_state(point))}")
    return standing


def tails(chunk, text):
    """Per point of a reference chunk, {output: (energy over the shipped window, energy over the reference
    window)}: their difference is what the shipped window leaves to the state's leakage."""
    printed = spice.blocks(text)
    out = []
    for number, point in enumerate(chunk.points):
        found = dict(printed[number])
        full, _ = transient_figures(chunk.cell, chunk.corner, point, found, deck_path(chunk), standing_of(chunk, point), True)
        found.update(twin=found["tship"], qdd=found["qddship"], qss=found["qssship"], qin=found["qinship"],
                     **{f"qload{k}": found[f"qload{k}ship"] for k in range(len(point.case.switched))})
        shipped, _ = transient_figures(chunk.cell, chunk.corner, point, found, deck_path(chunk), standing_of(chunk, point))
        out.append({pin: (shipped[pin][2], full[pin][2]) for pin in full})
    return out


def time_points(chunk, text):
    """ngspice's time points over every transient of a chunk."""
    if chunk.kind == "leakage":
        return 0
    printed = spice.blocks(text)
    return int(sum(printed[number]["points"] for number in range(len(chunk.points))))


def window_ends(chunk, text):
    if chunk.kind == "leakage":
        return None
    printed = spice.blocks(text)
    return [printed[number]["twin"] for number in range(len(chunk.points))]


def held_excursions(chunk, text):
    if chunk.kind == "leakage":
        return None
    printed = spice.blocks(text)
    return [excursions(chunk.cell, chunk.corner, point, printed[number]) for number, point in enumerate(chunk.points)]


def run_chunk(chunk):
    try:
        text, cpu = spice.run_measured(deck(chunk), chunk.folder, "deck")
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    results = read_log(chunk, text)
    transients = 0 if chunk.kind == "leakage" else len(chunk.points)
    found_tails = tails(chunk, text) if chunk.reference and chunk.kind != "leakage" else None
    return Outcome(results, transients, time_points(chunk, text), cpu, found_tails, held_excursions(chunk, text),
                   window_ends(chunk, text))


def jobs():
    """EGRET_JOBS, or the cores this process may run on (taskset narrows them; os.cpu_count does not)."""
    given = os.environ.get("EGRET_JOBS")
    if given is None:
        return len(os.sched_getaffinity(0)) or 1
    try:
        count = int(given)
    except ValueError:
        raise CharacteriseError(f"EGRET_JOBS={given!r} is no whole number") from None
    if count < 1:
        raise CharacteriseError(f"EGRET_JOBS={given!r} is below 1")
    return count


def run_all(chunks, workers, work=None):
    """work(chunk) (default: run_chunk) of every chunk on a pool, in the chunks' order. The first failure stops
    the rest and is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work or run_chunk, chunk) for chunk in chunks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# ASSEMBLY

def assemble(cell, corner, slews, loads, chunks, results, area):
    """The Liberty cell dict of a logic cell from its chunks' results (the screen's chunks may be among
    them: their corner points give capacitance but no table)."""
    inputs, outputs = signal_pins(cell)
    shape = (len(slews), len(loads))
    trees = functions(cell)
    charges = {}         # (input, input edge) -> [charge at the first grid point]
    leakage = []
    tables = {}          # (case, input edge) -> {output: array [delay, transition, energy] x slews x loads}
    totals = {}          # (case, input edge) -> array [rung] x slews x loads of the edge's internal energy
    for chunk, found in zip(chunks, results):
        if chunk.kind == "leakage":
            leakage += [{"when": when(state), "value": watts} for state, (watts, _) in zip(chunk.points, found)]
            continue
        for point, (figures, charge) in zip(chunk.points, found):
            if point.at == (0, 0):
                charges.setdefault((point.case.pin, point.rise), []).append(charge)
            if chunk.kind == "screen":
                continue
            count = len(point.case.switched)
            if count > 1:
                energy = totals.setdefault((point.case, point.rise), np.full((count, *shape), np.nan))
                energy[(point.rung, *point.at)] = sum(values[2] for values in figures.values())
            if point.rung:
                continue
            entry = tables.setdefault((point.case, point.rise), {pin: np.full((3, *shape), np.nan) for pin in point.case.switched})
            for pin, values in figures.items():
                entry[pin][(slice(None), *point.at)] = values

    # Energy split of the edges that switch two or more outputs. Rung 0 is the run with every output at
    # the swept load; at the smallest load every rung is that run.
    for key, energy in totals.items():
        if key not in tables:
            continue
        energy[1:, :, 0] = energy[0, :, 0]
        if np.isnan(energy).any():
            raise CharacteriseError(f"{cell['name']}: {key[0].pin} {'rise' if key[1] else 'fall'} when "
                                    f"{when(dict(key[0].side))} lacks runs of its energy split")
        smallest = np.repeat(energy[0, :, :1], len(loads), axis=1)
        ladder = [smallest, *energy[1:], energy[0]]
        for pin, share in zip(key[0].switched, shares(ladder)):
            tables[key][pin][2] = share

    # Side states of each arc: the other inputs that the output's function reads
    states = {}          # (output, input) -> {side: {output edge: [(input edge, tables)]}}
    for (case, rise), entry in tables.items():
        for pin, values in entry.items():
            if np.isnan(values).any():
                raise CharacteriseError(f"{cell['name']}: {case.pin} to {pin} lacks grid points")
            read = liberty.variables(trees[pin])
            side = tuple((other, level) for other, level in case.side if other in read)
            edges = states.setdefault((pin, case.pin), {}).setdefault(side, {})
            edges.setdefault(output_edge(cell, case, rise, pin), []).append((rise, values))
    arcs = []
    for pin in outputs:
        for related in [name for name in inputs if name in liberty.variables(trees[pin])]:
            found = states.get((pin, related), {})
            merged = {edge: [run for side in found.values() for run in side.get(edge, [])] for edge in (1, 0)}
            arcs.append(arc_group(cell, pin, related, None, merged))
            if per_state(cell) and len(found) > 1:
                arcs += [arc_group(cell, pin, related, dict(side), found[side]) for side in sorted(found)]
    capacitance = {}
    for pin in inputs:
        rises, falls = charges.get((pin, 1)), charges.get((pin, 0))
        if not rises or not falls:
            raise CharacteriseError(f"{cell['name']}: no run switches {pin} both ways")
        capacitance[pin] = {"rise": max(rises) / corner["vdd"], "fall": max(falls) / corner["vdd"]}
    pg = {pin: entry["use"] for pin, entry in cell["pins"].items() if entry.get("use") in ("power", "ground")}
    pins = [{"name": pin, "direction": "input"} for pin in inputs]
    pins += [{"name": pin, "direction": "output", "function": cell["pins"][pin]["function"]} for pin in outputs]
    return {"name": cell["name"], "kind": "logic", "area": area, "footprint": cell["footprint"], "pg_pins": pg,
            "pins": pins, "slew_index": slews, "load_index": loads, "capacitance": capacitance, "arcs": arcs,
            "leakage": leakage}


def arc_group(cell, pin, related, side, runs):
    """One timing and power group: runs is {output edge: [(input edge, tables)]}. Delay and slew are the
    greatest over the runs, entry by entry (the slowest side state); energy is their mean. side is the
    group's `when` ({input: level}), or None for the default group."""
    group = {"pin": pin, "related": related, "when": side}
    pairs = []
    for out_edge, label in ((1, "rise"), (0, "fall")):
        found = runs.get(out_edge)
        if not found:
            state = f" when {when(side)}" if side else ""
            raise CharacteriseError(f"{cell['name']}: no run makes {pin} {label} from {related}{state}")
        pairs += [(rise, out_edge) for rise, _ in found]
        group[f"cell_{label}"] = worst([values[0] for _, values in found])
        group[f"{label}_transition"] = worst([values[1] for _, values in found])
        group[f"{label}_power"] = np.mean([values[2] for _, values in found], axis=0)
    group["sense"] = sense(pairs)
    return group


def count_line(cell, corner, slews, loads, chunks):
    """How many transients a cell took at a corner, against the full product of its side states."""
    screen = sum(len(chunk.points) for chunk in chunks if chunk.kind == "screen")
    full = sum(len(chunk.points) for chunk in chunks if chunk.kind == "transient")
    split = sum(1 for chunk in chunks if chunk.kind == "transient" for point in chunk.points if point.rung)
    product = len(cases(cell)) * 2 * len(slews) * len(loads)
    way = "one group per side state" if per_state(cell) else "the slowest side states"
    count = len(cases(cell))
    return (f"{cell['name']} at {corner['name']}: {count} side state{'' if count == 1 else 's'}, {screen} screen and {full} "
            f"full-grid transients ({split} of them for energy splits) of a full product of {product} ({way})")


def largest_excursion(chunks, outcomes):
    """(volts, output, point) of the largest excursion of an output that holds, or None where every edge
    switches every output."""
    largest = None
    for chunk, outcome in zip(chunks, outcomes):
        for point, moved in zip(chunk.points, outcome.excursions or []):
            for pin, volts in moved.items():
                if largest is None or volts > largest[0]:
                    largest = (volts, pin, point)
    return largest


def excursion_line(cell, corner, largest):
    if largest is None:
        return f"{cell['name']} at {corner['name']}: every edge switches every output"
    volts, pin, point = largest
    state = when(dict(point.case.side))
    return (f"{cell['name']} at {corner['name']}: largest excursion of an output that holds {volts * 1e3:.3g} mV "
            f"({volts / corner['vdd']:.2%} of the swing), {pin} on {point.case.pin} {'rise' if point.rise else 'fall'} "
            f"when {state} at {point.at}")


def physical(cell, area):
    return {"name": cell["name"], "kind": cell["kind"], "area": area, "footprint": cell["footprint"], "pg_pins": supply_pins(cell)}


def header(corner, names, netlists, library=LIBRARY):
    return [f"Generated by {GENERATOR}; do not edit.",
            f"Library {library}_{corner['name']}: process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C; "
            f"models: the kit's cornerMOSlv.lib, section {spice.SECTIONS[corner['process']]}.",
            "Netlists: " + (", ".join(netlists) if netlists else "none (no logic cell)") + ".",
            "Driver: an ideal source making a straight ramp from rail to rail; index_1 is the 20-80 % time and",
            "slew_derate_from_library is 1, so the whole 0-100 % ramp lasts index_1 / 0.6. Load: an ideal capacitor",
            "of index_2 on each output. Side inputs held at their rails.",
            "Delay: 50 % of the input to the last 50 % crossing of the output. Transition: the last 20 % and 80 %",
            "crossings of the output. Each point starts from the DC operating point of its side state.",
            "rise_power / fall_power (pJ), per edge: the mean of the energy VDD gives and VSS takes in the edge's",
            "window, which ends half its length after the outputs settle within 0.1 % (each less the DC current of",
            "the state after the edge), less VDD times half the charge that each switching output's load took or",
            "gave in the window. Where an edge switches outputs O1 .. Om (port order), Ok takes E_k - E_(k-1) +",
            "E_0 / m, E_k being the edge's energy with O1 .. Ok at the table's load and the rest at index_2[0].",
            "Groups: cells of up to three inputs have one timing and internal_power group per side state (when,",
            "sdf_cond). The group without when holds, entry by entry, the greatest delay and transition over the",
            "side states and their mean energy. Wider cells have only that group, over the side states that a",
            "screen at the grid's four corner points finds within 3 % of the slowest delay or transition.",
            "Capacitance: charge from the input's source in the window (DC current removed) over VDD, at",
            "index_1[0] and index_2[0]; the greatest over side states; capacitance is the mean of rise and fall.",
            "Leakage: DC operating point per input state, power of all sources; cell_leakage_power is their mean.",
            "Grid: index_1 of the kit's sg13g2_inv_2 cell_rise (typical Liberty); index_2 of the kit counterpart's",
            "cell_rise, or sg13g2_inv_1's times the drive where a cell has none; points of cells/NAME/grid.toml added.",
            "Cells: " + ", ".join(names) + "."]


# COUNT BUDGET

BUDGET = os.path.join("cells", "budget.csv")
BUDGET_COLUMNS = ["cell", "corner", "transients", "time_points", "why"]


@dataclasses.dataclass(frozen=True)
class Counts:
    transients: int
    time_points: int
    cpu_seconds: float


def read_budget(path):
    """{(cell, corner): (transients, time points)} of a count budget file."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"count budget {path} is missing")
    with open(path, newline="", encoding="utf-8") as handle:
        rows = list(csv.reader(handle))
    if not rows or [column.strip() for column in rows[0]] != BUDGET_COLUMNS:
        raise CharacteriseError(f"{path}:1: header must be {','.join(BUDGET_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(BUDGET_COLUMNS) or not all(field.strip() for field in row):
            raise CharacteriseError(f"{path}:{number}: expected {len(BUDGET_COLUMNS)} filled fields, found {row!r}")
        cell, corner, transients, points, _ = (field.strip() for field in row)
        try:
            counts = (int(transients), int(points))
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: {transients!r} or {points!r} is no whole number") from None
        if min(counts) < 1:
            raise CharacteriseError(f"{path}:{number}: a count below 1")
        if (cell, corner) in found:
            raise CharacteriseError(f"{path}:{number}: {cell} at {corner} is given twice")
        found[cell, corner] = counts
    return found


def check_budget(limits, path, cell, corner, counts):
    allowed = limits.get((cell, corner))
    if allowed is None:
        raise CharacteriseError(f"{path} has no budget for {cell} at {corner}")
    for spent, bound, what in ((counts.transients, allowed[0], "transients"), (counts.time_points, allowed[1], "time points")):
        if spent > bound:
            raise CharacteriseError(f"{cell} at {corner}: {spent} {what} pass the budget of {bound} in {path}")


def characterise(root, names, chosen, out, netlists, gds, work, workers=None, grids=None, library=LIBRARY, budget=None,
                 reference=False):
    """Measure every cell at every chosen corner, then write each corner's Liberty, LIBRARY_<corner>.lib.
    Returns the written paths. grids ({cell: (slews, loads)} in s and F) replaces a cell's grid, to keep
    tests short. budget, a count budget file, is checked for every logic cell at every corner. reference
    runs the converged reference and also writes tails_<corner>.json beside the Liberty."""
    cells = [_cell.read(root, name) for name in names]
    workers = workers or jobs()
    limits = read_budget(budget) if budget else None
    plans, areas = [], {}
    for cell in cells:
        areas[cell["name"]] = cell_area(os.path.join(gds, f"{cell['name']}.gds"), cell["name"])
        if cell["kind"] == "logic":
            netlist = os.path.join(netlists, f"{cell['name']}.spice")
            ports = subckt_ports(netlist, cell["name"])
            if [port.lower() for port in ports] != [port.lower() for port in cell["ports"]]:
                raise CharacteriseError(f"{netlist}: .subckt {cell['name']} has ports {ports}, cell.toml {cell['ports']}")
            slews, loads = (grids or {}).get(cell["name"]) or grid(root, cell)
            plans += [[cell, corner, netlist, slews, loads, []] for corner in chosen]

    # Operating points first: every transient subtracts its final state's DC currents
    leaks = [plan(cell, corner, netlist, work, slews, loads)[-1] for cell, corner, netlist, slews, loads, _ in plans]
    leaked = run_all(leaks, workers)
    for chunk, outcome in zip(leaks, leaked):
        chunk.standing = {state_key(state): currents for state, (_, currents) in zip(chunk.points, outcome.results)}

    # Screen of the wide cells, then the full grid of every cell
    screens = [screen_plan(cell, corner, netlist, work, slews, loads) if not per_state(cell) else []
               for cell, corner, netlist, slews, loads, _ in plans]
    for found, leak in zip(screens, leaks):
        for chunk in found:
            chunk.standing, chunk.reference = leak.standing, reference
    outcomes = iter(run_all([chunk for found in screens for chunk in found], workers))
    for entry, found, leak, outcome in zip(plans, screens, leaks, leaked):
        cell, corner, netlist, slews, loads, _ = entry
        done = [next(outcomes) for _ in found]
        chosen_runs = slowest(cell, screened_figures(found, [o.results for o in done])) if found else None
        full = plan(cell, corner, netlist, work, slews, loads, chosen_runs)[:-1]
        for chunk in full:
            chunk.standing, chunk.reference = leak.standing, reference
        entry[5] = list(zip(found, done)) + [(chunk, None) for chunk in full] + [(leak, outcome)]
        if limits is not None:
            planned = sum(len(chunk.points) for chunk, _ in entry[5] if chunk.kind != "leakage")
            check_budget(limits, budget, cell["name"], corner["name"], Counts(planned, 0, 0.0))
    pending = [chunk for *_, found in plans for chunk, outcome in found if outcome is None]
    outcomes = iter(run_all(pending, workers))
    measured, tail_rows = {}, {}
    for cell, corner, netlist, slews, loads, found in plans:
        found = [(chunk, next(outcomes) if outcome is None else outcome) for chunk, outcome in found]
        for chunk, outcome in found:
            for point, entry in zip(chunk.points, outcome.tails or []):
                tail_rows.setdefault(corner["name"], []).extend(
                    {"cell": cell["name"], "pin": pin, "related": point.case.pin, "side": when(dict(point.case.side)),
                     "rise": point.rise, "at": list(point.at), "shipped": shipped, "reference": full}
                    for pin, (shipped, full) in entry.items())
        runs = [chunk for chunk, _ in found]
        measured[cell["name"], corner["name"]] = assemble(cell, corner, slews, loads, runs, [o.results for _, o in found],
                                                          areas[cell["name"]])
        counts = Counts(sum(o.transients for _, o in found), sum(o.time_points for _, o in found),
                        sum(o.cpu_seconds for _, o in found))
        print(f"egret.characterise: {count_line(cell, corner, slews, loads, runs)}")
        print(f"egret.characterise: {excursion_line(cell, corner, largest_excursion(runs, [o for _, o in found]))}")
        print(f"egret.characterise: {cell['name']} at {corner['name']}: {counts.transients} transients, "
              f"{counts.time_points} time points, {counts.cpu_seconds:.1f} CPU s")
        if limits is not None:
            check_budget(limits, budget, cell["name"], corner["name"], counts)
    texts = {}
    for corner in chosen:
        entries = [measured[cell["name"], corner["name"]] if cell["kind"] == "logic" else physical(cell, areas[cell["name"]])
                   for cell in cells]
        used = [os.path.relpath(os.path.join(netlists, f"{cell['name']}.spice"), root) for cell in cells if cell["kind"] == "logic"]
        text = {"name": f"{library}_{corner['name']}", "vdd": corner["vdd"], "temperature": corner["temp"],
                "comment": header(corner, names, used, library), "cells": entries}
        try:
            texts[corner["name"]] = liberty.write(text)
        except liberty.LibertyError as error:
            raise CharacteriseError(f"corner {corner['name']}: {error}") from None
    for name, rows in tail_rows.items():
        files.write_text(os.path.join(out, f"tails_{name}.json"), json.dumps(rows, indent=0))
    return [files.write_text(os.path.join(out, f"{library}_{name}.lib"), text) for name, text in texts.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.characterise", description=DESCRIPTION)
    parser.add_argument("--corner", action="append", help="corner name (repeatable; default: every corner)")
    parser.add_argument("--cells", nargs="+", help="cells (default: every cell under cells/)")
    parser.add_argument("--out", default=None, help="folder of the Liberty files (default: build/lib)")
    parser.add_argument("--netlists", default=None, help="folder of CELL.spice (default: build/extracted)")
    parser.add_argument("--gds", default=None, help="folder of CELL.gds (default: build/gds)")
    parser.add_argument("--work", default=None, help="folder of decks and logs (default: build/characterise)")
    parser.add_argument("--root", default=ROOT, help="the root holding cells/NAME/cell.toml (default: this checkout)")
    parser.add_argument("--limits", default=None, help=f"the file of [[corner]] entries (default: ROOT/{LIMITS})")
    parser.add_argument("--library", default=LIBRARY, help=f"the library name; files are LIBRARY_<corner>.lib (default: {LIBRARY})")
    parser.add_argument("--budget", default=None, help=f"the count budget (default: ROOT/{BUDGET})")
    parser.add_argument("--no-budget", action="store_true", help="check no count budget (studies outside CI)")
    parser.add_argument("--reference", action="store_true",
                        help=f"the converged reference: steps {REFERENCE_STEPS} times finer, the window {REFERENCE_WINDOW} times longer")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)

    def place(given, default):
        return os.path.abspath(given) if given else os.path.join(root, default)

    try:
        limits = os.path.abspath(args.limits) if args.limits else os.path.join(root, LIMITS)
        known = corners(root, limits)
        by_name = {corner["name"]: corner for corner in known}
        unknown = [name for name in args.corner or [] if name not in by_name]
        if unknown:
            raise CharacteriseError(f"no corner {', '.join(unknown)} in {limits} (it has {', '.join(by_name)})")
        chosen = [by_name[name] for name in args.corner] if args.corner else known
        names = args.cells or _cell.names(root)
        if not names:
            raise CharacteriseError("no cell to characterise")
        written = characterise(root, names, chosen, place(args.out, "build/lib"), place(args.netlists, "build/extracted"),
                               place(args.gds, "build/gds"), place(args.work, "build/characterise"), library=args.library,
                               budget=None if args.no_budget else place(args.budget, BUDGET), reference=args.reference)
    except (CharacteriseError, _cell.CellError, liberty.LibertyError, spice.SpiceError, files.WriteError) as error:
        print(f"egret.characterise: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"egret.characterise: wrote {os.path.relpath(path, root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
