Budget
======

CI must finish within 60 minutes on two cores, and the plan gives it 55. The stages below are those that ``.ci/run`` prints. The build stage draws, extracts, characterises and abstracts every cell and routes the tour block. The test stage runs ``make test``, which finds the Liberty and the route up to date, runs pytest and then the whole sign-off run with its planted faults.

Stage times
-----------

The two-core columns come from ``HOME= taskset -c 0,1 bash .ci/run`` on a fresh clone of commits 57a5c69, e5948f4, 10bc84e, 36244c4, 46fa87a, 6804c9e, 4d7db2a and 0d6f1af beside the shared folder, which holds the run to two cores and starts it with an empty HOME. The eight-core column comes from ``bash .ci/run`` on a fresh clone of commit 57a5c69, on this machine's 8 cores. The first four runs were made on 2026-12-22 and the run of 36244c4 on 2026-12-23, while the sizing loop ran on the other six cores. The run of 46fa87a was made on 2026-12-23 on a machine that was otherwise nearly idle, with only short tests on the other six cores. The run of 6804c9e was made on 2026-12-23 beside ``taskset -c 2-7 bash .ci/run`` on another fresh clone of the same commit, which ended after 447 s, so the two-core run's build stage shared the machine with a whole CI run and its test stage ran on a nearly idle one. All ended with SIGNOFF OPEN. Every run before 6804c9e ended with exit status 0, and the two runs of 6804c9e reached the end of ``.ci/run`` with no failed step, but their exit status was not recorded. Commit e5948f4 adds the gla_levels bench and the temperature, supply and mismatch rows of both GLA cells to the sign-off run. Commit 10bc84e adds um_fa_mirror_1, whose characterisation doubles the adders' share of the build stage, its chain in the tour block, two tests that run the extracted carry chains of both adders in ngspice, and the DRC run of the generators' size cases. Commit 36244c4 resizes um_fa_gla_1 by its sizing loop, adds twelve of its size cases to that DRC run and the tests of the loop and of the review's mutants to pytest, and runs the adder's chain twice as long. Commit 46fa87a adds um_fa_hampel_1, whose characterisation adds a third adder's 1224 transients to the build stage, its chain to the tour block, seven size cases to the DRC run, and the topology, input-capacitance and Hampel chain tests to pytest.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores, 57a5c69
     - 2 cores, 57a5c69
     - 2 cores, e5948f4
     - 2 cores, 10bc84e
     - 2 cores, 36244c4
     - 2 cores, 46fa87a
     - 2 cores, 6804c9e
     - 2 cores, 4d7db2a
     - 2 cores, 0d6f1af
     - plan, on 2 cores
   * - install (Python environment from PyPI)
     - 5 s
     - 4 s
     - 12 s
     - 13 s
     - 10 s
     - 5 s
     - 6 s
     - 12 s
     - 14 s
     - 3 min
   * - build (draw, extract, characterise, LEF, Verilog, tour block, datasheets)
     - 134 s
     - 358 s
     - 855 s
     - 1305 s
     - 1353 s
     - 798 s
     - 424 s
     - 377 s
     - 375 s
     - 30 min
   * - test (pytest, the size cases' DRC and the sign-off run)
     - 46 s
     - 79 s
     - 295 s
     - 483 s
     - 503 s
     - 283 s
     - 394 s
     - 394 s
     - 395 s
     - 20 min
   * - whole run
     - 185 s
     - 441 s
     - 1162 s
     - 1801 s
     - 1866 s
     - 1086 s
     - 824 s
     - 783 s
     - 784 s
     - 55 min

In the test stage of 10bc84e on two cores, pytest took 66 s and the drc check of the five size cases 16 s. In that of 36244c4, pytest took 146 s and the drc check of the seventeen size cases 16 s. Alone on four cores ``make drc-cases`` took 16 s to 18 s for the seventeen cases, and on two cores 22 s to 28 s, against 17 s for the five cases before. The sign-off run took the rest, with the spec check the longest of its checks at 308 s. In the test stage of 46fa87a, pytest took 110 s and the drc check of the 27 size cases 7 s, and the sign-off run took the rest, with the spec check the longest at 128 s. Its build stage was the fastest two-core build so far although it characterises four cells, because the machine was otherwise idle. Commit 6804c9e characterises the same four cells with the adaptive step (see Characterisation below). In its test stage pytest took 138 s, the drc check of the size cases 10 s and the sign-off run the rest, with the spec check the longest at 193 s and the arcs check at 109 s. Commit 4d7db2a adds the datasheets to the build stage, the tests of the datasheets, the levels tables and the report of the kit's full-adder bit to pytest, and the committed pages and pictures to the rebuilt check. Its two-core run was made on 2026-12-23 on a clean clone while the other six cores were nearly idle, and ended with exit status 0 and SIGNOFF OPEN. ``make datasheets`` then took 9.1 s and 9.9 s of wall time under ``taskset -c 0,1`` on the same clone, which is the datasheets' stage time within the build. In the test stage pytest took 166 s for 574 tests, of which the three new test files took 39 s when run alone on the same two cores, and the rebuilt check of 22 views took 1 s. Commit 0d6f1af adds the 60 mismatch runs of the gla_levels bench at ss that the project's rows ask for, seven size cases of INV_d's stack and the tests of the stack, the configuration's rows and the pre-screen's fingers. Its two-core run was made on 2026-12-24 on a clean clone while a reference characterisation ran on the other six cores, and ended with exit status 0 and SIGNOFF OPEN. In its test stage pytest took 155 s for 602 tests and the drc check of the 34 size cases 9 s, and in the sign-off run the spec check took 176 s, the arcs check 79 s and the six faults 41 s.

In the sign-off run of e5948f4 on two cores the spec check took 220 s, the longest of all checks, and the six faults 41 s. Its build stage took more than twice as long as that of 57a5c69, though the characteriser did not change between the two commits and ran the same 1848 transients. The characteriser printed 511.1 and 601.3 core-seconds for um_fa_gla_1 at tt and ss, and 171.0 and 188.2 for um_maj3_gla_1, about 2.3 times the figures of the table below. The design review measured a loaded two-core run at 404 to 456 core-seconds a corner for the adder, so the cost of a transient on this machine varies by more than a factor of two from run to run.

On the clone of the two-core run, each step below was then timed again alone under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
   * - ``make characterise``, after removing ``build/lib``
     - 340.5 s
   * - ``make pytest``
     - 8.2 s
   * - ``make signoff``
     - 70.5 s

In that sign-off run on two cores, spec, arcs, drc, abutment, logic and routed took 25 s to 48 s each and the five faults 22 s. These checks run side by side.

Characterisation
----------------

The plan gives characterisation 50 core-minutes for ten cells at two corners. ``umpire-adders characterise`` prints the transients and the core-seconds of ngspice (the sum of the wall time of its single-thread processes) for each cell and corner. The two-core CI runs above printed these. Commits before 52d8957 characterise with the fixed step, and 6804c9e with the adaptive step of the document "Characterisation", section "Time step".

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - transients
     - core-seconds, 57a5c69
     - core-seconds, 10bc84e
     - core-seconds, 36244c4
     - core-seconds, 46fa87a
     - core-seconds, 6804c9e, adaptive step
   * - um_fa_gla_1
     - tt
     - 612
     - 217.3
     - 500.3
     - 634.6
     - 252.3
     - 121.2
   * - um_fa_gla_1
     - ss
     - 612
     - 237.0
     - 559.1
     - 611.6
     - 278.9
     - 119.0
   * - um_fa_mirror_1
     - tt
     - 612
     - not drawn
     - 461.4
     - 425.8
     - 198.4
     - 106.2
   * - um_fa_mirror_1
     - ss
     - 612
     - not drawn
     - 509.1
     - 431.3
     - 199.8
     - 91.0
   * - um_fa_hampel_1
     - tt
     - 612
     - not drawn
     - not drawn
     - not drawn
     - 194.8
     - 100.0
   * - um_fa_hampel_1
     - ss
     - 612
     - not drawn
     - not drawn
     - not drawn
     - 196.2
     - 102.0
   * - um_maj3_gla_1
     - tt
     - 312
     - 66.1
     - 150.9
     - 147.8
     - 64.8
     - 22.9
   * - um_maj3_gla_1
     - ss
     - 312
     - 80.2
     - 160.3
     - 180.9
     - 70.7
     - 27.1

The run of 10bc84e was slower for every cell, by 2.0 to 2.3 times, like that of e5948f4. Within it, a transient of um_fa_mirror_1 cost 0.75 s at tt and 0.83 s at ss, 8% to 9% less than one of um_fa_gla_1 and 1.6 times one of um_maj3_gla_1. The mirror adder has the same twelve arcs and 612 transients as the GLA adder.

Of the 312 transients of um_maj3_gla_1, 294 are the 49 grid points of six arcs, 6 are the probes at the largest load, and 12 are the probes at the least load, which also give the input charge in every side state. um_fa_gla_1 has twelve arcs (three inputs, four side states each), so its 612 transients are 588 grid points and 24 probes. A transient of the sweep holds both edges of one grid point. With the fixed step the probes at the least load run with a 1 ps step over the whole hold, and cost the most per transient.

In the run of 36244c4 um_fa_gla_1, now 24.00 um wide with longer channels and folded devices, cost 1.04 s a transient at tt and 1.00 s at ss, against 0.70 s and 0.70 s for um_fa_mirror_1 in the same run. The other six cores ran the sizing loop throughout, so these costs are those of a loaded machine.

The run of 46fa87a characterised 4296 transients of four cells at two corners in 1455.9 core-seconds (24.3 core-minutes), 0.34 s a transient on average. A transient of um_fa_hampel_1 cost 0.32 s at both corners, within 2% of one of um_fa_mirror_1 in that run and 0.70 to 0.78 times one of um_fa_gla_1. Its 1224 transients took 391 core-seconds there. At the mirror adder's cost in the loaded run of 36244c4 (0.70 s) they would take about 860 core-seconds, 7 minutes of the build on two cores, and the four cells about 3300 core-seconds, 27 minutes, which is past the characterisation row's 25 minutes though the whole run would still end near 38 minutes. The ten cells of the core hold 10,224 transients (see Projection below), which came to about 58 core-minutes even at that idle cost of the fixed step and to about twice that loaded, so the cheaper transient was a condition for the rest of the core.

Adaptive step
~~~~~~~~~~~~~

``umpire-adders cost`` characterises um_fa_gla_1's arc from CI with A low and B high (49 grid points and two probes, 51 transients) with the fixed step and with the adaptive step in turn, three times each, in one process at a time, and prints the least core-seconds of each, without the leakage operating points that run with every arc, and their ratio. The speed of one core of this machine drifts by a fifth or more within a minute, which the least of three turns keeps out of the ratio. Its run on 2026-12-23 at commit 935e48f, under ``taskset -c 3`` on an otherwise idle machine, gave these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - fixed step
     - adaptive step
     - ratio
   * - tt
     - 24.04 s, 0.471 s a transient
     - 8.64 s, 0.169 s a transient
     - 0.359
   * - ss
     - 27.79 s, 0.545 s a transient
     - 8.96 s, 0.176 s a transient
     - 0.322

ngspice's own count of Newton iterations over the same transients, which does not drift with the machine, gives 0.41 at tt (59,067 against 143,550) and 0.38 at ss (58,200 against 152,982). The fixed step's decks also parse the netlist again for every transient, which the iterations do not count.

The two-core CI run of 6804c9e characterised the 4296 transients of the four cells in 689.4 core-seconds, 0.160 s a transient, while a whole CI run of the same commit used the machine's other six cores. ``taskset -c 0,1 make characterise`` on the same clone afterwards, with the other six cores idle, took 780.4 core-seconds, 0.182 s a transient, and 6 min 44 s. The second run was the dearer although the machine was quieter, so the drift of the machine's speed outweighed the load of the other cores in these two runs.

Projection
~~~~~~~~~~

The ten cells of the core hold 10,224 transients at two corners: 612 a corner for each of the six full adders and um_xor3_1 (twelve arcs of 49 grid points, twelve probes at each load), 312 for each of the two majority cells (six arcs that move the output, six probes at the largest load and twelve at the least), and 204 for um_ha_1 (four arcs). These counts come from the characteriser's arcs of each cell's function. Each cell not drawn yet is taken at the cost of a transient of the drawn cell nearest to it in the same run: um_fa_gla_2 at um_fa_gla_1's, um_fa_mirror_2 at um_fa_mirror_1's, um_fa_tg_1 and um_xor3_1 at the dearer of the two static adders, and um_maj3_1 and um_ha_1 at um_maj3_gla_1's.

.. list-table::
   :header-rows: 1

   * - cell
     - transients, tt and ss
     - core-seconds at the costs of the CI run of 6804c9e
     - core-seconds at the costs of the idle-core run of 6804c9e
   * - um_fa_gla_1
     - 1224
     - 240.2
     - 269.9
   * - um_fa_gla_2
     - 1224
     - 240.2
     - 269.9
   * - um_fa_mirror_1
     - 1224
     - 197.2
     - 228.2
   * - um_fa_mirror_2
     - 1224
     - 197.2
     - 228.2
   * - um_fa_hampel_1
     - 1224
     - 202.0
     - 220.0
   * - um_fa_tg_1
     - 1224
     - 202.0
     - 228.2
   * - um_xor3_1
     - 1224
     - 202.0
     - 228.2
   * - um_maj3_gla_1
     - 624
     - 50.0
     - 62.3
   * - um_maj3_1
     - 624
     - 50.0
     - 62.3
   * - um_ha_1
     - 408
     - 32.7
     - 40.7
   * - all ten
     - 10,224
     - 1613.5 (26.9 core-minutes)
     - 1837.9 (30.6 core-minutes)

The row of 50 core-minutes therefore holds while a transient costs no more than 1.63 times that of the dearer run. The loaded two-core run at review took 404 to 456 core-seconds a corner for um_fa_gla_1 with the fixed step, which at the benchmark's larger ratio of 0.359 comes to 145 to 164 core-seconds, at most 1.21 times the 135 core-seconds a corner of the idle-core run, so that load puts the ten cells at about 37 core-minutes. The slowest two-core run so far, that of 36244c4 beside the sizing loop on six cores, took 611.6 to 634.6 core-seconds a corner for the same adder, which at that ratio would put the ten cells at about 52 core-minutes, just past the row.

Levels benches
--------------

Sign-off runs each levels bench once for every corner, temperature, supply and mismatch sample that the cell's rows ask for. The maj3_levels bench runs 98 times a sign-off run: tt and ss, tt and ss at -40 C and 125 C, tt at 1.14 V and 1.26 V, and 30 mismatch samples at tt at each of 25 C, -40 C and 125 C. The gla_levels bench runs 158 times, with 30 samples more at ss at each of -40 C and 125 C for the project's rows gla_*_mismatch_slow. A run is one ngspice process with eight operating points and one DC sweep of 1201 points. At commit c262033, one run at tt on one core took 1.54 s for um_fa_gla_1 and 0.85 s for um_maj3_gla_1 (``/usr/bin/time`` under ``taskset -c 3``), so the two benches cost about 235 core-seconds a sign-off run, and the 60 runs at ss add about 90 more at that cost. ``taskset -c 0,1 signoff run signoff/umpire.toml --only spec`` at the same commit took 128 s of wall time, against the 64 s that the spec check took in a whole sign-off run on eight cores. The fault inv_f_oversized_margin runs the row gla_margin alone, at tt and ss.

Outside CI
----------

``make size`` runs outside CI. Its run on the tree that became commit 73e77bb, on eight cores beside short unit tests, took 1197 s. Each of its nine trials runs the kit's DRC once, ``signoff extract`` once, the gla_levels bench at the seven nominal points, two carry transients, and 150 mismatch runs of the bench when it meets every nominal bound. The rest is the pre-screen on schematic netlists, which estimates the spreads under mismatch at five points and tables INV_d's stacks beside the single inverters.
