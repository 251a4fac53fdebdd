Datasheets
==========

Every cell of the sign-off configuration has a one-page datasheet in ``doc/cells``: CELL.rst, with a picture of its layout (CELL_layout.png) and a plot of its carry arc (CELL_carry.png) beside it. ``umpire-adders datasheet`` writes them into ``build/datasheets/cells`` and renders each page to HTML in ``build/datasheets/html``. ``make datasheets`` runs it as the last step of ``make all``, and ``make update-views`` copies the pages and pictures into ``doc/cells``, where they are committed. The [[rebuilt]] entries of the sign-off configuration compare the committed pages and pictures with the built ones byte for byte.

Sources
-------

The generator reads only files that exist before sign-off runs, and it never simulates.

.. list-table::
   :header-rows: 1

   * - key
     - file
     - gives
   * - C
     - ``cells/CELL.cdl``
     - the transistor count
   * - F
     - ``views/lef/CELL.lef``
     - width, sites and area
   * - T, S
     - the committed typical and slow Liberty files
     - footprint, pin capacitance, delays, slews, leakage and internal energy
   * - G
     - ``build/gds/CELL.gds``
     - the layout picture
   * - Q
     - ``runs/levels_CELL.csv``, for a GLA cell
     - the levels of Q, the margins and currents at every point of the cell's rows
   * - L
     - ``signoff/umpire.limits.toml``, for a GLA cell
     - the rows and their limits
   * - K
     - ``runs/fa_bit.csv``, for a static full adder
     - area, carry delay and input capacitance of the sg13g2_stdcell bit

Every figure of a page names its source by key, and the page ends with a table of its sources, each with the first 16 hex digits of its SHA-256 and the command that made it. No page names a commit or a sign-off run, so building the pages again on the same tree gives the same bytes. The generator checks and renders every page before it writes any file, so a missing or garbled input stops it with an error that names the file, and the output folder is left as it was.

The levels table is written by ``umpire-adders levels`` (``make levels``), which the document "Ganged-node levels", section "Levels table", describes. It names the SHA-256 of the extracted netlist that it measured. The generator refuses a table whose netlist hash differs from that of ``build/extracted/CELL.spice``, and a test holds the committed tables to the extracted netlists, so a changed cell needs ``make levels`` before its page can be built. The kit's bit comes from ``make fa-area``, which the document "Cells", section "Area", describes.

Content
-------

A page gives the function and the cell's structure, the transistor count, the width in sites, the area and the footprint, and for a GLA cell its departure from the paper (the restored output) with its reason. A table holds the truth table beside each input's rise and fall capacitance at tt, with the Liberty's range over side states. The layout picture and the carry plot share one band of the page.

Timing is given for every pin pair at three points of the Liberty grid: the smallest input slew and load, the middle point and the largest. The middle point is the grid point nearest, on a log scale, to a ripple chain of the cell. In that chain the carry output drives four of the cell's own carry-input pins (the larger of their rise and fall capacitance at tt) at the output slew that it gives itself, found by starting from the smallest slew and taking the slower edge's output slew twelve times. For each pin pair and corner the page takes the side state and output edge that are slowest at the middle point, and gives that group's delay and output slew at all three points. The chain's own carry delay is read between grid points by bilinear interpolation and printed under the plot. The plot shows the carry arc's delay against load at the middle slew at tt and ss, in the slowest side state, with the chain marked.

The leakage is that of the worst input state at each corner. The switching energy is that of an edge on the carry input in the slowest side state at the middle point, summed over every output that the edge moves. The characteriser splits an edge's energy evenly among those outputs and subtracts the loads' CV², so the sum is the energy inside the cell.

