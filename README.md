# egret-carry

An open library of upset-tolerant arithmetic cells for IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at
1.2 V), for satellite and detector data paths whose multipliers today synthesise to plain
sg13g2_stdcell gates. Every cell sits on one template: a 0.48 x 5.04 um site (`EgretSite`), Metal1
rails centred on the cell edges, and a closed p+ ring around all NMOS and a closed n+ ring around all
PMOS in every cell, contacted to the rails, so that each cell carries its own taps and abutted
cells merge their rings. Poly never crosses a ring, so an input's NMOS and PMOS gates meet on
Metal1. Where a cell's wiring cannot stay planar on Metal1, a poly jumper in the gap between the two
rings carries one net under it (XOR2_1 and XNOR2_1 take input B through one).

Release 1 so far:

| cell | function | kit counterpart |
|---|---|---|
| `egret_inv_2` | Y = !A | sg13g2_inv_2 |
| `egret_xor2_1` | X = A ^ B | sg13g2_xor2_1 |
| `egret_xnor2_1` | Y = !(A ^ B) | sg13g2_xnor2_1 |
| `egret_fa_1` | S = A ^ B ^ CI, CO = A & B \| CI & (A \| B) | none (the kit's gate-level adder, `make kit-adder`) |
| `egret_fill_1`, `egret_fill_4` | filler | sg13g2_fill_1, sg13g2_fill_4 |
| `egret_tapcap` | row end and tap | none |

What is not built yet, and every figure not met yet, is listed in `signoff/pending`.

## Set-up on a fresh machine

The machine needs the open-source EDA tools (KLayout, Magic, Netgen, ngspice, OpenSTA, Yosys,
OpenROAD, Icarus Verilog), OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, and the `signoff` command (see below). Every Python step runs
`$(PYTHON)`, by default `python3`, which must import `klayout.db` and `numpy`. Where the system
`python3` lacks them, point the variable at the kit tools' interpreter, for example
`make PYTHON=$PYTHON_EXE`. The tests need pytest 9.2.0, pinned as `.ci/run` installs it.

    python3 -m pip install pytest==9.2.0
    make          # every view: GDS, LEF, extraction, Liberty at both corners, Verilog
    make test     # functional checker, the build (nothing to do after make), the routed block, the tests, then signoff run

`make test` runs `signoff run signoff/egret.toml`, which judges the files under `build/` (it
builds nothing), so the build stages come first. After `make` they find every view current and
characterise nothing. While `signoff/pending` holds rows, `make test` ends in `SIGNOFF OPEN` with
exit code 0.

Wall times of `.ci/run` on clean clones, on 8 cores (commit 9d80bc0) and on 2 (`taskset -c 0,1`,
with the worker count read from the affinity, commit a014628). `make` is the layout and
characterisation stages, and `make test` after it the rest:

| `.ci/run` stage | 8 cores | 2 cores |
|---|---|---|
| install | 2 s | 3 s |
| functional checker | 1 s | 0 s |
| layouts, LEF, `signoff extract` | 13 s | 18 s |
| characterisation, 2 corners | 428 s | 1744 s |
| routed block | 76 s | 69 s |
| unit tests | 152 s | 197 s |
| `signoff run` | 416 s | 1119 s |
| total | 1088 s | 3150 s |

Characterisation is about 3,200 CPU seconds of ngspice for the four logic cells at both corners.
FA_1 takes 2,500 to 2,700 of them: twelve side states on the 7 x 7 grid and 504 runs a corner for
its energy split, each transient about three times XOR2_1's in CPU time. On 2 cores the spec check,
which runs FA_1's critical-charge and isolation benches, takes 1100 s of `signoff run`. The routed
block's flow runs mostly on one core, so its time barely depends on the core count.

Built views go to `build/`, which is never committed:

| target | output |
|---|---|
| `make gds` | `build/gds/NAME.gds`, one flat top cell each (checked by `egret.gds`) |
| `make lef` | `build/lef/NAME.lef` and `build/lef/egret_site.lef` |
| `make extract` | `build/extracted/NAME.spice` and the kit cells' `build/kit/extracted/NAME.spice` (by `signoff extract`) |
| `make lib` | `build/lib/egret_typ_1p20V_25C.lib`, `build/lib/egret_slow_1p08V_125C.lib` |
| `make verilog` | `build/verilog/NAME.v`, `build/verilog/egret.v` |
| `make block` | the routed block `build/block/egret_gray8.odb` and `.gds` (see `block/README.md`) |
| `make cell CELL=NAME` | one cell's GDS, LEF and extraction (no Liberty) |

The view targets are aliases of the files in the table, and each file is remade only when one of its
inputs is newer. Before each Python step runs, `scripts/depends` writes the project modules that its
generator imports, directly or through other modules, into `build/deps/`, so a change to any of them
remakes the views built from it. The Liberty files also depend on the extracted netlists, the layouts
(for the area), `cells/NAME/cell.toml`, `cells/NAME/grid.toml`, the count budget
`cells/budget.csv` and `signoff/egret.limits.toml`. The
extraction depends on the layouts, the schematics and `signoff/egret.toml` with its limits, and not
on the LEF, which `signoff extract` does not read. Note that any edit to `signoff/egret.toml`, a
bench entry included, therefore extracts and characterises every cell again. `make -q all` exits 0
when the build is current.

The characteriser prints each cell's transients, ngspice time points and CPU seconds at each
corner, and stops when a cell passes its row of `cells/budget.csv`. A change that grows a cell's
grid or side states changes its row in the same commit.

`make converge` runs the converged reference outside CI: every cell at both corners with time
steps four times finer and windows twice as long. It writes `reports/convergence.md` with the
largest difference of every table of the committed Liberty against the reference, and fails on a
miss that has no `plan:case:converge_*` row in `signoff/pending`.

`make sizing` sizes FA_1 on its schematic outside CI: each candidate's hardening study at both
corners against sg13g2_xor2_1's critical charge, with its delays and energy at one point, into
`reports/sizing_fa_1.md`. `make kit-adder` maps a one-bit `a + b + c` onto the kit's cells with
Yosys and ABC, the gate-level adder that FA_1's area is set against (`reports/kit_adder.md`).
`python3 -m egret.isolation CELL` checks that each arc of a cell with two outputs keeps its delay,
transition and energy within 1 % when the other output's load goes from the smallest to the largest.
`signoff run` runs it on FA_1's extraction at both corners as the bench `isolation_egret_fa_1`,
whose row in `signoff/egret.toml` holds the 1 % limit.

`make grid` runs the index refinement study outside CI (22 minutes for the three logic cells with
EGRET_JOBS=8 on 8 cores, at most four rounds). It writes the points added to a cell's Liberty index in
`cells/NAME/grid.toml` and its report in `reports/grid.md`, and `doc/characterisation.md` describes
the method.

`make compare` characterises the kit's sg13g2_inv_2, sg13g2_xor2_1 and sg13g2_xnor2_1 on our bench,
outside CI. It extracts the kit's layouts with `signoff extract signoff/kit.toml` (C-only
parasitics) into `build/kit/`, runs our characteriser on them at both corners on our counterpart's
grid, and writes `reports/kit_comparison.md` with our figures over the kit's from that bench and
the kit's published Liberty figures beside them. It took about 8 minutes with EGRET_JOBS=6 on 6 cores,
our own characterisation included.

