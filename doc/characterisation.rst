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

Tables
------

Every delay, slew and energy table uses the kit's 7 by 7 grid of input slew (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns) and output load (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF). The input is a straight ramp, whose 20% to 80% time is the table's slew. Delays are taken between the 50% points of input and output, and output slews between 20% and 80%. slew_derate_from_library is 1.

An arc is one input's edge with the other inputs held in one side state. For each input and side state the characteriser evaluates the cell's function with the input low and high, and every output that differs follows the input, with a positive sense where it goes the same way. Each such arc is written as its own timing group with its ``when`` and its sense. A further timing group with no ``when`` holds, at each grid point, the delay and slew of the side state with the longest delay, and its sense is non_unate where the side states disagree. The Verilog models take their specify delays from the typical library at 0.0966 ns input slew and 0.0234 pF load, with an ``if`` path for each side state and an ``ifnone`` path for the group with no ``when``.

Runs
----

One ngspice process sweeps the 49 grid points of one arc. Each transient raises the input and lowers it again, so that it gives the output's rise and fall. Each edge is followed by a hold in which every moving output must settle within 10% of its rail. A measurement that does not find the output's 20%, 50% and 80% crossings, or an output that ends outside the band, stops the run with an error that names the cell, corner, arc and grid point.

The hold and the time step follow the slew and the expected delay. Before the sweep, each arc is run once at the smallest slew with the largest load, with a 40 ns hold, and once with the least load, with a hold taken from the first run. At each grid point the hold is the input ramp plus three times the longest delay plus slew of the two runs, taken linearly between the two loads. The largest time step is an eighth of the fastest output slew at that load, and no less than 1 ps. Holds are whole picoseconds, because a breakpoint that falls between two picoseconds once stopped a run at ss with a time step too small.

ngspice 45 can also report a time step too small after it has accepted a transient's stop time, with a step of about 1e-23 s, and then aborts a transient whose waves are complete. It does so when the stop time falls on the steps that ngspice takes after the input's last breakpoint, which it did in one of the 49 transients of um_fa_hampel_1's A arc with B high and CI low at ss. The same transient ran clean with its stop time half a step later, and failed again with it one, two or three whole steps later. When every such report of a sweep falls on the stop time of one of its transients, the sweep is run once more with those transients carried half a time step past their stop time, and their windows and measurements still end at the stop time. A report at any other time, or a second failure, stops the run with the error. The first run's time is not counted in the core-seconds that the characteriser prints.

Each process runs on one thread in its own folder under ``build/char/CORNER/CELL``, and a pool runs at most as many processes as the machine gives the job cores. The ngspice init file is the kit's, with ``set num_threads=1`` added, because ngspice otherwise starts a second solver thread.

Energy, capacitance and leakage
-------------------------------

The energy of an edge is the supply's energy over its window, less the static current and, where the output rises, the load's CV². The static current before the input's 50% time is the one at the window's start, and after it the one at the window's end. The GLA cells draw a static current that changes with the input state, so a rise and a fall each carry an error from that step, and the two errors largely cancel in their sum. Where two outputs move in one transient, each internal_power group carries half of the energy.

An input's capacitance for each edge is the charge that its source delivers over the edge's window, divided by the supply. It is measured at the smallest slew and load in every side state. rise_capacitance and fall_capacitance are the largest values over the side states, the ranges give the least and the largest, and capacitance is the larger of the two edges.

Leakage is the supply current at the operating point of each input state, given with its ``when``, and cell_leakage_power is the mean over the states. In the GLA cells this is the static current of the ganged stage and its decoders, tens of microwatts, so the library's leakage unit is 1 nW.

Not given
---------

The libraries hold no internal power for an input edge that moves no output, no setup or hold (the cells are combinational), and no ``max_capacitance`` beyond the grid's largest load.
