Cell template
=============

Every ibdual row cell is placed on ``ibdual_site``, which is 0.48 um wide and
5.04 um high. The height is twelve Metal1 tracks of 0.42 um, three more than
the kit's row, and gives the NMOS and the PMOS region each a closed tap ring.
A cell is a whole number of sites wide, and every site holds one Metal2 track.

Rule values are held in ``rules/sg13g2.toml``. A row taken from the kit is
named by the kit's deck key (for example ``Act_b`` or ``NW_e``) and is held at
or above the deck's value when ``ibdual.rules`` loads the table. A row of the
template carries a written reason. Every layout script draws its cell through
``ibdual.template``, which derives the coordinates below from those rows.

Vertical stack
--------------

Coordinates are cell coordinates in um, with the VSS edge at y = 0 and the
VDD edge at y = 5.04.

.. list-table::
   :header-rows: 1
   :widths: 22 16 10 10 42

   * - feature
     - layer
     - bottom
     - top
     - note
   * - VSS rail
     - Metal1
     - -0.22
     - 0.22
     - centred on the edge, as in the kit
   * - VSS rail tap
     - Activ, p+
     - -0.15
     - 0.15
     - contacts 0.16 um on every Metal2 column (x = 0.24 + 0.48 k),
       straddling the edge
   * - NMOS Activ
     - Activ, n+
     - 0.51
     - 1.45 at most
     - up to 0.94 um of device width
   * - NMOS poly contact band
     - GatPoly
     - 1.52
     - 1.82
     - contacts centred at y = 1.67
   * - mid p-strip
     - Activ, p+
     - 1.89
     - 2.04
     - 0.15 um, no contacts
   * - NWell
     - NWell
     - 2.28
     - 5.43
     - top 0.39 um past the VDD edge, as the kit draws it
   * - mid n-strip
     - Activ, n+
     - 2.52
     - 2.67
     - 0.15 um, no contacts
   * - PMOS poly contact band
     - GatPoly
     - 2.74
     - 3.04
     - contacts centred at y = 2.89
   * - PMOS Activ
     - Activ, p+
     - 3.11 at least
     - 4.53
     - up to 1.42 um of device width
   * - VDD rail tap
     - Activ, n+
     - 4.89
     - 5.19
     - contacts as at VSS
   * - VDD rail
     - Metal1
     - 4.82
     - 5.26
     - centred on the edge, as in the kit

NMOS Activ is drawn up from 0.51 um and PMOS Activ down from 4.53 um, and a
narrower device leaves the room next to its poly contact band free. The mid
strips carry no contacts. Each is tied to its rail tap through the side
strips of its ring.

Rings
-----

The NMOS ring is p+ Activ closed around every NMOS of the cell. It is formed
by the VSS rail tap, the mid p-strip and two side strips 0.15 um wide, centred
on the left and right cell edges, which run from the rail tap up to the top
of the mid p-strip. The PMOS ring is n+ Activ closed in the same way around
every PMOS, formed by the VDD rail tap, the mid n-strip and two side strips
from the mid n-strip up to the rail tap.

Poly never crosses a ring strip. Every input therefore has one poly contact in
the NMOS band and one in the PMOS band, and the two are joined on Metal1.

Implants and well
-----------------

pSD covers the VSS rail tap band from y = -0.18 to 0.18, which is 0.03 um
past the tap Activ as in the kit. Along each p+ side strip it reaches 0.315 um
on both sides of the cell edge, up to y = 2.17. Over the mid p-strip it covers
a band from 1.86 to 2.17. The band is 0.31 um high, the ``pSD_a`` minimum,
although the strip under it is only 0.15 um.

A cell with PMOS adds pSD over its PMOS region, from 0.155 um inside each side
edge and from y = 2.70 to 4.86. The inset keeps the PMOS implants of two
abutted cells ``pSD_b`` (0.31 um) apart across the n+ side strip.

NWell reaches 0.315 um past each side edge, which is half the n+ side strip
plus ``NW_e``.

