# Critical charge and sizing

The specification binds each logic cell's worst-node critical charge to at least that of its kit
counterpart, at typ_1p20V_25C and slow_1p08V_125C. The bench and its bisection are described in the
README. This note records how the cells were sized to meet the bound and what it cost.

## Target

Each bisection brackets a critical charge to about 3 %, and `qcrit_ratio` is our worst node's lower
bracket over the kit worst node's upper bracket. A cell that merely equals the kit cell therefore
reads about 0.97. We size every cell so that the ratio is at least 1.07 at both corners, two
bisection steps above 1.0.

Neither template row can take a wider device. The PMOS region holds 1.12 um and the NMOS region
0.74 um, and both were already at that width. The restoring current of a weak node can only grow by
adding fingers, which costs sites where the row is full. Extra capacitance on the output was tried on
the extracted netlists first. 1 fF on the output of XOR2_1 or XNOR2_1 left the slow corner at 1.061,
and INV_2 needed about 4 fF, so we added fingers instead.

## Cells as first drawn

The first study (`make hardening` at commit 448f546) gave:

| cell | corner | worst node | lower bracket (fC) | kit upper (fC) | ratio |
|---|---|---|---|---|---|
| egret_inv_2 | typ | Y fall | 34.50 | 35.55 | 0.971 |
| egret_inv_2 | slow | Y fall | 22.74 | 23.43 | 0.971 |
| egret_xor2_1 | typ | X fall | 14.26 | 14.11 | 1.010 |
| egret_xor2_1 | slow | X fall | 10.48 | 10.48 | 0.999 |
| egret_xnor2_1 | typ | Y fall | 14.54 | 14.12 | 1.030 |
| egret_xnor2_1 | slow | Y fall | 10.48 | 10.48 | 0.999 |

INV_2 had the kit inverter's transistors, so it landed exactly on the kit's figures. In every cell
the worst node was the output while the PMOS held it high.

## Changes

- INV_2: the PMOS goes from 2 x 1.12 um to 3 x 0.86 um (2.58 um). Three fingers need 1.83 um between
  the rings, so the cell grows from 5 to 7 sites. 0.82 um fingers reached only 1.061 at both
  corners.
- XOR2_1: XP4, the AOI21 PMOS gated by the NOR output, goes to two fingers of 1.12 um. The PMOS row
  becomes one strip, and the cell stays at 10 sites. The NOR output now drives two PMOS gates, which
  moves the worst node inside the cell at typ (nor_ab fall).
- XNOR2_1: Y is held high at A = B = 0 only through the OAI21's series PMOS stack. Its B device XP3
  goes to two fingers of 1.12 um, on either side of the Y column, with the two or_series nodes joined
  on Metal1 over it. The row no longer fits 10 sites, so the cell grows to 11. Doubling both stack
  devices reached 1.319 and 1.231 but raised A's input capacitance by 27 %, so we kept B alone.

Ratios after the change (`reports/hardening.md`, which also lists every net):

| cell | corner | worst node | lower bracket (fC) | kit upper (fC) | ratio |
|---|---|---|---|---|---|
| egret_inv_2 | typ | Y fall | 38.87 | 35.55 | 1.093 |
| egret_inv_2 | slow | Y fall | 26.39 | 23.43 | 1.127 |
| egret_xor2_1 | typ | nor_ab fall | 16.39 | 14.11 | 1.161 |
| egret_xor2_1 | slow | X rise | 12.53 | 10.48 | 1.195 |
| egret_xnor2_1 | typ | Y fall | 17.91 | 14.12 | 1.268 |
| egret_xnor2_1 | slow | Y fall, Y rise | 12.90 | 10.48 | 1.231 |

## Cost

Figures from the committed Liberty files before (commit 987c59d) and after (commit 5d775b3), for
the groups without `when`. The points are first (18.6 ps, 1 fF), middle (329 ps with 78 fF for
INV_2 and 39 fF for XOR2_1) and last (2.51 ns with 600 fF and 300 fF). Energy is rise plus fall
power. XOR2_1's B arcs move as its A arcs do.

