import argparse
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_block  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETTLE_NS = 10


class SimulationError(RuntimeError):
    pass


def models(netlist_text):
    if "sg13g2_" in netlist_text:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SimulationError("PDK_ROOT is not set; the kit's cell models are under it")
        folder = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
        paths = [os.path.join(folder, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
        for path in paths:
            if not os.path.isfile(path):
                raise SimulationError(f"{path}: missing")
        return paths
    return sorted(glob.glob(os.path.join(ROOT, "cells", "*", "egret_*.v")))


def testbench():
    top = gen_block.TOP
    ports = gen_block.PORTS
    declarations = []
    for port, (direction, width) in ports.items():
        kind = "reg" if direction == "input" else "wire"
        declarations.append(f"  {kind} {f'[{width - 1}:0] ' if width > 1 else ''}{port};")
    inputs = ", ".join(reversed(gen_block.INPUTS))
    shown = " ".join("%b" for _ in gen_block.OUTPUTS)
    return f"""`timescale 1ns/1ps
module tb;
{chr(10).join(declarations)}
  integer vector;
  {top} dut ({", ".join(f".{port}({port})" for port in ports)});
  initial begin
    for (vector = 0; vector < {gen_block.VECTORS}; vector = vector + 1) begin
      {{{inputs}}} = vector;
      #{SETTLE_NS};
      $display("vector %0d {shown}", vector, {", ".join(gen_block.OUTPUTS)});
    end
    $display("done");
    $finish(0);
  end
endmodule
"""


def label(vector):
    given = gen_block.inputs_of(vector)
    return " ".join(f"{port}={given[port]:0{gen_block.PORTS[port][1]}b}" for port in gen_block.INPUTS)


def run(netlist, work):
    if not os.path.isfile(netlist):
        raise SimulationError(f"{netlist}: missing")
    with open(netlist) as f:
        text = f.read()
    os.makedirs(work, exist_ok=True)
    bench = os.path.join(work, "tb.v")
    with open(bench, "w") as f:
        f.write(testbench())
    binary = os.path.join(work, "tb.vvp")
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", binary, bench, netlist] + models(text),
                              capture_output=True, text=True)
    if compile_.returncode:
        raise SimulationError(f"{netlist}: iverilog failed\n{compile_.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if sim.returncode:
        raise SimulationError(f"{netlist}: vvp failed\n{sim.stderr.strip()}")
    return sim.stdout


def compare(output):
    """Mismatch lines; the output must hold every vector once and end with 'done'."""
    widths = [gen_block.PORTS[port][1] for port in gen_block.OUTPUTS]
    pattern = re.compile(r"^vector (\d+)" + "".join(rf" ([01xz]{{{width}}})" for width in widths) + "$")
    seen, bad = set(), []
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        return ["the simulation did not finish"]
    for line in lines[:-1]:
        m = pattern.match(line)
        if not m or int(m.group(1)) >= gen_block.VECTORS:
            return [f"unparsed line: {line}"]
        vector = int(m.group(1))
        seen.add(vector)
        want = gen_block.reference(vector)
        for k, (port, width) in enumerate(zip(gen_block.OUTPUTS, widths)):
            value, expected = m.group(k + 2), format(want[port], f"0{width}b")
            if value != expected:
                bad.append(f"{label(vector)}: {port} is {value}, expected {expected}")
    missing = gen_block.VECTORS - len(seen)
    if missing:
        bad.append(f"{missing} input vectors were not simulated")
    return bad


def main(argv):
    parser = argparse.ArgumentParser(prog="simulate.py")
    parser.add_argument("netlist")
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    work = args.work or os.path.join(os.path.dirname(os.path.abspath(args.netlist)), "sim")
    try:
        bad = compare(run(args.netlist, work))
    except SimulationError as e:
        print(f"simulate.py: {e}", file=sys.stderr)
        return 1
    for line in bad[:20]:
        print(f"simulate.py: {args.netlist}: {line}", file=sys.stderr)
    if bad:
        print(f"simulate.py: {args.netlist}: {len(bad)} mismatches", file=sys.stderr)
        return 1
    print(f"{args.netlist}: all {gen_block.VECTORS} input vectors agree with the reference")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
