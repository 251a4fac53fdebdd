Cells
=====

The library holds full adders and a majority gate for the CoreSite rows of sg13g2_stdcell. Every cell is one row high and a whole number of 0.48 um sites wide, with the frame that the Row template document gives, and abuts sg13g2_stdcell cells in a row. Each topology carries its own cell_footprint, which all its drives share, so that the resizer can change the drive of a cell but never its topology.

.. list-table:: Cells of the library
   :header-rows: 1

   * - cell
     - function
     - transistors
     - footprint
     - width (sites)
     - area (um²)
   * - um_fa_gla_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI), from a quaternary ganged node
     - 26
     - um_fa_gla
     - 31
     - 56.2464
   * - um_fa_mirror_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI), static mirror adder
     - 28
     - um_fa_mirror
     - 17
     - 30.8448
   * - um_maj3_gla_1
     - X = maj(A, B, C), from a quaternary ganged node
     - 14
     - um_maj3_gla
     - 18
     - 32.6592

The transistors are counted in the cell's schematic. The footprint is the cell_footprint of the typical Liberty, and the width and area follow from the SIZE of the committed LEF. um_fa_mirror_1 meets the specification's area goal of 32 um² (17 sites).

Area
----

A full adder of the library is compared with the bit that Yosys builds from sg13g2_stdcell alone. That bit is one full-adder expression (``assign {co, s} = a + b + ci;``), synthesised as the ihp-sg13g2 platform of OpenROAD-flow-scripts synthesises a block. The coarse and fine steps of ``synth`` are followed by ``abc`` with the platform's speed script, driver cell, load and dont-use cells, against the kit's typical Liberty. The area is the cell area that ``stat -liberty`` reports, without wiring, taps or fill. Yosys proves the mapped netlist equivalent to the expression in the same run.

.. list-table:: Area of one full-adder bit
   :header-rows: 1

   * - full adder
     - made of
     - area against the sg13g2_stdcell bit
   * - um_fa_gla_1
     - one library cell
     - 1.069
   * - um_fa_mirror_1
     - one library cell
     - 0.586
   * - sg13g2_stdcell bit
     - one sg13g2_a21oi_1, two sg13g2_nor2_1 and two sg13g2_xnor2_1, together 29 sites and 52.6176 um²
     - 1

Running ``extract_fa`` before ``abc``, as the platform does when it maps adders to a library, gives the same five cells. um_fa_gla_1 is therefore two sites wider than the bit that the flow builds without it, and um_fa_mirror_1 twelve sites narrower.

The sg13g2_stdcell figures come from ``make fa-area`` on the tree of commit 10bc84e, which ran Yosys 0.69 against revision 0.1.4 of the kit's typical sg13g2_stdcell Liberty (1.20 V, 25 C). An earlier run of the same script with its Liberty path pointed at revision 0.1.3, which the platform carries, gave the same cells with and without ``extract_fa``.

Mirror adder
------------

um_fa_mirror_1 is the static 28-transistor mirror adder. Its carry gate forms CN, the inverse of the carry, with a pull-down of A·B in series and of CI in series with A and B in parallel. Its sum gate forms SN, the inverse of the sum, with a pull-down of A·B·CI in series and of CN in series with A, B and CI in parallel. Each pull-up is a copy of its pull-down, which the self-duality of majority and three-input parity allows, so that no path has more than three devices in series. Two inverters with the sizes of sg13g2_inv_1 give CO and S.

.. list-table:: Devices of um_fa_mirror_1
   :header-rows: 1

   * - devices
     - function
     - NMOS width (um)
     - PMOS width (um)
   * - MNCCI, MPCCI
     - carry gate, CI
     - 0.60
     - 1.22
   * - MNCA2, MNCB2, MPCA2, MPCB2
     - carry gate, A and B in series with CI
     - 0.60
     - 1.02
   * - MNCA1, MNCB1, MPCA1, MPCB1
     - carry gate, A·B
     - 0.15
     - 0.15
   * - MNS*, MPS* except MNS and MPS
     - sum gate
     - 0.30
     - 0.31
   * - MNCO, MPCO and MNS, MPS
     - output inverters for CO and S
     - 0.74
     - 1.12

