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
     - 27
     - um_fa_gla
     - 50
     - 90.72
   * - um_fa_mirror_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI), static mirror adder
     - 28
     - um_fa_mirror
     - 17
     - 30.8448
   * - um_fa_hampel_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI), static complementary adder
     - 28
     - um_fa_hampel
     - 19
     - 34.4736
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
     - 1.724
   * - um_fa_mirror_1
     - one library cell
     - 0.586
   * - um_fa_hampel_1
     - one library cell
     - 0.655
   * - sg13g2_stdcell bit
     - one sg13g2_a21oi_1, two sg13g2_nor2_1 and two sg13g2_xnor2_1, together 29 sites and 52.6176 um²
     - 1

Running ``extract_fa`` before ``abc``, as the platform does when it maps adders to a library, gives the same five cells. um_fa_gla_1, at the sizes of its sizing loop (doc "Sizing of the GLA adder"), is therefore 21 sites wider than the bit that the flow builds without it, um_fa_mirror_1 twelve sites narrower and um_fa_hampel_1 ten sites narrower. At its first sizes, which decoded only at 25 C and at ss 125 C, um_fa_gla_1 was 31 sites wide (1.069 of the bit).

The sg13g2_stdcell figures come from ``make fa-area`` on the tree of commit 10bc84e, which ran Yosys 0.69 against revision 0.1.4 of the kit's typical sg13g2_stdcell Liberty (1.20 V, 25 C). An earlier run of the same script with its Liberty path pointed at revision 0.1.3, which the platform carries, gave the same cells with and without ``extract_fa``.

``make fa-area`` also writes ``runs/fa_bit.csv``, which the datasheets read. For the bit mapped without ``extract_fa``, it holds the area and cells above, the CI to CO delay at every point of the library's 7 by 7 grid of input transition on ci and load on co, and the rise and fall capacitance of each input. OpenSTA times the mapped netlist against the same typical Liberty with no wire load, with the input transition set on ci alone and a zero input transition on a and b. The delay is the arrival at co of the worse CI edge. The capacitance of an input is the sum of the rise_capacitance, or of the fall_capacitance, of the kit pins on its net. The second line of the file names the Liberty under ``$PDK_ROOT`` with its SHA-256 digest, and the script leaves the file as it was when a tool fails or a figure cannot be read.

.. list-table:: Carry delay and CI capacitance of the sg13g2_stdcell bit
   :header-rows: 1

   * - figure
     - value
   * - CI to CO delay at 0.0966 ns on ci and 0.0234 pF on co
     - 262.02 ps
   * - rise capacitance of ci
     - 11.6531 fF
   * - fall capacitance of ci
     - 11.6997 fF

The worse edge is a rising CI, whose path runs through A1 of the sg13g2_a21oi_1 and B of the second sg13g2_nor2_1. OpenSTA loads an internal net with the upper end of each kit pin's capacitance range rather than with its rise_capacitance or fall_capacitance, which puts this delay 0.8% above a calculation with the latter. ``tests/test_fa_bit.py`` holds the delay at this point within 2% to a calculation from the kit's tables that the test writes out. The figures come from ``make fa-area`` on the tree of commit 4d7db2a, which ran Yosys 0.69 and OpenSTA 3.1.0 against revision 0.1.4 of the kit's typical Liberty.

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

A random draw of twelve mutants of the committed schematic (seed 1224) drew three sizes inside this range with DRC errors: MPSCN or MPSCI1 alone 0.62 um wide, and MNCA1 alone 0.26 um long. Each grew the cell by a site, which brought the S pin closer to its column than M1.b allows, and MPSCI1 also left less than Act.c of its diffusion past its gate beside the tight column. The generator now fills a gap narrower than M1.b between an output pin and its column, and a tight column keeps the wider device's 0.23 um of diffusion where its two gates differ in width, as a bare column already did. Both repairs leave every committed cell and every earlier size case unchanged, byte for byte. The three sizes are cases of ``make drc-cases`` and pass the kit's DRC and LVS.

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

