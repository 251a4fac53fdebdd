Sizing of the GLA adder
=======================

The ganged stage of um_fa_gla_1 (the three equal input inverters INV_a to INV_c and INV_x) and its three decoders (INV_d, INV_e and INV_f) are sized by ``umpire-adders size um_fa_gla_1``, which ``make size`` runs. The EN and CO inverters, the sum gate and the output inverter keep their sizes. Every figure that decides a trial or is reported here comes from the extracted netlist of the trial's own layout.

INV_d's NMOS is two equal devices in series (MND1 and MND2, joined at DN), and the loop sizes each of them. INV_d's threshold lies close to q1 at the slow corner at -40 C, and its NMOS, which sets the threshold against a much stronger PMOS, must be short for the threshold to follow the levels of Q over temperature. In the pre-screen's tables with the ganged stage of commit 5ee5163, the best single-device INV_d kept a least D-window margin over the seven nominal points of 36 mV with an NMOS 0.13 um long, 32 mV at 0.14 um, 24 mV at 0.16 um and 15 mV at 0.20 um, every one of them with its PMOS at the range's 2.4 um. A single NMOS can therefore gain area, and so narrow its spread in mismatch, only by width, which the PMOS and the 60 uA row cannot follow. A stack of short devices keeps their course over temperature at a larger area. These scans were run outside the loop, from scripts that were not committed.

Bounds
------

The loop reads the binding rows of um_fa_gla_1 from the sign-off configuration (``signoff/umpire.toml``) and the locked specification that it includes, so its points and limits follow the rows that sign-off judges. A trial is feasible when it meets all of the following.

.. list-table:: Feasibility of a trial
   :header-rows: 1

   * - bound
     - where
     - source
   * - least margin of at least 25 mV
     - every nominal point
     - gla_margin, gla_margin_temperature, gla_margin_supply
   * - no output outside 10% of its rail or off the truth table
     - every nominal point
     - gla_output_errors_temperature, and the loop's own bound at the other points
   * - at most 60 uA in every input state
     - tt at 25 C and ss at 125 C
     - gla_static_current
   * - at most 5.8 uA per um of the trial's drawn width
     - every nominal point
     - gla_static_current_per_width, gla_static_current_temperature
   * - every output right and a least margin of at least 10 mV in each of 30 samples
     - tt at 25 C, -40 C and 125 C, ss at -40 C and 125 C
     - the loop's own bound on the mismatch rows (design review R18 and R25) and on gla_output_errors_mismatch_slow and gla_margin_mismatch_slow
   * - the mean less three sample deviations of the least margin, and of each of the six window margins, at least 0 mV over the 30 samples
     - ss at -40 C and 125 C
     - gla_margin_3sigma_mismatch_slow, and the loop's own bound on each window, because the least of six margins spreads less than the window that decides it

.. list-table:: Nominal points
   :header-rows: 1

   * - corner
     - supply (V)
     - temperature (C)
   * - tt
     - 1.20
     - 25, -40, 125
   * - tt
     - 1.14, 1.26
     - 25
   * - ss
     - 1.08
     - 125, -40

The mismatch samples use the kit's mos_tt_mismatch and mos_ss_mismatch sections with the loop's seeds 1001 to 1030, which are not the seeds of sign-off. A trial is sampled only when it meets every nominal bound, so the samples of an infeasible trial read "not run" in the table.

Among feasible trials the loop takes those at or below 4.1 uA/um at tt 125 C first, because the per-width row is the rail's whole average-current allowance and switching current shares it (design review R21 and R29). Within that group it picks the shortest carry, and a larger least margin breaks a tie within 0.5 ps. The carry is the worst of four CI to CO delays at tt (A high with B low, and B high with A low, each rising and falling), with a 100 ps input slew (20% to 80%) and a load of three CI pins of the same extracted cell, held with A high and B low.

Search
------

The search has a pre-screen on schematic netlists and then a fixed number of trials on extracted ones. It is deterministic. Every random draw has a fixed seed and every climb a fixed number of rounds, and the runs share the cores through a pool of at most one single-thread ngspice run a core.

