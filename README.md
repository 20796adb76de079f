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
    make test     # builds, runs the project's tests, then `signoff run signoff/egret.toml`

`make test` needs pytest (`python3 -m pip install pytest`); `.ci/run` installs it.

Per view and per cell: `make gds`, `make lef`, `make extract`, `make lib`, `make verilog`,
`make cell CELL=egret_inv_2`. `make release-views` copies the built LEF, Liberty and Verilog over the
committed ones (`lef/`, `lib/`, `cells/NAME/NAME.v`, `verilog/egret.v`); `signoff run` compares them
with a fresh build on every run.

## Sign-off

The project needs the `signoff` tool (`signoff help`): it judges what the project builds (kit DRC,
abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification's rows, rebuilt
views, goals, planted faults and the lock) and builds nothing itself. Its last line is the verdict:
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list `signoff/pending`, which CI prints on every run; no release is made while it holds a row.

## Layout of the repository

- `cells/NAME/`: `cell.toml` (pins, function, kit counterpart, drive), `NAME.spice` (schematic,
  written by hand), `NAME.py` (layout script on the template), `NAME.v` (generated Verilog model).
- `egret/`: the rule-table reader (`rules.py`), the template and device helpers (`template.py`), the
  LEF writer (`lef.py`), the characteriser (`characterise.py`), the Liberty and Verilog writers.
- `rules/rule_table.csv`: every template number and own rule with the kit rule it extends.
- `signoff/`: the sign-off configuration (`egret.toml`), the locked limits (`egret.limits.toml`, a
  copy of the specification's), the benches and the pending list.
- `lef/`, `lib/`, `verilog/`: committed release views, generated.
- `docs/design-review.md`: for each finding of the design review, the test or run that handles it.
- `tests/`: pytest tests (`make pytest`); `tests/cases/` holds inputs the project writes.