| figure | INV_2 typ | INV_2 slow | XOR2_1 typ | XOR2_1 slow |
|---|---|---|---|---|
| area | +40 % (5 to 7 sites) | +40 % | none | none |
| cell_rise, first / middle / last | -1.8 / -6.2 / -6.4 % | -2.2 / -6.8 / -6.9 % | -0.9 / -11.2 / -10.7 % | -1.2 / -13.3 / -13.9 % |
| cell_fall, first / middle / last | +4.5 / +0.4 / +0.1 % | +6.1 / +0.4 / +0.1 % | +16.1 / +1.5 / +0.2 % | +15.8 / +1.7 / +0.2 % |
| energy, first / middle / last | +14.7 / +12.6 / +11.8 % | +15.1 / +13.1 / +12.7 % | +16.5 / +18.0 / +10.9 % | +15.7 / +17.9 / +13.9 % |
| input capacitance | +8.8 % | +8.9 % | A none, B +0.4 % | A none, B +0.4 % |
| leakage | +12.0 % | +12.1 % | +12.8 % | +19.8 % |

The light-load fall of XOR2_1 is 16 % slower because the NOR output carries the second XP4 gate.
INV_2's area ratio to sg13g2_inv_2 grows from 1.67 to 2.33.

XNOR2_1, before (commit 084c437) and after (commit 74019ec), at the same first point and at 329 ps
with 39 fF and 2.51 ns with 300 fF:

| figure | typ | slow |
|---|---|---|
| area | +10 % (10 to 11 sites) | +10 % |
| cell_rise A, first / middle / last | +2.4 / -10.1 / -10.6 % | +2.5 / -12.8 / -13.7 % |
| cell_rise B, first / middle / last | +4.2 / -18.1 / -18.5 % | +4.4 / -19.0 / -19.5 % |
| cell_fall A, first / middle / last | +3.2 / +2.3 / +0.4 % | +3.4 / +0.8 / +0.4 % |
| cell_fall B, first / middle / last | +7.9 / +1.3 / +0.4 % | +8.5 / +1.7 / +0.3 % |
| energy A, first / middle / last | +10.1 / +9.8 / +5.9 % | +9.8 / +9.9 / +8.0 % |
| energy B, first / middle / last | +11.3 / +9.2 / +8.4 % | +11.4 / +9.5 / +8.2 % |
| input capacitance | A -0.7 %, B +23 % | A -0.7 %, B +23 % |
| leakage | +9.6 % | +19.2 % |

## FA_1 on its schematic

FA_1 is sized before its layout, on the schematic, with the same bench (`make sizing`, outside CI).
The kit has no adder, so the bound is sg13g2_xor2_1's upper bracket, the kit cell on any adder's sum
path, and the worst node's lower bracket must stand at least two bisection steps (1.061 times) above
it at both corners. Each candidate scales groups of the schematic's widths, and the pick is the
passing candidate of least total gate width.

The first schematic (28 transistors, 26.04 um of gate width) missed the typical corner by a hair at
s_n, the mirror sum stage's output (1.061 against 1.0614). A 25 % wider S inverter loads s_n enough
to pass (1.093 typ, 1.160 slow), so S's inverter is 0.925 / 1.40 um and CO's 0.74 / 1.12 um. The
isolation bench then led to a second carry stage for the sum stage (see the characterisation notes),
which adds two nodes of its own: cs_n and its series nodes. The table is from
`reports/sizing_fa_1.md` on the 38-transistor schematic:

| candidate | gate width (um) | worst node | ratio typ / slow | A to S (ps) | CI to CO (ps) |
|---|---|---|---|---|---|
| committed (sum carry 0.555 / 0.84 um) | 33.48 | s_n fall | 1.093 / 1.160 | 158.1 | 138.3 |
| sum carry x0.8 | 32.08 | cs_n_and fall | 0.943 / 1.000 | 159.4 | 138.3 |
| sum carry x1.33 (as CO's) | 35.80 | s_n fall | 1.093 / 1.160 | 156.8 | 138.3 |
| CO carry x0.75 | 31.15 | co_n fall | 1.000 / 1.030 | 158.1 | 147.1 |
| S inverter x0.8 | 33.01 | s_n fall | 1.061 / 1.126 | 159.3 | 138.3 |

The sum stage's carry copy drives two gates only, so it takes three quarters of the first carry
stage's widths. Any smaller and its own nodes become the worst. CO's carry stage keeps its widths,
because co_n, now loaded by CO's inverter alone, would otherwise fall to the kit's bracket. The layout
draws the copy at 0.555 / 0.84 um in the same 50 sites that 0.37 / 0.56 um would need.
