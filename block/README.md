# Routed block egret_gray8

The block shows that the library's row cells place, route and pass the kit's DRC and LVS together
in a real block. It turns an 8-bit word into its Gray code, turns the Gray code back into binary,
gives the parity of the word, and adds the word, its Gray code and a carry in on a ripple adder of
FA_1 cells. Every row cell drawn so far has a role in it, and each cell that lands later joins it
with a role of its own.

| port | direction | width | function |
|---|---|---|---|
| `B` | input | 8 | binary word |
| `CI` | input | 1 | carry in of the adder |
| `G` | output | 8 | Gray code, G = B ^ (B >> 1) |
| `R` | output | 8 | G converted back to binary, equal to B |
| `P` | output | 1 | parity of B (1 for an odd number of ones) |
| `D` | output | 8 | sum, {CO, D} = B + G + CI |
| `CO` | output | 1 | carry out of the adder |

## Circuit

`gen_block.py` writes the structural Verilog (`build/block/egret_gray8.v`), 47 cells:

| cells | master | role |
|---|---|---|
| 7 | `egret_xnor2_1` | inverted Gray bits, ng[i] = !(B[i] ^ B[i+1]) |
| 1 | `egret_inv_2` | ng[7] = !B[7] |
| 8 | `egret_inv_2` | output stages of G |
| 7 | `egret_xor2_1` | Gray-to-binary chain, c[i] = c[i+1] ^ ng[i], which alternates in polarity |
| 12 | `egret_inv_2` | output stages of R, two where the chain's bit is not inverted |
| 3 | `egret_xnor2_1` | parity tree over ng[0], ng[2], ng[4] and ng[6] |
| 1 | `egret_inv_2` | output stage of P |
| 8 | `egret_fa_1` | ripple adder, A = B[i], B = G[i], the carry from CI at bit 0 to CO at bit 7 |

The G outputs also drive the adder, so each output stage of G carries one FA_1 input besides its
port. The sum bits and CO are driven by FA_1 itself, and every other output pin by an INV_2.

`simulate.py` simulates the netlist in Icarus on the cells' release Verilog for all 512 input
vectors (every B with both values of CI) and compares every output with the block's definition,
before the flow starts. Note that G[7] equals B[7], so the top FA_1 sees only the four input
states with A equal to B. The other seven see all eight.

## Flow

`make block` builds the cell views, then `make block-flow` runs:

1. `gen_block.py` and `simulate.py`, as above.
2. `make_platform.py`, which makes the ORFS platform `build/platform` from
   `$FLOW_HOME/platforms/ihp-sg13g2` and our views.
3. OpenROAD-flow-scripts with `config.mk` (which includes `flow.mk`), from floorplan to the merged
   GDS, in `build/block/flow`.
4. `routed_netlist.py` (in `openroad -python`), which dumps the final database's instances, pins,
   tracks and Metal1 rails to `build/block/routed.json`, and `compare_routed.py`, which fails on any
   difference from the generated netlist.

`build/block/egret_gray8.odb` and `egret_gray8.gds` feed `[routed]` in `signoff/egret.toml`.
signoff's routed check finds every row cell in the block as drawn, no DRC violation in the kit's
KLayout deck, and all 518 devices matched by LVS.

The platform takes from the kit's only what describes the process: the technology LEF, the KLayout
technology and layer map, and the layer RC values. The flow needed these of our own:

- The site `EgretSite` (0.48 x 5.04 um), which our merged LEF carries with every macro.
- Tracks as the technology LEF gives them, from the core's corner: Metal2 and Metal4 vertical at
  0.48 um, Metal1, Metal3 and Metal5 horizontal at 0.42 um. The kit platform's `make_tracks.tcl`
  swaps these pitches. `compare_routed.py` checks the pitches and that the vertical tracks lie on the
  site grid, so every Metal2 track crosses the cells' pin pads.
