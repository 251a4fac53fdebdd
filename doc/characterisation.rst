Characterisation
================

``umpire-adders characterise`` simulates every cell's extracted netlist (``build/extracted/CELL.spice``, written by ``signoff extract``) with ngspice and writes one Liberty library for each corner of the specification to ``build/lib``. ``make update-views`` copies the libraries to ``views/lib``, where they are committed, and writes the Verilog models again from the typical library. Sign-off simulates the same netlists again and compares its own figures with the tables.

Corners
-------

The corners are read from the locked specification, so the characteriser and sign-off never disagree on them. Both corners simulate the same extracted netlist with nominal wiring. The kit's resistor and capacitor corners change only resistor and MIM devices, which no cell contains, so they are not set.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS models
     - supply
     - temperature
     - library
   * - tt
     - ``cornerMOSlv.lib`` section ``mos_tt``
     - 1.2 V
     - 25 C
     - ``umpire_adders_tt_1p20V_25C``
   * - ss
     - ``cornerMOSlv.lib`` section ``mos_ss``
     - 1.08 V
     - 125 C
     - ``umpire_adders_ss_1p08V_125C``

The ss library does not bound the delay of um_fa_gla_1 below 125 C: with slow devices at 1.08 V and -40 C its sum arcs are slower than the ss tables, and no library covers that temperature.

Tables
------

Every delay, slew and energy table uses the kit's 7 by 7 grid of input slew (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns) and output load (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF). The input is a straight ramp, whose 20% to 80% time is the table's slew. Delays are taken between the 50% points of input and output, and output slews between 20% and 80%. slew_derate_from_library is 1.

An arc is one input's edge with the other inputs held in one side state. For each input and side state the characteriser evaluates the cell's function with the input low and high, and every output that differs follows the input, with a positive sense where it goes the same way. Each such arc is written as its own timing group with its ``when`` and its sense. A further timing group with no ``when`` holds, at each grid point, the delay and slew of the side state with the longest delay, and its sense is non_unate where the side states disagree. The Verilog models take their specify delays from the typical library at 0.0966 ns input slew and 0.0234 pF load, with an ``if`` path for each side state and an ``ifnone`` path for the group with no ``when``.

Runs
----

One ngspice process sweeps the 49 grid points of one arc. Each transient raises the input and lowers it again, so that it gives the output's rise and fall. Each edge is followed by a hold in which every moving output must settle within 10% of its rail. A measurement that does not find the output's 20%, 50% and 80% crossings, or an output that ends outside the band, stops the run with an error that names the cell, corner, arc and grid point.

Before the sweep, each arc is run once at the smallest slew with the largest load, with a 40 ns hold, and once with the least load, with a hold taken from the first run. At each grid point the hold is the input ramp plus three times the longest delay plus slew of the two runs, taken linearly between the two loads. Holds are whole picoseconds.

Each process runs on one thread in its own folder under ``build/char/CORNER/CELL``, and a pool runs at most as many processes as the machine gives the job cores. The ngspice init file is the kit's, with ``set num_threads=1`` added, because ngspice otherwise starts a second solver thread.

Time step
---------

The characteriser has three settings of the time step, which ``umpire-adders characterise --settings`` picks. The library's views come from the adaptive step. The fixed step is the one that the library used before, which ``umpire-adders cost`` times against the adaptive one, and the reference step is the fixed one made ten times finer, which ``make characterise-reference`` runs outside CI and ``make compare-reference`` holds the library to (see "Reference comparison" below).

.. list-table::
   :header-rows: 1

   * - setting
     - largest step of a sweep
     - largest step of the probes, at the largest and the least load
     - ngspice options
     - deck
   * - adaptive
     - the larger of an eighth of the fastest output slew and a quarter of the longest delay plus slew expected at the grid point's load, and no less than 1 ps
     - 100 ps at both
     - ``chgtol=1e-17 trtol=0.5``
     - ``alter`` sets each point's ramp and loads
   * - fixed
     - an eighth of the fastest output slew expected at the load, and no less than 1 ps
     - 10 ps and 1 ps
     - the kit's, which leave ngspice's own
     - the netlist is parsed again for each point
   * - reference
     - a tenth of the fixed step
     - 1 ps and 0.1 ps
     - the kit's
     - as fixed

