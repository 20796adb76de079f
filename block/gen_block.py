import argparse
import functools
import os
import re
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from egret import kit_adder  # noqa: E402

TOP = "egret_gray8"
WIDTH = 8
PORTS = {"B": ("input", WIDTH), "CI": ("input", 1),
         "G": ("output", WIDTH), "R": ("output", WIDTH), "P": ("output", 1), "D": ("output", WIDTH), "CO": ("output", 1)}
INPUTS = [port for port, (direction, _) in PORTS.items() if direction == "input"]
OUTPUTS = [port for port, (direction, _) in PORTS.items() if direction == "output"]
VECTORS = 1 << sum(PORTS[port][1] for port in INPUTS)

# Our master, the kit's master of the same function (None where the kit has no such cell), output pins,
# input pins.
CELLS = {
    "inv": ("egret_inv_2", "sg13g2_inv_2", ("Y",), ("A",)),
    "xor": ("egret_xor2_1", "sg13g2_xor2_1", ("X",), ("A", "B")),
    "xnor": ("egret_xnor2_1", "sg13g2_xnor2_1", ("Y",), ("A", "B")),
    "fa": ("egret_fa_1", None, ("S", "CO"), ("A", "B", "CI")),
}
FUNCTIONS = {
    "inv": lambda a: (1 - a,),
    "xor": lambda a, b: (a ^ b,),
    "xnor": lambda a, b: (1 - (a ^ b),),
    "fa": lambda a, b, c: (a ^ b ^ c, (a & b) | (c & (a | b))),
}

# The ports of egret.kit_adder's one-bit adder, as FA_1's pins
KIT_ADDER_PINS = {"a": "A", "b": "B", "c": "CI", "s": "S", "co": "CO"}


class BlockError(RuntimeError):
    pass


def instances():
    """[(name, kind, output nets, input nets)] in the order they are written."""
    out = []

    # BINARY TO GRAY, INVERTED
    # ng_i = ~(B[i] ^ B[i+1]) = ~G[i]
    for i in range(WIDTH - 1):
        out.append((f"gray_xnor{i}", "xnor", (f"ng_{i}",), (f"B[{i}]", f"B[{i + 1}]")))
    out.append((f"gray_inv{WIDTH - 1}", "inv", (f"ng_{WIDTH - 1}",), (f"B[{WIDTH - 1}]",)))

    # GRAY OUTPUT STAGES
    for i in range(WIDTH):
        out.append((f"g_out{i}", "inv", (f"G[{i}]",), (f"ng_{i}",)))

    # GRAY TO BINARY
    # c_i = ng_7 ^ ... ^ ng_i, which is R[i] where 7 - i is odd and ~R[i] where it is even.
    for i in range(WIDTH - 2, -1, -1):
        upper = f"ng_{WIDTH - 1}" if i == WIDTH - 2 else f"c_{i + 1}"
        out.append((f"back_xor{i}", "xor", (f"c_{i}",), (upper, f"ng_{i}")))

    # BINARY OUTPUT STAGES
    # An even distance from the top bit leaves c inverted, so one INV_2 restores R; an odd one needs two.
    for i in range(WIDTH):
        chain = f"ng_{WIDTH - 1}" if i == WIDTH - 1 else f"c_{i}"
        if (WIDTH - 1 - i) % 2:
            out.append((f"r_pre{i}", "inv", (f"nc_{i}",), (chain,)))
            chain = f"nc_{i}"
        out.append((f"r_out{i}", "inv", (f"R[{i}]",), (chain,)))

    # PARITY TREE
    # ng_0, ng_2, ng_4 and ng_6 are the first level, each the inverted parity of one pair of bits.
    level = [f"ng_{i}" for i in range(0, WIDTH, 2)]
    depth = 1
    while len(level) > 1:
        nxt = []
        for k in range(0, len(level), 2):
            net = f"p{depth}_{k // 2}"
            out.append((f"parity_xnor{depth}_{k // 2}", "xnor", (net,), (level[k], level[k + 1])))
            nxt.append(net)
        level = nxt
        depth += 1
    out.append(("p_out", "inv", ("P",), (level[0],)))

    # RIPPLE ADDER
    # D = B + G + CI, the carry rippling from sum_fa0 to CO
    for i in range(WIDTH):
        carry_in = "CI" if i == 0 else f"carry_{i}"
        carry_out = "CO" if i == WIDTH - 1 else f"carry_{i + 1}"
        out.append((f"sum_fa{i}", "fa", (f"D[{i}]", carry_out), (f"B[{i}]", f"G[{i}]", carry_in)))
    return out


