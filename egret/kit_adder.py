import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

from egret import liberty
from egret.grid import commit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESCRIPTION = "Map a one-bit a + b + c onto the kit's cells with Yosys and ABC, and write reports/kit_adder.md."
KIT_LIB = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
REPORT = os.path.join("reports", "kit_adder.md")
MAPPED = "mapped.v"
ADDER = """module kit_adder (input a, input b, input c, output s, output co);
  assign {co, s} = a + b + c;
endmodule
"""


class AdderError(RuntimeError):
    pass


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    path = os.path.join(root or "", *KIT_LIB)
    if not root or not os.path.isfile(path):
        raise AdderError(f"the kit's typical Liberty is missing under PDK_ROOT ({path})")
    return path


def mapped(lib, work):
    """(the mapped cells as {instance: master}, the area that Yosys reports in um2). The mapped netlist
    stays in work as MAPPED."""
    if not shutil.which("yosys"):
        raise AdderError("yosys is not on PATH")
    os.makedirs(work, exist_ok=True)
    source, netlist, stat = (os.path.join(work, name) for name in ("kit_adder.v", MAPPED, "stat.txt"))
    with open(source, "w") as handle:
        handle.write(ADDER)
    script = (f"read_verilog {source}; synth -top kit_adder; abc -liberty {lib}; opt_clean; "
              f"tee -o {stat} stat -liberty {lib}; write_verilog -noattr {netlist}")
    # Yosys's abc hangs where TMPDIR is long, so it runs with /tmp.
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR="/tmp"))
    if done.returncode:
        raise AdderError(f"yosys failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    with open(stat) as handle:
        area = re.search(r"Chip area for (?:top )?module '\\?kit_adder':\s*([\d.]+)", handle.read())
    if not area:
        raise AdderError(f"{stat}: no chip area")
    _, instances = wiring(netlist)
    return {name: master for name, master, _ in instances}, float(area.group(1))


def wiring(path):
    """(ports as {name: "input" or "output"} in the module's order, [(instance, master, {pin: net})]) of the
    one module of a mapped netlist. Only declarations and kit cell instances are read; any other
    statement fails, so that an assign or a bus is never passed over."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AdderError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    body = re.fullmatch(r"\s*module\s+(\w+)\s*\(([^()]*)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not body:
        raise AdderError(f"{path}: no single module")
    order = [word.strip() for word in body.group(2).split(",")]
    directions, wires, instances = {}, set(), []
    for statement in (part.strip() for part in body.group(3).split(";")):
        if not statement:
            continue
        declared = re.fullmatch(r"(input|output|wire)\s+(\w+)", statement)
        if declared:
            kind, name = declared.groups()
            if kind == "wire":
                wires.add(name)
            elif name in directions:
                raise AdderError(f"{path}: port {name} is declared twice")
            else:
                directions[name] = kind
            continue
        instance = re.fullmatch(r"(sg13g2_\w+)\s+(\w+)\s*\((.*)\)", statement, re.S)
        if not instance:
            raise AdderError(f"{path}: cannot read the statement {' '.join(statement.split())!r}")
        master, name, connections = instance.groups()
        pins = {}
        for connection in connections.split(","):
            found = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*", connection)
            if not found or found.group(1) in pins:
                raise AdderError(f"{path}: {name} has the connection {connection.strip()!r}")
            pins[found.group(1)] = found.group(2)
        instances.append((name, master, pins))
    if sorted(order) != sorted(directions):
        raise AdderError(f"{path}: the module lists ports {', '.join(order)} and declares {', '.join(directions)}")
    unknown = sorted({net for _, _, pins in instances for net in pins.values()} - wires - set(directions))
    if unknown:
        raise AdderError(f"{path}: {', '.join(unknown)} is connected but not declared")
    if not instances:
        raise AdderError(f"{path}: no kit cell")
    return {name: directions[name] for name in order}, instances


def liberty_area(lib, masters):
    """The sum of the masters' areas from the Liberty, as a check on Yosys's figure."""
    library = liberty.read_file(lib)
    total = 0.0
    for master in masters:
        total += float(library.find("cell", master).attributes["area"])
    return total


def report(cells, area, run):
    counts = {}
    for master in cells.values():
        counts[master] = counts.get(master, 0) + 1
    lines = [f"<!-- Generated by egret.kit_adder ({run}) at commit {commit(ROOT)}; do not edit. -->",
             "# The kit's gate-level full adder", "",
             "The kit has no full adder cell. Yosys (synth, then abc on the kit's typical Liberty) maps a one-bit",
             "`a + b + c` onto these cells, and FA_1's area is set against theirs:", "",
             "| cell | count |", "|---|---|"]
    lines += [f"| {master} | {count} |" for master, count in sorted(counts.items())]
    lines += ["", f"Area: {area:.2f} um2 in {len(cells)} cells."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egret.kit_adder", description=DESCRIPTION)
    parser.add_argument("--run", required=True, help="the command that made the report")
    args = parser.parse_args(argv)
    try:
        lib = kit_liberty()
        with tempfile.TemporaryDirectory() as work:
            cells, area = mapped(lib, work)
        check = liberty_area(lib, cells.values())
        if abs(check - area) > 1e-3:
            raise AdderError(f"yosys reports {area} um2, the Liberty's cells add up to {check} um2")
    except (AdderError, liberty.LibertyError, OSError) as error:
        print(f"egret.kit_adder: error: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, REPORT), "w") as handle:
        handle.write(report(cells, area, args.run))
    print(f"egret.kit_adder: {len(cells)} cells, {area:.2f} um2; wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