FA_1 has no kit counterpart, so `make compare` sets it against the kit's gate-level adder of
`make kit-adder`. The cells of Yosys's map (sg13g2_and2_1, two sg13g2_xor2_1 and sg13g2_a21o_1,
which `signoff/kit.toml` extracts too) are joined on the mapped nets into one flat cell,
`kit_adder`, in `build/kit/`. It is characterised with the kit cells, and the hardening bench runs
on it and on FA_1. The report gives the delay from A to S and from CI to CO, the energy per cycle,
the area and the worst-node critical charge. The wire capacitance of the routing between the kit
cells is left out, so the gate-level adder reads somewhat fast. `KIT_CELLS=kit_adder` narrows the
run to this comparison. With EGRET_JOBS=2 the whole `make compare` took 32 minutes on a shared
8-core machine, 8 of them for the critical charge of the two adders.

## Critical charge

The signoff benches `set_egret_inv_2`, `set_egret_xor2_1` and `set_egret_xnor2_1` run the hardening
study of one cell at each corner (`python3 -m egret.hardening bench CELL`) and print `qcrit_ratio`,
which the specification binds to at least 1.0. Each internal and output net of the extracted cell is
struck with a double-exponential current (5 ps rise, 50 ps fall) in every input vector that
sensitises it, with the inputs driven through two sg13g2_inv_1 and 5 fF on each output. The
sensitising vectors come from a switch-level model of the extracted transistors with the net forced
to the other level, so no simulation is spent on a masked net. The charge that moves an output
across VDD/2 is bisected in log charge (8 steps of about 3 % from 0.1 fC to the 200 fC ceiling) on
the vector with the widest glitch, and the other vectors get a confirming shot at 0.97 times the
result. The ratio is our worst node's lower bracket over the kit cell's upper bracket, so a true
ratio under 1.0 never reads 1.0.

The kit cells never change, so their figures are measured once, outside CI, by `make hardening-kit`
into `reports/hardening_kit.toml`, which records the hash of each kit netlist. `make` extracts the
kit cells too, and a bench fails when a hash differs. `make hardening` writes
`reports/hardening.md`: every net's bracket, vector and glitch width at 50 fC for our cells and the
kit's, and the least spacing between drain diffusions of two nets inside a cell and across an
abutment (`egret/spacing.py`).

