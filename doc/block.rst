Using ibdual in a block
=======================

ibdual cells are placed in rows of their own, on ``ibdual_site`` (0.48 by
5.04 um), which are stacked with the kit's CoreSite rows (0.48 by 3.78 um).
A block that uses both libraries is floorplanned on a hybrid site whose rows
alternate one CoreSite row and one flipped ``ibdual_site`` row, 8.82 um in
all. The flipped ibdual row shares its VDD rail with the kit row below it and
its VSS rail with the kit row above it. Rails, rail taps, NWell and pSD at
the shared edges are drawn as the kit draws them, so the rows stack without
spacing.

Hybrid site
-----------

``lef/ibdual_hybrid_site.lef`` defines the site::

   SITE ibdual_hybrid_site
     CLASS CORE ;
     SYMMETRY Y ;
     ROWPATTERN CoreSite N ibdual_site FS ;
     SIZE 0.48 BY 8.82 ;
   END ibdual_hybrid_site

It must be read after the kit's ``sg13g2_stdcell.lef``, which defines
CoreSite, and after ``lef/ibdual_site.lef``. ``initialize_floorplan -site
ibdual_hybrid_site`` then writes the alternating rows. It also writes rows
of the hybrid site itself (11 in the test block), which no ibdual cell uses.
The core's lower edge is snapped to the 8.82 um pattern.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - view
     - files
     - read by
   * - LEF
     - ``lef/ibdual_site.lef``, ``lef/CELL.lef`` for each cell, then
       ``lef/ibdual_hybrid_site.lef``
     - OpenROAD, after the kit's technology and cell LEF
   * - Liberty
     - ``lib/ibdual_typ_1p20V_25C.lib``, ``lib/ibdual_slow_1p08V_125C.lib``,
       ``lib/ibdual_fast_1p32V_m40C.lib``
     - Yosys and OpenSTA, beside the kit's Liberty of the same corner name
   * - GDS
     - ``build/gds/CELL.gds``, made by ``make layouts``
     - the GDS merge at the end of the flow
   * - Verilog
     - ``verilog/CELL.v``
     - simulation, and synthesis for ``ibdual_tap_1``, which has no Liberty

In OpenROAD-flow-scripts the LEF files go in ``ADDITIONAL_LEFS``, the GDS
files in ``ADDITIONAL_GDS`` and the Liberty files in the platform's
per-corner variables (``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS``,
``ADDITIONAL_FAST_LIBS``). In a run, ``ADDITIONAL_LIBS`` alone left an extra
cell unknown to synthesis. The IHP platform sets ``PLACE_SITE`` after the
design's configuration is read, so the design sets it with ``override``.

Flow settings
-------------

ibdual cells are instantiated in the RTL, never inferred. OpenROAD takes a
cell whose function is Z = A for a buffer, and the resizer would take
``ibdual_inv_1`` for an inverter, so a block flow must:

- mark every ibdual instance other than the flip-flop ``dont_touch`` before
  the first optimisation step (in OpenROAD-flow-scripts, a
  ``PRE_FLOORPLAN_TCL`` hook, before ``remove_buffers`` and
  ``eliminate_dead_logic``); the flip-flop is left free, because repair
  buffers its clock and reset nets and cannot reconnect a pin of a
  ``dont_touch`` instance (RSZ-3006 in global placement with four
  flip-flops on one reset net),
- join the instances' VDD and VSS pins with ``global_connect`` before they
  are marked, because ``global_connect`` skips ``dont_touch`` instances
  (warning ODB-0383) and leaves their rails unconnected in the netlist,
- put ``ibdual_*`` in ``DONT_USE_CELLS``, so that neither synthesis nor the
  resizer picks an ibdual master,
- name ``ibdual_fill_1`` and ``ibdual_fill_2`` beside the kit's fill cells in
  ``FILL_CELLS``, and no decap cell, because the kit's decap cells break
  M1.b.

Two steps of the IHP platform's flow fail on hybrid rows and are left out:
``balance_row_usage`` (``BALANCE_ROWS = 0``, which is the default) crashed
with signal 11, and ``improve_placement`` (``ENABLE_DPO = 0``) stopped with
"bad optional access". Detailed placement without them legalised the test
block.

Fill and taps
-------------

