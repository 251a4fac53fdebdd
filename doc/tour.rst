Tour block
==========

The tour block (``blocks/tour.v``) instantiates every row cell of the library at least once and is the block that the routed check of sign-off judges. It registers two 4-bit operands and a carry in, and adds them four times: in a chain of four um_fa_gla_1 cells, which gives the registered sum and carry_out_fa, in a chain of four um_fa_mirror_1 cells, which gives sum_mirror and carry_out_mirror, in a chain of four um_fa_hampel_1 cells, which gives sum_hampel and carry_out_hampel, and in a carry chain of four um_maj3_gla_1 cells, which gives carry_out. ``bash blocks/tour/run.sh`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform through ``finish`` and copies ``6_final.odb`` and ``6_final.gds`` to ``build/tour/``.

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

In the route of the tree of commit 73e77bb (``build/tour/orfs/reports/ihp-sg13g2/tour/base/6_finish.rpt``), the longest path runs from the register of b[0] through the carry of three um_fa_gla_1 cells, about 0.67 ns each, and the sum of the fourth, 1.59 ns, to the register of sum[3]. It arrives at 4.02 ns and meets the 5 ns clock with 1.05 ns of slack. The same path arrived at 3.45 ns with 1.62 ns of slack in the route of commit 46fa87a, before the repair of commit 73e77bb.

Carry delay a bit
-----------------

``make tour-carry`` loads the routed block with its extracted parasitics and the typical Liberty into OpenROAD and reports, for each adder chain, the CI to CO delay of every bit for a carry rising and falling into the first bit. The figures below are the mean of the two middle bits. The row of um_fa_gla_1 comes from ``openroad -no_init -no_splash -exit blocks/tour_carry.tcl``, the step of ``make tour-carry``, on the route above, and the rows of the static adders from the route of commit 46fa87a, which the route above matches within 0.8 ps.

.. list-table:: CI to CO delay a bit in the routed tour block at tt
   :header-rows: 1

   * - chain
     - rising carry (ps)
     - falling carry (ps)
     - mean (ps)
   * - um_fa_gla_1
     - 657.4
     - 669.8
     - 663.6
   * - um_fa_mirror_1
     - 127.1
     - 138.0
     - 132.6
   * - um_fa_hampel_1
     - 130.1
     - 139.4
     - 134.7

The mirror adder carries 5.0 times faster than the ganged-logic adder, and the Hampel adder 4.9 times, 1.6% slower than the mirror adder. Before the repair of commit 73e77bb, um_fa_gla_1 took 677.2 ps a bit in the route of commit 46fa87a (680.5 ps rising and 673.8 ps falling). In the route before the Hampel chain was added (tree of commit 36244c4) the same chains took 678.2 ps and 135.7 ps, so a route moves these figures by a few picoseconds. Before the sizing loop, um_fa_gla_1 took 346.3 ps a bit here (365.5 ps rising and 327.1 ps falling) and the mirror adder 133.5 ps, but that adder decoded only at 25 C and at ss 125 C. OpenSTA runs with no case analysis, so it takes the slowest of the CI to CO arcs over every side state at each edge, which makes these figures larger than the delay of one side state. The delay from one CO to the next, which adds the wire between the cells, is within 0.7 ps of these figures.

Limits of the present block
---------------------------

The routed check judges the block's DRC and LVS and that it uses every row cell as drawn, not its timing. The flow's own ``make lvs`` is not run. The block is timed at tt only.