`make release-views` copies the built LEF, Liberty and Verilog over the committed ones (`lef/`,
`lib/`, `cells/NAME/NAME.v`, `verilog/egret.v`), and `signoff run` compares the two on every run.

## Functional checker

`make func` checks every equation set printed in the three reference papers against the 4:2
identity X1 + X2 + X3 + X4 + Cin = SUM + 2 (CARRY + COUT) on all 32 input vectors, so that CMP42_1
is built on equations that hold. The expressions are read from the papers' text copies in
`tests/fixtures/papers/`, never typed again. `func/equation_sets.toml` only says where each
equation stands: its printed label, or an anchor that occurs once in the paper, and which output
or intermediate it defines. Each printed form of a chained equation (`A = B`, a following `= ...`
line, or "OR") is its own set, and every display equation of a paper must belong to a set, be the
identity, or be listed under `ignore` with a reason.

The reader takes the papers' notation as printed: subscripted names (`X_1`, `x_1`, `I_1`, `X1`,
`C_{in}`, `c_i`), `\oplus`, `\odot`, `\overline{}`, `\bar{}`, the prime, `\cdot`, `.`, `+`,
`\vee`, juxtaposition and `M(a, b, c)` as majority where a set says so. NOT binds tightest, then AND,
then XOR and XNOR, then OR. A line that ends in an operator continues on the next display line. A
token it cannot read, a missing text copy or anchor, or a set lacking SUM, CARRY or COUT stops the
checker with exit code 2, naming paper, line and text.

Proposed Table I prints no X1 column. The checker tries all 120 readings of the table (which input
is left out, which input stands under each printed column) and reports those that hold.

Every set or table that breaks the identity as printed is listed in `func/disagreements.md`
(generated) and must have a `plan:func:SET` row in `signoff/pending`. The checker exits 1 when a
disagreement has no row or a row names none. It reads the list and never writes it.

## Sign-off

The project needs the `signoff` tool (`signoff help`): it judges what the project builds (kit DRC,
abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty, arcs, the specification's rows, rebuilt
views, goals, planted faults and the lock) and builds nothing itself. Its last line is the verdict:
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list `signoff/pending`, which CI prints on every run; no release is made while it holds a row.
Rows keyed `egret:CHECK:ITEM` are signoff items that fail in this run. Rows keyed `plan:AREA:ITEM`
are parts of the plan not built yet and the project's own listed misses, which signoff skips.
`signoff lock` keeps the list within the specification's locked list.

## Layout of the repository

- `cells/NAME/`: `cell.toml` (ports in the kit's order with outputs first, function, kit
  counterpart, drive, width in sites), `NAME.spice` (schematic, written by hand), `NAME.py` (layout
  script on the template), `NAME.v` (generated Verilog model). `cells/budget.csv` holds the
  characterisation count budget of every logic cell at every corner.
- `func/`: the functional checker of the papers' compressor equations, its index
  (`equation_sets.toml`) and its report (`disagreements.md`, generated).
- `egret/`: the cell reader (`cell.py`), the rule-table reader (`rules.py`), the template and
  device helpers (`template.py`), the LEF writer (`lef.py`), the characteriser (`characterise.py`),
  the isolation check of cells with two or more outputs (`isolation.py`), FA_1's sizing study
  (`sizing.py`), the kit's gate-level adder (`kit_adder.py`), the Liberty and Verilog
  writers, the grid study (`grid.py`), the kit comparison (`compare.py`), the convergence report (`converge.py`), the hardening study (`hardening.py`), the
  drain spacing (`spacing.py`) and the file writer that every view goes through (`files.py`).
- `scripts/`: the stage timer of `make test` (`stage`) and the module lister of the Makefile
  (`depends`).
- `block/`: the routed block's generator, its exhaustive simulation, the ORFS platform made at run
  time, the flow's configuration and the comparison of the routed database with the generated
  netlist.
- `rules/rule_table.csv`: every template number and own rule, with the kit value it extends and
  that value's source (a key of the kit's DRC values, or a PITCH or SITE of its LEF), checked on
  every read.
- `signoff/`: the sign-off configuration (`egret.toml`), the locked limits (`egret.limits.toml`, a
  copy of the specification's), the benches, the pending list, and the kit cells that `make
  compare` extracts (`kit.toml`).
- `lef/`, `lib/`, `verilog/`: committed release views, generated.
- `doc/`: the characterisation method (`characterisation.md`) and the design-review table
  (`design_review.rst`).
- `reports/`: generated reports, each naming the run that made it.
- `tests/`: pytest tests (`make pytest`). `tests/cases/` holds inputs the project writes,
  `tests/faults/` the planted faults that signoff applies to a copy of the project, and
  `tests/fixtures/papers/` the text copies of the reference papers.