The fixed step held every time point of a transient at its largest step, in the holds as well as on the edges: on um_fa_gla_1's arc from CI with A low and B high at tt, 97% to 99% of the steps at the least load were as long as the largest step. ngspice's own step control, which follows the local truncation error of every charge, left nothing to choose, because its default charge tolerance of 1e-14 C is about ten times the charge of a 1 fF load at 1.2 V, so the error allowed on a femtofarad node is larger than the node's whole charge. The adaptive step therefore sets ``chgtol`` to 1e-17 C, a hundredth of that charge, and ``trtol`` to 0.5 rather than 7, so that the error allowed is a fourteenth of ngspice's default. ngspice then takes short steps where a charge moves and long ones in the holds. The largest step only keeps a slow, smooth edge, which the error control would cross in a few long steps, sampled often enough for its crossings and its supply current. The probes give only the holds, the largest steps and the input charge, so both take steps of up to 100 ps.

The options were chosen by trials of single arcs against the same arcs of the reference run below: um_fa_gla_1's arc from CI with A low and B high at ss (the cost benchmark's arc), um_maj3_gla_1's arc from A with B low and C high at ss, whose slews came nearest their tolerance, and um_maj3_gla_1's arc from A with B high and C low at tt, whose energies at slow input edges came furthest from theirs. The trials ran on 2026-12-23 with the characteriser of commits 52d8957 to 935e48f and the options varied, from a script that was not committed. The cost of each is given as ngspice's count of Newton iterations over the arc's probes and sweep, because the speed of one core of this machine drifted by a fifth or more within a minute, so that run times of a few seconds could not tell the options apart. Each accuracy figure is the largest difference of its kind over the arc's tables as a share of the reference comparison's tolerance.

.. list-table::
   :header-rows: 1

   * - ``chgtol``, ``trtol``, probe step at the least load
     - Newton iterations, um_fa_gla_1 at ss
     - largest slew share, um_fa_gla_1 at ss and um_maj3_gla_1 at ss
     - largest energy share, um_maj3_gla_1 at tt
   * - the fixed step
     - 152,982
     - not run
     - not run
   * - 1e-18, 0.5, 10 ps
     - 73,626
     - 0.53, 0.63
     - 3.05
   * - 1e-18, 0.5, 100 ps
     - 69,087
     - 0.56, 0.63
     - not run
   * - 1e-18, 0.7, 100 ps
     - 62,962
     - 0.75, 1.11
     - not run
   * - 1e-17, 0.4, 10 ps
     - 66,078
     - 0.45, 0.50
     - 5.59
   * - 1e-17, 0.5, 10 ps
     - 62,781
     - 0.60, 0.65
     - 6.66
   * - 1e-17, 0.5, 100 ps, the adaptive step
     - 58,200
     - 0.61, 0.65
     - 6.66
   * - 1e-16, 0.3, 10 ps
     - 56,793
     - 0.43, 0.49
     - 16.6
   * - 1e-16, 0.5, 10 ps
     - 50,700
     - 0.65, 0.75
     - 27.9

A ``trtol`` of 0.7 put a slew of um_maj3_gla_1 outside its tolerance, and a ``chgtol`` of 1e-16 put the energies of the GLA cells at slow input edges 2.5 to 4 times further from the reference than 1e-17 did. The adaptive step takes 1e-17 and 0.5, at 38% of the fixed step's iterations, where 1e-18 needed 45% to 48%. Over the four cells at both corners, 1e-18 with the 10 ps probe step left 117 energies outside their tolerance against the 149 of the adaptive step, all of them in the same groups of the GLA cells (see "Reference comparison"), so the tighter tolerance would not have held those energies either.

