import itertools
import math
import os
import sys
from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as db

from egret import cell as _cell
from egret.characterise import CharacteriseError, read_layout
from egret.lef import _layer_region, device_wiring
from egret.template import DBU, LAYERS

ROOT = _cell.ROOT
WELLS = ("n", "p")                 # NMOS and PMOS diffusion
ORIENTATIONS = ("R0", "M90")       # as drawn, mirrored about the vertical axis
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


class SpacingError(RuntimeError):
    pass


class Drain(NamedTuple):
    net: str
    well: str
    region: db.Region              # one connected piece, dbu
    strip: int                     # the Activ strip it lies on, numbered within its cell


class Cell(NamedTuple):
    name: str
    boundary: db.Box
    drains: list


@dataclass(frozen=True)
class Inside:
    distance: float                # um
    well: str
    nets: tuple                    # sorted
    shared_strip: bool


@dataclass(frozen=True)
class Abutment:
    distance: float                # um
    well: str
    nets: tuple                    # (left cell's net, right cell's net)
    orientation: tuple             # (left, right), each "R0" or "M90"


# SCHEMATIC

class KitDevices(db.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS subcircuit calls (XN0 D G S B sg13_lv_nmos w=.. l=..) as devices."""

    def wants_subcircuit(self, name):
        return name.lower() in (NMOS, PMOS)

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "X" or model.lower() not in (NMOS, PMOS):
            return super().element(circuit, element, name, model, value, nets, parameters)
        if len(nets) != 4:
            self.error(f"X{name} has {len(nets)} nodes, a {model.lower()} has 4")
        missing = [key.lower() for key in ("W", "L") if key not in parameters]
        if missing:
            self.error(f"X{name} has no {' or '.join(missing)}")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model.lower())
        if device_class is None:
            device_class = db.DeviceClassMOS3Transistor()
            device_class.name = model.lower()
            netlist.add(device_class)

        # The bulk node is dropped, because the layout extraction does not connect wells or substrate.
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S"), nets):
            device.connect_terminal(terminal, net)
        for key in ("W", "L"):
            device.set_parameter(key, parameters[key] * 1e6)
        return True


def read_schematic(path, name):
    """(netlist, {upper-case name: name as written}) of the SPICE file that holds .subckt NAME."""
    if not os.path.isfile(path):
        raise SpacingError(f"schematic {path} is missing")
    netlist = db.Netlist()
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
        netlist.read(path, db.NetlistSpiceReader(KitDevices()))
    except (RuntimeError, UnicodeDecodeError) as error:
        raise SpacingError(f"{path} is no readable schematic: {str(error).splitlines()[0]}") from None
    if netlist.circuit_by_name(name) is None:
        raise SpacingError(f"{path} has no .subckt {name}")

    # KLayout's reader turns every name to upper case, so the file's own spelling is kept aside.
    spelling = {word.upper(): word for line in lines if not line.lstrip().startswith("*") for word in line.split()}
    return netlist, spelling


def schematic_names(netlist, circuit, path, where):
    """{layout net cluster id: schematic net name} for the flat layout circuit matched against path."""
    reference, spelling = read_schematic(path, circuit.name)
    netlist.combine_devices()
    reference.combine_devices()
    comparer = db.NetlistComparer()
    comparer.same_circuits(circuit, reference.circuit_by_name(circuit.name))
    cross = db.NetlistCrossReference()
    if not comparer.compare(netlist, reference, cross):
        sides = ([], [])
        for circuits in cross.each_circuit_pair():
            if circuits.first() and circuits.second():
                pairs = [("net", nets) for nets in cross.each_net_pair(circuits)]
            else:
                pairs = [("circuit", circuits)]
            for kind, pair in pairs:
                if pair.status() in MATCHED:
                    continue
                for side, item in zip(sides, (pair.first(), pair.second())):
                    if item is not None:
                        side.append(f"{kind} {spelling.get(item.name, item.name) or item.expanded_name()}")
        layout, schematic = (", ".join(side) or "nothing" for side in sides)
        raise SpacingError(f"{where}: the layout does not match {path} "
                           f"(unmatched in the layout: {layout}; in the schematic: {schematic})")
    names = {}
    for pair in cross.each_circuit_pair():
        for nets in cross.each_net_pair(pair):
            if nets.first() and nets.second() and nets.status() in MATCHED:
                names[nets.first().cluster_id] = spelling.get(nets.second().name, nets.second().name)
    return names


# LAYOUT

def read_drains(gds, name, supplies, schematic):
    """Cell(name, prBoundary box, [Drain]) of the flat cell NAME; supplies are its power and ground pin names.
    Nets keep their Metal1 label, and unlabelled nets take their name from the matched schematic."""
    try:
        layout = read_layout(gds, name, f"layout {gds} is missing (make gds)")
    except CharacteriseError as error:
        raise SpacingError(str(error)) from None
    except RuntimeError as error:
        raise SpacingError(f"{gds} is no readable GDS: {str(error).splitlines()[0]}") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise SpacingError(f"{gds}: database unit {layout.dbu} um, the project's is {DBU} um")
    cell = layout.cell(name)
    index = {key: layout.find_layer(*pair) for key, pair in LAYERS.items()}
    boundary = db.Box() if index["prBoundary"] is None else cell.bbox_per_layer(index["prBoundary"])
    if boundary.empty():
        raise SpacingError(f"{gds}: {name} has no prBoundary %d/%d" % LAYERS["prBoundary"])
    where = f"{gds}: {name}"

    # EXTRACTION
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def source(key):
        return layout.layer() if index[key] is None else index[key]

    layers = device_wiring(extractor, layout, index)
    poly, metal1, channel, diffusion = (layers[key] for key in ("GatPoly", "Metal1", "channel", "diffusion"))
    via1, metal2, nwell_layer, select_layer = (extractor.make_polygon_layer(source(key), key)
                                               for key in ("Via1", "Metal2", "NWell", "pSD"))
    labels = [extractor.make_text_layer(source(key), key + ".label") for key in ("Metal1.text", "Metal1.pin")]
    for model, gate in ((NMOS, channel - nwell_layer - select_layer), (PMOS, channel & nwell_layer & select_layer)):
        extractor.register(gate, model + ".gate")
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(model), {"SD": diffusion, "G": gate, "P": poly})
    for layer in (via1, metal2):
        extractor.connect(layer)
    for layer in (metal1, metal2):
        extractor.connect(via1, layer)
    for layer in labels:
        extractor.connect(metal1, layer)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(name)
    if circuit is None:
        raise SpacingError(f"{gds}: the extraction of {name} gave no circuit")

    # WELLS AND STRIPS
    nwell = _layer_region(layout, cell, index["NWell"])
    select = _layer_region(layout, cell, index["pSD"])
    strips = [db.Region(polygon) for polygon in _layer_region(layout, cell, index["Activ"]).each_merged()]

    def well(piece, net):
        if (piece - nwell).is_empty() and (piece - select).is_empty():
            return "p"
        if (piece & nwell).is_empty() and (piece & select).is_empty():
            return "n"
        box = piece.bbox().to_dtype(DBU)
        raise SpacingError(f"{where}: the diffusion of net {net} at {box} is neither NMOS "
                           f"(outside NWell, no pSD) nor PMOS (inside NWell, under pSD)")

    # LABELS AND DIFFUSION
    labelled = {}
    pieces = []
    for net in circuit.each_net():
        texts = sorted({text for text in net.name.split(",") if text})
        if len(texts) > 1:
            raise SpacingError(f"{where}: one net carries the labels {', '.join(texts)}")
        label = texts[0] if texts else None
        if label in labelled:
            raise SpacingError(f"{where}: the label {label} sits on two unconnected nets")
        if label:
            labelled[label] = net
        if label in supplies:
            continue
        for polygon in extractor.shapes_of_net(net, diffusion, True).each_merged():
            piece = db.Region(polygon)
            pieces.append((net, label, piece, well(piece, label or net.expanded_name())))
    missing = sorted(pin for pin in supplies if pin not in labelled)
    if missing:
        raise SpacingError(f"{gds}: {name} has no net labelled {', '.join(missing)}")

    # SCHEMATIC NAMES
    names = schematic_names(extractor.netlist(), circuit, schematic, where)
    for label, net in labelled.items():
        partner = names.get(net.cluster_id)
        if partner is not None and partner.upper() != label.upper():
            raise SpacingError(f"{where}: the net labelled {label} matches {partner} in {schematic}")
    drains = []
    for net, label, piece, polarity in pieces:
        if net.cluster_id not in names:
            raise SpacingError(f"{where}: the net {label or net.expanded_name()} with diffusion at "
                               f"{piece.bbox().to_dtype(DBU)} has no schematic net")
        strip = next(number for number, region in enumerate(strips) if not (region & piece).is_empty())
        drains.append(Drain(label or names[net.cluster_id], polarity, piece, strip))
    drains.sort(key=lambda drain: (drain.well, drain.net, drain.region.bbox().left, drain.region.bbox().bottom))
    return Cell(name, boundary, drains)


# DISTANCES

def gap(first, second, where):
    """Least Euclidean edge distance in dbu between two pieces, as KLayout's separation check takes it."""
    if not first.interacting(second).is_empty():
        raise SpacingError(f"{where}: the diffusions at {first.bbox().to_dtype(DBU)} and "
                           f"{second.bbox().to_dtype(DBU)} touch")
    box = first.bbox() + second.bbox()
    limit = int(math.hypot(box.width(), box.height())) + 1
    found = [pair.distance() for pair in first.separation_check(second, limit, False, db.Metrics.Euclidian).each()]
    if not found:
        raise SpacingError(f"{where}: no distance found between the diffusions at {first.bbox().to_dtype(DBU)} "
                           f"and {second.bbox().to_dtype(DBU)}")
    return min(found)


def inside(cell, separate_strips=False):
    """{"n": Inside | None, "p": Inside | None}, or None for a cell without drain diffusion."""
    if not cell.drains:
        return None
    best = {}
    for first, second in itertools.combinations(cell.drains, 2):
        if first.net == second.net or first.well != second.well:
            continue
        shared = first.strip == second.strip
        if separate_strips and shared:
            continue
        key = (gap(first.region, second.region, cell.name), tuple(sorted((first.net, second.net))), shared)
        if first.well not in best or key < best[first.well]:
            best[first.well] = key
    return {well: Inside(round(best[well][0] * DBU, 6), well, best[well][1], best[well][2]) if well in best else None
            for well in WELLS}


def orientation(box, name):
    """A row orientation of a cell that keeps it inside its own prBoundary."""
    if name == "R0":
        return db.Trans()
    return db.Trans(box.left + box.right, 0) * db.Trans.M90


def abutment(left, right):
    """{"n": Abutment | None, "p": Abutment | None} with right's prBoundary placed against left's right edge."""
    if left.boundary.height() != right.boundary.height():
        raise SpacingError(f"{left.name} and {right.name} differ in height, so they cannot share a row")
    shift = db.Trans(left.boundary.right - right.boundary.left, left.boundary.bottom - right.boundary.bottom)
    where = f"{left.name} beside {right.name}"
    best = {}
    for left_rank, right_rank in itertools.product(range(len(ORIENTATIONS)), repeat=2):
        place_left = orientation(left.boundary, ORIENTATIONS[left_rank])
        place_right = shift * orientation(right.boundary, ORIENTATIONS[right_rank])
        placed = [(drain, drain.region.transformed(place_right)) for drain in right.drains]
        for first in left.drains:
            region = first.region.transformed(place_left)
            for second, other in placed:
                if first.well != second.well:
                    continue
                key = (gap(region, other, where), (left_rank, right_rank), (first.net, second.net))
                if first.well not in best or key < best[first.well]:
                    best[first.well] = key
    out = {}
    for well in WELLS:
        if well not in best:
            out[well] = None
            continue
        distance, ranks, nets = best[well]
        out[well] = Abutment(round(distance * DBU, 6), well, nets, tuple(ORIENTATIONS[rank] for rank in ranks))
    return out


def spacings(gds_folder, names, root=ROOT):
    """{"cells": {name: {"kind", "inside", "separate_strips"}}, "abutment": {(left, right): {"n", "p"}}}.

    "inside" and "separate_strips" are inside() results, the second over pairs on different Activ strips.
    Abutment covers every ordered pair of the logic cells among names, a cell with itself included.
    """
    if not names:
        raise SpacingError("no cells given")
    result = {"cells": {}, "abutment": {}}
    logic = []
    for name in names:
        info = _cell.read(root, name)
        gds = os.path.join(gds_folder, name + ".gds")
        schematic = os.path.join(root, "cells", name, name + ".spice")
        cell = read_drains(gds, name, set(_cell.supply_pins(info)), schematic)
        if info["kind"] == "logic":
            if not cell.drains:
                raise SpacingError(f"{gds}: the logic cell {name} has no drain diffusion")
            logic.append(cell)
        result["cells"][name] = {"kind": info["kind"], "inside": inside(cell),
                                 "separate_strips": inside(cell, separate_strips=True)}
    for left, right in itertools.product(logic, repeat=2):
        result["abutment"][(left.name, right.name)] = abutment(left, right)
    return result


# REPORT

def columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def table(result):
    """The result as two plain-text tables, "none" where a figure does not exist."""
    def figure(found, extra):
        if found is None:
            return ["none", "", ""]
        return [f"{found.distance:.3f}", " ".join(found.nets), extra(found)]

    cells = [["cell", "well", "least um", "nets", "strip", "separate strips um", "nets", ""]]
    for name, entry in result["cells"].items():
        if entry["inside"] is None:
            cells.append([name, "", "none", "", "", "none", "", ""])
            continue
        for well in WELLS:
            cells.append([name, well]
                         + figure(entry["inside"][well], lambda found: "shared" if found.shared_strip else "separate")
                         + figure(entry["separate_strips"][well], lambda found: ""))
    pairs = [["left", "right", "well", "least um", "nets", "orientation"]]
    for (left, right), entry in result["abutment"].items():
        for well in WELLS:
            pairs.append([left, right, well] + figure(entry[well], lambda found: " ".join(found.orientation)))
    lines = columns(cells)
    if len(pairs) > 1:
        lines += [""] + columns(pairs)
    return "\n".join(lines)


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    try:
        if not names:
            names = [name for name in _cell.names(ROOT) if _cell.read(ROOT, name)["kind"] == "logic"]
        result = spacings(os.path.join(ROOT, "build", "gds"), names, ROOT)
    except (SpacingError, _cell.CellError) as error:
        print(f"egret.spacing: {error}", file=sys.stderr)
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
