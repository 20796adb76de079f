import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_block  # noqa: E402
import make_platform  # noqa: E402

from egret import lef as egret_lef  # noqa: E402
from egret import rules  # noqa: E402

SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
TOLERANCE = 1e-6  # um


def generated():
    """{instance: (master, {pin: net})} of our netlist, supply pins included."""
    out = {}
    for name, master, pins in gen_block.connections():
        out[name] = (master, dict(pins, **SUPPLIES))
    return out


def netlist_differences(want, routed, physical):
    """Lines for every instance that differs; physical is the set of masters the flow may add."""
    out = []
    have = routed.get("instances")
    if not isinstance(have, dict) or not have:
        return ["the routed database lists no instances"]
    for name, (master, pins) in sorted(want.items()):
        got = have.get(name)
        if got is None:
            out.append(f"{name}: missing from the routed block")
            continue
        if got.get("master") != master:
            out.append(f"{name}: master {got.get('master')}, generated as {master}")
            continue
        if got.get("pins") != pins:
            out.append(f"{name}: pins {got.get('pins')}, generated as {pins}")
    for name, got in sorted(have.items()):
        if name in want:
            continue
        if got.get("master") not in physical:
            out.append(f"{name}: {got.get('master')} was added by the flow")
        elif got.get("pins") != SUPPLIES:
            out.append(f"{name}: {got.get('master')} has its rails on {got.get('pins')}")
    return out


def platform_differences(routed, table):
    out = []
    site = egret_lef.SITE_NAME
    if routed.get("sites") != [site]:
        out.append(f"rows of sites {routed.get('sites')}, expected only {site}")
    tracks = routed.get("tracks", {})
    vertical, horizontal = table["site_width"].value, table["metal1_pitch"].value
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        got = tracks.get(layer)
        if not got:
            out.append(f"{layer}: no tracks")
            continue
        for axis, pitch in (("x", vertical), ("y", horizontal)):
            value = got.get(f"{axis}_pitch")
            if value is None or abs(value - pitch) > TOLERANCE:
                out.append(f"{layer}: {axis} pitch {value}, expected {pitch}")
    core = routed.get("core")
    if not core or len(core) != 4:
        out.append("no core area")
    else:
        for layer in ("Metal2", "Metal4"):
            first = tracks.get(layer, {}).get("x_first")
            sites = None if first is None else (first - core[0]) / vertical
            if sites is not None and abs(sites - round(sites)) > TOLERANCE:
                out.append(f"{layer}: tracks start at x = {first}, off the site grid from the core at {core[0]}")
    rail = table["rail_width"].value
    widths = routed.get("metal1_supply_widths")
    if not widths or any(abs(w - rail) > TOLERANCE for w in widths):
        out.append(f"Metal1 supply wires {widths} um wide, expected only the rails of {rail} um")
    return out


def physical_masters(root=make_platform.ROOT):
    kinds = make_platform.library(root)
    return set(kinds.get("filler", [])) | set(kinds.get("tapcap", []))


def main(argv):
    if len(argv) != 1:
        print("usage: compare_routed.py ROUTED.json", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            routed = json.load(f)
    except (OSError, ValueError) as e:
        print(f"compare_routed.py: {argv[0]}: {e}", file=sys.stderr)
        return 1
    bad = netlist_differences(generated(), routed, physical_masters())
    bad += platform_differences(routed, rules.read())
    for line in bad:
        print(f"compare_routed.py: {argv[0]}: {line}", file=sys.stderr)
    if bad:
        return 1
    count = sum(1 for _ in gen_block.instances())
    print(f"{argv[0]}: all {count} generated instances are routed as written; "
          f"{len(routed['instances']) - count} fillers and tap cells have their rails")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