The extracted wiring adds about 18% to the schematic's carry. The chain and the Liberty table agree within 6%. The chain differs from the table's own simulation in its input edge, which is the previous bit's output rather than a straight ramp. ``test_extracted_chain_agrees_with_the_typical_liberty`` in ``tests/test_chain.py`` holds both adders to 8% and refuses a table twice as slow. ``test_extracted_chain_refuses_swapped_edges`` would refuse a table with its rise and fall exchanged, but the rising and falling carry differ by only 1% in the mirror adder and by 2% in um_fa_gla_1, so it passes the exchanged table for both. On the tree of commit 73e77bb, ``umpire-adders size-chain um_fa_gla_1 --netlist build/extracted/um_fa_gla_1.spice --lib views/lib/umpire_adders_tt_1p20V_25C.lib`` gave um_fa_gla_1 657.3 ps rising and 674.1 ps falling a bit on the extracted chain, against 654.7 ps and 667.2 ps in its typical Liberty. Both cases are listed misses in the pending list of sign-off, and no cell now guards the edges of this check. The GLA chain runs 8 ns in each direction, against 4 ns for the mirror adder, because a GLA bit takes about 0.7 ns. The chain figures come from ``umpire-adders size-chain um_fa_mirror_1 --netlist build/extracted/um_fa_mirror_1.spice --lib views/lib/umpire_adders_tt_1p20V_25C.lib`` on the tree of commit 7e771fc.

Hampel adder
------------

um_fa_hampel_1 is the 28-transistor complementary adder that Schultz and Smith compare with their ganged-logic adder. The schematic figure of the paper is not in its text copy, so the topology follows the paper's description (a carry gate, a sum gate that reuses the inverted carry, and output inverters) and the standard complementary adder. The pull-downs are those of the mirror adder. Each pull-up is the series-parallel dual of its pull-down: (A + B)·(CI + A·B) from VDD to CN in the carry gate, and (A + B + CI)·(CN + A·B·CI) from VDD to SN in the sum gate, which puts up to four PMOS in series in the sum gate against three in the mirror adder. Two inverters with the sizes of sg13g2_inv_1 give CO and S. ``tests/test_topology.py`` reduces each gate's networks of the schematic to series-parallel form and holds every pull-up of um_fa_hampel_1 to the dual of its pull-down. A Hampel schematic whose carry pull-up is the mirror adder's copy fails it, and the mirror adder's own pull-ups come out as copies.

.. list-table:: Devices of um_fa_hampel_1
   :header-rows: 1

   * - devices
     - function
     - NMOS width (um)
     - PMOS width (um)
   * - MNCCI, MPCCI
     - carry gate, CI
     - 0.60
     - 1.20
   * - MNCA2, MNCB2, MPCA2, MPCB2
     - carry gate, A and B in parallel
     - 0.60
     - 1.02
   * - MNCA1, MNCB1, MPCA1, MPCB1
     - carry gate, A and B in series
     - 0.30
     - 0.31
   * - MNS*, MPS* except MNS and MPS
     - sum gate
     - 0.30
     - 0.31
   * - MNCO, MPCO and MNS, MPS
     - output inverters for CO and S
     - 0.74
     - 1.12

Every channel is 0.13 um long. The widths were found by ``make size-chain-hampel``, the mirror adder's search on the same eight-bit chain from the same first guess (``cells/um_fa_hampel_1.start.cdl``), with every point drawn by the cell's own generator in at most 19 sites. The carry path in the propagating state is the same in both adders (CI in series with the parallel A and B devices, in each row), so the first guess took 113.6 ps rising and 148.1 ps falling, as the mirror adder's did. The search tried 202 points, of which the generator refused 86, and the chosen point takes 103.7 ps rising and 104.1 ps falling, against 100.0 ps and 100.3 ps for the mirror adder. Its three nearest rivals lie within 0.8 ps of it. The table of every point is ``cells/um_fa_hampel_1.sizing.csv``, which ``make size-chain-hampel`` wrote on the working tree that became commit 46fa87a. A second run there and a third on the tree of commit f5b989f, after the generator's two repairs, gave the same table byte for byte.

