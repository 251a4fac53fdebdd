Rule table
==========

``rules/sg13g2.toml`` holds every dimension that the generators draw with. The generators and the layout primitives contain no bare dimension, and ``tests/test_layout.py`` fails on a numeric literal in them other than 0, 1, 2 and the unit factors.

Entries
-------

Each entry of the ``rule`` section names a quantity of the generators and has these fields.

.. list-table::
   :header-rows: 1

   * - field
     - content
   * - ``rule``
     - the rule's name in the kit's KLayout DRC deck (Gat.a, M1.b, Cnt.f)
   * - ``key``
     - the key under which the deck reads the value from its technology JSON (Gat_a)
   * - ``value``
     - the value in um, or in um² for an area
   * - ``reason``
     - only where the value differs from the deck's, the reason for the design value

The ``template`` section holds the row template (see the row template document) and the ``layer`` section the GDS layer and datatype of each drawing layer, with the name of the deck's layer definition that reads it.

The test
--------

``make test-rules`` runs ``tests/test_rules.py``, which loads the deck's default technology JSON (whose values win over the kit's modified JSON in the deck) and the output statements of every rule file of the deck. The test fails when an entry

- is below the deck's value of a minimum rule, or above the deck's value of a maximum rule,
- differs from an exact rule (Cnt.a, V1.a) in either direction,
- differs from the deck's value and gives no reason,
- names a rule that the deck does not output, or a key that its JSON lacks,
- names a rule whose description says neither minimum nor maximum, or whose quoted value differs from the JSON,
- lacks a field, or holds a value that is not a number.

Whether a rule is a minimum, a maximum or an exact value is read from the description that the deck prints with the rule. The deck writes the rules of Metal2 to Metal5 once, in a loop over the metal numbers, so the reader names them M2.a to M5.a (and so on) from the list of layers and the start number of that loop. ``umpire-adders rules`` prints the same disagreements together with those of the row template.

Planted faults
--------------

The sign-off configuration plants ``tests/faults/rule_loosened.patch`` in a copy of the project. The patch loosens Cnt.f from 0.11 um to 0.10 um. Two entries use it.

.. list-table::
   :header-rows: 1

   * - entry
     - build
     - must fail
   * - rule_loosened_drc
     - ``make gds`` redraws the cells only
     - the kit's DRC, at every gate that stands at Cnt.f from a contact
   * - rule_loosened_table
     - none
     - ``make test-rules``, which must print "below the deck's minimum"