The pre-screen uses the fact that the rest levels of Q depend only on the ganged stage, and a decoder's threshold only on the decoder, because no current flows into a gate at rest. It tabulates ganged stages and inverters apart, 40 to an ngspice run, at every nominal point. Each device is simulated as the generator draws it. A device wider than its row is split into the same fingers (in an inverter of one device a row, as many as the wider of the two needs, and beside a stack as its own width needs), and a stack is simulated as its series devices. A narrow finger has another threshold than the whole device, and without the fingers the pre-screen put the margins at ss -40 C 8 mV to 10 mV higher than the extracted netlist did. ``test_tables_agree_with_the_bench_on_the_extracted_adder`` in ``tests/test_screen.py`` holds the pre-screen's levels and thresholds of the committed sizes to the gla_levels bench on the extracted netlist at ss -40 C within 0.5 mV.

1. Tables of 600 inverters and 200 ganged stages drawn evenly on a log scale (seeds 2 and 1), with the first guess and the review's schematic point among them. Widths run from 0.15 um to 2.4 um and lengths from 0.13 um to 2.5 um, on a 10 nm grid. INV_d takes each inverter of the table with its NMOS as the two-device stack, and only where a device of the stack fits its row (0.96 um), because the generator never folds a stack.
2. From the three ganged stages with the largest least margin (each decoder taken as the best inverter of the table for its window), a climb of the stage's eight sizes raises the least margin. Each round moves one size up or down by a factor that starts at 1.5, and the factor's excess over 1 halves after a round in which no move helps. A climb stops after 20 rounds or when the factor falls below 1.03.
3. For each climbed stage, a climb of each decoder raises the lesser of its nominal margin less 28 mV and its expected sample margin less 10 mV. Beside the single sizes, a move scales one device's width and length together, or both devices', which keeps the width over length and narrows the spread under mismatch. No move takes a device of a stack past its row.
4. The expected sample margin is each side of each window at the five sample points less 2.5 times the spread of its level and threshold together. The spreads come from 16 copies of each stage and inverter in one run, each copy drawing its own mismatch (seed 2001).
5. From the two best designs, INV_e is set to the inverter of the table with the greatest width over length that keeps 10 mV above the floor, because INV_e is the only decoder on the carry path. A climb of all twenty sizes, of 16 rounds, then shortens the carry of the schematic while the least margin stays at the floor (28 mV and 34 mV, in two climbs each), the expected sample margin at 10 mV or more, and the predicted current within the 60 uA and per-width bounds at the trial's drawn width. The predicted current is the ganged stage's current plus each decoder's current at that level of Q.
6. The fastest designs within these bounds, at most four from each climb, become the trials. The first guess in ``cells/um_fa_gla_1.start.cdl`` is trial 0.

Each trial writes its CDL into its own folder, is drawn by the generator, checked by ``signoff run --only drc`` on a configuration that lists the trial alone, and extracted by ``signoff extract``. The loop then runs the gla_levels bench's own code on the extracted netlist at every nominal point, and the carry bench, and the 150 samples of a trial that meets every nominal bound. A trial that fails DRC is recorded as such, and never counted infeasible. Its sizes are added to ``tests/cases/drc/sizes.toml`` and ``signoff/cases.toml``, the search goes on to its end, and the loop then exits non-zero naming those trials. A trial whose extraction or simulation fails stops the loop with an error.

The loop writes ``runs/gla_sizing.csv``, one row a trial, with its sizes (W/L in um, NMOS then PMOS), drawn width, DRC verdict, the carry its schematic had in the pre-screen, the least margin at each nominal point, the largest output error count, the largest current at tt 25 C and ss 125 C, the largest current per um over all points and at tt 125 C, the least sample margin at each sample point with the wrong outputs over all samples, the least mean less three sample deviations of the least margin and the six window margins at each point of a 3sigma row, the four carry delays and their worst, and the bounds that it misses. ``make size SIZE_FLAGS=--write`` also writes the chosen sizes, or those of the nearest trial where none is feasible, into ``cells/um_fa_gla_1.cdl``, and writes both INV_f fault patches again with ``tests/faults/inv_f_patch.py``.

