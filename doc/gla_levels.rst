Ganged-node levels
==================

A ganged-logic cell works only while the four rest levels of its node Q stay apart and every decoder's threshold lies between the two levels beside it. The levels benches measure this on the extracted netlist of each cell, with nominal wiring, and print the figures that the GLA rows of the specification judge. The gla_levels bench holds um_fa_gla_1, and the maj3_levels bench holds um_maj3_gla_1. Both are ``python -m umpire_adders.benches.levels CELL``, which sign-off runs as a [[bench]] command at every corner, temperature, supply and mismatch sample that a row asks for.

Method
------

The bench writes one ngspice deck around the extracted netlist. It first takes an operating point in each of the eight input states and reads the level of Q, the settled level of every output and the current drawn from VDD. A source is then connected to Q inside the cell through a resistor of 1e15 ohm, which the deck lowers to 1 mohm, and a DC sweep of that source from 0 V to VDD in 1 mV steps gives each decoder's output with its real load. A decoder's threshold is the Q voltage at which its output crosses VDD/2, interpolated between sweep points. Both parts come from one parse of the netlist, so a mismatch sample draws its devices once for the levels and the thresholds alike.

The level qk is that of the states with k inputs high. Decoder k (INV_d for k = 0, INV_e for k = 1, INV_f for k = 2) has two margins. The upper one is qk less the threshold, and the lower one is the threshold less q(k+1). Each takes the state of its level nearest the threshold, so all eight states count. margin_min_mv is the least of the six margins of the adder, or of the two of the majority cell. output_errors counts the settled outputs of the eight states that miss the truth table or lie more than 10% of VDD from their rail. The static current figures are the largest current over the eight states (idd_max_ua) and that current over the cell width of the committed LEF (idd_per_width_max).

A bench run that cannot produce a figure fails. A missing state line, an unreadable number, an ngspice error, a missing sweep column or a decoder output that does not cross VDD/2 exactly once each stop the run with one line that names the cell and the corner.

Every figure below comes from ``signoff run signoff/umpire.toml --only spec`` at commit c262033 on 2026-12-22, read from the output of each bench run. The ss corner is slow devices at 1.08 V and 125 C. The mismatch samples are sign-off's 30 fixed seeds at tt.

um_fa_gla_1
-----------

um_fa_gla_1 is now sized by its sizing loop, and the figures of the bench at every point of its rows (Q in each state, thresholds, margins, supply current and mismatch) are given in the document "Sizing of the GLA adder", section "Levels at every point", from the levels table and the sign-off run of commit 73e77bb.

Trial 0 of ``runs/gla_sizing.csv``, which the sizing loop measures again in every run, holds the cell's first sizes, chosen at tt 25 C and ss 125 C alone, with INV_d's NMOS of 1.50 um drawn as the cell's stack of two devices half as long. The bench gives it least margins of 62.0 mV at tt and 53.0 mV at ss, but -4.3 mV at tt -40 C, -49.7 mV at tt 125 C and -118.6 mV at ss -40 C, with up to six outputs wrong. Cold moved the thresholds of INV_d and INV_f toward the middle while the levels spread, and heat moved them the other way, because both decoders paired a long device with a short one of the other polarity.

um_maj3_gla_1
-------------

.. list-table:: Q and the supply current in each input state (A, B, C)
   :header-rows: 1

   * - state
     - Q at tt (V)
     - current at tt (uA)
     - Q at ss (V)
     - current at ss (uA)
   * - 000
     - 1.1315
     - 14.216
     - 1.0295
     - 6.981
   * - 001, 010, 100
     - 0.8916
     - 34.494
     - 0.8524
     - 17.437
   * - 011, 101, 110
     - 0.2630
     - 30.764
     - 0.2663
     - 16.433
   * - 111
     - 0.0478
     - 9.660
     - 0.0429
     - 4.746

INV_e's threshold is 0.5750 V at tt and 0.5367 V at ss. Its upper and lower margins are 316.6 mV and 311.9 mV at tt, and 315.8 mV and 270.4 mV at ss. The largest current is 34.494 uA at tt, 3.992 uA/um of the 8.64 um cell, and 17.437 uA at ss. X settles on its rail in all eight states at both corners. Over the 30 mismatch samples at tt the least margin ranged from 277.5 mV to 310.8 mV, with no output missed.

