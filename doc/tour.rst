Tour block
==========

The tour block (``blocks/tour.v``) instantiates every row cell of the library at least once and is the block that the routed check of sign-off judges. It registers two 4-bit operands and a carry in, and adds them twice: once in a chain of four um_fa_gla_1 cells, which gives the registered sum and carry_out_fa, and once in a carry chain of four um_maj3_gla_1 cells, which gives carry_out. ``bash blocks/tour/run.sh`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform through ``finish`` and copies ``6_final.odb`` and ``6_final.gds`` to ``build/tour/``.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - clock
     - 5 ns, inputs and outputs delayed by 20% of the period
   * - core utilisation
     - 20%, because the platform's TopMetal2 straps (40 um of strap from a 13.6 um offset) need a core wider than 53.6 um
   * - placement density
     - 0.60
   * - detailed routing seed
     - 7
   * - routing tracks, Metal1 to Metal5
     - 0.48 um vertical and 0.42 um horizontal from the die origin, on the cells' pin grid
   * - cores
     - ``NUM_CORES``, 2 unless set

The library cells are marked dont_touch after synthesis, so that the resizer can neither swap nor remove them. The hook ties their supply pins first, because ``global_connect`` skips an instance that is already marked.

Timing
------

The library cells reach Yosys and OpenROAD through the typical Liberty in ``views/lib``, which the platform takes from ``ADDITIONAL_TYP_LIBS`` only. Yosys keeps them as the library's cells, and OpenROAD times the carry chain with their arcs. The slow library is not loaded, because the platform reads the slow and fast lists only where ``CORNERS`` is set, and a cell missing from a corner would become dont-use.

In the route that the two-core CI run made at commit 57a5c69 (``build/tour/orfs/reports/ihp-sg13g2/tour/base/6_finish.rpt``), the longest path runs from the carry-in register through the carry of four um_fa_gla_1 cells, 0.36 ns each, and the sum of the last, 1.15 ns, to the register of sum[3]. It arrives at 2.60 ns and meets the 5 ns clock with 2.45 ns of slack.

Limits of the present block
---------------------------

The routed check judges the block's DRC and LVS and that it uses every row cell as drawn, not its timing. The flow's own ``make lvs`` is not run. The block is timed at tt only.
