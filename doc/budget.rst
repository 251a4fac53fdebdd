Budget
======

CI must finish within 60 minutes on two cores, and the plan gives it 55. The stages below are those that ``.ci/run`` prints. The build stage draws, extracts and abstracts every cell and routes the tour block, and the test stage runs ``make test``, which finds the route up to date, runs pytest and then the whole sign-off run with its planted faults. Characterisation is not part of CI yet, because the library has no characteriser.

Stage times
-----------

Both columns come from runs of commit bd395ba on 2026-12-22, each on a fresh clone beside the shared folder. The first is ``bash .ci/run`` on this machine, which has 8 cores. The second is ``HOME= taskset -c 0,1 bash .ci/run``, which holds the run to two cores and starts it with an empty HOME. Both ended with SIGNOFF OPEN and exit status 0.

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
   * - build (draw, extract, LEF, Verilog, tour block)
     - 41 s
     - 37 s
     - 5 min
   * - test (pytest and the sign-off run)
     - 17 s
     - 37 s
     - 20 min
   * - whole run
     - 63 s
     - 79 s
     - 55 min

The build stage is almost all routing. On the second clone, after ``make clean``, each step was timed alone under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
   * - ``make gds``, one cell
     - 0.3 s
   * - ``make extract``
     - 1.1 s
   * - ``make views`` (LEF and Verilog)
     - 0.8 s
   * - ``make tour``, synthesis to the final GDS
     - 36.8 s
   * - ``make pytest``
     - 0.7 s
   * - ``make signoff``
     - 36.1 s

In the sign-off run on two cores, drc, abutment, routed and logic took 16 s to 23 s each and the two rule faults 11 s together. These checks run side by side, and the whole sign-off run took 36 s on two cores against 15 s on eight.

Characterisation
----------------

The plan gives characterisation 50 core-minutes for ten cells at two corners. The characteriser that will log its transients and core-seconds for each cell and corner is not written yet, so this row has no measured figure.
