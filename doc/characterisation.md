# Characterisation

We characterise every logic cell in ngspice on the netlist that `signoff extract` writes
(`build/extracted/NAME.spice`), with the kit's cornerMOSlv.lib section for the corner's process and
the kit's `.spiceinit`. Each corner of the limits file gives the process, VDD and temperature, and
one Liberty file is written per corner. Fillers and the tapcap get their area and supply pins only.

## Grid

The slew index is the kit's, taken from the first `cell_rise` table of sg13g2_inv_2 in the kit's
typical Liberty (0.0186 to 2.5074 ns). The load index is that of the cell's kit counterpart read the
same way, or sg13g2_inv_1's scaled by the cell's drive where there is no counterpart. The same grid
serves every corner, so our tables and the kit's compare point for point.

Where Liberty's interpolation between two kit points misses ngspice, the grid study writes
`cells/NAME/grid.toml` (generated) with extra points:

| key | unit | meaning |
|---|---|---|
| `added_slews_ns` | ns | points added to the slew index |
| `added_loads_pf` | pF | points added to the load index |

Both keys must be present, and either list may be empty. The points are merged into the kit's
index and sorted. Every added point must lie strictly between the kit's first and last points and
must not repeat a kit point or another added point (two points closer than 1e-9 relative are one).
Any other key, a value that is not a number or a file that TOML cannot read stops the run. Without
the file the kit's index is used as it is.

FA_1 has no grid.toml yet. The first round of `make grid` on its 7 x 7 grid (at commit 496ee1b)
found 30 of 23,040 between-points past 5 % or 2 ps, 28 of them transitions at the typical corner
near the slowest slews and the lightest loads. The worst was S falling from B when A&CI, 88.0 ps
interpolated against 93.3 ps at 1.885 ns and 12.2 fF. The study's later rounds, which add the
points, did not run (`plan:case:grid_egret_fa_1`).

## Stimulus and timing

The input is driven by an ideal source making a straight ramp from rail to rail. An index_1 entry
is the 20-80 % time and `slew_derate_from_library` is 1, so the whole ramp lasts index_1 / 0.6.
Every output carries an ideal capacitor of the index_2 value. Inputs that do not switch are held at
their rails.

| figure | measured |
|---|---|
| delay | 50 % of the input to the last 50 % crossing of the output |
| transition | between the last 20 % and 80 % crossings of the output |

A side state is a level of every other input. For each input we run every side state in which
that input switches some output. Every point starts from the DC operating point of its side state
and the input's first level.

## Side states and groups

Cells of up to three inputs (XOR2_1, XNOR2_1 and later MUX2_1, AND2_1, FA_1) get one timing group
and one `internal_power` group per side state, with its `when` and `sdf_cond` in the kit's forms
(`!B`, `(B == 1'b0)`). Each such group needs its full table, so every side state runs on the full
grid. A group without `when` comes first for every arc, as in the kit's XOR2_1. It holds, point by
point, the greatest delay and transition over the side states (the slowest state, which STA uses
without case analysis) and the mean of their energies.

Wider cells (CMP42_1 and CMP42T_1, with 80 side states each) keep only the group without `when`. A
screen runs every side state at the grid's four corner points, both input edges. For each arc and
output edge it keeps the state with the greatest delay or transition at any of those points, and
every state within 3 % of it there. Only the kept states run on the full grid, and the group takes
the greatest over them point by point. The limit of three inputs is `PER_STATE_INPUTS` in
`egret/characterise.py`, the one place where the choice is made.

The characteriser prints, for each cell and corner, its side states and how many screen and
full-grid transients it ran against the full product (side states x 2 edges x grid points).

Each point starts from the operating point, so a node that the side state leaves floating starts at
its leakage level. XOR2_1's NOR2 series node floats with A and B high. A falling edge of A from that
state takes about 6 % less energy when the node starts where a preceding rising edge of A left it (the
schematic netlist at the typical corner, 18.6 ps and 1 fF). The figures follow the operating point,
and the second simulation in the tests starts there too.

## Internal energy

The deck saves the currents of both supply sources. For every edge we integrate them from the start
of the input ramp to the end of the point's window, and remove each source's standing current over
the same span. The standing current is the source's DC current in the state after the edge, from the
operating point that the leakage run computes for that state. It is never the current at the
window's end, which still carries the tail of any node that the state leaves floating. VDD's charge
times VDD is the energy it gives, and VSS's charge times VDD the energy it takes.

