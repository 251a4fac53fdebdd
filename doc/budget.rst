Budget
======

CI must finish within 60 minutes on two cores, and the plan gives it 55. The stages below are those that ``.ci/run`` prints. The build stage draws, extracts, characterises and abstracts every cell and routes the tour block. The test stage runs ``make test``, which finds the Liberty and the route up to date, runs pytest and then the whole sign-off run with its planted faults.

Stage times
-----------

The two-core columns come from ``HOME= taskset -c 0,1 bash .ci/run`` on a fresh clone of commits 57a5c69, e5948f4, 10bc84e, 36244c4 and 46fa87a beside the shared folder, which holds the run to two cores and starts it with an empty HOME. The eight-core column comes from ``bash .ci/run`` on a fresh clone of commit 57a5c69, on this machine's 8 cores. The first four runs were made on 2026-12-22 and the run of 36244c4 on 2026-12-23, while the sizing loop ran on the other six cores. The run of 46fa87a was made on 2026-12-23 on a machine that was otherwise nearly idle, with only short tests on the other six cores. All ended with SIGNOFF OPEN and exit status 0. Commit e5948f4 adds the gla_levels bench and the temperature, supply and mismatch rows of both GLA cells to the sign-off run. Commit 10bc84e adds um_fa_mirror_1, whose characterisation doubles the adders' share of the build stage, its chain in the tour block, two tests that run the extracted carry chains of both adders in ngspice, and the DRC run of the generators' size cases. Commit 36244c4 resizes um_fa_gla_1 by its sizing loop, adds twelve of its size cases to that DRC run and the tests of the loop and of the review's mutants to pytest, and runs the adder's chain twice as long. Commit 46fa87a adds um_fa_hampel_1, whose characterisation adds a third adder's 1224 transients to the build stage, its chain to the tour block, seven size cases to the DRC run, and the topology, input-capacitance and Hampel chain tests to pytest.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores, 57a5c69
     - 2 cores, 57a5c69
     - 2 cores, e5948f4
     - 2 cores, 10bc84e
     - 2 cores, 36244c4
     - 2 cores, 46fa87a
     - plan, on 2 cores
   * - install (Python environment from PyPI)
     - 5 s
     - 4 s
     - 12 s
     - 13 s
     - 10 s
     - 5 s
     - 3 min
   * - build (draw, extract, characterise, LEF, Verilog, tour block)
     - 134 s
     - 358 s
     - 855 s
     - 1305 s
     - 1353 s
     - 798 s
     - 30 min
   * - test (pytest, the size cases' DRC and the sign-off run)
     - 46 s
     - 79 s
     - 295 s
     - 483 s
     - 503 s
     - 283 s
     - 20 min
   * - whole run
     - 185 s
     - 441 s
     - 1162 s
     - 1801 s
     - 1866 s
     - 1086 s
     - 55 min

In the test stage of 10bc84e on two cores, pytest took 66 s and the drc check of the five size cases 16 s. In that of 36244c4, pytest took 146 s and the drc check of the seventeen size cases 16 s. Alone on four cores ``make drc-cases`` took 16 s to 18 s for the seventeen cases, and on two cores 22 s to 28 s, against 17 s for the five cases before. The sign-off run took the rest, with the spec check the longest of its checks at 308 s. In the test stage of 46fa87a, pytest took 110 s and the drc check of the 27 size cases 7 s, and the sign-off run took the rest, with the spec check the longest at 128 s. Its build stage was the fastest two-core build so far although it characterises four cells, because the machine was otherwise idle.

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

The plan gives characterisation 50 core-minutes for ten cells at two corners. ``umpire-adders characterise`` prints the transients and the core-seconds of ngspice (the sum of the wall time of its single-thread processes) for each cell and corner. The two-core CI run above printed these.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - transients
     - core-seconds, 57a5c69
     - core-seconds, 10bc84e
     - core-seconds, 36244c4
     - core-seconds, 46fa87a
   * - um_fa_gla_1
     - tt
     - 612
     - 217.3
     - 500.3
     - 634.6
     - 252.3
   * - um_fa_gla_1
     - ss
     - 612
     - 237.0
     - 559.1
     - 611.6
     - 278.9
   * - um_fa_mirror_1
     - tt
     - 612
     - not drawn
     - 461.4
     - 425.8
     - 198.4
   * - um_fa_mirror_1
     - ss
     - 612
     - not drawn
     - 509.1
     - 431.3
     - 199.8
   * - um_fa_hampel_1
     - tt
     - 612
     - not drawn
     - not drawn
     - not drawn
     - 194.8
   * - um_fa_hampel_1
     - ss
     - 612
     - not drawn
     - not drawn
     - not drawn
     - 196.2
   * - um_maj3_gla_1
     - tt
     - 312
     - 66.1
     - 150.9
     - 147.8
     - 64.8
   * - um_maj3_gla_1
     - ss
     - 312
     - 80.2
     - 160.3
     - 180.9
     - 70.7

The run of 10bc84e was slower for every cell, by 2.0 to 2.3 times, like that of e5948f4. Within it, a transient of um_fa_mirror_1 cost 0.75 s at tt and 0.83 s at ss, 8% to 9% less than one of um_fa_gla_1 and 1.6 times one of um_maj3_gla_1. The mirror adder has the same twelve arcs and 612 transients as the GLA adder.

Of the 312 transients of um_maj3_gla_1, 294 are the 49 grid points of six arcs, 6 are the probes at the largest load, and 12 are the probes at the least load, which also give the input charge in every side state. um_fa_gla_1 has twelve arcs (three inputs, four side states each), so its 612 transients are 588 grid points and 24 probes. A transient of the sweep holds both edges of one grid point. The probes at the least load run with a 1 ps step over the whole hold, and cost the most per transient.

``umpire-adders cost`` times one transient of two um_maj3_gla_1 in a chain (28 extracted transistors) at the grid's slowest point, 2.5074 ns into 300 fF, with 15 ns holds and a 0.1 ns step. It runs five transients in one process and subtracts a run with none. Three runs at commit 1362f97, each on one core, gave 0.122 s, 0.122 s and 0.125 s at tt, and 0.115 s, 0.117 s and 0.118 s at ss.

A transient of um_fa_gla_1 costs 0.36 s at tt and 0.39 s at ss in that run, against 0.21 s and 0.26 s for um_maj3_gla_1, because its sum settles more than a nanosecond after an input edge and every hold is longer. Two GLA full adders at that cost, the majority cell, and seven static cells of twelve arcs or fewer at the majority cell's cost per transient come to about 50 core-minutes at two corners, which is the whole of the plan's row. um_fa_mirror_1 costs 1.6 times the majority cell per transient, so that estimate no longer holds. At the costs of the run of 10bc84e, the three cells of today take 39 core-minutes at two corners, and the ten cells of the core would take well over the plan's 50 core-minutes unless the transient becomes cheaper.

In the run of 36244c4 um_fa_gla_1, now 24.00 um wide with longer channels and folded devices, cost 1.04 s a transient at tt and 1.00 s at ss, against 0.70 s and 0.70 s for um_fa_mirror_1 in the same run. The other six cores ran the sizing loop throughout, so these costs are those of a loaded machine.

The run of 46fa87a characterised 4296 transients of four cells at two corners in 1455.9 core-seconds (24.3 core-minutes), 0.34 s a transient on average. A transient of um_fa_hampel_1 cost 0.32 s at both corners, within 2% of one of um_fa_mirror_1 in that run and 0.70 to 0.78 times one of um_fa_gla_1. Its 1224 transients took 391 core-seconds there. At the mirror adder's cost in the loaded run of 36244c4 (0.70 s) they would take about 860 core-seconds, 7 minutes of the build on two cores, and the four cells about 3300 core-seconds, 27 minutes, which is past the characterisation row's 25 minutes though the whole run would still end near 38 minutes. The ten cells of the core hold about 10,000 to 11,400 transients, which come to 56 to 64 core-minutes even at the idle cost of 0.34 s and to about twice that loaded, so the cheaper transient stays a condition for the rest of the core.

Levels benches
--------------

Sign-off runs each levels bench once for every corner, temperature, supply and mismatch sample that the cell's rows ask for. Each bench runs 98 times a sign-off run: tt and ss, tt and ss at -40 C and 125 C, tt at 1.14 V and 1.26 V, and 30 mismatch samples at tt at each of 25 C, -40 C and 125 C. A run is one ngspice process with eight operating points and one DC sweep of 1201 points. At commit c262033, one run at tt on one core took 1.54 s for um_fa_gla_1 and 0.85 s for um_maj3_gla_1 (``/usr/bin/time`` under ``taskset -c 3``), so the two benches cost about 235 core-seconds a sign-off run. ``taskset -c 0,1 signoff run signoff/umpire.toml --only spec`` at the same commit took 128 s of wall time, against the 64 s that the spec check took in a whole sign-off run on eight cores. The fault inv_f_oversized_margin runs the row gla_margin alone, at tt and ss.

Outside CI
----------

``make size`` runs outside CI. Its run on the tree of commit 36244c4, with ``--jobs 6`` on six cores beside a two-core CI run, took 1722 s. Each of its nine trials runs the kit's DRC once, ``signoff extract`` once, the gla_levels bench at the seven nominal points, two carry transients, and 90 mismatch runs of the bench when it meets every nominal bound. The rest is the pre-screen on schematic netlists.
