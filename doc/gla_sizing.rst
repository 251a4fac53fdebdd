Sizing of the GLA adder
=======================

The ganged stage of um_fa_gla_1 (the three equal input inverters INV_a to INV_c and INV_x) and its three decoders (INV_d, INV_e and INV_f) are sized by ``umpire-adders size um_fa_gla_1``, which ``make size`` runs. The EN and CO inverters, the sum gate and the output inverter keep their sizes. Every figure that decides a trial or is reported here comes from the extracted netlist of the trial's own layout.

Bounds
------

The loop reads the binding rows of um_fa_gla_1 from the specification, so its points and limits follow the locked rows. A trial is feasible when it meets all of the following.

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
     - tt at 25 C, -40 C and 125 C
     - the loop's own bound on the mismatch rows (design review R18 and R25)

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

The mismatch samples use the kit's mos_tt_mismatch section with the loop's seeds 1001 to 1030, which are not the seeds of sign-off. A trial is sampled only when it meets every nominal bound, so the samples of an infeasible trial read "not run" in the table.

Among feasible trials the loop takes those at or below 4.1 uA/um at tt 125 C first, because the per-width row is the rail's whole average-current allowance and switching current shares it (design review R21 and R29). Within that group it picks the shortest carry, and a larger least margin breaks a tie within 0.5 ps. The carry is the worst of four CI to CO delays at tt (A high with B low, and B high with A low, each rising and falling), with a 100 ps input slew (20% to 80%) and a load of three CI pins of the same extracted cell, held with A high and B low.

Search
------

The search has a pre-screen on schematic netlists and then a fixed number of trials on extracted ones. It is deterministic. Every random draw has a fixed seed and every climb a fixed number of rounds, and the runs share the cores through a pool of at most one single-thread ngspice run a core.

The pre-screen uses the fact that the rest levels of Q depend only on the ganged stage, and a decoder's threshold only on the decoder, because no current flows into a gate at rest. It tabulates ganged stages and inverters apart, 40 to an ngspice run, at every nominal point.

1. Tables of 600 inverters and 200 ganged stages drawn evenly on a log scale (seeds 2 and 1), with the first guess and the review's schematic point among them. Widths run from 0.15 um to 2.4 um and lengths from 0.13 um to 2.5 um, on a 10 nm grid.
2. From the three ganged stages with the largest least margin (each decoder taken as the best inverter of the table for its window), a climb of the stage's eight sizes raises the least margin. Each round moves one size up or down by a factor that starts at 1.5, and the factor's excess over 1 halves after a round in which no move helps. A climb stops after 20 rounds or when the factor falls below 1.03.
3. For each climbed stage, a climb of each decoder raises the lesser of its nominal margin less 28 mV and its expected sample margin less 10 mV. Beside the single sizes, a move scales one device's width and length together, or both devices', which keeps the threshold and narrows the spread under mismatch.
4. The expected sample margin is each side of each window at the three sample points less 2.5 times the spread of its level and threshold together. The spreads come from 16 copies of each stage and inverter in one run, each copy drawing its own mismatch (seed 2001).
5. From the two best designs, INV_e is set to the inverter of the table with the greatest width over length that keeps 10 mV above the floor, because INV_e is the only decoder on the carry path. A climb of all twenty sizes, of 16 rounds, then shortens the carry of the schematic while the least margin stays at the floor (28 mV and 34 mV, in two climbs each), the expected sample margin at 10 mV or more, and the predicted current within the 60 uA and per-width bounds at the trial's drawn width. The predicted current is the ganged stage's current plus each decoder's current at that level of Q.
6. The fastest designs within these bounds, at most four from each climb, become the trials. The first guess in ``cells/um_fa_gla_1.start.cdl`` is trial 0.

Each trial writes its CDL into its own folder, is drawn by the generator, checked by ``signoff run --only drc`` on a configuration that lists the trial alone, and extracted by ``signoff extract``. The loop then runs the gla_levels bench's own code on the extracted netlist at every nominal point, and the carry bench, and the 90 samples of a trial that meets every nominal bound. A trial that fails DRC is recorded as such, and never counted infeasible. Its sizes are added to ``tests/cases/drc/sizes.toml`` and ``signoff/cases.toml``, the search goes on to its end, and the loop then exits non-zero naming those trials. A trial whose extraction or simulation fails stops the loop with an error.