Each edge's internal energy is the mean of the two, less half of C * VDD^2 for each output that
switches, at its own load. On a rising output VDD gives the load's C * VDD^2 while VSS takes none of
it, and on a falling output the reverse holds, so half of it in the mean belongs to the load on
either edge. This is how the kit splits its energy. An earlier split by VDD alone put the whole
cycle on the rising output and left fall_power negative in most of INV_2's table.

The load's share is not taken as C * VDD^2 but from the charge that the load itself took or gave in
the window, VDD times half of it. Each load hangs from a 0 V source, so its current is integrated
from the same time points as the supplies' currents. At a heavy load the internal energy is a small
difference of large charges, and the two integration errors then cancel. At INV_2's 0.6 pF and
0.64 ns point (typical corner), the internal energy of the falling output was 3.6 % under a run with
four times finer steps when the exact C * VDD^2 was subtracted, and is 0.1 % over it now.

When one input edge switches several outputs (FA_1 with S and CO together), we subtract each
output's own half C * VDD^2 and split the rest so that each output's share follows its own load.
The rest is short-circuit and internal-node energy, and each output stage's part of it grows or
shrinks with that stage's load, which the shared supply currents cannot separate. The edge
therefore runs once more at each load but the first, with S at the load and CO at the first load.
With E_0 the edge's energy with both outputs at the first load, E_1 with S alone at the load and E_2
with both there:

| output | share at the load |
|---|---|
| S | E_1 - E_0 / 2 |
| CO | E_2 - E_1 + E_0 / 2 |

The shares add up to E_2 at equal loads, and a power tool that adds S's share at S's load and CO's at
CO's gets the edge's energy at any pair of loads, as far as the two stages do not act on each other.
The isolation check below measures that. An edge that switches m outputs runs m - 1 more times, with
the first k outputs in port order at the load and the rest at the first load, and output k takes
E_k - E_(k-1) + E_0 / m. An equal share, our first choice, moved up to 5.2 % of the CO stage's
load-dependent energy into S's table. The extra runs cost FA_1 504 transients a corner on the 7 x 7
grid, 43 % over one run a point.