Result
------

``make size SIZE_FLAGS=--write`` wrote the committed ``runs/gla_sizing.csv`` and the sizes of ``cells/um_fa_gla_1.cdl`` on 8 cores, on the tree that became commit 73e77bb, in 1197 s. Most of that time goes to the pre-screen.

From the best two designs of the pre-screen, the carry climbs at the 28 mV floor reached 666.1 ps and at the 34 mV floor 741.4 ps on the schematic, both from the first design. The climbs from the second design found no design within the bounds. The trials are the first guess and the four fastest designs of each of the two successful climbs, the 28 mV climb's as trials 1, 3, 5 and 7 and the 34 mV climb's as trials 2, 4, 6 and 8.

.. list-table:: Trials on extracted netlists (``runs/gla_sizing.csv``)
   :header-rows: 1

   * - trials
     - status
     - least margin (mV)
     - carry (ps)
     - what decides
   * - 0
     - infeasible
     - -118.6 at ss -40 C
     - 390.1
     - the first guess, which misses every temperature row
   * - 1, 3, 5
     - infeasible
     - 28.0 to 29.0 at ss -40 C
     - 715.8 to 718.1
     - a least sample margin of 5.4 mV to 8.1 mV at ss -40 C, and for trials 3 and 5 a mean less three sample deviations of -0.5 mV in the F window there
   * - 7
     - feasible
     - 28.9 at ss -40 C
     - 718.4
     - the fastest feasible trial
   * - 2, 4, 6, 8
     - feasible
     - 34.4 to 34.5 at ss -40 C
     - 791.4 to 791.8
     - the 34 mV climb, 2.40 um wider

Every trial passed the kit's DRC, so the loop added no size case. Five trials are feasible, and all five lie under the aim of 4.1 uA/um at tt 125 C. The loop chose trial 7, the fastest, and its sizes are in ``cells/um_fa_gla_1.cdl``.

.. list-table:: Chosen sizes (W/L in um)
   :header-rows: 1

   * - inverter
     - NMOS
     - PMOS
   * - INV_a, INV_b, INV_c
     - 0.15/2.50
     - 0.15/0.41
   * - INV_x
     - 1.35/1.28
     - 0.80/0.53
   * - INV_d
     - 0.22/0.13, two in series
     - 0.66/0.28
   * - INV_e
     - 0.99/0.25
     - 0.79/0.13
   * - INV_f
     - 1.92/0.71
     - 0.17/0.13

The cell is 24.00 um wide (50 sites, 90.72 um²), against 15.36 um at the first guess.

.. list-table:: Chosen trial on its extracted netlist (``runs/gla_sizing.csv``, trial 7)
   :header-rows: 1

   * - point
     - least margin (mV)
   * - tt 1.20 V 25 C
     - 42.0
   * - tt 1.20 V -40 C
     - 43.8
   * - tt 1.20 V 125 C
     - 36.1
   * - ss 1.08 V 125 C
     - 37.2
   * - ss 1.08 V -40 C
     - 28.9
   * - tt 1.14 V 25 C
     - 41.3
   * - tt 1.26 V 25 C
     - 42.8

Every output of every state lies on its truth-table value within 10% of its rail at every point. The current is at most 46.78 uA at tt 25 C and ss 125 C, at most 2.377 uA/um at any point and 2.088 uA/um at tt 125 C. Over the loop's 30 samples the least margin is 28.2 mV at 25 C, 30.7 mV at -40 C and 28.4 mV at 125 C at tt, and 16.3 mV at -40 C and 24.0 mV at 125 C at ss, with no output wrong. The least mean less three sample deviations, over the least margin and the six window margins, is 11.7 mV at ss -40 C and 13.8 mV at ss 125 C. The carry is 689.3 ps rising and 718.4 ps falling, the same with A or B high to the printed digit. The typical Liberty of commit 73e77bb, interpolated at the same slew and three CI pins, gives 691.3 ps and 707.0 ps with A high and B low, and ``test_loop_carry_agrees_with_the_typical_liberty`` holds the loop's carry to it within 8%, which catches a factor of 2. It cannot catch rise and fall exchanged, because they differ by only 4%, and ``test_loop_carry_refuses_swapped_edges`` stands as a listed miss.

