Design review findings
======================

Each finding of the plan's design review (B1-B5, O1-O4, L1-L5, S1) and of the reviews of the
changed plan (R1-R5, F1-F5), with the case that fails, how bad it is, what we did about it, and the test
or run that covers it. Where the part is not built yet, the last column names the step of the
plan's order of work that brings it, and the pending row that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - Hardening bisection over every net and vector, both corners, our cells and the kit's: about
       41,000 transients, far over the CI budget.
     - high
     - Only the vectors that sensitise a net (a switch-level model of the extracted transistors
       with the net forced), one shot at the ceiling, 8-step log bisection on the widest glitch and
       a confirming shot on the rest. The kit cells run outside CI (``make hardening-kit``). XOR2_1
       takes about 130 transients a corner.
     - ``tests/test_hardening.py`` (``test_exclusive_or_schematic_nets_and_vectors``,
       ``test_bisection_brackets_the_critical_charge_within_three_percent``,
       ``test_a_vector_just_under_the_confirming_charge_is_bisected_again``); the ``set_`` benches in
       ``signoff run`` print their counts.
   * - B2
     - Slowest side state point by point on the full grid at two corners: about 37,000 transients.
     - high
     - Cells over three inputs screen their side states at the grid's four corner points and run the
       full grid only for the state with the greatest delay or transition and any within 3 %. Cells
       of up to three inputs need every state's full table for their ``when`` groups (R1), so they
       skip the screen. The characteriser prints each cell's transient count against the full product.
     - ``tests/test_characterise.py::test_screen_keeps_the_slowest_state_and_those_within_three_percent``
       and ``::test_screen_of_a_wide_cell_keeps_one_group_of_the_slowest_states``. signoff's arcs
       check simulates every side state at its grid point.
   * - B3
     - ``signoff run`` hides fixed work, and a fault build that re-characterises or re-routes would
       pass the budget.
     - medium
     - Stage times are printed by ``.ci/run`` on every run. Each planted fault gets the narrowest
       build when it is added.
     - ``.ci/run`` stage table, with the routed block as its own stage; faults from step 5 on.
       No fault re-routes the block.
   * - B4
     - A ``.control`` loop that keeps every ``tran`` plot runs out of memory.
     - high
     - Decks save only stimulus, outputs and supply currents, run ``destroy all`` after each point,
       write no raw file, and each chunk is a fresh ngspice.
     - ``tests/test_characterise.py::test_decks_keep_memory_bounded``
   * - B5
     - CMP42_1's sizing study inside CI would take over an hour.
     - medium
     - ``make sizing`` runs outside ``make`` and CI.
     - Step 8 (``plan:study:sizing``).
   * - O1
     - Cells of one function swapped by the resizer, and operand buffers removed, so the block no
       longer uses every cell.
     - high
     - Every Liberty cell carries its own ``cell_footprint``. The block is placed as written, with
       a comparison of the routed netlist against the generated one.
     - ``tests/test_liberty.py::test_every_cell_has_its_own_footprint``;
       ``block/compare_routed.py`` in ``make block`` and
       ``tests/test_block.py::test_routed_block_is_the_generated_netlist`` with its swapped-master,
       added-cell and moved-connection cases.
   * - O2
     - ORFS merges cell GDS by cell name, so a subcell name shared by two cells merges wrong devices.
     - high
     - Every cell's GDS is flat, and ``make gds`` fails on a subcell or a name in two files.
     - ``tests/test_gds.py``; signoff's routed check (DRC and LVS of the block's merged GDS).
   * - O3
     - One shared load grid makes comparisons with the kit wrong by 2x and 4x.
     - medium
     - Each cell takes the load index of its kit counterpart (the x1 grid times the drive where it
       has none).
     - ``tests/test_characterise.py::test_kit_grid``
   * - O4, L1
     - Unbuilt parts listed as ``egret:`` rows cover nothing, and study misses fall outside the
       locked list.
     - medium
     - ``egret:`` rows only for signoff items that fail in a run, ``plan:`` rows for unbuilt parts
       and own misses.
     - ``signoff lock`` inside every ``signoff run``.
   * - L2
     - The hardening method does not scale to the next release (a 5:2 compressor).
     - low
     - Sensitised vectors only, found by the switch model, which reads any flat transistor netlist.
       Sequential cells (stored state, paired injection on DICE node pairs) come with the next
       release.
     - ``tests/test_hardening.py::test_a_net_that_no_vector_sensitises_is_not_struck``; the
       sequential part is not built.
   * - L3
     - A bracket that never flips reports the 200 fC ceiling as a critical charge.
     - high
     - Both ends simulated first. No upset at the ceiling is recorded as such and kept out of the
       minimum. Glitch width at a reference charge of 50 fC.
     - ``tests/test_hardening.py`` (``test_no_upset_at_the_ceiling_is_kept_out_of_the_minimum``,
       ``test_an_upset_at_zero_charge_fails``, ``test_a_missing_measure_fails``,
       ``test_a_net_that_no_vector_sensitises_is_not_struck``)
   * - L4
     - Equation text that the checker cannot read becomes a listed disagreement and CI stays green.
     - high
     - An unread token, a missing text copy or anchor, or a set without SUM, CARRY or COUT stops the
       checker with exit code 2. Only a fully read set can disagree.
     - ``tests/test_func.py`` (``test_private_use_glyph_fails``, ``test_missing_fixture_fails``,
       ``test_set_without_cout_fails``, ``test_bad_text_fails``)
   * - L5
     - A two-site gap between cells leaves their NWells closer than NW.b.
     - high
     - FILL_1, FILL_4 and the tapcap were drawn with the template, ahead of the specification's
       order of cells. This is the one departure from that order.
     - signoff's abutment check on every pair and flip; ``tests/test_template.py``; signoff's
       routed check, whose DRC sees every gap of the block's rows filled by FILL_1 and FILL_4.
   * - S1
     - CMP42_1's SUM and COUT hang on internal nodes, so one output's load slows another and
       Liberty cannot show it.
     - high
     - Every output gets its own output stage and no output pin feeds internal logic. Every output
       carries the swept load in one transient, and an isolation bench holds each arc's delay,
       transition and energy within 1 % between the other outputs' smallest and largest load. FA_1's
       first schematic shared co_n between CO's inverter and the sum stage and failed it (9.4 % on S's
       transition), so the sum stage got its own carry stage. Each output's energy share follows its
       own load (one more run per point for each further output).
     - ``tests/test_isolation.py`` (``test_isolation_against_a_second_simulation`` on the first
       schematic, ``test_second_carry_stage_keeps_s_from_co_load``),
       ``tests/test_characterise.py::test_fa_energy_split_against_a_second_simulation``, and the
       row ``isolation_egret_fa_1`` of ``signoff run``. CMP42_1 in step 8
       (``plan:cell:egret_cmp42_1``, ``plan:case:cmp42_1_sum_load_on_carry``).
   * - R1
     - ``when`` groups on every multi-input cell need a full table per side state: about 20,000
       transients, 109 min on 2 cores.
     - high
     - ``when`` groups only for cells of up to three inputs. CMP42_1 and CMP42T_1 keep one
       slowest-state group per arc. Points are added to the grid only where a midpoint misses.
     - ``tests/test_characterise.py::test_xor_has_a_group_per_side_state_and_a_slowest_default``
       and ``tests/test_liberty.py::test_side_state_groups_carry_when_and_sdf_cond``; signoff's arcs
       check on XOR2_1 and XNOR2_1. The added points come from ``make grid``
       (``reports/grid.md``), and
       ``tests/test_grid.py::test_between_points_against_a_second_simulation`` checks points
       between them against a second simulation.
   * - R2
     - FA_1 switches S and CO together, so subtracting only the related output's CV2 leaves S's
       energy in CO's table, and MUX2_1's S with A0 = A1 switches nothing and turns the table
       negative.
     - medium
     - Each edge's energy is the mean of what VDD gives and VSS takes, less half the CV2 of each
       output that switches at its own load. An edge that switches nothing puts its energy on the
       input pin with no load term.
     - ``tests/test_characterise.py`` (``test_split_energy_with_two_outputs_at_their_own_loads``,
       ``test_split_energy_with_no_output_goes_on_the_input``,
       ``test_cycle_energy_keeps_the_sum_of_the_vdd_only_split``, and the per-edge second
       simulation in ``test_energy_capacitance_and_leakage_against_second_simulations``). The
       Liberty writer has no input-pin power group yet, which MUX2_1 (step 11) needs.
   * - R3
     - A later adder block of CMP42_1 and FA_1 alone drops INV_2, XOR2_1 and XNOR2_1, and ORFS runs
       ``repair_tie_fanout`` on kit tie cells that are not in our views.
     - medium
     - The block grows with the library, and each new cell joins it in its own issue.
       ``SKIP_REPAIR_TIE_FANOUT=1``.
     - ``block/config.mk`` and ``tests/test_block.py``; each later cell joins the block in its issue.
   * - R4
     - Four rule-table rows (site width, pin grid, Metal1 pitch, row height) have no DRC rule key,
       so a comparison by key fails or skips them without notice.
     - medium
     - Every kit value names its source, a key of the kit's DRC deck JSON or a PITCH or SITE of the
       kit's LEF, and is compared with it on every read. A row without a source fails.
     - ``tests/test_rules.py`` (``test_kit_value_one_grid_step_off_its_source_fails``,
       ``test_row_without_a_source_fails``, ``test_unknown_source_key_fails``); every layout
       script reads the table, so ``make gds`` runs the comparison first.
   * - R5
     - A sizing study late in the plan would reopen CMP42_1's views after other cells exist.
     - medium
     - The sizing study runs with CMP42_1, outside CI.
     - Step 8 (``plan:study:sizing``).
   * - F1
     - Under ``taskset -c 0,1`` the worker count fell back to ``os.cpu_count()``, so eight workers
       shared two cores and the 2-core budget read the oversubscription as cost.
     - high
     - The default worker count is the process's CPU affinity (``os.sched_getaffinity``). The
       characteriser prints each cell's transients, time points and CPU seconds, and fails past its
       committed count budget.
     - ``tests/test_characterise.py::test_jobs`` (an affinity of two on eight cores),
       ``test_budget_just_past_each_limit``; the README's 2-core stage times.
   * - F2
     - Keeping only the slowest state on the full grid after a few inner points: XOR2_1's slowest
       state changes across the grid, and the default table would read up to 54 % short.
     - high
     - A state leaves the full grid only when it is more than 3 % faster in delay and transition at
       every screen point. Cells of up to three inputs keep every state. Points added where the
       slowest state changes come with CMP42_1, the first cell that is screened.
     - ``tests/test_characterise.py::test_screen_keeps_the_slowest_state_and_those_within_three_percent``;
       step 8 (``plan:cell:egret_cmp42_1``).
   * - F3
     - A node that a state leaves floating draws a tail that outlasts any window, so the energy
       moves with the window's length.
     - medium
     - The standing current is the final state's DC current from an operating point. The window
       ends from the outputs' settling, and what comes after counts as the state's leakage. The
       converged reference integrates one more window and lists every point whose tail passes 1 %.
     - ``tests/test_characterise.py::test_xor_state_energy_against_a_second_simulation`` (the tail
       over 20 ns, stated and bounded), ``tests/test_converge.py::test_one_point_against_a_finer_run``
       (the floating-node point among them); ``make converge`` and its ``plan:case:converge_*`` rows.
   * - F4
     - One load on every output, checked on delay alone: a pulse on an output that should hold puts
       its load's energy into another output's table.
     - medium
     - Every transient of a multi-output cell records the largest excursion of each output that does
       not switch and fails past a tenth of the swing, and the characteriser prints the largest. The
       isolation bench compares energy and transition as well as delay.
     - ``tests/test_characterise.py::test_excursion_limit_of_an_output_that_holds`` and
       ``::test_fa_excursion_against_a_second_simulation``; FA_1's characterisation in every
       ``make``. CMP42_1's multiplexers in step 8 (``plan:cell:egret_cmp42_1``).
   * - F5
     - Two bisections of about 3 % steps put a true 19.85 fC and a true 20.35 fC in one step, so a
       ratio of 0.975 reads 1.00.
     - medium
     - ``qcrit_ratio`` is our worst node's lower bracket over the kit worst node's upper bracket,
       and cells are sized to land at least two steps above 1.0.
     - ``tests/test_hardening.py::test_ratio_on_brackets_never_reads_over_the_true_ratio``, and
       ``test_worst_node_is_the_least_lower_bracket_in_either_order`` with the planted fault
       ``qcrit_min_as_max``.