Every channel is 0.13 um long. The widths were found by ``make size-chain``, which steps the widths of the four groups of the table above from a first guess and simulates an eight-bit ripple chain of the schematic at tt for each point. Every bit propagates (A high, B low), CI of the first bit rises and falls with a 100 ps ramp, and each bit is loaded by the CI pin of the next and by its own sum gate. The delay a bit is the time from CO of bit 1 to CO of bit 7, divided by six, and the search takes the slower edge. A point is simulated only when the cell's generator draws it in at most 17 sites. The first guess (``cells/um_fa_mirror_1.start.cdl``) took 113.6 ps rising and 148.5 ps falling. The search tried 193 points, of which the generator refused 78, and the chosen point takes 100.0 ps rising and 100.3 ps falling. Its three nearest rivals lie within 0.4 ps of it, so the optimum is flat. The table of every point is ``cells/um_fa_mirror_1.sizing.csv``, which ``make size-chain`` wrote on the tree of commit 10bc84e. An earlier run with the same generator and first guess, before that commit, gave the same table.

The series A·B devices went to the least Activ width, because the A·B branch only loads CN and the carry never travels through it. The parallel NMOS stopped at 0.60 um, 10 nm inside the generator's range, which the section below gives, and the parallel PMOS at 1.02 um, 10 nm inside it.

Layout
------

The generator places the devices in two islands of diffusion: the carry inverter and the carry gate, then the sum gate and the sum inverter, with CO and S on the outer columns. Every inner diffusion column has one contact, whose Metal1 takes its endcaps on the sides, so that wires can run close above the NMOS and below the PMOS contacts. The nodes that the parallel branches share in the carry and sum gates are joined on one level above the NMOS contacts and on one below the PMOS contacts. Between those levels run four tracks: A, CI, B and CN. CI lies on a pin row, so that its pin needs no stub. CN and SN cross these tracks on a short vertical Metal2 riser at their own column, which the LEF carries as an obstruction. The node between the first two series devices of the sum gate is a tight column, with the two gates at the poly space, which keeps the cell within 17 sites.

Each gate contact is placed by the stack at the shift nearest its gate that keeps the poly space to every other gate and contact and the Activ spaces to every diffusion. This sets the generator's range, because a contact on the A track lies close to the NMOS row and one on the B or CN track close to the PMOS row.

.. list-table:: Range of the mirror adder's generator
   :header-rows: 1

   * - devices
     - widest drawn (um)
     - limited by
   * - NMOS whose gate is A
     - 0.61
     - the contact on the A track
   * - PMOS whose gate is B
     - 1.03
     - the contact on the B track
   * - PMOS of the sum gate
     - 0.67
     - the contact of MPSCN on the CN track
   * - MNCCI and MPCCI
     - 0.96 and 1.24, the rows
     - nothing else

Below 0.30 um in the sum gate and the parallel devices, the cell grows past 17 sites or the B pin finds no place. The search held every point to this range by drawing it, and a point outside it was recorded as refused. The generator was also drawn at the three nearest rivals of the chosen point and at the widest and narrowest corners of its range, which ``tests/cases/drc/sizes.toml`` lists. ``make drc-cases`` draws these cases under their own names and checks them with ``signoff run signoff/cases.toml --only drc``. The five cases passed the kit's DRC, and their LVS (``--only lvs``, which CI does not run) also passed, before the widths were fixed.

Carry delay after extraction
----------------------------

The same chain, run on the extracted netlist at tt, is compared with the typical Liberty's CI to CO arc of one bit at the side state A = 1, B = 0. The table is read at the chain's slew at CO of bit 4 and at a load of one CI pin.

.. list-table:: CI to CO delay a bit of um_fa_mirror_1 at tt
   :header-rows: 1

   * - source
     - rising carry (ps)
     - falling carry (ps)
   * - eight-bit chain of the schematic
     - 100.0
     - 100.3
   * - eight-bit chain of the extracted netlist
     - 118.7
     - 117.6
   * - typical Liberty at the chain's slew (42.6 ps rising, 39.0 ps falling) and one CI pin (6.38 fF rising, 6.44 fF falling)
     - 111.8
     - 113.2

The extracted wiring adds about 18% to the schematic's carry. The chain and the Liberty table agree within 6%. The chain differs from the table's own simulation in its input edge, which is the previous bit's output rather than a straight ramp. ``test_extracted_chain_agrees_with_the_typical_liberty`` in ``tests/test_chain.py`` holds both adders to 8% and refuses a table twice as slow. ``test_extracted_chain_refuses_swapped_edges`` refuses a table with its rise and fall exchanged for um_fa_gla_1, whose edges differ by 11%, but not for um_fa_mirror_1, whose edges differ by 1%. That case is a listed miss in the pending list of sign-off. The chain figures come from ``umpire-adders size-chain um_fa_mirror_1 --netlist build/extracted/um_fa_mirror_1.spice --lib views/lib/umpire_adders_tt_1p20V_25C.lib`` on the tree of commit 7e771fc.
