import json
import sys

import odb


def dump(path):
    db = odb.dbDatabase.create()
    odb.read_db(db, path)
    chip = db.getChip()
    if chip is None or chip.getBlock() is None:
        raise RuntimeError(f"{path}: no block")
    block = chip.getBlock()
    out = {}
    for inst in block.getInsts():
        master = inst.getMaster()
        pins = {}
        for iterm in inst.getITerms():
            net = iterm.getNet()
            pins[iterm.getMTerm().getName()] = net.getName() if net else None
        out[inst.getName()] = {"master": master.getName(), "type": master.getType(), "pins": pins,
                               "placed": inst.getPlacementStatus()}
    dbu = block.getDbUnitsPerMicron()
    tracks = {}
    for grid in block.getTrackGrids():
        entry = {}
        for axis, coords in (("x", grid.getGridX()), ("y", grid.getGridY())):
            if len(coords) > 1:
                entry[f"{axis}_pitch"] = (coords[1] - coords[0]) / dbu
                entry[f"{axis}_first"] = coords[0] / dbu
        tracks[grid.getTechLayer().getName()] = entry
    rails = set()
    for net in block.getNets():
        if net.getSigType() not in ("POWER", "GROUND"):
            continue
        for swire in net.getSWires():
            for box in swire.getWires():
                if not box.isVia() and box.getTechLayer().getName() == "Metal1":
                    rails.add(min(box.getDX(), box.getDY()) / dbu)
    wire_length = 0
    for net in block.getNets():
        if net.getSigType() == "SIGNAL" and net.getWire() is not None:
            wire_length += net.getWire().getLength()
    core = block.getCoreArea()
    return {"design": block.getName(), "instances": out, "tracks": tracks, "metal1_supply_widths": sorted(rails),
            "signal_wire_length": wire_length / dbu,
            "sites": sorted({row.getSite().getName() for row in block.getRows()}),
            "core": [core.xMin() / dbu, core.yMin() / dbu, core.xMax() / dbu, core.yMax() / dbu]}


def main(argv):
    if len(argv) != 2:
        print("usage: routed_netlist.py DB.odb OUT.json", file=sys.stderr)
        return 2
    data = dump(argv[0])
    with open(argv[1], "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