At -40 C and 125 C the cell keeps at least 238.9 mV (tt, 125 C) and decodes every state, and the largest current per width is 4.660 uA/um (tt, -40 C). With the supply at 1.14 V and 1.26 V the least margin is 295.5 mV. Over 30 mismatch samples at each of -40 C and 125 C the least margin is 206.2 mV, with no output missed.

Checks of the bench
-------------------

Each kind of figure was compared at one point at tt with a second simulation, in ``tests/test_levels.py``.

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - agreement
   * - q_100_v of both cells
     - a transient from the far rail (0 V for the majority cell, VDD for the adder) that settles by 50 ns
     - 0.2 mV
   * - threshold_e_v of um_maj3_gla_1, threshold_f_v of um_fa_gla_1
     - a falling ramp of Q over 60 us, against the bench's rising sweep
     - 0.3 mV
   * - idd_000_ua of um_maj3_gla_1
     - the NMOS of INV_x alone, biased at q0, which carries all the current in that state
     - within 1%, never below
   * - idd_100_ua of um_fa_gla_1
     - the current returned through VSS at the end of a settled transient
     - 1%

The adder's ground-return transient uses Gear integration. With ngspice's default trapezoidal method, the supply currents of the adder at rest ring between about 48.0 uA and 50.4 uA with a period near 11 ns while Q, D and E stay within 10 uV, so a static current read from a transient is taken with Gear integration.

The unit tests of the bench give margins of 25.1 mV and 24.9 mV and currents of 5.801 uA/um and 5.799 uA/um, outputs 1 mV inside and outside the 10% band, the least margin and the largest current in both orders, and a missing, garbled or non-crossing ngspice output, which must fail.

Levels table
------------

``umpire-adders levels`` runs the levels bench of each GLA cell on its extracted netlist at the points and seeds at which the cell's rows are judged, stretch rows included, with the rows of the sign-off configuration beside those of the locked specification that it includes, and writes ``runs/levels_um_fa_gla_1.csv`` and ``runs/levels_um_maj3_gla_1.csv``. A row without samples gives a line at each corner, or at the corners it names, with the temperatures and supplies of its ``at`` table in place of the corner's own. A row with samples gives a line at tt, or at the corners it names, for each of the sizing loop's seeds 1001 to 1030 with the kit's mismatch models. These are not sign-off's seeds, so the sample lines differ from the mismatch figures above. um_maj3_gla_1 has 97 lines, the seven nominal points of its rows followed by 30 samples at each of tt 25 C, -40 C and 125 C. um_fa_gla_1 has 157, with 30 samples more at each of ss -40 C and ss 125 C for the project's rows gla_*_mismatch_slow.

.. list-table:: Columns of a levels table
   :header-rows: 1

   * - column
     - content
   * - process, vdd_v, temp_c
     - the point
   * - seed
     - the mismatch seed, empty at a nominal point
   * - rows
     - the rows that the line serves, separated by spaces
   * - the remaining columns
     - the figures that the bench prints, in its order and to its printed digits

The second line of the file names the netlist and the sha256 of its bytes. A test holds that hash to the netlist that the build extracts, so the table must be written again whenever the cell changes. The command writes a table only after all of its runs have succeeded, and two runs on one netlist give identical files.

The committed tables were written by ``make levels`` on the extracted netlists of commit 73e77bb. ``umpire-adders levels --jobs 4`` wrote them again byte for byte on that tree in 51 s for both cells, while a six-worker characterisation shared the eight cores. Their nominal lines agree to the printed digit with the tables of the document "Sizing of the GLA adder", section "Levels at every point", and with the figures of um_maj3_gla_1 above.

Fault
-----

inv_f_oversized_margin lengthens MPF, the PMOS of INV_f, 2.5 times in the CDL (0.13 um to 0.32 um at the sizes of the sizing loop). Its patch comes from ``tests/faults/inv_f_patch.py``, as the patch of inv_f_oversized_logic does with 24 times, and the sizing loop's write-back writes both again. The weaker pull-up lowers INV_f's threshold toward q3. In the sign-off run of the tree of commit 73e77bb, spec:gla_margin caught it with a least margin of 35.4 mV at tt and 6.5 mV at ss, and inv_f_oversized_logic failed logic in three steps of S at tt. At the first sizes the same multiple (0.70 um to 1.75 um) gave 41.1 mV at tt and 16.5 mV at ss at commit c262033. That multiple was chosen at the first sizes from the bench run on copies of the extracted netlist with MPF lengthened 1.5 to 6 times, from a script that was not committed.