Every gap in an ibdual row must be filled with ``ibdual_fill_1`` and
``ibdual_fill_2``, which carry the template's rails, rail taps, rings, NWell
and pSD. A cell's NWell reaches 0.315 um past its edge, so two cells two
empty sites apart leave their NWells 0.33 um apart, against NW.b (0.62 um).
No NWell extension passes every gap, because gaps grow in steps of 0.48 um.
An ibdual row with an unfilled gap is outside the library's use. Gaps of one
and three empty sites happen to pass the kit's DRC, and the fill rule covers
them too.

Blocks need no tap cells, because every ibdual cell carries its own tap
rings. ``ibdual_tap_1`` is for the ends of a row of fill and for signoff.

Routed test block
-----------------

``rtl/cellblock.v`` is a small block that holds every row cell of the
library, routed through OpenROAD-flow-scripts on the IHP platform with the
configuration and hooks in ``flow/cellblock/``. Its register holds two data
copies in kit flip-flops and a third copy written through ``ibdual_sv_1``
into ``ibdual_dfrbpq_1``. Each bit is voted by ``ibdual_maj3_1`` and inverted
by ``ibdual_inv_1``. The clock tree's buffers are kit cells.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - port
     - width
     - direction
     - description
   * - ``clk``
     - 1
     - input
     - clock, rising edge
   * - ``rst_n``
     - 1
     - input
     - asynchronous reset, active low
   * - ``d_a``, ``d_b``
     - 4
     - input
     - data copies
   * - ``q``
     - 4
     - output
     - voted register value
   * - ``q_n``
     - 4
     - output
     - ``q`` inverted

The die is 150 by 150 um with the core from 25 to 125 um, because the IHP
platform's power ring needs a core of about 100 um. The power grid is the
platform's, with Metal1 rails that follow the rows of both heights. The SDC
sets a 4.0 ns clock. ``flow/cellblock/gaps.tcl`` fixes ``invert0``,
``agree0``, ``vote0`` and ``tap0`` in the middle ibdual row with one, two and
three empty sites between them, which the filler step fills, so that the
kit's DRC sees fill cells between ibdual neighbours in every routed block.

``make block`` empties ``build/cellblock`` and runs the flow. A failing step
stops it with the step's log named. ``python3 -m ibdual.block`` then reads the
synthesised netlist and the final DEF. It fails when the count of instances
of any ibdual master other than fill differs between the two, when a row cell
of the library has no instance, when an ibdual cell is unplaced, when any
site of an ibdual row is empty, and when the block lacks a filled gap of one,
two or three sites between two ibdual cells. The final Verilog leaves out
cells with no Liberty, such as the tap, so the final counts are read from the
DEF. signoff's routed check then runs the kit's DRC and LVS on the block's
GDS.

``make block`` and ``signoff run signoff/ibdual.toml`` on commit 12eff32
gave the following.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - result
   * - ibdual instances
     - 4 ``ibdual_inv_1``, 4 ``ibdual_maj3_1``, 4 ``ibdual_sv_1``,
       4 ``ibdual_dfrbpq_1``, 1 ``ibdual_tap_1``, the same counts as
       synthesised
   * - ibdual fill
     - 994 ``ibdual_fill_2`` and 15 ``ibdual_fill_1`` in 11 rows of 207
       sites, no empty site
   * - kit instances
     - 8 ``sg13g2_dfrbpq_1``, 3 ``sg13g2_buf_4`` of the clock tree,
       2 ``sg13g2_buf_1`` from repair, 1008 ``sg13g2_fill_2`` and 13
       ``sg13g2_fill_1``
   * - filled gaps between ibdual cells
     - one each of 1, 2 and 3 sites, two of 7 sites
   * - signoff routed
     - kit DRC with no violation, LVS with 580 devices matched
   * - flow time, 8 cores
     - 120 s wall, 436 s CPU

What the flow leaves out
------------------------

The test block proves placement, routing, fill, DRC and LVS of the cells in
hybrid rows. Its timing is analysed at the typical corner only, with no
signoff check of timing, and antennas and metal density are not checked.
Its configuration gives the flow the typical and slow Liberty files, not the
fast one.
Metal density fill (``USE_FILL``), an IO ring and a seal ring are not added.
The kit's own DRC and LVS targets of the flow are not used, since signoff
runs the kit's decks on the GDS.