Devices must keep the following distances from a side edge, and
``ibdual.template`` refuses a device drawn closer.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - shape
     - least distance (um)
     - set by
   * - NMOS Activ
     - 0.495
     - side pSD (0.315 um) plus ``pSD_d``
   * - NMOS gate
     - 0.615
     - side pSD plus ``pSD_j``
   * - PMOS Activ
     - 0.335
     - PMOS pSD inset (0.155 um) plus ``pSD_c``
   * - PMOS gate
     - 0.455
     - PMOS pSD inset plus ``pSD_i``

Pins and boundary
-----------------

Pins are drawn on Metal1 only. Each pin is at least 0.21 um wide and holds a
Via1 on one of the 0.48 um Metal2 columns. Every shape that crosses a cell
edge is symmetric about that edge, and abutted or flipped neighbours overlap
exactly.

Rows
----

Abutted cells share their side strips, and the side pSD and NWell of the two
cells coincide. Blocks place no tap cells, because every cell carries its
rings. Abutment of the built cells is checked by signoff's abutment check in
CI.

In hybrid rows a kit CoreSite row and an ``ibdual_site`` row alternate,
8.82 um together. The ibdual row shares the rails, the rail taps, the NWell
past the VDD edge and the pSD at the VSS edge with the kit's cells, because
these are drawn as the kit draws them. One run of the kit's ``run_drc.py``,
with its extra rules and without density, on the rows that
``tests/cases/hybrid.py`` stacks (a CoreSite row of ``sg13g2_inv_1`` and
``sg13g2_nand2_1``, a flipped ibdual row sharing its VDD rail, and a CoreSite
row sharing the ibdual row's VSS rail) found no violation. The routed test
block repeats this in a placed and routed block, as described in Using ibdual
in a block.

Gaps between cells are described in Design review findings (DR3). In one kit
DRC run on the arrangement of ``tests/cases/gaps.py``, gaps of one and three
empty sites were clean and a gap of two sites failed NW.b. Every gap in an
ibdual row must therefore be filled with ``ibdual_fill_1`` and
``ibdual_fill_2``.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 6 9 9 54

   * - cell
     - function
     - sites
     - width (um)
     - area (um2)
     - devices
   * - ``ibdual_inv_1``
     - Y = !A
     - 4
     - 1.92
     - 9.6768
     - NMOS 0.74/0.13 and PMOS 1.12/0.13 (``sg13_lv_nmos``,
       ``sg13_lv_pmos``)
   * - ``ibdual_tap_1``
     - taps
     - 2
     - 0.96
     - 4.8384
     - a contacted p+ column (VSS) in the NMOS region and a contacted n+
       column (VDD) in the PMOS region, no logic
   * - ``ibdual_fill_1``
     - filler
     - 1
     - 0.48
     - 2.4192
     - rails, rail taps, rings, NWell and pSD only
   * - ``ibdual_fill_2``
     - filler
     - 2
     - 0.96
     - 4.8384
     - rails, rail taps, rings, NWell and pSD only

Against the kit's ``sg13g2_inv_1`` (1.44 by 3.78 um, 5.4432 um2), the rings
cost ``ibdual_inv_1`` the extra row height and one site.

``ibdual_tap_1`` is meant for the ends of a row of fill and for signoff, which
places every row cell between taps for DRC. It has no Liberty, and its Verilog
is an empty module. The fill cells carry the template's frame and nothing
else, so that a filled gap closes the rings and NWell of its neighbours. Their
LEF class is CORE SPACER, they have no Liberty, and their Verilog is an empty
module.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 16 26 46 12

   * - view
     - path
     - made by
     - committed
   * - schematic
     - ``cdl/CELL.cdl``
     - by hand
     - yes
   * - layout script
     - ``layout/CELL.py``
     - by hand, KLayout Python on ``ibdual.template``
     - yes
   * - layout
     - ``build/gds/CELL.gds``
     - ``make layouts``
     - no
   * - LEF
     - ``lef/CELL.lef``
     - Magic ``lef write -pinonly`` through ``flow/magic/lef.tcl``
     - yes
   * - site LEF
     - ``lef/ibdual_site.lef``
     - by hand
     - yes
   * - hybrid site LEF
     - ``lef/ibdual_hybrid_site.lef``
     - by hand
     - yes
   * - extracted netlist
     - ``build/extracted/CELL.spice``
     - ``signoff extract``
     - no
   * - Liberty
     - ``lib/ibdual_CORNER.lib``
     - ``ibdual.char``
     - yes
   * - Verilog
     - ``verilog/CELL.v``
     - ``ibdual.verilog``, with the function from ``lib/cells.toml`` and the
       specify delays from the typical Liberty at the second slew and second
       load of the grid
     - yes

``make views`` copies the rebuilt LEF, Liberty and Verilog over the committed
files, and signoff's rebuilt check holds the two equal.

Characterisation
----------------

``ibdual.char`` runs ngspice on the extracted netlist with the kit's corner
models (``cornerMOSlv.lib``) and the kit's ``.spiceinit``, one ngspice thread
to a run. The input is a straight ramp whose 20% to 80% time is the index
slew. Delay is measured at 50% and slew from 20% to 80%. The tables use the
kit's grid of seven slews by seven loads, from 0.0186 ns to 2.5074 ns and from
0.001 pF to 0.3 pF.

Internal energy is the energy drawn from the supply less leakage. The CV² of
the load is taken off the rising output edge, where the supply charges it.
Pin capacitance is the input charge divided by the swing, at the second slew
and second load of the grid. Leakage is the power drawn from every source,
including each high input, for each input state.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - -40 C

The fast Liberty is compared with the kit's own in
``tests/test_kit_inverter.py``. ``ibdual_inv_1`` and ``sg13g2_inv_1`` have the
same devices, and at 0.0966 ns and 0.3 pF the load sets both delays. There
the Liberty committed in 9fc0d54 gives 570.0 ps rising and 486.0 ps falling,
against 585.9 ps and 506.5 ps in the kit's
``sg13g2_stdcell_fast_1p32V_m40C.lib``. The test holds each delay within 10%
of the kit's and the ratio of rise to fall within 5% of the kit's ratio, so a
doubled table or a swapped edge fails it.

Sequential characterisation
---------------------------

A cell of kind ``flip_flop`` in ``lib/cells.toml`` names its clock, data and
clear pins in its ``ff`` entry, and the nodes of its master and slave latches
in ``storage``, each with its level while the latch holds 1. A latch that is
closed at the start of a run is held there by ``.ic`` on these nodes, which
ngspice releases when the transient starts. A ``.nodeset`` is not enough,
because with the schematic of 56bb9d1 the operating point took the slave of
``ibdual_dfrbpq_1`` to 0 with the clock low and the data high, whatever it
was set to. The extracted netlist must keep these net names.

The ``rising_edge`` arc from CLK and the ``clear`` arc from RESET_B use the
seven by seven grid. One transient per slew holds seven copies of the cell,
one per load, which are cleared with Q at 1, released, clocked to 1 and then,
after the clock and the data fall, clocked to 0. Two more copies in the same
transient toggle each input while Q holds at 0. They give the passive energy
of each pin, of the data pin with the clock low and with it high, and the pin
capacitance at the second slew. Every step has a window of the combinational
cells' length.

The energy of a window is the supply's energy less the leakage of the state
in which the window ends, and less the CV² of the load where Q rises. The
current at the window's end is no measure of leakage here, because a
floating stack node keeps it falling for tens of nanoseconds after the reset.
Leakage is given for twelve states of CLK, D, RESET_B and the stored Q, with
Q at 0 while RESET_B is low.

Constraints use the kit's first, second and last constraint slews (0.0186,
0.51636 and 2.5074 ns) on both pins, with 1 fF on Q. A pulse is made of two
straight ramps, so a pulse narrower than its ramp is a triangle. Each
constraint is found by one of two tests.

