# Design review: how each finding is handled

The architecture's design review (findings B1-B5, O1-O4, L1-L5) and the cases of the second review
of the plan, each with the test or run that shows it handled, or the step of the plan that will.
"Step" is the order of work in the architecture, section 14.

| id | finding, in short | handled by | status |
|---|---|---|---|
| B1 | hardening bisection over every net and vector is far over budget | sensitised vectors only, one shot at the ceiling, 8-step log bisection on the worst vector: the hardening study, step 5 | not built yet (`plan:study:hardening`) |
| B2 | slowest-side-state characterisation point by point is far over budget | screening at the grid's four corner points, full grid for the slowest state and any within 3 %: comes with XOR2_1/XNOR2_1, step 4; egret_inv_2 has one arc and no side state | not built yet (step 4) |
| B3 | `signoff run` hides fixed work; fault builds would re-characterise and re-route | measured in step 1: `signoff run --only drc,abutment,lvs,pex,lef,original` on the four cells of step 1 took 13 s wall (44 s of CPU) on 8 cores; the whole `.ci/run` took 42 s on 8 cores and 71 s on 2 (taskset -c 0,1), each stage printed by `.ci/run` (runs of 2026-12-19: the subset in the working checkout at commit c6de1d8, `.ci/run` on clean clones of c6de1d8); each fault gets the narrowest build when it is added | measured; faults not built yet |
| B4 | a `.control` loop keeping every `tran` plot exhausts memory | the characteriser saves only stimulus, output and supply current, runs `destroy all` after each point, writes no raw file and starts a fresh ngspice per cell-and-corner chunk: `tests/test_characterise.py::test_decks_keep_memory_bounded` | handled |
| B5 | CMP42_1's sizing study inside CI would take over an hour | `make sizing`, outside `make` and CI, step 8 | not built yet (`plan:study:sizing`) |
| O1 | cells of the same function swapped by the resizer; operand buffers removed | every Liberty cell carries its own `cell_footprint` (its own name): `tests/test_liberty.py::test_every_cell_has_its_own_footprint`; the no-resize, no-buffer-removal flow and the routed-netlist comparison come with the block, step 6 | footprints handled; flow not built yet (`plan:block:xor_circuit`) |
| O2 | ORFS merges per-cell GDS by cell name: shared subcell names merge wrong devices | every cell script writes one flat top cell; `make gds` runs `python3 -m egret.gds` on all built GDS and fails on a subcell or a name in two files: `tests/test_gds.py` | handled |
| O3 | a shared load grid makes kit comparisons wrong by 2x and 4x | the characteriser reads the load index of each cell's kit counterpart from the kit's Liberty (egret_inv_2: sg13g2_inv_2's, up to 0.6 pF): `tests/test_characterise.py::test_kit_grid` | handled |
| O4, L1 | unbuilt parts as `egret:` rows cover nothing; study misses outside the lock | `signoff/pending` keeps `egret:` rows only for items that fail in a run, `plan:` rows for unbuilt parts and own misses; `signoff lock` passes (CI runs it inside `signoff run`) | handled |
| L2 | the hardening method does not scale to the next release | sensitised vectors only; sequential cells by stored state with paired DICE injection: step 5 and the next release | not built yet |
| L3 | a bracket that never flips reports the ceiling as a critical charge | both ends simulated first; "no upset up to 200 fC" kept out of the minimum; tests for a masked net, a 0 fC upset and a missing measure: step 5 | not built yet |
| L4 | unreadable equation text becomes a listed disagreement and CI stays green | `make func`, the first stage of `make test`, exits 2 on an unread token, a missing text copy or anchor, a set lacking SUM, CARRY or COUT, or a display equation in no set (`tests/test_func.py`: `test_private_use_glyph_fails`, `test_missing_fixture_fails`, `test_set_without_cout_fails`, and `test_bad_text_fails` with `unknown_macro` and `equation_in_no_set`). Only a fully read set can disagree, and each disagreement needs its `plan:func:SET` row, checked both ways (`test_disagreement_without_its_row_fails`, `test_row_naming_no_disagreement_fails`) | handled; the run of `make func` on commit "Functional checker" lists 7 disagreements in `func/disagreements.md` |
| L5 | a two-site gap between cells leaves NWells under NW.b | FILL_1, FILL_4 and the tapcap are drawn with the template in step 1 (the one departure from the specification's order of cells); their NWell overhangs the sides as every cell's does; signoff's abutment check passes on all pairs and flips of the four cells, and `tests/test_template.py` merges the rings and wells of fillers abutted to cells | handled |
| S1 | second review, case 1: CMP42_1's SUM and COUT hang unbuffered on internal nodes, so one output's load slows another and Liberty cannot show it | rule for CMP42_1 (and any cell with two outputs, FA_1 first): every output is driven by its own output stage, no output pin feeds internal logic, and each arc is characterised with the other outputs at their maximum load; the bench that would show the case (CI-to-CARRY delay with SUM at its maximum load against SUM lightly loaded) comes with the cell, step 8 | not built yet (`plan:cell:egret_cmp42_1`, `plan:case:cmp42_1_sum_load_on_carry`) |