def masters(kit=False):
    """{kind: master}; a kind that the kit lacks is left out of the kit's."""
    chosen = {kind: CELLS[kind][1 if kit else 0] for kind in CELLS}
    return {kind: master for kind, master in chosen.items() if master}


def port_bits(port):
    width = PORTS[port][1]
    return [f"{port}[{i}]" for i in range(width)] if width > 1 else [port]


def inputs_of(vector):
    """{port: value} of the input ports for one vector, the first input port in its low bits."""
    out, shift = {}, 0
    for port in INPUTS:
        width = PORTS[port][1]
        out[port] = (vector >> shift) & ((1 << width) - 1)
        shift += width
    return out


def evaluate(vector):
    """Every net's value for the input vector, computed cell by cell from the instance list."""
    nets = {}
    for port, value in inputs_of(vector).items():
        for i, bit in enumerate(port_bits(port)):
            nets[bit] = (value >> i) & 1
    for _, kind, outputs, inputs in instances():
        nets.update(zip(outputs, FUNCTIONS[kind](*(nets[n] for n in inputs))))
    return nets


def reference(vector):
    """{output port: value} of the block's function, from its definition."""
    given = inputs_of(vector)
    word, carry = given["B"], given["CI"]
    gray = word ^ (word >> 1)
    total = word + gray + carry
    return {"G": gray, "R": word, "P": bin(word).count("1") & 1, "D": total & ((1 << WIDTH) - 1),
            "CO": total >> WIDTH}


@functools.lru_cache(maxsize=None)
def kit_full_adder():
    """[(suffix, master, {pin: net})] of egret.kit_adder's mapping; nets are FA_1 pins or own wires."""
    try:
        with tempfile.TemporaryDirectory() as work:
            kit_adder.mapped(kit_adder.kit_liberty(), work)
            ports, cells = kit_adder.wiring(os.path.join(work, kit_adder.MAPPED))
    except kit_adder.AdderError as e:
        raise BlockError(f"the kit's full adder: {e}") from None
    if set(ports) != set(KIT_ADDER_PINS):
        raise BlockError(f"the kit's full adder has ports {sorted(ports)}, expected {sorted(KIT_ADDER_PINS)}")
    out = []
    for name, master, pins in cells:
        inner = {pin: KIT_ADDER_PINS.get(net) or "n" + re.sub(r"[\W_]", "", net) for pin, net in pins.items()}
        out.append((re.sub(r"[\W_]", "", name), master, inner))
    if len({suffix for suffix, _, _ in out}) < len(out):
        raise BlockError(f"the kit's full adder: instance names {[name for name, _, _ in cells]} collide")
    return out


def connections(kit=False):
    """[(name, master, {pin: net})] of the whole netlist, each FA_1 as the kit's full adder if kit."""
    names = masters(kit)
    out = []
    for name, kind, outputs, inputs in instances():
        _, _, out_pins, in_pins = CELLS[kind]
        pins = dict(zip(out_pins + in_pins, outputs + inputs))
        if kind in names:
            out.append((name, names[kind], pins))
            continue
        for suffix, master, inner in kit_full_adder():
            out.append((f"{name}_{suffix}", master,
                        {pin: pins.get(net, f"{name}_{net}") for pin, net in inner.items()}))
    return out


def verilog(kit=False):
    cells = connections(kit)
    bits = {bit for port in PORTS for bit in port_bits(port)}
    wires = sorted({net for _, _, pins in cells for net in pins.values()} - bits)
    lines = [f"// Generated by block/gen_block.py{' --kit' if kit else ''}; do not edit.",
             f"module {TOP} ({', '.join(PORTS)});"]
    for port, (direction, width) in PORTS.items():
        lines.append(f"  {direction} {f'[{width - 1}:0] ' if width > 1 else ''}{port};")
    lines += [f"  wire {w};" for w in wires]
    lines.append("")
    for name, master, pins in cells:
        conns = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {master} {name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="gen_block.py")
    parser.add_argument("out")
    parser.add_argument("--kit", action="store_true",
                        help="map onto sg13g2 cells of the same function, and FA_1 onto egret.kit_adder's mapping")
    args = parser.parse_args(argv)
    try:
        text = verilog(args.kit)
    except BlockError as e:
        print(f"gen_block.py: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