The series A·B devices stopped at 0.30 um, not at the least Activ width as in the mirror adder, because narrower ones leave the B pin with no grid column on its track.

Hampel layout
~~~~~~~~~~~~~

The generator draws the mirror adder's columns and tracks, in the same order, with the same inputs, pins, CN track and join levels, from the same routines. Two things differ. The dual pull-ups share their nodes in other places than the pull-downs, so the carry gate's PMOS row starts on PC2 where the mirror adder's starts on VDD, and the sum gate's ends on PS3. The PMOS join level therefore passes the CN and SN columns, and CN and SN rise on Metal2 all the way to a Via1 landing on their PMOS contact, whose Metal1 is grown to meet M1.d. The carry inverter and the sum inverter can no longer share diffusion with the gate beside them, so the cell has three islands of diffusion where the mirror adder has two, and it is two sites wider, 19 sites (34.4736 um²).

.. list-table:: Range of the Hampel adder's generator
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

Below 0.30 um in the carry gate's parallel and series devices the B pin finds no grid column on its track, and below 0.30 um in the sum gate the cell grows to 20 sites. The search held every point to this range and to 19 sites by drawing it. The three nearest rivals of the chosen point, the widest and the narrowest corners of the range are cases of ``make drc-cases``, and all five pass the kit's DRC and LVS. Two random draws of 24 single-device mutants of the committed schematic (seeds 1225 and 1226, widths anywhere in the row and lengths from 0.13 um to 0.50 um) were drawn and checked with signoff's drc and lvs. The generator refused three of the second draw with an error naming the device, and drew the other 45. Before the two repairs of the mirror adder's section above, ten of the first draw's 24 failed DRC (nine with the M1.b notch at the S pin of a 20-site cell, one with Act.c beside the tight column). After them all 45 passed DRC and LVS. One of each kind is a case of ``make drc-cases``. The draws themselves were run from a script that is not committed.

um_fa_hampel_1 abuts every cell of the library in every pair and flip in the abutment check of sign-off, and its four-bit chain in the tour block routes clean.

Carry delay after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: CI to CO delay a bit of um_fa_hampel_1 at tt
   :header-rows: 1

   * - source
     - rising carry (ps)
     - falling carry (ps)
   * - eight-bit chain of the schematic
     - 103.7
     - 104.1
   * - eight-bit chain of the extracted netlist
     - 123.5
     - 121.8
   * - typical Liberty at the chain's slew (43.1 ps rising, 40.1 ps falling) and one CI pin (6.36 fF rising, 6.42 fF falling)
     - 116.3
     - 117.1

The extracted Hampel adder carries 4% to 5% slower than the extracted mirror adder. ``test_extracted_chain_agrees_with_the_typical_liberty`` holds its chain to its table within 8%, and, as for the other two adders, the check of swapped edges cannot tell its rise from its fall, which differ by 0.6% in the table (a listed miss). The figures come from ``umpire-adders size-chain um_fa_hampel_1 --netlist build/extracted/um_fa_hampel_1.spice --lib views/lib/umpire_adders_tt_1p20V_25C.lib`` and ``--netlist cells/um_fa_hampel_1.cdl`` on the tree of commit 46fa87a.

Input capacitance
-----------------

The paper reports that each input of the ganged-logic adder drives only one inverter, so that its input capacitance is much lower than the Hampel adder's, a six-fold reduction in its process. The committed typical Liberty gives the figures below, the largest over side states of the charge that the input draws over its swing. ``umpire-adders input-caps`` prints them with their ratios to um_fa_hampel_1 from ``views/lib/umpire_adders_tt_1p20V_25C.lib``. The rows of um_fa_gla_1 and their ratios come from that command on the tree of commit 73e77bb, and the rows of the other two adders from the same command on the tree of commit 46fa87a. The present Liberty gives the pins of those two adders within 0.007 fF of their rows.

