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
