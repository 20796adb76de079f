import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret.cell import signal_pins  # noqa: E402
from egret.template import CellLayout, main  # noqa: E402

# The PMOS restores Y after a strike that pulls it low, so it is 2.58 um wide against the kit's 2.24 um to
# keep the critical charge above sg13g2_inv_2's. Its third finger is what makes the cell 7 sites wide.
NMOS_WIDTH, NMOS_FINGERS = 0.74, 2  # um per finger
PMOS_WIDTH, PMOS_FINGERS = 0.86, 3


def build(cell):
    (data,), (output,) = signal_pins(cell)
    layout = CellLayout(cell)
    template, rules = layout.t, layout.r
    layout.frame()
    layout.psd_pmos()
    nmos = layout.mos_row("n", template.x_in, NMOS_WIDTH, NMOS_FINGERS)
    pmos = layout.mos_row("p", template.x_in, PMOS_WIDTH, PMOS_FINGERS)
    grid, endcap = rules["pin_grid"], rules["m1_endcap"]
    half = rules["m1_width"] / 2.0

    # SOURCE STRAPS TO THE RAILS
    for x in nmos["columns"][0::2]:
        layout.box("Metal1", x - half, 0, x + half, nmos["cont"][1] + endcap)
    for x in pmos["columns"][0::2]:
        layout.box("Metal1", x - half, pmos["cont"][0] - endcap, x + half, template.height)

    # OUTPUT: DRAIN STRIPE AND A PAD ON THE METAL2 TRACK AT 3 * GRID
    drain = nmos["columns"][1]
    layout.pin(output, drain - half, nmos["cont"][0] - endcap, drain + half, pmos["cont"][1] + endcap)
    track = 3 * grid
    pad_half_width = rules["via1_size"] / 2.0 + rules["via1_m1_enclosure"]
    pad_half_height = rules["via1_size"] / 2.0 + rules["via1_m1_endcap"]
    middle = (template.pring_high[1] + template.nring_low[0]) / 2.0
    layout.pin(output, drain - half, middle - pad_half_height, track + pad_half_width, middle + pad_half_height)

    # OUTPUT: THE LAST PMOS DRAIN JOINS THE STRIPE ABOVE THE PAD
    # The join stays clear of the pad so that one rectangle of the LEF port still holds the Via1.
    last = pmos["columns"][-1]
    join = middle + pad_half_height + rules["m1_space"] + half
    layout.pin(output, drain - half, join - half, last + half, join + half)
    layout.pin(output, last - half, join - half, last + half, pmos["cont"][1] + endcap)

    # INPUT: ONE GATE CONTACT PER BAND, JOINED ON THE METAL1 TRACK AT 1 * GRID
    track = grid
    size, enclosure = rules["cont_size"], rules["cont_poly_enclosure"]
    centre = max(track, template.x_in - rules["ring_diff_space"] + rules["poly_diff_space"] + enclosure + size / 2.0)
    for kind, row in (("n", nmos), ("p", pmos)):
        layout.gate_band(kind, centre - size / 2.0 - enclosure, row["gates"][-1][1])
        contact = layout.gate_contact(kind, centre)
        if kind == "n":
            bottom = contact[1] - endcap
        else:
            top = contact[3] + endcap
    left = min(track - pad_half_width, contact[0])
    right = max(track + pad_half_width, contact[2])
    layout.pin(data, left, bottom, right, top)
    return layout


if __name__ == "__main__":
    main(build, __file__, sys.argv)