- A power grid of Metal1 followpins at the rule table's `rail_width` (0.44 um) and Metal4 straps
  1.6 um wide every 20.16 um, which carry the VDD and VSS pins. The kit's grid puts a TopMetal ring
  around the core, which needs a core of 100 um or more.
- `egret_tapcap` as the end cap of every row and as a tap every 20 um (the kit's LU.a). Our cells tie
  their own wells, so the taps only satisfy a checker that knows the kit's rule.
- `egret_fill_1` and `egret_fill_4` as the only fill cells. ORFS connects supplies again after filler
  placement, and `compare_routed.py` fails on any filler or tap whose rails are not on VDD and VSS.
- The netlist as written. The library has no buffer, and the resizer stops the flow without one
  (RSZ-0022 in repair_design and repair_timing, RSZ-0110 in CTS). `as_written.tcl` turns the two
  repair steps into a log line, and `no_clock_tree.tcl` does the same for CTS after checking that
  every clock is virtual. Tie repair is skipped (`SKIP_REPAIR_TIE_FANOUT`), because the kit's config
  names its own tie cells.
- No antenna repair, because the library has no antenna diode. The flow's own antenna check found
  no violation. signoff's routed check does not judge antennas.
- The platform is named `ihp-sg13g2` while `PLATFORM_DIR` points at `build/platform`, because the
  flow looks for the KLayout layer map under `$FLOW_HOME/platforms/$(PLATFORM)`.

Nothing under `$FLOW_HOME` is changed.

## Figures

From `reports/block.md`, made by `make block-kit` (its first line names the commit). The kit block
is the same netlist on sg13g2_inv_2, sg13g2_xor2_1 and sg13g2_xnor2_1, with each FA_1 replaced by
the kit's gate-level full adder as `egret.kit_adder` maps it (sg13g2_and2_1, two sg13g2_xor2_1 and
sg13g2_a21o_1), so it has 71 cells against our 47. It is placed and routed by the kit's own ORFS
platform with the same settings and power grid.

| figure | egret cells | kit cells | egret / kit |
|---|---|---|---|
| die area | 4569.1 um2 | 2334.8 um2 | 1.96 |
| core area | 3273.2 um2 | 1355.4 um2 | 2.41 |
| logic cell area | 1775.7 um2 | 812.9 um2 | 2.18 |
| tap cells | 37 | 0 | |
| fillers | 182 | 159 | |
| utilisation (logic and tap cells over core) | 59.7 % | 60.0 % | |
| signal wire length | 1351 um | 967 um | 1.40 |
| worst setup slack at typ, 5 ns virtual clock | 3.088 ns | 2.675 ns | |

Our block is about twice the kit's in cell area because each cell carries its own closed rings and a
5.04 um row, against the kit's 3.78 um rows with shared taps. The adder widens the gap. The eight
FA_1 cells (50 sites, 120.96 um2 each) take 968 um2, 2.38 times the 406 um2 of the kit's 32 gates.
The tap cells add 179 um2 more, and the larger core lengthens the wires (1.40 times the kit's,
against 1.14 before the adder).

The worst path of both blocks runs from B[0] through gray_xnor0, g_out0 and the carry chain. In ours
it ends at D[7] after 1.91 ns, about 0.2 ns for each FA_1 carry. In the kit's it ends at CO after
2.33 ns, because the mapping of `egret.kit_adder` takes the carry in through an sg13g2_xor2_1 before
the sg13g2_a21o_1 of each bit. Our slack comes from OpenSTA with our typical Liberty and the flow's
extracted parasitics. The kit block is timed with the kit's published Liberty, so the two slacks are
not compared.

On our runs, on 8 cores shared with other jobs at load averages of 9 to 16, `make block` took 81 and
86 s with the views already built and `make block-flow` 97 s. The ORFS flow alone of the earlier 39-cell
block took 74 s in the same conditions, so the adder adds roughly 20 s to the stage that CI runs.