An input edge that switches no output (MUX2_1's S with A0 = A1) keeps the mean of the two supply
energies with no load term, and the figure belongs on the input pin. The split already returns it,
but no cell built so far has such an edge, and the Liberty writer cannot yet write an input pin's
`internal_power`.

Over a full cycle VDD gives what VSS takes, so rise_power plus fall_power equals VDD's energy over
the cycle less C * VDD^2, as before the split. Note that the charge the input source drives into
the gate leaves through VDD and VSS, so part of it shows in each edge's figure. It cancels over a
cycle.

## Two-output cells

FA_1 is the first cell with two outputs. Both outputs carry the point's load, so each table of S
holds CO at the same index_2 value and the reverse. An edge switches S alone or S and CO together,
and the energy is split as described above.

Every transient measures the highest and lowest voltage of each output that holds its level on the
edge (CO when A rises with B = CI = 0), from the start of the ramp to the window's end. The excursion
is the larger distance of the two from that output's rail. The deck prints both figures. A point
whose excursion passes a tenth of the swing stops the run with an error that names the deck and the
point, because a glitch would put its load's energy into the switching output's table. The
characteriser prints the largest excursion of each cell and corner for the datasheet. On FA_1's
extraction over its full grid it is 10.3 mV (0.86 % of the swing) at the typical corner and 13.7 mV
(1.27 %) at the slow corner, both on CO when B rises with A and CI high, at the first slew and load
(`python3 -m egret.characterise --no-budget` at commit 496ee1b).

The isolation check, `python3 -m egret.isolation CELL [--corner NAME]`, runs every arc (input, side
state, input edge, switching output) of a cell with two or more outputs at the grid's four corner
points twice. The switching output keeps the point's load, and the other outputs carry the load
index's first value in one run and its last in the other. Delay, transition and energy must agree
within 1 %, the difference being taken over the smaller of the two figures so that the order does not
matter. An output's energy in a run is the edge's energy less the other switching outputs' shares at
their own load, from the split's runs at that load, so the check measures how far Liberty's sum of
shares misses the edge at unequal loads. Every run of an edge at one slew integrates to the same
time with the same largest step: those of its run with every output at the last load, which runs
first. A lighter run that settles later (on FA_1's first schematic a heavy CO sped S up) sends that
edge and slew round again with its window, at most three times. With windows of their own, a
floating node's tail (FA_1's series nodes, as XOR2_1's) went on drawing for longer when the other
output was heavy and settled later, which moved the energy by up to 3.5 % with no coupling between
the stages. The command prints each arc's largest difference and `isolation_pct`, the
largest over the arcs, and exits 1 past 1 %. With `--bench` it takes the corner, the model header,
the netlist and its folder from signoff's `SIGNOFF_*` variables and leaves the limit to the row
`isolation_egret_fa_1` of signoff/egret.toml.

FA_1's first schematic had one carry node, co_n, for CO's inverter and the sum stage. CO's load then
reached S through the inverter's gate-drain capacitance, and at the slowest slew a heavy CO made S's
transition 9.4 % faster (38.7 ps with 1 fF on CO and 35.4 ps with 0.3 pF, from a second simulation
with 1 ps steps). That schematic is kept as a test case, and the check fails it. FA_1 now has a
second carry stage, cs_n, for the sum stage alone, and co_n drives nothing but CO's inverter. On
FA_1's extraction, `signoff run` (commit 50bc992) measured at most 0.037 % at the typical corner and
0.057 % at the slow corner, both on a transition (of CO and of S), and `python3 -m egret.isolation
egret_fa_1` with the present windows (commit d3d5c99) the same. The bench costs about 290 CPU seconds
a corner (192 transients and 48 runs that set the windows, at coarse steps).

## Pin capacitance and leakage

Pin capacitance is the charge that the input's source delivers over the edge, less its standing
current, over VDD. It is taken at the first slew and the first load, as the greatest over side
states, separately for the rising and the falling input. `capacitance` is the mean of the two.

Leakage is a DC operating point at every input state. The figure is the power that all sources
deliver (VDD and the inputs held high), and `cell_leakage_power` is the mean over the states.

## Window, time step and checks

A point's window starts with the input ramp and ends from the outputs' own settling. The run halts
once every switching output is within 0.1 % of the swing of its final rail. The window then runs on
from the later of that time and the ramp's end by half of its length so far, and the run stops
there. Delay, transition and energy are all read in this window.

| quantity | value |
|---|---|
| quiet time before the edge | 20 ps |
| settled | every switching output within 0.1 % of the swing of its final rail |
| window end | t + 0.5 (t - start), with t the later of settling and the ramp's end |
| largest time step | max(ramp / 200, tau / 100) |
| tau | 8 kOhm / drive x (load + 10 fF), a generous bound used only for the step and the limit |
| settling limit | end of the ramp + 200 ps + 12 tau |
| ngspice options | gear, reltol 1e-4, trtol 0.3 |
| start check | every switching output within 10 % of the swing of its rail at the edge's start |
| settling check | every switching output within 0.1 % of the swing of its final rail at the window's end |

A run that has not settled by the limit fails, and so does a run that ends before its window's end.
Every figure that a point needs must be printed. A missing or unreadable figure, a failed check, a
failed `meas` or any ngspice error stops the whole run with an error that names the deck, and no
Liberty file is written.

The step bound follows the slower of the ramp and the output's time constant. Where the ramp is the
slower, the output's edge is faster than the ramp, so the ramp gets twice the steps. The transition
at slow inputs and light loads is what sets the truncation tolerance. On 18 XOR2_1 points (typical
corner), trtol 1 against ngspice's default of 7 brought it from about 1 % to within 0.25 % of a run
with 16 times finer steps. On the six points that missed the converged reference's 0.2 % with trtol
1, trtol 0.3 left at most 0.17 %. It costs about 12 % more time points over the whole
characterisation, and its CPU time stayed within a few per cent.

We also tried a breakpoint mesh on a dummy source, fine steps around the ramp and the output's edge
and a coarse step in the tail. With the window ended at settling, the tail is short. On the same 18
points the mesh saved 6 % of the time points at best, and its coarse tail put the energy off by 0.3
to 1.2 % at 0.3 pF, so no run uses it.

What a node that the state leaves floating draws after the window is counted as that state's
leakage, which the operating point does not see. With A and B high, XOR2_1's NOR2 series node
drifts for far longer than the window. At the test grid's point of 96.6 ps and 1 fF, the edge of A
that ends there reads 3.30 fJ in its window and 8.9 % more over 20 ns (schematic netlist, typical
corner, `tests/test_characterise.py::test_xor_state_energy_against_a_second_simulation`). The
converged reference below lists every point where doubling the window adds over 1 %.

## Counts and budget

The characteriser prints, for each cell and corner, its transients, ngspice's time points and the
CPU seconds of its ngspice runs. `cells/budget.csv` holds each logic cell's budget at each corner:

| column | meaning |
|---|---|
| `cell`, `corner` | the cell and the corner's name |
| `transients` | the most transients the cell may run |
| `time_points` | the most time points over those transients |
| `why` | what sets the count (grid, side states) |

The planned transients are checked before any of them runs, and the time points after. A cell over
either, or with no row, stops the run. Each row sits about 2 % above the counts of the run that set
it, and a change that grows a cell's grid or side states changes its row in the same commit and says
why. `make compare`, `make grid` and `make converge`, which run outside CI, check no budget.

## Converged reference

`make converge`, outside CI, characterises every cell at every corner with the time steps four
times finer and every window twice as long, and integrates the energy over the shipped window in
the same run. `egret/converge.py` writes `reports/convergence.md` (generated, naming its run): the
largest difference of every table of the committed Liberty against the reference, the tables over
the bounds, and every point whose energy gains over 1 % from the shipped window's end to the
reference's. The bounds are 0.2 % for delay and transition and 1 % for energy. Each miss needs a
row `plan:case:converge_CELL_FIGURE` in `signoff/pending`, and `make converge` fails on a miss with
no row. In CI, `tests/test_converge.py` holds one point of each cell, XOR2_1's floating-node point
among them, against a run with the reference's steps and window.

FA_1 has not been through `make converge` yet. Its reference would take about four times its 2,800
CPU seconds of characterisation, and its series nodes float as XOR2_1's do, so misses of the energy
bound are likely. The row `plan:case:converge_egret_fa_1` keeps it open.

## Workers

A chunk is one cell, corner, input, side state and slew (both input edges at every load), or one
cell and corner's leakage states. Each chunk is one ngspice process in batch mode with one thread,
and runs its points in a `.control` loop. Only the stimulus, the outputs and the supply currents are
saved, every plot is destroyed after its point and no raw file is written, so memory stays bounded.
A pool of `EGRET_JOBS` workers runs the chunks, and the results are gathered in the chunks' fixed
order. Without EGRET_JOBS the pool has one worker for each core that the process may run on
(`os.sched_getaffinity`), so `taskset -c 0,1` gives two workers on a larger machine. The leakage
runs go first, because every transient subtracts the DC currents of its final state. Decks and logs
go under `build/characterise`.

## Comparison with the kit

`make compare` runs this characteriser on the kit's sg13g2_inv_2, sg13g2_xor2_1 and sg13g2_xnor2_1,
extracted from the kit's layout by `signoff extract` with C-only parasitics, at both corners and on
our counterpart's grid. `reports/kit_comparison.md` gives our figures over the kit cell's from that
bench and quotes the kit's published Liberty beside them. The published tables read 6 to 25 %
slower than ngspice on the kit's own netlists, so they never enter a ratio.

Two differences in the kit's published XOR2_1 and XNOR2_1 matter when reading the quoted figures:
- The timing group without `when` copies one side state (for XOR2_1 the `when B` group), not the
  slowest. At the first point the other state is up to twice as slow, and the report lists those
  points.
- The `internal_power` group without `when` holds the costliest side state, where ours holds the
  mean over the side states. The ratios compare our mean with the kit cell's mean from our bench.

## What is not simulated

- The driver is an ideal ramp, not the output of a real cell.
- The load is an ideal capacitor with no wire resistance, and every output carries the same load.
- The Verilog models carry one unconditional specify path per arc, not the conditional paths of
  the `when` groups.
- There are no input-pin power groups, no sequential constraints and no current-source models.
- Only the corners of the limits file are run (no fast corner yet).
