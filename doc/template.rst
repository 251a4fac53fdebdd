Row template
============

Every cell of the library abuts sg13g2_stdcell in a CoreSite row. The numbers below are read from the kit's LEF, its technology LEF and the GDS of sg13g2_inv_1, and are held in the ``template`` section of ``rules/sg13g2.toml``. Before any cell is drawn, ``umpire_adders.template`` reads the same numbers from the kit's views again and refuses to draw when one of them differs. ``tests/test_template.py`` makes the same comparison.

Frame
-----

.. list-table::
   :header-rows: 1

   * - item
     - value
     - read from
   * - cell height
     - 3.78 um
     - SITE CoreSite in the kit's LEF
   * - site and width step
     - 0.48 um
     - SITE CoreSite in the kit's LEF
   * - VSS rail
     - Metal1, y = -0.22 to 0.22 um, full width
     - PIN VSS of sg13g2_inv_1
   * - VDD rail
     - Metal1, y = 3.56 to 4.00 um, full width
     - PIN VDD of sg13g2_inv_1
   * - taps
     - Activ, 0.30 um high, centred on each rail, full width
     - GDS of sg13g2_inv_1
   * - tap contacts
     - Cont, first at x = 0.16 um, then every 0.48 um
     - GDS of sg13g2_inv_1
   * - pSD over the VSS tap
     - y = -0.18 to 0.18 um, 0.07 um past each side
     - GDS of sg13g2_inv_1
   * - NWell
     - y = 1.75 to 4.17 um, 0.24 um past each side
     - GDS of sg13g2_inv_1
   * - pSD over the PMOS
     - y = 1.76 to 3.60 um, 0.07 um past each side
     - GDS of sg13g2_inv_1
   * - boundary
     - prBoundary (189/4) on the outline
     - GDS of sg13g2_inv_1
   * - vertical pin tracks
     - x = k · 0.48 um
     - PITCH of Metal2 in the technology LEF
   * - horizontal pin tracks
     - y = j · 0.42 um
     - PITCH of Metal1 in the technology LEF

Device rows
-----------

The frame and the rule table fix where transistors can stand. The NMOS row is aligned to its bottom edge and the PMOS row to its top edge, so that narrow devices leave the middle of the cell free for wiring.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - rule
   * - NMOS Activ, lowest edge
     - 0.48 um
     - pSD.j from the pSD over the VSS tap
   * - NMOS Activ, highest edge
     - 1.44 um
     - NW.d from the NWell
   * - PMOS Activ, lowest edge
     - 2.06 um
     - pSD.i from the pSD over the PMOS, and NW.c
   * - PMOS Activ, highest edge
     - 3.30 um
     - pSD.i to the top of the pSD over the PMOS
   * - Activ to a side edge
     - 0.11 um
     - pSD.c, less the 0.07 um of pSD past the side, which is more than half of Act.b
   * - signal Metal1
     - between y = 0.40 and 3.38 um
     - M1.b from the rails

Signal wires use the horizontal pin tracks from y = 0.84 um to 2.94 um, the only ones whose minimum-width wire keeps M1.b from both rails. Each signal pin covers at least one crossing of the pin tracks with room for a Via1 landing of 0.21 by 0.29 um in either direction, as the Via1 definitions of the technology LEF place it. ``umpire-adders lef`` refuses to write an abstract whose pin has no such crossing.

Columns
-------

A cell is a sequence of columns: diffusion columns, gate columns and breaks between Activ islands. Gate positions follow from the rules, not from the site grid. Only the cell width snaps to the site and the pins to the pin grid.

.. list-table::
   :header-rows: 1

   * - between
     - distance
     - rules
   * - a contact and the edge of a gate at least as wide as the column's Activ
     - 0.11 um
     - Cnt.f
   * - a contact and the edge of a narrower gate
     - 0.14 um
     - Cnt.c and Gat.d, so that the wider Activ of the column keeps Gat.d from the gate
   * - the Activ of two islands
     - 0.21 um
     - Act.b
   * - a contact and the end of its Activ
     - 0.07 um
     - Cnt.c

Two gates of minimum length with a contact between them therefore stand 0.51 um apart. A diffusion column is as high as its widest device or one contact, whichever is more, and a device narrower than one contact with its enclosure (0.30 um) is drawn with that column as its contact region.

A diffusion column may leave one row bare. Its diffusion then joins the two devices beside it with no contact, as in the series node of a stack, and the generator refuses a bare row that lacks a device on either side.

Crossings
---------

A net whose NMOS and PMOS diffusions are joined in Metal1 forms a wall from the bottom row to the top row, and a gate forms a wall of poly. Metal1 passes over a gate, and poly passes under a Metal1 wall wherever a contact on each side finds room. A single row of columns cannot always give every net a path in these two layers, and then a net crosses on Metal2.

um_fa_gla_1 needs two such crossings. The poly that joins INV_x to the three decoders may pass only under diffusion columns, so two of the three decoder outputs stand between Q gates, and D and F must cross the E and EN columns to reach the sum gate. Each crosses on one Metal2 wire between two Via1 landings, and the LEF abstract covers the Metal2 with OBS. Both wires lie below y = 1.7 um. The CO pin stands in their span at y = 2.94 um, so the router reaches it on Metal2 from above.

.. list-table::
   :header-rows: 1

   * - Via1 landing
     - size
     - rules
   * - Metal1
     - 0.21 by 0.29 um
     - V1.c on the sides and V1.c1 at the ends
   * - Metal2
     - 0.29 by 0.29 um
     - M2.c1 on every side, so the wire may leave in any direction
   * - Metal2 wire
     - 0.20 um wide, 0.21 um from other Metal2
     - M2.a and M2.b

E reaches INV_en without Metal2. The poly of INV_en runs left under the EN column to a contact in the gap between the E and EN columns, which E's Metal1 meets.
