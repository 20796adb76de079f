"""Flat-GDS check (design review O2): each cell's GDS holds one top cell, named as the cell, with no
subcells, and no two built GDS files share a cell name (ORFS merges GDS files by cell name, so a
shared name would put one cell's shapes into another's).

python3 -m egret.gds build/gds/*.gds     exits non-zero with one line per fault
"""
import os
import sys

import klayout.db as db


def faults(paths):
    out = []
    if not paths:
        return ["no GDS file given"]
    owner = {}
    for path in paths:
        want = os.path.splitext(os.path.basename(path))[0]
        if not os.path.isfile(path):
            out.append(f"{path}: missing")
            continue
        ly = db.Layout()
        try:
            ly.read(path)
        except RuntimeError as e:
            out.append(f"{path}: unreadable ({e})")
            continue
        names = [c.name for c in ly.each_cell()]
        tops = [c.name for c in ly.top_cells()]
        if tops != [want]:
            out.append(f"{path}: top cells {tops}, expected only {want}")
        if len(names) != 1:
            out.append(f"{path}: {len(names)} cells {sorted(names)}; a cell's GDS must be flat")
        for n in names:
            if n in owner:
                out.append(f"{path}: cell name {n} is also in {owner[n]}")
            else:
                owner[n] = path
    return out


def main(argv):
    bad = faults(argv)
    for line in bad:
        print("egret.gds:", line, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