The loop writes ``runs/gla_sizing.csv``, one row a trial, with its sizes (W/L in um, NMOS then PMOS), drawn width, DRC verdict, the carry its schematic had in the pre-screen, the least margin at each nominal point, the largest output error count, the largest current at tt 25 C and ss 125 C, the largest current per um over all points and at tt 125 C, the least sample margin at each sample point with the wrong outputs over all samples, the four carry delays and their worst, and the bounds that it misses. ``make size SIZE_FLAGS=--write`` also writes the chosen sizes, or those of the nearest trial where none is feasible, into ``cells/um_fa_gla_1.cdl``, and writes both INV_f fault patches again with ``tests/faults/inv_f_patch.py``.

Result
------

``make size`` wrote the committed ``runs/gla_sizing.csv`` on 8 cores, on the tree that became commit 36244c4, which differed from it only in code that the loop does not run. A second run on the tree of that commit, with ``--jobs 6`` on six cores while a two-core CI run shared the machine, took 1722 s and wrote the same file byte for byte. Most of that time goes to the pre-screen.

The three climbs of the ganged stage reached least margins of 38.8 mV, 30.4 mV and 28.7 mV on the schematic, the first from the review's point. From the best two, the carry climbs at the 28 mV floor reached 602.8 ps and at the 34 mV floor 680.2 ps on the schematic, both from the first design. The climbs from the second design found no design within the bounds. The trials are the first guess and the four fastest designs of each of the two successful climbs.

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
     - 390.0
     - the first guess, which misses every temperature row
   * - 1, 3, 5, 7
     - infeasible
     - 18.4 to 20.6 at ss -40 C
     - 638.9 to 640.7
     - the 28 mV climb, whose least margin fell by 8 to 10 mV from schematic to layout
   * - 2, 4, 6
     - feasible
     - 25.3 to 26.0 at ss -40 C
     - 717.0 to 723.6
     - the 34 mV climb
   * - 8
     - infeasible
     - 26.0 at ss -40 C
     - 724.3
     - a least sample margin just under 10 mV at tt 125 C (printed as 10.0)

Every trial passed the kit's DRC, so the loop added no size case. Three trials are feasible, and all three lie under the aim of 4.1 uA/um at tt 125 C. The loop chose trial 2, the fastest, and its sizes are in ``cells/um_fa_gla_1.cdl``.

The extracted netlist kept less margin at ss -40 C than the schematic did in the pre-screen, 18.5 mV against 28.2 mV for trial 1 and 26.0 mV against 34.1 mV for trial 2. The layout folds MPD, MNX and MNF into two or three fingers, which the schematic does not see, but the cause of the shift was not isolated. The two floors of the pre-screen leave room for such a shift, and only the higher one kept enough.

.. list-table:: Chosen sizes (W/L in um)
   :header-rows: 1

   * - inverter
     - NMOS
     - PMOS
   * - INV_a, INV_b, INV_c
     - 0.15/2.00
     - 0.16/0.36
   * - INV_x
     - 1.36/1.20
     - 1.13/0.62
   * - INV_d
     - 0.15/0.13
     - 1.78/0.25
   * - INV_e
     - 0.99/0.26
     - 1.21/0.19
   * - INV_f
     - 2.13/0.84
     - 0.18/0.13

The cell is 24.00 um wide (50 sites, 90.72 um²), against 14.88 um at the first guess.

.. list-table:: Chosen trial on its extracted netlist (``runs/gla_sizing.csv``, trial 2)
   :header-rows: 1

   * - point
     - least margin (mV)
   * - tt 1.20 V 25 C
     - 55.2
   * - tt 1.20 V -40 C
     - 48.0
   * - tt 1.20 V 125 C
     - 37.4
   * - ss 1.08 V 125 C
     - 43.2
   * - ss 1.08 V -40 C
     - 26.0
   * - tt 1.14 V 25 C
     - 52.7
   * - tt 1.26 V 25 C
     - 58.2

Every output of every state lies on its truth-table value within 10% of its rail at every point. The current is at most 54.80 uA at tt 25 C and ss 125 C, at most 2.781 uA/um at any point and 2.434 uA/um at tt 125 C. Over the loop's 30 samples the least margin is 17.2 mV at 25 C, 14.9 mV at -40 C and 13.8 mV at 125 C, with no output wrong. The carry is 706.6 ps rising and 717.0 ps falling, the same with A or B high to the printed digit. The typical Liberty of commit 36244c4, interpolated at the same slew and three CI pins, gives 706.3 ps and 706.1 ps with A high and B low, and ``test_loop_carry_agrees_with_the_typical_liberty`` holds the loop's carry to it within 8%, which catches a factor of 2. It cannot catch rise and fall exchanged, because they differ by only 1.5%, and ``test_loop_carry_refuses_swapped_edges`` stands as a listed miss.

