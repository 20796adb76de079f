from egret.cell import signal_pins
from egret.rules import GRID_NM
from egret.template import CellLayout, TemplateError

WIDTH = {"n": 0.74, "p": 1.12}           # um, one finger of each device


def grid(value):
    step = GRID_NM / 1000.0
    return round(round(value / step) * step, 4)


def build(cell, pair):
    """XOR2 or XNOR2: a first gate (NOR2 for pair "n", NAND2 for pair "p") and an AOI21 or OAI21 output
    stage. The pair row holds the first gate's parallel pair, the output stage's two-input stack and its
    third device; the other row holds the first gate's stack and the output stage's parallel pair."""
    if pair not in WIDTH:
        raise TemplateError(f"{cell['name']}: the pair row is {pair!r}, not n or p")
    (a, b), (output,) = signal_pins(cell)
    stack = "p" if pair == "n" else "n"
    layout = CellLayout(cell)
    t, r = layout.t, layout.r
    half, space, endcap = r["m1_width"] / 2.0, r["m1_space"], r["m1_endcap"]
    size = r["cont_size"]
    land = size / 2.0 + r["cont_poly_enclosure"]     # half of a gate contact's poly landing
    reach = 2 * half + space                         # least distance of two Metal1 centres
    to_gate = r["cont_gate_space"] + size / 2.0      # gate edge to the centre of its neighbouring column
    cap = size / 2.0 + endcap                        # Metal1 past a contact's centre, at a line end
    layout.frame()
    layout.psd_pmos()

    # PLACEMENT
    # Pair row: rail A1 first B1 rail B2 stack A2 out N rail. B's gate contact sits left of the first gate's
    # drain, A2's left of A2 over the stack junction, and N's left of the output column, so each of those
    # diffusions is lengthened for it.
    gap_first = grid(r["poly_space"] + land + reach - to_gate)
    gap_junction = grid(half + land)
    pair_items = ["c", "A1", gap_first, "c", "B1", "c", "B2", "u", gap_junction, "A2", None, "c", "N", "c"]
    # Other row: the first gate's stack rail A1 B1 first, then the output stage's pair node B2 rail A2 node
    # N out. B's contact sits on B1, A2's right of the second node column, N's on N.
    gap_stack = grid(land - r["gate_length"] / 2.0)
    gap_drain = grid(reach - to_gate - r["gate_length"] / 2.0)
    gap_node = grid(reach + 2 * land + r["poly_space"] - to_gate - r["gate_length"] / 2.0)
    first_items = ["c", "A1", "u", gap_stack, "B1", gap_drain, "c"]
    stage_items = ["c", "B2", "c", "A2", "c", gap_node, "N", gap_drain, "c"]

    def pair_row(items, left, draw=False):
        return layout.strip(pair, left, WIDTH[pair], [0 if item is None else item for item in items], draw=draw)

    left = t.x_in
    probe = pair_row(pair_items, left)
    x_b = probe["gates"]["A1"][1] + r["poly_space"] + land
    first = layout.strip(stack, left, WIDTH[stack], first_items, draw=False)
    shift = grid(x_b - sum(first["gates"]["B1"]) / 2.0)
    if shift < 0:
        left -= shift
        probe = pair_row(pair_items, left)
        shift = 0.0
    first = layout.strip(stack, t.x_in + shift, WIDTH[stack], first_items)
    x_a2_pair = probe["gates"]["A2"][0] - half

    # The first gate's output runs past A2's pair-side stub and back under its other stub, so the two
    # stubs stand 2 * reach apart.
    stage = layout.strip(stack, 0.0, WIDTH[stack], stage_items, draw=False)
    offset = stage["columns"][2] + reach
    stage_left = grid(max(first["x"][1] + r["diffusion_space"], x_a2_pair + 2 * reach - offset))
    stage = layout.strip(stack, stage_left, WIDTH[stack], stage_items)
    x_a2_stack = stage["columns"][2] + reach
    x_n_stack = sum(stage["gates"]["N"]) / 2.0
    x_out = stage["columns"][3]

    # The pair row's output column lines up with the other row's, past N's contact and the low run.
    gap_out = grid(x_out - probe["columns"][3])
    if gap_out < grid(land + r["poly_space"] + reach - to_gate):
        raise TemplateError(f"{cell['name']}: the output drain has no room for N's contact")
    pair_items[pair_items.index(None)] = gap_out
    row = pair_row(pair_items, left, draw=True)
    if abs(row["columns"][3] - x_out) > 1e-6 or abs(row["columns"][1] - first["columns"][1]) > 1e-6:
        raise TemplateError(f"{cell['name']}: the drains of the two rows do not line up")
    x_first = first["columns"][1]
    x_n_pair = row["gates"]["A2"][1] + r["poly_space"] + land

    # LEVELS
    rows = {pair: row, stack: first}
    band = {"n": sum(t.nband) / 2.0, "p": sum(t.pband) / 2.0}
    toward = {"n": 1.0, "p": -1.0}                   # from a row to the space between the rows
    rail = {"n": 0.0, "p": t.height}

    def inner(kind):
        low, high = rows[kind]["cont"]
        return high + endcap if kind == "n" else low - endcap

    def outer(kind):
        low, high = rows[kind]["cont"]
        return low - endcap if kind == "n" else high + endcap

    y_jumper = sum(t.jumper) / 2.0
    level = cap + space + half                       # a run's centre off the jumper's centre
    run_pair = y_jumper - toward[pair] * level
    run_stack = y_jumper + toward[pair] * level
    for kind, centre in ((pair, run_pair), (stack, run_stack)):
        if abs(band[kind] - centre) < cap + space + half - 1e-9:
            raise TemplateError(f"{cell['name']}: no room for a run between the jumper and the {kind} band")

    def wire(x, y0, y1):
        layout.box("Metal1", x - half, min(y0, y1), x + half, max(y0, y1))

    def run(x0, x1, centre):
        layout.box("Metal1", min(x0, x1) - half, centre - half, max(x0, x1) + half, centre + half)

    def pad(x0, x1, centre, net):
        height = r["via1_size"] / 2.0 + r["via1_m1_endcap"]
        layout.pin(net, min(x0, x1), centre - height, max(x0, x1), centre + height)

    track = r["pin_grid"]
    pad_half = r["via1_size"] / 2.0 + r["via1_m1_enclosure"]

    # RAIL STRAPS
    for x in (row["columns"][0], row["columns"][2], row["columns"][4]):
        wire(x, rail[pair], inner(pair))
    for x in (first["columns"][0], stage["columns"][1]):
        wire(x, rail[stack], inner(stack))

    # INPUT A: A1'S SPINE AT THE LEFT, A JUMPER TO A2'S TWO STUBS
    x_a1 = r["ring_width"] + r["polycont_diff_space"] + size / 2.0
    layout.gate_band(pair, x_a1 - land, row["gates"]["A1"][1])
    layout.gate_band(stack, x_a1 - land, first["gates"]["A1"][1])
    layout.gate_band(pair, x_a2_pair - land, row["gates"]["A2"][1])
    layout.gate_band(stack, stage["gates"]["A2"][0], x_a2_stack + land)
    layout.jumper(x_a1 - land, x_a2_stack + land)
    for x, kind in ((x_a1, pair), (x_a1, stack), (x_a2_pair, pair), (x_a2_stack, stack)):
        layout.gate_contact(kind, x)
    for x in (x_a1, x_a2_pair, x_a2_stack):
        layout.jumper_contact(x)
    wire(x_a2_pair, band[pair] - toward[pair] * cap, y_jumper + toward[pair] * cap)
    wire(x_a2_stack, y_jumper - toward[pair] * cap, band[stack] - toward[stack] * cap)
    # Each pad stands out on both sides of its spine, or reaches the track from one side, so that one
    # rectangle of the LEF pin holds the Via1.
    layout.pin(a, x_a1 - half, band["n"] - cap, x_a1 + half, band["p"] + cap)
    pad(track - pad_half, x_a1 + pad_half, run_stack, a)

    # INPUT B: ONE BAND SEGMENT IN EACH ROW, ONE SPINE
    layout.gate_band(pair, x_b - land, row["gates"]["B2"][1])
    layout.gate_band(stack, x_b - land, stage["gates"]["B2"][1])
    layout.gate_contact(pair, x_b)
    layout.gate_contact(stack, x_b)
    layout.pin(b, x_b - half, band["n"] - cap, x_b + half, band["p"] + cap)
    pad(2 * track - pad_half, x_b, run_pair, b)

    # FIRST GATE'S OUTPUT: PAST A2'S PAIR-SIDE STUB, ACROSS BETWEEN THE STUBS, BACK UNDER THE OTHER TO N
    x_drop = grid((x_a2_pair + x_a2_stack) / 2.0)
    wire(x_first, outer("n"), outer("p"))
    run(x_first, x_drop, run_stack)
    wire(x_drop, run_pair, run_stack)
    run(min(x_drop, x_n_pair), x_n_stack, run_pair)
    layout.gate_band(pair, x_n_pair - land, row["gates"]["N"][1])
    layout.gate_contact(pair, x_n_pair)
    wire(x_n_pair, band[pair] - toward[pair] * cap, run_pair)
    layout.gate_band(stack, x_n_stack - land, x_n_stack + land)
    layout.gate_contact(stack, x_n_stack)
    wire(x_n_stack, run_pair - toward[pair] * half, band[stack] - toward[stack] * cap)

    # OUTPUT STAGE'S PAIR NODE: JOINED PAST THE RAIL COLUMN, OVER THE BAND POLY OF B2 AND A2
    near = inner(stack) + toward[stack] * (space + half)
    run(stage["columns"][0], stage["columns"][2], near)
    for x in (stage["columns"][0], stage["columns"][2]):
        wire(x, near, outer(stack))

    # OUTPUT: ONE SPINE FROM COLUMN TO COLUMN, ITS PAD BESIDE THE PAIR ROW
    layout.pin(output, x_out - half, outer("n"), x_out + half, outer("p"))
    out_track = round(x_out / track) * track
    height = r["via1_size"] / 2.0 + r["via1_m1_endcap"]
    pad(min(out_track, x_out) - pad_half, max(out_track, x_out) + pad_half, inner(pair) + toward[pair] * (space + height), output)
    return layout