At ss -40 C the upper side of the F window binds (q2 28.9 mV above INV_f's threshold), with the lower side of the D window next (INV_d's threshold 32.8 mV above q1). At tt 125 C the F window binds at 36.1 mV, and at tt 25 C the upper side of the D window at 42.0 mV. E is never the closest window, as in the review's schematic search. The carry is 1.8 times the first guess's 390.1 ps.

The loop sizes for the carry alone, and INV_d lies off the carry path, so nothing in the loop holds D's drive. The chosen INV_d pulls D down through two 0.22/0.13 um devices in series against a 0.66/0.28 um PMOS, where the cell of commit 5ee5163 had one 0.15/0.13 um NMOS against a 1.78/0.25 um PMOS, and the sum follows D. The typical Liberty of commit 73e77bb gives the slowest A to S arc at 96.6 ps input slew and 23.4 fF as 1691 ps (A falling with B and CI low), against 1067 ps in that of commit 5ee5163, and the slow library 3196 ps against 2403 ps. No row of the specification bounds the sum's delay. The ganged stage sets q1 and q2 127 mV apart at tt, against 174 mV at the first guess (sign-off run at commit c262033), so CI moves Q less far past INV_e's threshold.

Levels at every point
---------------------

The tables below are the nominal lines of ``runs/levels_um_fa_gla_1.csv``, which ``make levels`` wrote with the gla_levels bench's code on the extracted netlist of commit 73e77bb. The sign-off run of that commit (``signoff run signoff/umpire.toml --only spec``) gave the same least margins, currents per width and output errors at every point, and the loop's figures for trial 7 agree with them to the printed digit. The three states of one level give the same level of Q to the printed digit, and every output of every state lies within 10% of its rail at every point.

.. list-table:: Levels of Q (V)
   :header-rows: 1

   * - point
     - q0
     - q1
     - q2
     - q3
   * - tt 1.20 V 25 C
     - 0.6974
     - 0.5901
     - 0.4628
     - 0.3240
   * - tt 1.20 V -40 C
     - 0.7019
     - 0.5955
     - 0.4617
     - 0.3061
   * - tt 1.20 V 125 C
     - 0.7037
     - 0.5970
     - 0.4764
     - 0.3512
   * - ss 1.08 V 125 C
     - 0.6452
     - 0.5431
     - 0.4243
     - 0.3028
   * - ss 1.08 V -40 C
     - 0.6674
     - 0.5658
     - 0.4140
     - 0.2449
   * - tt 1.14 V 25 C
     - 0.6658
     - 0.5612
     - 0.4358
     - 0.3001
   * - tt 1.26 V 25 C
     - 0.7289
     - 0.6187
     - 0.4893
     - 0.3475

.. list-table:: Decoder thresholds (V)
   :header-rows: 1

   * - point
     - INV_d
     - INV_e
     - INV_f
   * - tt 1.20 V 25 C
     - 0.6555
     - 0.5273
     - 0.4032
   * - tt 1.20 V -40 C
     - 0.6581
     - 0.5329
     - 0.4172
   * - tt 1.20 V 125 C
     - 0.6579
     - 0.5289
     - 0.3874
   * - ss 1.08 V 125 C
     - 0.6080
     - 0.4738
     - 0.3443
   * - ss 1.08 V -40 C
     - 0.5986
     - 0.4842
     - 0.3851
   * - tt 1.14 V 25 C
     - 0.6245
     - 0.5011
     - 0.3837
   * - tt 1.26 V 25 C
     - 0.6862
     - 0.5535
     - 0.4225