.. list-table::
   :header-rows: 1
   :widths: 22 16 38 24

   * - Liberty group
     - pins
     - stimulus
     - test
   * - ``setup_rising``
     - D to CLK
     - D moves before CLK rises
     - push-out
   * - ``hold_rising``
     - D to CLK
     - D moves after CLK rises, away from the level taken in
     - push-out
   * - ``recovery_rising``
     - RESET_B to CLK
     - RESET_B is released before CLK rises, with D at 1
     - push-out
   * - ``removal_rising``
     - RESET_B to CLK
     - RESET_B is released after CLK rises, with D at 1
     - rail, from the start
   * - ``min_pulse_width``, rise
     - CLK
     - a high pulse, with D at 0 and at 1, the wider result
     - push-out
   * - ``min_pulse_width``, fall
     - CLK
     - a low pulse, with D at 0 and at 1, the wider result, timed from the
       rising edge
     - push-out
   * - ``min_pulse_width``, fall
     - RESET_B
     - a low pulse with Q at 1 and the clock held low and high, the wider
       result
     - rail, from the pulse's end

The push-out test samples Q 1.1 times its reference delay after the related
edge. The reference delay is clock-to-Q (reset-to-Q for the reset's pulse) in
the same run with the constrained edge 1 ns clear of the related one, or
after the run's end. From the sample to one reference delay after the later
of the sample and the last edge, Q must stay past 50% of the swing, so a Q
that moves late or falls back fails. The constraint is where clock-to-Q has
pushed out by 10%. The rail test holds Q within 10% of VDD of 0 up to 2 ns
after the last edge. At the slow corner a window of one reference delay gave
a removal 47 ps below, and a reset pulse width 50 ps below, the ones that
windows of 1 to 4 ns give, because a half-written latch can take most of a
nanosecond to fall back.

Each grid point's search starts from the result of the point before it, with
the rows walked back and forth so that the two points are neighbours. It
steps by 50 ps, doubling each step, until the test's result changes, and
then narrows that bracket by the Illinois method until it is no wider than
1 ps. The value is the bracket's passing end. A search that finds no bracket
in ten steps, or does not narrow to 1 ps in 24 Illinois steps, and a run whose
measure is missing, stop the characterisation. The message names the group,
the pin, the case, both slews, the corner and the offset, and no Liberty is
written. Each table runs in one interactive ngspice (``spice.Session``), which
reads and expands the netlist once and alters the sources between runs.

Truncation error sets ngspice's step, with ``trtol`` at 1 (0.1 ns step limit)
in the searches, and ``trtol`` at 1 with ``chgtol`` at 1 fC (0.5 ns limit) in
the arc runs. The default ``chgtol`` of 10 fC exceeds the charge of a 1 fF
node and left its slews 2 ps (4%) off a run with 1 ps steps. With these
settings every delay and slew at the first and last slews of the slow corner
came within 1% of runs with 1 and 2 ps steps, and the typical setup table
within 8 ps of 2 ps steps.

The Verilog model is a user-defined primitive in which the reset wins over
the clock, with a notifier that the timing checks toggle. The specify block
has the path delays at the second slew and second load, and
``$setuphold``, ``$recrem`` and ``$width`` at the first constraint slew of
both pins, all from the typical Liberty.

The Makefile characterises only the cells that have a layout script. On the
extracted netlists of commit e08d9c9, ``make lib`` characterised every cell
at the three corners in 1752 s of CPU with six jobs. On a stand-in netlist
made from the schematic, before the layout existed, ``python3 -m ibdual.char --jobs 4 --cells ibdual_dfrbpq_1``
took the CPU times below on a machine shared with other runs. The constraint
searches take about 60% of it, the arc runs about 40% and leakage the rest.

.. list-table::
   :header-rows: 1

   * - corner
     - CPU
   * - typ_1p20V_25C
     - 335 s
   * - slow_1p08V_125C
     - 346 s
   * - fast_1p32V_m40C
     - 352 s