At ss -40 C the lower side of the D window binds (INV_d's threshold 26.0 mV above q1), with the upper side of the F window next (q2 28.3 mV above INV_f's threshold). At tt 125 C the F window binds at 37.4 mV. E is never the closest window, as in the review's schematic search. The carry is 1.8 times the first guess's 390.0 ps. The ganged stage that holds its levels from -40 C to 125 C sets q1 and q2 135 mV apart at tt, against 174 mV at the first guess (sign-off run at commit c262033), so CI moves Q less far past INV_e's threshold.

Levels at every point
---------------------

The tables below come from the gla_levels bench as ``signoff run signoff/umpire.toml`` ran it on the committed cell in the two-core CI run of commit 36244c4, read from the output of each bench run. Their least margins equal the loop's for trial 2 to the printed digit. The three states of one level give the same level of Q to the printed digit, and every output of every state lies within 10% of its rail at every point.

.. list-table:: Levels of Q (V)
   :header-rows: 1

   * - point
     - q0
     - q1
     - q2
     - q3
   * - tt 1.20 V 25 C
     - 0.7151
     - 0.6008
     - 0.4653
     - 0.3211
   * - tt 1.20 V -40 C
     - 0.7162
     - 0.6033
     - 0.4617
     - 0.3026
   * - tt 1.20 V 125 C
     - 0.7267
     - 0.6128
     - 0.4831
     - 0.3504
   * - ss 1.08 V 125 C
     - 0.6659
     - 0.5572
     - 0.4295
     - 0.3015
   * - ss 1.08 V -40 C
     - 0.6793
     - 0.5720
     - 0.4114
     - 0.2433
   * - tt 1.14 V 25 C
     - 0.6825
     - 0.5710
     - 0.4376
     - 0.2971
   * - tt 1.26 V 25 C
     - 0.7477
     - 0.6304
     - 0.4925
     - 0.3447

.. list-table:: Decoder thresholds (V)
   :header-rows: 1

   * - point
     - INV_d
     - INV_e
     - INV_f
   * - tt 1.20 V 25 C
     - 0.6560
     - 0.5326
     - 0.4011
   * - tt 1.20 V -40 C
     - 0.6549
     - 0.5413
     - 0.4137
   * - tt 1.20 V 125 C
     - 0.6655
     - 0.5296
     - 0.3879
   * - ss 1.08 V 125 C
     - 0.6128
     - 0.4863
     - 0.3447
   * - ss 1.08 V -40 C
     - 0.5979
     - 0.5023
     - 0.3831
   * - tt 1.14 V 25 C
     - 0.6237
     - 0.5069
     - 0.3813
   * - tt 1.26 V 25 C
     - 0.6886
     - 0.5581
     - 0.4207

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
     - 55.2
     - 59.1
     - 67.3
     - 68.2
     - 80.1
     - 64.1
     - 55.2
   * - tt 1.20 V -40 C
     - 51.6
     - 61.3
     - 79.6
     - 62.0
     - 111.1
     - 48.0
     - 48.0
   * - tt 1.20 V 125 C
     - 52.7
     - 61.2
     - 46.4
     - 83.2
     - 37.4
     - 95.3
     - 37.4
   * - ss 1.08 V 125 C
     - 55.6
     - 53.1
     - 56.8
     - 71.0
     - 43.2
     - 84.8
     - 43.2
   * - ss 1.08 V -40 C
     - 26.0
     - 81.4
     - 90.8
     - 69.7
     - 139.8
     - 28.3
     - 26.0
   * - tt 1.14 V 25 C
     - 52.7
     - 58.8
     - 69.3
     - 64.1
     - 84.2
     - 56.3
     - 52.7
   * - tt 1.26 V 25 C
     - 58.2
     - 59.1
     - 65.6
     - 72.3
     - 76.0
     - 71.7
     - 58.2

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
     - 49.863
     - 54.801
     - 54.801
     - 46.302
     - 54.801
     - 46.302
     - 46.302
     - 26.612
     - 2.283
   * - tt 1.20 V -40 C
     - 54.086
     - 55.650
     - 55.650
     - 44.769
     - 55.650
     - 44.769
     - 44.769
     - 26.907
     - 2.319
   * - tt 1.20 V 125 C
     - 49.070
     - 58.419
     - 58.419
     - 54.431
     - 58.419
     - 54.431
     - 54.431
     - 34.422
     - 2.434
   * - ss 1.08 V 125 C
     - 24.492
     - 25.848
     - 25.848
     - 23.162
     - 25.848
     - 23.162
     - 23.162
     - 15.401
     - 1.077
   * - ss 1.08 V -40 C
     - 29.430
     - 23.342
     - 23.342
     - 18.406
     - 23.342
     - 18.406
     - 18.406
     - 16.114
     - 1.226
   * - tt 1.14 V 25 C
     - 41.242
     - 44.274
     - 44.274
     - 37.184
     - 44.274
     - 37.184
     - 37.184
     - 21.931
     - 1.845
   * - tt 1.26 V 25 C
     - 59.739
     - 66.755
     - 66.755
     - 56.842
     - 66.755
     - 56.842
     - 56.842
     - 32.159
     - 2.781