.. list-table:: Input capacitance at tt
   :header-rows: 1

   * - cell
     - pin
     - rise (fF)
     - fall (fF)
     - rise against um_fa_hampel_1
     - fall against um_fa_hampel_1
   * - um_fa_gla_1
     - A
     - 4.682
     - 4.680
     - 0.591
     - 0.608
   * - um_fa_gla_1
     - B
     - 4.776
     - 4.774
     - 0.584
     - 0.583
   * - um_fa_gla_1
     - CI
     - 4.805
     - 4.803
     - 0.756
     - 0.749
   * - um_fa_mirror_1
     - A
     - 7.631
     - 7.426
     - 0.963
     - 0.964
   * - um_fa_mirror_1
     - B
     - 7.726
     - 7.735
     - 0.944
     - 0.944
   * - um_fa_mirror_1
     - CI
     - 6.376
     - 6.444
     - 1.003
     - 1.003
   * - um_fa_hampel_1
     - A
     - 7.923
     - 7.703
     - 1
     - 1
   * - um_fa_hampel_1
     - B
     - 8.188
     - 8.198
     - 1
     - 1
   * - um_fa_hampel_1
     - CI
     - 6.355
     - 6.422
     - 1
     - 1

At 1.2 V the ganged-logic adder loads a driver about 0.6 times as much as the Hampel adder on A and B, and 0.75 times as much on CI, a reduction of 1.3 to 1.7 times, not six. Each input still drives one inverter, but the sizing loop made INV_a, INV_b and INV_c long-channel devices to hold the levels of Q from -40 C to 125 C (the document "Sizing of the GLA adder"), and their gates carry the charge. The mirror and Hampel adders have the same pull-downs and widths within a few percent on the carry path, so their pins differ by at most 6%.

The ratio on CI was measured a second time by a method the characteriser does not use. ``capacitance.slow_ramp`` raises CI over 10 ns and lowers it again on the extracted netlist in each of the four side states of A and B, lets ngspice integrate the current of CI's source over each edge with its own ``.meas tran ... INTEG``, and takes the largest charge over side states divided by the supply. On the tree of commit 73e77bb it gave 4.806 fF rising and 4.805 fF falling for um_fa_gla_1 and 6.333 fF and 6.335 fF for um_fa_hampel_1, a ratio of 0.759 rising and 0.758 falling against 0.756 and 0.749 from the Liberty. ``tests/test_capacitance.py`` holds each cell's CI and the GLA adder's ratio to the mirror and Hampel adders within 10% of the Liberty, which catches a factor of 2. Both methods measure the same charge on the same netlist and models, so the comparison checks the characteriser's windows, signs and units, not the extraction.

GLA adder layout
----------------

The generator places um_fa_gla_1 in five islands of diffusion: the ganged stage with INV_x and INV_d, the decoders INV_f and INV_e, the EN and CO inverters, the sum gate, and the output inverter. A folded device can part an island in two, as the folding rules below describe. At the committed sizes MNX takes two fingers, and the break after them leaves INV_d in an island of its own, so the cell has six. Q is one Metal1 wire over the ganged stage, and Q's poly runs on the middle track from INV_x to INV_e. D and F reach the sum gate on Metal2.

INV_d's NMOS is drawn as the series NMOS of a NAND gate is. After the VSS column, MND1 stands alone in the NMOS row. The next column is bare DN diffusion in the NMOS row and a VDD contact in the PMOS row. MND2 and MPD share the gate column after it, and the D column follows. MND1's poly is carried up to the middle track, where Q's poly joins it. MND1 and MND2 are never folded, and the generator refuses either one wider than the NMOS row (0.96 um). MPD wider than the PMOS row (1.24 um) is folded alone. Its first finger shares the gate column with MND2, and the other fingers continue in the PMOS row past the D column.

