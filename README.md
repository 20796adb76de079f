# egret-carry

An open library of upset-tolerant arithmetic cells for IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at
1.2 V), for satellite and detector data paths whose multipliers today synthesise to plain
sg13g2_stdcell gates. Every cell sits on one template: a 0.48 x 5.04 um site (`EgretSite`), Metal1
rails centred on the cell edges, and a closed p+ ring around all NMOS and a closed n+ ring around all
PMOS in every cell, contacted to the rails, so that each cell carries its own taps and abutted
cells merge their rings.

Release 1 so far: `egret_inv_2`, the fillers `egret_fill_1` and `egret_fill_4`, and the row end
`egret_tapcap`. What is not built yet, and every figure not met yet, is listed in
`signoff/pending`.

## Set-up on a fresh machine

The machine needs the open-source EDA tools of the `chip` kind (KLayout, Magic, Netgen, ngspice,
OpenSTA, Yosys), the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command (see below).

    make          # builds every view: GDS, LEF, extraction, Liberty at both corners, Verilog
    make test     # functional checker, build, the project's tests, then `signoff run signoff/egret.toml`

`make test` needs pytest (`python3 -m pip install pytest`); `.ci/run` installs it.

Per view and per cell: `make gds`, `make lef`, `make extract`, `make lib`, `make verilog`,
`make cell CELL=egret_inv_2`. `make release-views` copies the built LEF, Liberty and Verilog over the
committed ones (`lef/`, `lib/`, `cells/NAME/NAME.v`, `verilog/egret.v`); `signoff run` compares them
with a fresh build on every run.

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
abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification's rows, rebuilt
views, goals, planted faults and the lock) and builds nothing itself. Its last line is the verdict:
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list `signoff/pending`, which CI prints on every run; no release is made while it holds a row.
Rows keyed `egret:CHECK:ITEM` are signoff items that fail in this run. Rows keyed `plan:AREA:ITEM`
are parts of the plan not built yet and the project's own listed misses, which signoff skips.
`signoff lock` keeps the list within the specification's locked list.

## Layout of the repository

- `cells/NAME/`: `cell.toml` (pins, function, kit counterpart, drive), `NAME.spice` (schematic,
  written by hand), `NAME.py` (layout script on the template), `NAME.v` (generated Verilog model).
- `func/`: the functional checker of the papers' compressor equations, its index
  (`equation_sets.toml`) and its report (`disagreements.md`, generated).
- `egret/`: the rule-table reader (`rules.py`), the template and device helpers (`template.py`), the
  LEF writer (`lef.py`), the characteriser (`characterise.py`), the Liberty and Verilog writers.
- `rules/rule_table.csv`: every template number and own rule with the kit rule it extends.
- `signoff/`: the sign-off configuration (`egret.toml`), the locked limits (`egret.limits.toml`, a
  copy of the specification's), the benches and the pending list.
- `lef/`, `lib/`, `verilog/`: committed release views, generated.
- `docs/design-review.md`: for each finding of the design review, the test or run that handles it.
- `tests/`: pytest tests (`make pytest`). `tests/cases/` holds inputs the project writes and
  `tests/fixtures/papers/` the text copies of the reference papers.