Under sign-off's own 30 mismatch samples in the same run, the least margin over the samples is 32.2 mV at 25 C, 25.8 mV at -40 C and 26.7 mV at 125 C, with a spread (one sigma) of 6.6 mV, 6.4 mV and 5.0 mV, and no output is wrong in any sample. The loop's own seeds drew harder samples, with least margins of 17.2 mV, 14.9 mV and 13.8 mV.

Rows that the cell meets and misses
-----------------------------------

In the same sign-off run the chosen cell meets every binding gla\_ row: margin, output errors and current per width at tt and ss at -40 C and 125 C, margin with the typical supply 5% low and high, static current, and the mismatch rows at 25 C, -40 C and 125 C. It misses only the stretch row gla_margin_paper (53 mV, the paper's share of the supply), with 43.2 mV at ss. The margin at ss -40 C binds, with 1.0 mV of room to the 25 mV row.

Mutants of the review's draw
----------------------------

Three mutants of the adder's schematic from the review's random draw passed drc, lvs and logic at the first sizes. ``tests/test_mutants.py`` scales each to the committed sizes by the factor the draw applied, draws and extracts it, and judges it against every binding row with the loop's own bounds. All three miss rows at the committed sizes, so none stands on the pending list. The figures come from that test, run with ``-s`` on the tree of commit 36244c4.

.. list-table:: Mutants at the committed sizes
   :header-rows: 1

   * - mutant
     - size
     - least margin and what else it misses
   * - MNC at half its length
     - 1.00 um of 2.00 um
     - -29.9 mV at ss -40 C and -2.0 mV at tt -40 C, with two outputs wrong at each, 17.9 mV at tt 25 C, and 60.9 uA at tt 25 C
   * - MPD at half its width
     - 0.89 um of 1.78 um
     - 3.1 mV at tt 125 C, and below 25 mV at every nominal point
   * - MPF at twice its width
     - 0.36 um of 0.18 um
     - 6.3 mV at ss -40 C, 21.8 mV at tt -40 C and 24.9 mV at tt 1.14 V

Switching within the rail
-------------------------

The per-width row gives a cell 5.8 uA per um of its width, the average current that a 0.44 um Metal1 rail carries over the 75.6 um of cells it feeds. The aim of 4.1 uA/um at tt 125 C leaves 1.74 uA/um, 30%, for switching. For the 24.00 um cell that is 41.8 uA. The typical Liberty of commit 36244c4 splits the internal energy of an edge on CI, with A high and B low, between CO and S, at 7.96 fJ and 8.78 fJ for a rising edge and the reverse for a falling one, at the smallest slew and load. A full cycle of CI therefore draws 33.5 fJ inside the cell, and the three CI pins on CO (3.96 fF each) take 17.1 fJ more at 1.2 V, with S left unloaded. That is 50.6 fJ, or 42.2 fC from the supply, for each cycle. The 30% thus covers 0.99e9 cycles a second, which is a clock of 0.99 GHz with one full cycle of CI in every clock, or 1.98 GHz with one edge in every clock. The chosen cell draws 2.434 uA/um at tt 125 C, so it leaves 3.37 uA/um, which covers 1.9 times that switching. The Liberty energies are at tt 25 C, not at 125 C. A carry of 717 ps a bit keeps any block built from the cell far below these rates.
