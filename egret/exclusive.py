import math

from egret.cell import signal_pins
from egret.template import CellLayout, TemplateError

WIDTH = {"n": 0.74, "p": 1.12}           # um per finger


def build(cell, pair, first_fingers=1, stack_fingers=1):
    """XOR2 or XNOR2: a first gate (NOR2 where pair is "n", NAND2 where it is "p") and an AOI21 or OAI21
    output stage. The pair row holds the first gate's parallel pair, the output stage's two-input stack
    and its third device; the other row holds the first gate's stack and the output stage's pair.
    first_fingers (1 or 2) is the finger count of the other row's output device driven by the first gate;
    stack_fingers (1 or 2) that of the stack's device at the output, driven by B."""
    if pair not in WIDTH:
        raise TemplateError(f"{cell['name']}: the pair row is {pair!r}, not n or p")
    if first_fingers not in (1, 2):
        raise TemplateError(f"{cell['name']}: first_fingers is {first_fingers!r}, not 1 or 2")
    if stack_fingers not in (1, 2):
        raise TemplateError(f"{cell['name']}: stack_fingers is {stack_fingers!r}, not 1 or 2")
    other = "p" if pair == "n" else "n"
    (a, b), (out,) = signal_pins(cell)
    layout = CellLayout(cell)
    t, r = layout.t, layout.r
    layout.frame()
    layout.psd_pmos()
    line = r["m1_width"] + r["m1_space"]                       # centre to centre of two Metal1 lines
    half_pad = r["cont_size"] / 2.0 + r["cont_poly_enclosure"]
    pads = 2 * half_pad + r["poly_space"]                       # gate contacts of two nets
    column = r["cont_diff_enclosure"] + r["cont_size"] / 2.0    # strip edge to its end column
    pitch = r["gate_length"] + 2 * r["cont_gate_space"] + r["cont_size"]
    edge = r["ring_width"] + r["poly_diff_space"] + half_pad    # leftmost gate contact
    grid = r["pin_grid"]

    def track(x):
        return math.ceil(x / grid - 1e-9) * grid

    # PAIR ROW: OUT -B- stack -A- rail | OUT -first- rail -A- first -B- rail
    # The left output column clears the B contact beside the ring and stands on a Metal2 track for the
    # output pin; the first gate's drain clears the A contact left of it. With two stack fingers the left
    # strip is stack -B- OUT -B- stack -A- rail. Its two stack nodes join over the output column, whose
    # contacts keep to the gate side, and both B fingers share one gate segment to the contact beside the
    # ring. The output pad then hangs off the output wire onto the track left of it.
    if stack_fingers == 1:
        pair_left = layout.mos_strip(pair, max(t.x_in, track(edge + line) - column), WIDTH[pair], ["all", None, "far"])
        pair_out, pair_rail, pair_b = 0, 2, pair_left["gates"][0]
    else:
        pair_left = layout.mos_strip(pair, t.x_in, WIDTH[pair], ["far", "near", "far", "far"])
        pair_out, pair_rail, pair_b = 1, 3, (pair_left["gates"][0][0], pair_left["gates"][1][1])
    pair_a = pair_left["gates"][-1]
    pair_right = layout.mos_strip(pair, pair_left["x"][1] + r["diff_space"], WIDTH[pair], ["all", "far", "all", "all"],
                                  space=[0, 0, max(0.0, 2 * line + pads - 2 * pitch), 0])

    # OTHER ROW: rail -B- node | OUT -first- node -A- rail -A- stack -B- first
    # Each role is (strip, node) or a gate's (x0, x1). With two first fingers the row is one strip,
    # rail -B- node -first- OUT -first- node -A- rail -A- stack -B- first, and the A contact moves right to
    # the next Metal2 track.
    if first_fingers == 1:
        other_left = layout.mos_strip(other, t.x_in, WIDTH[other], ["all", "all"])
        # The right strip starts where the A contact, two gate contacts past its first column, lands on a
        # Metal2 track for the A pin; the break that this widens also parts the drains on either side.
        to_a = column + line + pads
        other_right = layout.mos_strip(other, track(other_left["x"][1] + r["diff_space"] + to_a) - to_a,
                                       WIDTH[other], ["near", "far", "far", None, "all"])
        other_rows = (other_left, other_right)
        rail_b, node_b = (other_left, 0), (other_left, 1)
        out_node, node_a, rail_a, first_node = ((other_right, k) for k in (0, 1, 2, 4))
        gates = other_left["gates"] + other_right["gates"]
    else:
        strip = layout.mos_strip(other, t.x_in, WIDTH[other], ["all", "all", "near", "far", "far", None, "all"])
        other_rows = (strip,)
        rail_b, node_b, out_node, node_a, rail_a, first_node = ((strip, k) for k in (0, 1, 2, 3, 4, 6))
        gates = strip["gates"][:1] + [(strip["gates"][1][0], strip["gates"][2][1])] + strip["gates"][3:]
    gate_b_left, gate_first, gate_a_near, gate_a_far, gate_b_right = gates

    def x_of(role):
        row, k = role
        return row["columns"][k]

    # GATE CONTACTS
    b_left = edge
    b_right = max(pair_right["columns"][2], x_of(first_node)) + line
    pair_a_left = pair_b[1] + r["poly_space"] + half_pad
    pair_first = pair_right["columns"][0] + line
    pair_a_right = pair_first + pads
    other_first = x_of(out_node) + line
    other_a = track(other_first + pads)
    segments = [
        (pair, b_left, pair_b[1], b_left),
        (pair, *pair_a, pair_a_left),
        (pair, *pair_right["gates"][0], pair_first),
        (pair, *pair_right["gates"][1], pair_a_right),
        (pair, pair_right["gates"][2][0], b_right, b_right),
        (other, b_left, gate_b_left[1], b_left),
        (other, *gate_first, other_first),
        (other, gate_a_near[0], gate_a_far[1], other_a),
        (other, gate_b_right[0], b_right, b_right),
    ]
    for kind, x0, x1, xc in segments:
        for box in layout.gate_segment(kind, x0, x1, [xc]):
            layout.cont_metal(box)

    # DRAIN COLUMNS AND RAIL STRAPS
    for row in (pair_left, pair_right, *other_rows):
        for k in row["cont"]:
            layout.column_metal(row, k)
    for kind, row, k in ((pair, pair_left, pair_rail), (pair, pair_right, 1), (pair, pair_right, 3), (other, *rail_b),
                         (other, *rail_a)):
        layout.rail_strap(kind, row, k)

    # STRIPS OVER THE DIFFUSION
    # Pair row: the two output columns under the left A contact, and the first gate's drain to its gate
    # under the right one. Other row: the pair node over the output column, and the first gate's drain to
    # its gate under the A contact.
    layout.strip(pair_left, "near", pair_left["columns"][pair_out], pair_right["columns"][0])
    if stack_fingers == 2:
        layout.strip(pair_left, "far", pair_left["columns"][0], pair_left["columns"][2])
    layout.strip(pair_right, "near", pair_first, pair_right["columns"][2])
    layout.wire((pair_first, layout.band_y(pair)), (pair_first, sum(pair_right["strips"]["near"]) / 2.0))
    layout.strip(node_b[0], "far", x_of(node_b), x_of(node_a))
    layout.strip(first_node[0], "near", other_first, x_of(first_node))
    layout.wire((other_first, layout.band_y(other)), (other_first, sum(first_node[0]["strips"]["near"]) / 2.0))

    # GAP: B ON A VERTICAL AT EACH END, JOINED BY THE POLY JUMPER UNDER THE OUTPUT, A AND THE FIRST GATE
    pair_track, other_track = t.gap_track[pair], t.gap_track[other]
    # The left B contacts keep Gat.d from the ring, while the wire between them stands on the first
    # Metal2 track for the B pin.
    half = r["m1_width"] / 2.0
    over = r["cont_size"] / 2.0 + r["m1_endcap"]
    layout.box("Metal1", grid - half, layout.band_y("n") - over, b_left + half, layout.band_y("p") + over)
    layout.wire((b_right, layout.band_y("n")), (b_right, layout.band_y("p")))
    for box in layout.poly_jumper(grid, b_right):
        layout.cont_metal(box)

    # GAP: THE OUTPUT AND THE FIRST GATE JOG ON THE OTHER ROW'S TRACK, A JOINS ON THE PAIR ROW'S
    out_other, out_pair = x_of(out_node), pair_left["columns"][pair_out]
    layout.wire((out_other, layout.facing_gap(other, *out_node)), (out_other, other_track), (out_pair, other_track),
                (out_pair, layout.facing_gap(pair, pair_left, pair_out)))
    first_other, first_pair = x_of(first_node), pair_right["columns"][2]
    layout.wire((first_other, layout.facing_gap(other, *first_node)), (first_other, other_track),
                (first_pair, other_track), (first_pair, layout.facing_gap(pair, pair_right, 2)))
    layout.wire((pair_a_left, layout.band_y(pair)), (pair_a_left, pair_track), (pair_a_right, pair_track),
                (pair_a_right, layout.band_y(pair)))
    layout.wire((other_a, layout.band_y(other)), (other_a, pair_track))

    # PINS ON METAL2 TRACKS
    layout.via_pin(a, other_a, other_track)
    layout.via_pin(b, grid, other_track, wire=(grid - half, b_left + half))
    if stack_fingers == 1:
        layout.via_pin(out, out_pair, pair_track)
    else:
        layout.via_pin(out, math.floor(out_pair / grid + 1e-9) * grid, pair_track,
                       wire=(out_pair - half, out_pair + half))
    return layout
