Budget
======

CI must finish within 60 minutes on two cores, and the plan gives it 55. The stages below are those that ``.ci/run`` prints. The build stage draws, extracts, characterises and abstracts every cell and routes the tour block. The test stage runs ``make test``, which finds the Liberty and the route up to date, runs pytest and then the whole sign-off run with its planted faults.

Stage times
-----------

Both columns come from runs of commit 1362f97 on 2026-12-22, each on a fresh clone beside the shared folder. The first is ``bash .ci/run`` on this machine, which has 8 cores. The second is ``HOME= taskset -c 0,1 bash .ci/run``, which holds the run to two cores and starts it with an empty HOME. Both ended with SIGNOFF OPEN and exit status 0.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores
     - 2 cores
     - plan, on 2 cores
   * - install (Python environment from PyPI)
     - 5 s
     - 5 s
     - 3 min
   * - build (draw, extract, characterise, LEF, Verilog, tour block)
     - 67 s
     - 118 s
     - 30 min
   * - test (pytest and the sign-off run)
     - 23 s
     - 48 s
     - 20 min
   * - whole run
     - 95 s
     - 171 s
     - 55 min

On the clone of the two-core run, each step below was then timed again alone under ``taskset -c 0,1``. The tour block is the rest of the build stage, about 40 s, as in the previous landing.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
   * - ``make characterise``, after removing ``build/lib``
     - 75.6 s
   * - ``make pytest``
     - 3.4 s
   * - ``make signoff``
     - 47.6 s

In that sign-off run on two cores, logic, arcs and spec took 25 s to 34 s each and the two rule faults 14 s. These checks run side by side.

Characterisation
----------------

The plan gives characterisation 50 core-minutes for ten cells at two corners. ``umpire-adders characterise`` prints the transients and the core-seconds of ngspice (the sum of the wall time of its single-thread processes) for each cell and corner. The two-core CI run above printed these.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - transients
     - core-seconds
   * - um_maj3_gla_1
     - tt
     - 312
     - 66.3
   * - um_maj3_gla_1
     - ss
     - 312
     - 73.9

Of the 312 transients, 294 are the 49 grid points of six arcs, 6 are the probes at the largest load, and 12 are the probes at the least load, which also give the input charge in every side state. A transient of the sweep holds both edges of one grid point. The probes at the least load run with a 1 ps step over the whole hold, and cost the most per transient.

``umpire-adders cost`` times one transient of two um_maj3_gla_1 in a chain (28 extracted transistors) at the grid's slowest point, 2.5074 ns into 300 fF, with 15 ns holds and a 0.1 ns step. It runs five transients in one process and subtracts a run with none. Three runs at commit 1362f97, each on one core, gave 0.122 s, 0.122 s and 0.125 s at tt, and 0.115 s, 0.117 s and 0.118 s at ss.

A full adder has twelve arcs (three inputs, four side states each), so its sweep has 588 transients a corner, about twice the majority cell's. At the majority cell's 0.21 s to 0.24 s a transient, ten such cells at two corners take about 45 to 50 core-minutes, which is the whole of the plan's row. A cell whose transients cost more than the majority cell's therefore needs a coarser step or shorter holds, and the table above must show its figures when it lands.