.. list-table:: Margins (mV)
   :header-rows: 1

   * - point
     - D above q1
     - q0 above D
     - E above q2
     - q1 above E
     - F above q3
     - q2 above F
     - least
   * - tt 1.20 V 25 C
     - 65.4
     - 42.0
     - 64.5
     - 62.7
     - 79.2
     - 59.6
     - 42.0
   * - tt 1.20 V -40 C
     - 62.6
     - 43.8
     - 71.2
     - 62.6
     - 111.1
     - 44.5
     - 43.8
   * - tt 1.20 V 125 C
     - 60.8
     - 45.8
     - 52.5
     - 68.2
     - 36.1
     - 89.1
     - 36.1
   * - ss 1.08 V 125 C
     - 64.9
     - 37.2
     - 49.5
     - 69.4
     - 41.5
     - 80.0
     - 37.2
   * - ss 1.08 V -40 C
     - 32.8
     - 68.7
     - 70.2
     - 81.6
     - 140.3
     - 28.9
     - 28.9
   * - tt 1.14 V 25 C
     - 63.3
     - 41.3
     - 65.2
     - 60.1
     - 83.5
     - 52.2
     - 41.3
   * - tt 1.26 V 25 C
     - 67.4
     - 42.8
     - 64.2
     - 65.3
     - 75.0
     - 66.8
     - 42.8

.. list-table:: Supply current in each input state (uA)
   :header-rows: 1

   * - point
     - 000
     - 001
     - 010
     - 011
     - 100
     - 101
     - 110
     - 111
     - per um, largest
   * - tt 1.20 V 25 C
     - 43.088
     - 46.784
     - 46.784
     - 41.255
     - 46.784
     - 41.255
     - 41.255
     - 22.937
     - 1.949
   * - tt 1.20 V -40 C
     - 47.156
     - 47.192
     - 47.192
     - 39.942
     - 47.192
     - 39.942
     - 39.942
     - 22.330
     - 1.966
   * - tt 1.20 V 125 C
     - 42.492
     - 50.114
     - 50.114
     - 47.796
     - 50.114
     - 47.796
     - 47.796
     - 31.179
     - 2.088
   * - ss 1.08 V 125 C
     - 20.512
     - 21.360
     - 21.360
     - 20.359
     - 21.360
     - 20.359
     - 20.359
     - 13.489
     - 0.890
   * - ss 1.08 V -40 C
     - 25.953
     - 19.678
     - 19.678
     - 15.814
     - 19.678
     - 15.814
     - 15.814
     - 13.181
     - 1.081
   * - tt 1.14 V 25 C
     - 35.668
     - 37.786
     - 37.786
     - 33.113
     - 37.786
     - 33.113
     - 33.113
     - 18.674
     - 1.574
   * - tt 1.26 V 25 C
     - 51.586
     - 57.054
     - 57.054
     - 50.594
     - 57.054
     - 50.594
     - 50.594
     - 28.040
     - 2.377

Under sign-off's own 30 mismatch samples in that run, the least margin over the samples is 29.1 mV, 28.3 mV and 24.1 mV at tt at 25 C, -40 C and 125 C, with a spread (one sigma) of 7.2 mV, 5.4 mV and 5.6 mV, and 12.4 mV and 24.0 mV at ss at -40 C and 125 C, with a spread of 5.3 mV and 6.1 mV. The mean less three sample deviations at ss is 7.4 mV at -40 C and 15.4 mV at 125 C. No output is wrong in any sample.

Mismatch at the slow corner
---------------------------

The mismatch rows take 30 samples a point, which see a failure rate of a few percent only now and then, so the chosen cell was also run on more samples at ss, 1.08 V, -40 C, its binding line, on the extracted netlist of commit 73e77bb. Each sample is one cell drawn from the kit's mismatch section of its corner with its own seed.

.. list-table:: Larger draws of mismatch samples
   :header-rows: 1

   * - run
     - samples
     - wrong outputs
     - least margin (mV)
   * - the gla_levels bench's code at ss -40 C, seeds 5001 to 5400
     - 400
     - none
     - 1.1, in the F window (mean 23.6, sigma 6.3)
   * - the same at ss 125 C, seeds 5001 to 5200
     - 200
     - none
     - 11.1, in the D window
   * - the same at tt -40 C, seeds 5001 to 5200
     - 200
     - none
     - 18.3, in the D window
   * - a transient at ss -40 C with A, B and CI driven by sg13g2_buf_16, 10 fF on S and on CO, each of the eight states held 15 ns, seeds 7001 to 7300
     - 300
     - one sample ends the hold of state 001 with S at 0.39 V
     - not measured

