"""Layout of egret_inv_2 (A -> Y, Y = !A), drive 2, on the egret template.

Two NMOS fingers of 0.74 um and two PMOS fingers of 1.12 um (as sg13g2_inv_2: 1.48u and 2.24u),
sources outside, one shared drain in the middle. Input A: one gate contact on each gate band,
joined by a Metal1 stripe on the Metal2 track x = 1 * pin_grid. Output Y: the drain stripe, with a
pad on the Metal2 track x = 3 * pin_grid between the rings.
Run: python3 cells/egret_inv_2/egret_inv_2.py [out.gds]   (default build/gds/egret_inv_2.gds)
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret.template import CellLayout, main  # noqa: E402

NAME = "egret_inv_2"
SITES = 5
WN, WP, FINGERS = 0.74, 1.12, 2


def build():
    c = CellLayout(NAME, SITES)
    t, r = c.t, c.r
    c.frame()
    c.psd_pmos()
    x0 = t.x_in
    n = c.mos_row("n", x0, WN, FINGERS)
    p = c.mos_row("p", x0, WP, FINGERS)
    grid, m1, cap = r["pin_grid"], r["m1_width"], r["m1_endcap"]
    half = m1 / 2.0
    # Sources: straps to the rails. Drain: one stripe from the NMOS to the PMOS contacts (Y).
    for xs in (n["columns"][0], n["columns"][-1]):
        c.box("Metal1", xs - half, 0, xs + half, n["cont"][1] + cap)
    for xs in (p["columns"][0], p["columns"][-1]):
        c.box("Metal1", xs - half, p["cont"][0] - cap, xs + half, t.height)
    xd = n["columns"][1]
    y_lo, y_hi = n["cont"][0] - cap, p["cont"][1] + cap
    c.pin("Y", xd - half, y_lo, xd + half, y_hi)
    # Y pad over the Metal2 track at 3 * grid, between the rings.
    xt = 3 * grid
    pad_w = r["via1_size"] / 2.0 + r["via1_m1_enclosure"]
    ymid = (t.pring_high[1] + t.nring_low[0]) / 2.0
    pad_h = r["via1_size"] / 2.0 + r["via1_m1_endcap"]
    c.pin("Y", xd - half, ymid - pad_h, xt + pad_w, ymid + pad_h)
    # Gates: band over both fingers, one contact on the A track at 1 * grid.
    xa = grid
    cpe = r["cont_poly_enclosure"]
    for kind in ("n", "p"):
        g = n["gates"] if kind == "n" else p["gates"]
        xc = max(xa, t.x_in - r["ring_diff_space"] + r["poly_diff_space"] + cpe + r["cont_size"] / 2.0)
        c.gate_band(kind, xc - r["cont_size"] / 2.0 - cpe, g[-1][1])
        box = c.gate_contact(kind, xc)
        if kind == "n":
            ya0 = box[1] - cap
        else:
            ya1 = box[3] + cap
    ax0 = min(xa - pad_w, box[0])
    ax1 = max(xa + pad_w, box[2])
    c.pin("A", ax0, ya0, ax1, ya1)
    return c


if __name__ == "__main__":
    main(build, NAME, sys.argv)