.. list-table:: Range of the GLA adder's generator
   :header-rows: 1

   * - devices
     - width (um)
     - length (um)
   * - MNA to MPF except MND1 and MND2 (the ganged stage, INV_x and the decoders)
     - 0.15 to 2.4
     - 0.13 to 20
   * - MND1 and MND2 (the series NMOS of INV_d)
     - 0.15 to the row, 0.96
     - 0.13 to 20
   * - MNEN to MPS (the EN and CO inverters, the sum gate and the output inverter)
     - 0.15 to the row, 0.96 for NMOS and 1.24 for PMOS
     - 0.13 to 0.5

A width must lie on the 5 nm grid and a length on a multiple of 10 nm, since each gate is centred on its column. The generator refuses any other size and names the line of the schematic. Lengths reach 20 um so that the generator draws the inv_f_oversized_logic fault, which makes MPF 24 times as long as the committed schematic (3.12 um at the committed sizes, 16.8 um at the first ones).

A device wider than its row is drawn as the fewest fingers that fit the row, with widths as equal as the grid allows that sum to the device's width exactly. The fingers share diffusion and alternate the columns on either side of the gate, so the stack holds copies of those columns. An odd count of fingers ends on the right column itself, and an even count on a copy of the left one. That copy ends the island where the right column has no other gate. Where the left column has no other gate, the fingers start on a copy of the right column instead, and otherwise a break parts the last copy from the right column. A row whose device fits takes one finger, the one that touches the fewest copies of a signal column. The fingers' gates are joined by poly on the middle track, and each copy of a signal column is joined to its column in Metal1. The schematic keeps one device of the whole width, because the LVS of sign-off merges parallel devices.

The generator checks three parts of the wiring against the drawn stack, and draws a part whose committed form no longer keeps its spaces in a spread form, with columns moved apart where it needs room. At the committed sizes all three parts keep their committed form.

.. list-table:: Committed and spread wiring of um_fa_gla_1
   :header-rows: 1

   * - part
     - committed form
     - spread form
   * - inputs and Q
     - A on the middle track left of INV_a, B on the track below it right of INV_b and CI on the track above it left of INV_c, each on a poly stub from its gate, and Q on the middle track
     - each pin over the first finger of its gate on the middle track, with that finger moved onto a vertical track, and Q on a wire above the pins
   * - E to INV_en
     - a contact on the track above the middle one, between INV_e and the EN column
     - the same contact on the middle track, with INV_en moved right until it fits
   * - sum gate
     - SN, F and SP1 stacked between the rows, the contacts of MNSD and MNSF on the SN and F levels, and Metal2 jumpers that land beside them
     - the contacts of MNSD and MNSF on pads between SN and SP1, which D and F reach on Metal2 from above and from below, with the VDD contacts of MPSD and MPSE kept clear of SP1

Three repairs apply to every form. Beside a column that is bare in a row, the wider device keeps the 0.23 um of diffusion past its gate that Act.c asks for. A gap narrower than M1.b between two pads on one wire is filled. The poly of a row that ends short of a bridge or a contact pad of its own gate by less than Gat.b is carried to it.

``tests/cases/drc/sizes.toml`` lists 19 cases of um_fa_gla_1. Four are mutants of the committed schematic that drew DRC errors before these repairs (MPSD 0.28 um wide, MNSF 0.26 um long, MNSD and MNSE 0.18 um wide). Eight are the corners of the range, two sets of folded widths, a point of the schematic search and the longest gates. Where those cases make the ganged stage and the decoders 2.4 um or 0.97 um wide, MND1 and MND2 are 0.96 um, the widest that the generator draws. The last seven size INV_d alone. Three set its series NMOS at 0.15 by 0.13 um, 0.96 um wide or 2.5 um long, beside MPD at 1.50 by 0.32 um in two fingers. Four set MPD beside the stack, as one device 1.24 um or 0.15 um wide and in two fingers at 1.25 um and 2.4 um. On the tree of commit 73e77bb, ``umpire-adders draw-cases`` followed by ``signoff run signoff/cases.toml --only drc`` (the steps of ``make drc-cases``) passed all 19 in the kit's DRC, and ``--only lvs``, which CI does not run, passed them in LVS.