In trials of um_fa_gla_1's arc at tt, a largest step of a quarter rather than an eighth of the fastest slew, a half rather than a quarter of the delay plus slew, or both, changed no share above by more than 0.003, because the truncation error, not the largest step, sets the steps on an edge. The energies of the GLA cells at slow input edges do follow the largest step: on um_maj3_gla_1's arc from A with B high and C low at tt, at 2.5 ns input slew into 180 fF, the rise's energy of -144.6 aJ in the reference came out 8.8 aJ higher with ``chgtol=1e-18 trtol=0.5`` and that point's largest step of 382 ps, and still 4.3 aJ higher at 50 ps, and only a 20 ps largest step (1390 time points against 338) came within the 2.9 aJ tolerance. A largest step of an input ramp's sixteenth or thirty-second cost the adder's arcs two to four times as much and left that energy where it was. With ``method=gear`` the adder's sweep took 28% longer than with the trapezoidal rule at the same options.

Three measurements let the longer steps keep the tables:

- A crossing of an output is taken on the cubic through the two points either side of it and one more point on each side, not on the straight line between the two. The input's crossing stays on the straight line, because the input is a straight ramp whose corners ngspice takes as time points. Taken at the times of an adaptive trial's points on um_fa_gla_1's falling sum at the least load, 2 ps to 9 ps apart on a 29 ps slew, the straight line through the reference wave put the slew 0.38 ps to 0.45 ps long, and the cubic 0.02 ps or less, in a trial whose script was not committed.
- The static current that the energy of an edge leaves out is the operating point's supply current in the input state before the edge, up to the input's 50% time, and in the state after it from then on, from the same operating points that give the leakage. A current read off the wave at the window's ends, as before, carried the ringing that a trapezoidal step leaves in the supply current, up to 0.4 uA at the end of a window of nanoseconds with the fixed step, which turned into errors of up to 25% in um_fa_gla_1's energies of 7 fJ to 9 fJ.
- A transient that ngspice aborts with a time step too small at one of its breakpoints (a corner of the input's ramps or its stop time) runs once more with its largest step 1% shorter. ngspice 45 aborts such a transient with a time step of about 1e-23 s after its waves are complete up to the breakpoint, and did so where the breakpoint lay a whole or half number of largest steps after the one before it: at the stop time of one transient of um_fa_hampel_1's arc from A with B high and CI low at ss with the fixed step, and at the end of the second ramp of one transient of um_fa_mirror_1's arc from CI with A low and B high at tt with the reference step. Both ran clean with the step 1% shorter. An abort at any other time, or a second one, stops the run with the error, and the first run's time is not counted in the core-seconds that the characteriser prints.

The adaptive deck sets each grid point's input wave and loads with ``alter`` on the sources and capacitors, where the other two parse the netlist and the kit's models again for each point (``alterparam`` and ``reset``). On the adder's arc above, the sweep of 49 points took 8.7 s one way and 10.6 s to 11.5 s the other, in runs of the same deck's two forms.

The holds stay as long as before, because a hold of quiet circuit now costs few steps: on the adder's arc, nine tenths or more of the points of a transient at the least load lay in the first quarter of the time after each of the input's two edges. The energy of an edge also needs the supply current settled by the window's end. Measures inside ngspice were not taken up, because the measurement in Python reads the waves in a small share of the time that ngspice takes to make them. Nor was a run shared among grid points: 49 transients of the adder stopped after 2 ps took 1.2 s in all, the parse and the kit's models included, against 9 s for the sweep, so a transient's set-up is a small share of its cost, and the rest is the devices' evaluation, about three Newton iterations at each of some 300 to 450 time points.

Reference comparison
--------------------

``make characterise-reference`` runs the characteriser with the reference step into ``build/reference/char`` and writes its libraries to ``build/reference/lib``. ``make compare-reference`` (``umpire-adders compare-reference``) then reads the libraries of ``build/lib`` and ``build/reference/lib`` at every corner and compares every entry of every delay, slew and energy table of every cell, each timing and internal_power group matched by its related pin and ``when``, and every capacitance and capacitance range of every input pin. A delay or slew agrees when it lies within 1% of the reference or 0.5 ps, whichever is larger, and an energy or capacitance when it lies within 2%. A cell, pin, group or table missing from either library, a table of another shape or index, or a file that does not parse stops the comparison with an error. It writes the largest difference of each kind as a share of its tolerance, and the entries outside the tolerance grouped by pin, to ``runs/reference_comparison.txt``, which is committed, and exits non-zero when any entry lies outside.

The reference run was started at 16:40 on 2026-12-23 with six workers on the tree that became commit 52d8957, whose reference step and measurements no later commit of this change alters. It took 39 minutes and 12,415 core-seconds for the four cells at both corners. A second reference run, with six workers on the tree of commit 73e77bb, whose cell um_fa_gla_1 changed, took 48.5 minutes and 15,719 core-seconds beside other runs. The table gives the comparison of the libraries of commit 73e77bb against that run (``runs/reference_comparison.txt``), that of the libraries of commit 935e48f against the first, and, run the same way, that of the libraries committed before the adaptive step (commit 8d8a43e), over 21,840 entries at each corner.

.. list-table::
   :header-rows: 1

   * - kind
     - adaptive step, 73e77bb
     - adaptive step, 935e48f
     - fixed step, 8d8a43e
   * - delay
     - none outside, the largest 18% of its tolerance
     - none outside, the largest 18% of its tolerance
     - 260 outside, the largest 199%
   * - slew
     - none outside, the largest 79%
     - none outside, the largest 79%
     - none outside, the largest 83%
   * - capacitance
     - none outside, the largest 6%
     - none outside, the largest 7%
     - none outside, the largest 5%
   * - energy
     - 108 outside, differences of at most 0.032 fJ
     - 149 outside, differences of at most 0.035 fJ
     - 3910 outside, differences of up to 12.7 fJ

The 108 energies outside their tolerance in the comparison of commit 73e77bb all belong to um_fa_gla_1's S (66 of them, at input slews of 0.6408 ns to 2.5074 ns, with reference values of 0.73 fJ to 1.50 fJ in size) and um_maj3_gla_1's X (42, at 2.5074 ns, 0.11 fJ to 0.57 fJ), as the 149 of commit 935e48f belonged to the same two outputs. These are small differences of large terms: the ganged stage of um_maj3_gla_1 draws about 35 uA at tt, so over an edge's window of 13 ns at 2.5 ns input slew the supply delivers about 0.54 pJ, and the energy of -0.145 fJ left after the static current and the load is three ten-thousandths of it. Its tolerance of 2.9 aJ asks the integral of the supply current to hold to five millionths, which the adaptive step does not reach at slow input edges (see "Time step" above). Those entries are listed as a miss in sign-off's pending list. The reference itself moved that energy by 0.14 aJ when that point's step was cut from 6.85 ps to 3 ps.

Energy, capacitance and leakage
-------------------------------

The energy of an edge is the supply's energy over its window, less the static current and, where the output rises, the load's CV². The static current before the input's 50% time is the operating point's current in the input state before the edge, and after it the one in the state after the edge. The GLA cells draw a static current that changes with the input state, and the current moves from one value to the other around the input's 50% time rather than at it, so a rise and a fall each carry an error from that step, and the two errors largely cancel in their sum. Where two outputs move in one transient, each internal_power group carries half of the energy.

An input's capacitance for each edge is the charge that its source delivers over the edge's window, divided by the supply. It is measured at the smallest slew and load in every side state. rise_capacitance and fall_capacitance are the largest values over the side states, the ranges give the least and the largest, and capacitance is the larger of the two edges.

Leakage is the supply current at the operating point of each input state, given with its ``when``, and cell_leakage_power is the mean over the states. In the GLA cells this is the static current of the ganged stage and its decoders, tens of microwatts, so the library's leakage unit is 1 nW.

Not given
---------

The libraries hold no internal power for an input edge that moves no output, no setup or hold (the cells are combinational), and no ``max_capacitance`` beyond the grid's largest load.