At ss -40 C the D window's margin has a mean of 32.0 mV and a sigma of 9.4 mV over the 400 samples, and the F window's upper margin 25.8 mV and 6.7 mV. The sample of the transient that ends a hold wrong is slow, not wrong. Held for 150 ns, its D output crosses mid-rail 11.4 ns after the input edge, S reaches 90% of VDD 16 ns after it, and every state settles on its truth-table value. Q settles slowly and comes to rest close to INV_d's threshold in that sample, where D rests at 1.04 V, 43 mV short of VDD. The runs above come from scripts that were not committed. The cell therefore decodes right in every sample drawn here, and a cell that lies far out in mismatch at ss -40 C can take several times its nominal delay to settle its sum.

Rows that the cell meets and misses
-----------------------------------

In the sign-off run of commit 73e77bb the chosen cell meets every binding gla\_ row: margin, output errors and current per width at tt and ss at -40 C and 125 C, margin with the typical supply 5% low and high, static current, the mismatch rows at tt at 25 C, -40 C and 125 C, and the project's rows at ss at -40 C and 125 C (gla_output_errors_mismatch_slow, gla_margin_mismatch_slow and gla_margin_3sigma_mismatch_slow). It misses only the stretch row gla_margin_paper (53 mV, the paper's share of the supply), with 37.2 mV at ss. The margin at ss -40 C binds, with 3.9 mV of room to the 25 mV row.

Mutants of the review's draw
----------------------------

Three mutants of the adder's schematic from the review's random draw passed drc, lvs and logic at the first sizes. ``tests/test_mutants.py`` scales each to the committed sizes by the factor the draw applied, draws and extracts it, and judges it against every binding row with the loop's own bounds. All three miss rows at the committed sizes, so none stands on the pending list. The figures come from that test, run with ``-s`` on the tree of commit 73e77bb.

.. list-table:: Mutants at the committed sizes
   :header-rows: 1

   * - mutant
     - size
     - least margin and what else it misses
   * - MNC at half its length
     - 1.25 um of 2.50 um
     - -28.5 mV at ss -40 C and -2.9 mV at tt -40 C, with two outputs wrong at each, 8.9 mV at tt 1.14 V, 16.4 mV at tt 25 C and 23.6 mV at tt 1.26 V
   * - MPD at half its width
     - 0.33 um of 0.66 um
     - 14.4 mV at ss -40 C and 15.1 mV at tt 125 C
   * - MPF at twice its width
     - 0.34 um of 0.17 um
     - 9.6 mV at ss -40 C and 23.4 mV at tt -40 C

Switching within the rail
-------------------------

The per-width row gives a cell 5.8 uA per um of its width, the average current that a 0.44 um Metal1 rail carries over the 75.6 um of cells it feeds. The aim of 4.1 uA/um at tt 125 C leaves 1.74 uA/um, 30%, for switching. For the 24.00 um cell that is 41.8 uA. The typical Liberty of commit 73e77bb gives the internal energy of an edge on CI, with A high and B low, as 6.79 fJ on each of CO and S for a rising edge and 9.06 fJ on each for a falling one, at the smallest slew and load. A full cycle of CI therefore draws 31.7 fJ inside the cell, and the three CI pins on CO (4.81 fF each) take 20.8 fJ more at 1.2 V, with S left unloaded. That is 52.5 fJ, or 43.7 fC from the supply, for each cycle. The 30% thus covers 0.96e9 cycles a second, which is a clock of 0.96 GHz with one full cycle of CI in every clock, or 1.91 GHz with one edge in every clock. The chosen cell draws 2.088 uA/um at tt 125 C, so it leaves 3.71 uA/um, which covers 2.1 times that switching. The Liberty energies are at tt 25 C, not at 125 C. A carry of 718 ps a bit keeps any block built from the cell far below these rates.