A GLA cell's page gives each row that the levels table measures at its binding line, the line nearest the row's limit (the least value of a min row, the largest of a max row, the first line on a tie), with the levels q0 to q3 and the least margin there. The rows are those of the sign-off configuration (``signoff/umpire.toml``, source P) beside those of the locked specification that it includes (source L). A row judged on the mean less three sample deviations of its samples (statistic = "3sigma") is given at the point whose samples come nearest its limit, with that statistic as its value and no levels or margin, because no one sample holds them. Rows of output errors that find no wrong output anywhere are named in one sentence instead, as every output_errors row where each of them is clean. The mismatch samples of the table use the sizing loop's seeds 1001 to 1030, so they differ from sign-off's. A static full adder's page compares its area, carry delay and input capacitance at tt at the middle point with um_fa_gla_1 and with the bit that Yosys maps to sg13g2_stdcell alone. The majority cell's comparison with the kit's gates for its function comes with the script that maps every function of the library to the kit's gates. The GLA adder's own page gives no comparison table, because a third table of rows would take it past the page bound, so its comparison with the kit's bit stands on the pages of the static adders.

The full tables are in the Liberty files, and the levels of every state at every point of um_fa_gla_1 in the document "Sizing of the GLA adder", section "Levels at every point", which the pages cite.

Page bound
----------

A page is one A4 page at 10 pt on 12.5 pt lines with 20 mm margins. The text area is 170 mm by 257 mm, which holds 58 lines. The generator and ``tests/test_datasheet.py`` count a page from its docutils tree as follows.

.. list-table::
   :header-rows: 1

   * - block
     - lines
   * - heading or paragraph
     - its characters over 95, rounded up
   * - table
     - its title, and one line for each row, or more where the widest entry of every column with two characters between columns passes 95 characters
   * - band of pictures
     - the tallest picture's height over 257/58 mm, rounded up
   * - between two blocks
     - half a line

The generator refuses a page of more than 58 lines and a picture of more than 100 kB. The pages that ``make datasheets`` built on the tree of commit 73e77bb, equal to the committed ones, fill 57.5 lines for um_fa_gla_1, 48.5 for um_maj3_gla_1, 46 for um_fa_hampel_1 and 45 for um_fa_mirror_1.

Pictures
--------

The layout is drawn by the klayout module's LayoutView from the built GDS with the kit's layer properties (``sg13g2.lyp``), on a white background, with no grid or text, at 200 dots an inch and the cell's LEF size. The plot is drawn by matplotlib with the Agg backend in DejaVu Sans at the same resolution, with no software tag in the PNG. Both bands are 17.5 mm high. The versions of klayout, matplotlib, Pillow and docutils are pinned in the project's install, because each of them decides the bytes of a picture or a page.

Rendering
---------

Each page is rendered to HTML with docutils, and any message of docutils at warning level or above stops the generator.

Checks
------

``tests/test_datasheet.py`` holds every committed page to the bound and every picture to 100 kB, and compares each kind of figure that sign-off does not simulate again at one point with a second calculation.

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - result
   * - carry delay of um_fa_mirror_1's chain at tt, between grid points
     - bilinear interpolation of the Liberty's CI to CO table written out in the test, at 117.1 ps and 25.765 fF
     - 202.5 ps both, and the other edge differs by more than 2 ps
   * - energy of a CI edge of um_fa_mirror_1 with B high at the middle point at tt
     - the supply charge of a transient of the extracted netlist with a 0.5 ps step, less the rising output's CV²
     - 11.80 fJ on the page against 11.83 fJ rising, 17.62 fJ against 17.63 fJ falling, within 3%
   * - leakage of um_fa_gla_1's worst input state (!A&!B&CI) at tt
     - an operating point of the extracted netlist
     - 56.14 uW both, within 1%

The same file tests the choices in both orders of unequal values (the slowest side state and edge, the worst leakage state, the least margin and the largest current of a row, and the point whose samples have the least mean less three deviations), the mean less three deviations written out for three samples, the nearest grid point on a log scale, the edge energy's outputs, and the errors of a spread over one sample or over a line without a seed, a statistic that a page cannot state, a cell missing from the Liberty, a garbled table, a levels table of another netlist, a missing GDS and a garbled report of the kit's bit, each of which leaves the output folder as it was. The figures above come from those tests, read from their values with a short script that was not committed, on the tree of commit 4d7db2a for um_fa_mirror_1, whose views have not changed since, and on that of commit 73e77bb for um_fa_gla_1.
