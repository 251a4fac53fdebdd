Design review
=============

The document "Design review of the plan" lists findings R1 to R21 on the plan of the library, made before design work began, findings R22 to R24 on the first drawn cells, R25 to R29 on those changes, and R30 to R36 on the work that follows them, with the change to the plan that each of them brought. Of R30 to R36, the table gives R31 and R35, whose part (the datasheets) is built, and the others get their rows with their parts. The table below gives, for every finding, the case that would have failed, its severity, the fix, and the test, row or run of this project that covers it. Where the part that will cover a finding is not built yet, the row names that part, and the part stands on the pending list of sign-off. The section "Slow-corner mismatch" gives a fault that the project's own rows now judge, and the review of its repair.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - CO taken straight from INV_e settles 0.13 V to 0.17 V from a rail at ss and slews for nanoseconds, so a sizing that meets the margin row still fails logic.
     - blocker
     - CO and X are restored by two inverters after the decoder (26 transistors in um_fa_gla_1, 27 since INV_d's NMOS is two devices in series, and 14 in um_maj3_gla_1).
     - ``test_majority_is_restored_twice_after_inv_e`` and ``test_adder_restores_co_from_en_and_forms_the_sum_from_f_d_and_en`` in ``tests/test_cdl.py`` hold the topologies of um_maj3_gla_1 and um_fa_gla_1 (27 transistors, CO restored by an inverter on EN). LVS matches the 27 devices of the drawn adder, and the logic check of sign-off passes both cells at tt and ss on their extracted netlists.
   * - R2
     - Cells without a cell_footprint are equivalent, so the resizer can swap a GLA adder for a mirror adder or drop a library cell from the tour block.
     - major
     - A footprint for each topology, one mapping loaded in each study run with the rest dont-use, and dont_touch on the tour block's library cells.
     - The tour block marks its library cells dont_touch (``blocks/tour/dont_touch.tcl``) and the routed check finds every row cell in it, the chains of four um_fa_mirror_1 and four um_fa_hampel_1 cells beside the chain of four um_fa_gla_1 cells among them. Each cell's Liberty carries the footprint that ``src/umpire_adders/cells.py`` gives its topology, and ``test_committed_library_has_every_cell_with_its_own_footprint`` in ``tests/test_liberty.py`` holds the committed libraries to one footprint a cell while each topology has one drive. The resizer can therefore not turn the GLA chain into mirror or Hampel adders, now that all three adders are in the library. The shared footprint of um_fa_gla_1 and um_fa_gla_2 comes with the second drive, and the master count with the block study.
   * - R3
     - Routing the study in CI takes 117 to 152 minutes on two cores.
     - blocker
     - CI routes the tour block only, and the study runs under ``make study``.
     - ``taskset -c 0,1 bash .ci/run``, whose stage times the budget document gives.
   * - R4
     - A fault patch without a rebuild leaves the old GDS, and a build that runs make re-characterises and re-routes in every copy.
     - major
     - One entry for each check that a patch must fail, each with a build that redraws only the GDS it touches.
     - rule_loosened_drc (build ``make gds``) and rule_loosened_table (``make test-rules``), and the GLA faults sum_de_swapped, q_contact_removed and inv_f_oversized_logic, whose builds redraw only the GDS of um_fa_gla_1, and inv_f_oversized_margin (spec:gla_margin) with the same build. All are caught in every sign-off run.
   * - R5
     - One transient costs more than the plan assumed, so characterisation overruns its row.
     - major
     - 50 core-minutes for characterisation, with the cost of a transient measured and logged.
     - ``umpire-adders characterise`` prints the transients and core-seconds of every cell and corner, and ``umpire-adders cost`` times the 51 transients of um_fa_gla_1's arc from CI with A low and B high (26 extracted transistors) at tt and ss with the fixed step of the library before and with its adaptive step, in turns on one core, and prints the ratio. Its run at commit 935e48f gave 0.359 at tt and 0.322 at ss. The budget document gives both commands' figures and the projection to the ten cells of the core, each with the run that made it.
   * - R6
     - Six GLA cells at 0.3 mA on one half span overload a Metal1 rail that carries 0.44 mA.
     - major
     - A static-current row of 60 uA for each GLA cell, and the study's rail current.
     - The rows maj3_gla_static_current and gla_static_current, judged at tt and ss by the maj3_levels and gla_levels benches on the extracted netlists. The adder draws at most 46.784 uA at tt and 21.360 uA at ss (the document "Sizing of the GLA adder"), and the majority cell 34.494 uA and 17.437 uA (the levels document). ``test_current_with_no_input_high_is_the_holding_nmos`` and ``test_adder_current_against_the_ground_return_of_a_settled_transient`` in ``tests/test_levels.py`` compare one state's current of each cell with a second simulation. The leakage states of the committed libraries, from the characteriser's operating points of the extracted um_fa_gla_1, give at most 56.14 uW at tt (46.8 uA) and 23.07 uW at ss (21.4 uA).
   * - R7
     - The sizing loop had no stated bounds, so it would size for margin alone.
     - minor
     - A point is feasible when it meets the binding rows at both corners, and the loop then picks the shortest CI to CO delay.
     - ``umpire-adders size um_fa_gla_1`` (``src/umpire_adders/sizing.py``) reads its points and limits from the binding rows of the specification, and ``test_bounds_refuse_a_specification_with_a_bound_missing`` in ``tests/test_sizing.py`` fails a specification with any bound missing. ``test_every_nominal_bound_at_every_point``, ``test_current_cap_holds_at_the_corners_only`` and ``test_rail_band_decides_an_output_error`` reject a trial just past each bound and keep one just inside, and ``test_the_faster_of_two_feasible_trials_in_either_order`` holds the choice. The doc "Sizing of the GLA adder" gives the run.
   * - R8
     - A locked pending list could not take a study miss under a new key.
     - major
     - The open patterns ``study:*`` and ``miss:*`` on the locked list.
     - Both rows stand in ``signoff/pending``, and ``signoff lock`` passes on it. The study's own key test comes with the study.
   * - R9
     - The ss corner claimed worst-case wiring that it did not simulate.
     - minor
     - ss is slow devices at 1.08 V and 125 C with nominal extracted wiring, and no document says otherwise.
     - ``test_decks_of_the_two_corners_differ_only_in_models_temperature_and_supply`` in ``tests/test_characterise.py``. The characterisation document and the header of each library describe ss as slow devices at 1.08 V and 125 C with nominal extracted wiring.
   * - R10
     - Two contacted gates need 0.51 um, which does not fit the 0.48 um site pitch.
     - minor
     - Gate positions come from the rule table, and only cell widths and pins snap to the grids.
     - ``test_wide_inverter_placement``, ``test_narrow_gate_keeps_poly_space_to_the_contact_activ`` and ``test_tight_column_brings_its_gates_to_the_poly_space`` in ``tests/test_layout.py``, the drc check of sign-off on every cell, and ``make drc-cases``, which checks the mirror adder's generator at five further sizes with the kit's DRC.
   * - R11
     - At 60 uA a cell, a row of narrow GLA cells still overloads the rail, because the rail beside a strap feeds 75.6 um of cells.
     - major
     - A static-current row of 5.8 uA per um of drawn width for every GLA cell.
     - The rows gla\_, gla2\_ and maj3_gla_static_current_per_width. um_maj3_gla_1 failed this row and was resized (see the cases below). um_fa_gla_1 is sized by its loop and drawn 24.00 um wide (``umpire-adders draw``). The gla_levels bench measures 1.949 uA/um at tt and 0.890 uA/um at ss, and at most 2.088 uA/um at -40 C and 125 C, which meet the rows gla_static_current_per_width and gla_static_current_temperature. ``tests/test_gla_hand.py`` checks the schematic's current in one state against a sum of single-device currents, with INV_d's series stack taken as one pull-down, to 0.1%. ``test_adder_current_per_width_either_side_of_the_row`` in ``tests/test_levels.py`` gives the bench 5.801 uA/um and 5.799 uA/um.
   * - R12
     - um_fa_gla_2 had no GLA rows, and um_maj3_gla_1 no mismatch row.
     - major
     - The gla2\_ rows from a gla2_levels bench, and maj3_gla_margin_mismatch.
     - maj3_gla_margin_mismatch, which the maj3_levels bench meets with a least sample margin of 277.5 mV at tt. The gla2\_ rows stand pending until um_fa_gla_2 and its gla2_levels bench exist. The gla_levels bench of um_fa_gla_1 is the same command with the adder's table of three decoders, so the second drive needs only its own table entry.
   * - R13
     - A mismatch sample with a margin of a few millivolts can leave a decoder output near mid-rail, which the next gate may read wrong.
     - major
     - Every bench counts the outputs of the eight input states that miss the truth table or the 10% rail band, and output_errors rows judge every sample.
     - The rows gla\_ and maj3_gla_output_errors_mismatch, which both benches meet with no output missed in 30 samples at tt, the row gla2_output_errors_mismatch, pending until um_fa_gla_2 exists, and the run below. ``test_adder_output_band`` and ``test_output_band`` in ``tests/test_levels.py`` hold outputs 1 mV inside and outside the band.
   * - R14
     - With a period that every run meets, timing repair leaves the baseline's critical path alone, and the verdict depends on the period.
     - major
     - Every block's SDC has a period that no mapping meets, and a comparison with positive worst slack in any run is a study miss.
     - The block study, not built yet. The rule stands in the reason of its pending row.
   * - R15
     - A footprint for each cell keeps the double-drive adders out of use.
     - minor
     - One footprint for each topology, shared by its drives, and every drive loaded in its topology's study run.
     - ``cells.py`` names each footprint after its topology (um_maj3_gla for um_maj3_gla_1, um_fa_gla for um_fa_gla_1, um_fa_mirror for um_fa_mirror_1, um_fa_hampel for um_fa_hampel_1). ``test_adder_footprint_names_its_topology_and_no_drive`` in ``tests/test_liberty.py`` holds um_fa_gla_1 to um_fa_gla, um_fa_mirror_1 to um_fa_mirror and um_fa_hampel_1 to um_fa_hampel in both committed libraries, and finds no other topology using any of them. The footprints of um_fa_gla_1 and um_fa_gla_2, and of um_fa_mirror_1 and um_fa_mirror_2, are compared when the second drives exist.
   * - R16
     - Static current is judged at tt and ss only, while ff draws more.
     - minor
     - None in CI. The datasheets give the ff current once the corners beyond tt and ss are characterised.
     - The pending row of those corners.
   * - R17
     - The unmeetable period also set the area and power figures.
     - major
     - Area, power and rail current come from a second route of every run at one period that all its mappings meet.
     - The block study, not built yet.
   * - R18
     - The sizing loop could choose a point that fails the mismatch rows.
     - major
     - A feasible point also decodes every output right in 30 samples at tt, with a least sample margin of at least 10 mV.
     - The loop samples every trial that meets the nominal bounds 30 times at tt at 25 C, -40 C and 125 C and at ss at -40 C and 125 C with its seeds 1001 to 1030. ``test_a_sample_just_past_its_bounds_is_refused`` rejects a trial with one sample at 9.9 mV or one wrong output. In ``runs/gla_sizing.csv`` trials 1, 3 and 5 met every nominal bound and were rejected on sample margins of 5.4 mV to 8.1 mV at ss -40 C.
   * - R19
     - Mapping every half adder to um_ha_1 would break each study run's master check.
     - major
     - Half adders go back to gates in every run, and um_ha_1 is exercised in the tour block.
     - The block study and um_ha_1, not built yet.
   * - R20
     - The sizing loop's write-back to the CDL would stop the INV_f fault patches from applying.
     - minor
     - A committed script writes both INV_f patches from the current CDL.
     - ``make size SIZE_FLAGS=--write`` writes the chosen sizes into ``cells/um_fa_gla_1.cdl`` and runs ``tests/faults/inv_f_patch.py`` for both INV_f patches (24 and 2.5 times MPF's length). ``tests/test_faults.py`` checks that every patch under ``tests/faults`` applies to the tree and that both INV_f patches equal the script's output. At the sizes of the loop both faults are still caught by sign-off (logic and spec:gla_margin).
   * - R21
     - 5.8 uA/um is all of Metal1's average-current allowance, with nothing left for switching current.
     - minor
     - The row stays, and sizing aims at 4.1 uA/um.
     - The loop takes trials at or below 4.1 uA/um at tt 125 C before faster ones above it (``test_the_aim_comes_before_the_delay``), and its table gives every trial's current per um there. The chosen um_fa_gla_1 draws at most 2.088 uA/um at tt 125 C, and the doc "Sizing of the GLA adder" states the switching that the rest of the rail covers. um_maj3_gla_1 was sized below 4.1 uA/um on its schematic (see below).
   * - R22
     - um_fa_gla_1, sized at tt 25 C and ss 125 C alone, decodes wrong at -40 C and 125 C and at ss 25 C.
     - blocker
     - Margin, output-error and current-per-width rows at -40 C and 125 C, and margin rows with the typical supply 5% low and high, for every GLA cell.
     - The rows gla\_ and maj3_gla\_ \*_temperature and \*_supply, judged by sign-off on the extracted cells. The sizing loop found five feasible trials of nine and the chosen one meets every gla\_ row of um_fa_gla_1 at -40 C, 125 C and both supplies. The gla2\_ rows wait for um_fa_gla_2.
   * - R23
     - The adder's generator drew DRC errors at four legal sizes, so the loop would have failed on geometry.
     - major
     - The generator draws a clean cell at every size in the loop's range, and a trial that fails DRC stops the loop at its end.
     - The four mutant sizes, eight sizes over the range and seven sizes of INV_d's series stack are cases in ``tests/cases/drc/sizes.toml``, checked by ``make drc-cases`` in CI, and each trial of the loop is checked by the kit's DRC (all nine passed). ``doc/cells.rst`` gives the generator's range and how it folds wide devices.
   * - R24
     - Characterisation of ten cells overruns its budget.
     - major
     - The cost of a transient falls by at least a third, with every table held against a fine-step reference.
     - The adaptive step of the document "Characterisation", section "Time step", and ``make compare-reference``, which holds every delay, slew, energy and capacitance of the four cells at tt and ss to a run with a step ten times finer than the fixed one (``make characterise-reference``). Its run at commit 935e48f found every delay, slew and capacitance within its tolerance and 149 small energies of the GLA cells at slow input edges outside it, by at most 0.035 fJ, and its run on the libraries of commit 73e77bb (``runs/reference_comparison.txt``) 108, by at most 0.032 fJ, which the miss rows reference_energy_fa_gla and reference_energy_maj3_gla list. The libraries of the fixed step had 260 delays and 3910 energies outside. Signoff's liberty and arcs checks judge the new libraries at both corners.
   * - R25
     - Mismatch was judged only at 25 C, where the margin is widest.
     - major
     - Mismatch rows at -40 C and 125 C at tt, and the loop's samples at all three temperatures.
     - The rows gla_margin_mismatch_temperature and gla_output_errors_mismatch_temperature, judged by sign-off with 30 samples, and the loop's sample points, three at tt and two at ss (``test_bounds_follow_the_binding_rows``). The chosen trial kept 28.2, 30.7 and 28.4 mV over the loop's samples at tt at 25 C, -40 C and 125 C, and 16.3 and 24.0 mV at ss at -40 C and 125 C.
   * - R26
     - A third off the transient does not close the CI budget.
     - major
     - The transient's cost falls by half, measured as a ratio in one run.
     - ``umpire-adders cost`` at commit 935e48f, whose ratios of 0.359 at tt and 0.322 at ss come from one run at both corners, and the projection of the budget document, which puts the ten cells of the core at 27 to 31 core-minutes at two corners at the costs of two two-core runs of commit 6804c9e, about 37 at the load of the two-core run at review, and about 52, past the row's 50, at that of the slowest two-core run so far. The reference comparison of R24 holds the tables that the cheaper transient writes.
   * - R27
     - DRC size cases could not join the main configuration without LVS, Liberty and a place in the tour block.
     - major
     - A second configuration lists only the cases and CI runs it with ``--only drc``.
     - ``signoff/cases.toml`` with ``make drc-cases``, whose cost is in ``doc/budget.rst``.
   * - R28
     - One DRC failure stopped a fixed-seed search with nothing written.
     - minor
     - The trial is recorded as a DRC failure and becomes a case, the search finishes, and the loop exits non-zero.
     - ``test_a_drc_failure_is_listed_and_the_loop_exits_non_zero`` and ``test_a_drc_failure_is_never_counted_infeasible`` in ``tests/test_sizing.py``. No trial of the committed run failed DRC.
   * - R29
     - The 60 uA cap and the 4.1 uA/um aim held only at 25 C, though current rises by about 12% at 125 C.
     - minor
     - The cap stays at the corners' own temperatures, the per-width row holds at every point, and the aim applies at tt 125 C.
     - ``test_current_cap_holds_at_the_corners_only`` and ``test_the_aim_comes_before_the_delay`` in ``tests/test_sizing.py``, and the columns idd_max_ua, idd_per_width_max and idd_per_width_aim of ``runs/gla_sizing.csv``.
   * - R31
     - The datasheets read the report of the last sign-off run and named commits, so they could not be rebuilt in CI.
     - blocker
     - The pages are built from files that exist before sign-off, name each source's content hash and command, and read a committed levels table whose netlist hash is tested.
     - ``umpire-adders datasheet`` (``make datasheets``, part of ``make all``) reads only the CDL, the committed LEF and Liberty, the built GDS, ``runs/levels_CELL.csv`` of the GLA cells, ``runs/fa_bit.csv`` and the specification. ``test_committed_table_names_the_extracted_netlist`` in ``tests/test_levels_table.py`` holds each levels table's hash to ``build/extracted/CELL.spice``, the generator refuses a table of another netlist (``test_levels_table_of_another_netlist_fails``), and ``test_two_builds_give_the_same_bytes`` builds a page twice. The [[rebuilt]] entries of ``signoff/umpire.toml`` compare ``doc/cells`` with ``build/datasheets/cells``, pages and pictures alike.
   * - R35
     - The listed content of a page came to about 64 table rows before its pictures, against about 58 lines on A4, under a bound that could not fail.
     - major
     - The bound is stated once from A4 at 10 pt with 20 mm margins, each picture counted by its height, and every page is held to it. The page selects, and cites the full tables.
     - The page model of the document "Datasheets", section "Page bound", and ``test_every_committed_page_fits_one_a4_page``, with ``test_page_of_58_lines_fits_and_one_more_does_not``, ``test_picture_counts_its_height`` and ``test_long_paragraph_and_wide_table_wrap`` in ``tests/test_datasheet.py``. The generator refuses a page past the bound. The pages of commit 4d7db2a fill 55.5 lines (um_fa_gla_1), 50.5 (um_maj3_gla_1), 46 (um_fa_hampel_1) and 45 (um_fa_mirror_1).

Cases of the second review
--------------------------

A second reading of the plan and the specification raised five cases. Each had already entered the plan as R11 to R15 and the locked specification as rows. The cases were worked again here on the layout of this landing with the shortest simulation that shows them. The runs were operating points of ``build/extracted/um_maj3_gla_1.spice`` in all eight input states and a DC sweep with Q forced by a source, in ngspice 45 with the kit's mos_tt and mos_ss sections, from scripts that were not committed, because the maj3_levels bench takes their place.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - what it claims
     - what was run and done
   * - 1
     - A 60 uA limit lets narrow GLA cells overload the rail about twofold.
     - It held. The first layout of um_maj3_gla_1 drew 45.65 uA at tt over 7.68 um, 5.94 uA/um, above the 5.8 uA/um of maj3_gla_static_current_per_width. The cell was resized in its CDL (input NMOS 0.15/0.7, input PMOS 0.26/0.3, INV_x 0.15/1.3 and 0.15/0.5, W/L in um). The new layout is 8.64 um wide and its extracted netlist drew at most 34.5 uA at tt (3.99 uA/um) and 17.4 uA at ss, with a least INV_e margin of 312 mV at tt and 270 mV at ss and X on its rail in all eight states. With no input high the only path from VDD to VSS is the NMOS of INV_x, and that device alone, biased at the same q0 of 1.13 V at tt, drew 14.21 uA against the cell's 14.22 uA, which checks the current figure at one point. The maj3_levels bench now judges the row, at 3.992 uA/um at tt.
   * - 2
     - um_fa_gla_2 has no GLA rows and um_maj3_gla_1 no mismatch row.
     - The specification now has the gla2\_ rows and maj3_gla_margin_mismatch. No simulation was run, because um_fa_gla_2 is not drawn and the resized um_maj3_gla_1 keeps a margin of 270 mV, far beyond a 30 mV offset. The maj3_levels bench now meets maj3_gla_margin_mismatch, and the gla2\_ rows stand pending until um_fa_gla_2 exists.
   * - 3
     - The mismatch row can pass a sample whose outputs are wrong.
     - With Q forced 3 mV past INV_e's threshold, E rested at 0.52 V and 0.68 V at tt (0.46 V and 0.62 V at ss), close to mid-rail as the case says. In um_maj3_gla_1 the restoring inverter still read both right and X reached its rail, but a following gate whose threshold lies further from VDD/2 would not. The output_errors rows of the specification judge the settled outputs in every sample, and both levels benches now meet them at tt.
   * - 4
     - The study can report a shorter path only because the baseline was not repaired.
     - Not run here, because no block is routed yet. The rule is stated in the pending row of the block study.
   * - 5
     - A footprint for each cell stops the tools from using the double-drive adders.
     - Not run here, because the library has no Liberty and no second drive yet. Footprints are named after the topology, and the pending rows of um_fa_gla_2 and um_fa_mirror_2 state that each shares the footprint of its single-drive cell.

Slow-corner mismatch
--------------------

.. list-table::
   :header-rows: 0
   :widths: 16 84

   * - fault
     - um_fa_gla_1 decoded wrong in about 5% of mismatch samples at ss, 1.08 V, -40 C, where INV_d's minimum-area NMOS spread its threshold by 12 mV against a 26 mV margin. The project's rows gla_*_mismatch_slow judge it now.

The repair draws INV_d's NMOS as two short devices in series and lets the sizing loop sample at ss (document "Sizing of the GLA adder"). One reviewer who had no part in it read the requirements, the plan and the planned change, worked cases on copies of the extracted cell, and found the following. Each finding was checked here before its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Sizes chosen outside the loop fail the loop's own sample bound (9.9 mV at ss -40 C), so the committed cell is no trial of ``runs/gla_sizing.csv``.
     - blocker
     - The loop sizes the stacked cell, and its choice is written back.
     - Trial 7 of ``runs/gla_sizing.csv`` is in ``cells/um_fa_gla_1.cdl``, and ``test_loop_agrees_with_the_bench_that_signoff_runs`` holds the loop's figures to sign-off's bench.
   * - 2
     - The F window binds at ss -40 C, and a set of 30 samples can pass the loop's 10 mV bound while its mean less three sigma lies near zero.
     - major
     - The loop also judges the 3sigma row on its own samples.
     - ``test_a_spread_past_its_row_is_refused_at_its_points`` in ``tests/test_sizing.py``. Trial 7 keeps 11.7 mV at ss -40 C, and sign-off's row gives 7.4 mV.
   * - 3
     - The pending row of the 3sigma row and the INV_f patches go stale once the cell changes.
     - major
     - The row is dropped once met, and the write-back writes both patches again.
     - Sign-off's check of pending rows and ``tests/test_faults.py``.
   * - 4
     - The least of six margins spreads less than the window that decides it, so its mean less three sigma reads high.
     - minor
     - The loop takes the mean less three sigma of every window margin as well. Sign-off's row stays on the least margin, which the bench prints and the issue names.
     - The same test, with the D and F windows past the bound.
   * - 5
     - The datasheet's sample lines use the loop's seeds, not sign-off's, so its figures differ from sign-off's.
     - minor
     - None. The pages are built before sign-off from the committed levels table (R31), and each sample line names its seed.
     - The document "Datasheets", section "Content".
   * - 6
     - The pre-screen proposes stack devices wider than their row, which the generator refuses.
     - minor
     - No table entry, move or scaled design holds a stack device wider than its row.
     - ``test_no_stack_device_wider_than_its_row`` in ``tests/test_sizing.py``.
   * - 7
     - Figures of the old cell stand in the documents, the README and the budget.
     - minor
     - Each is measured again on the new cell. The cell stays 50 sites wide, so the 52-site goal of um_fa_gla_2 stands.
     - The documents of this change.
