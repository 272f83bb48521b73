Hardened flip-flop
==================

``ibdual_dfrbpq_1`` is a rising-edge D flip-flop with an asynchronous
active-low reset and a Q output, named as the kit names its own Q-only
flip-flop ``sg13g2_dfrbpq_1``. Its master and slave latches are DICE latches,
so that a strike on any one storage node is restored by the other three.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - direction
     - description
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - RESET_B
     - input
     - asynchronous reset, active low; Q is 0 while it is asserted
   * - Q
     - output
     - stored value

Operation
---------

Each latch stores its bit in four nodes X0 to X3. X0 and X2 hold one
polarity and X1 and X3 the other, so X0 with X2 and X1 with X3 are the
redundant pairs. Every node is driven by one PMOS from VDD, gated by the node
before it, and one NMOS to VSS, gated by the node after it. A single node that
is upset turns on the wrong device of only one neighbour, which the other
three nodes hold, and it is driven back by its own devices once the strike
current ends.

A write to one node would be undone in the same way, so both latches are
written through all four nodes by NMOS pass devices. Each latch has two write
lines of opposite polarity, one for X0 and X2 and one for X1 and X3, and each
line is driven by a gate of its own. A line that was derived from the other
would follow the latch while the latch fights the write. The nodes that fall
are pulled by the pass devices, and those that rise follow through their own
PMOS once their neighbours have fallen.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - latch
     - nodes
     - write lines, open while
   * - master
     - ``mx0``, ``mx1``, ``mx2``, ``mx3``
     - ``dm`` = NAND(D, RESET_B) into ``mx0`` and ``mx2``, ``dmt`` =
       D AND RESET_B into ``mx1`` and ``mx3``, CLK low
   * - slave
     - ``sx0``, ``sx1``, ``sx2``, ``sx3``
     - ``ds`` = NAND(``mx1``, RESET_B) into ``sx0`` and ``sx2``, ``dst`` =
       ``mx3`` AND RESET_B into ``sx1`` and ``sx3``, CLK high

The master nodes ``mx1`` and ``mx3`` and the slave nodes ``sx1`` and ``sx3``
hold D. The two slave lines are driven from the two nodes of one redundant
master pair, so that a strike on one master node disturbs only one slave line
while the slave is open. Q is driven by an inverter from ``sx0``. Two
inverters make the internal clocks ``ckn`` and ``ck`` from CLK.

Reset
-----

RESET_B gates all four write lines, so that a write in progress drives the
reset value too, and PMOS devices gated by RESET_B pull ``mx0``, ``mx2``,
``sx0`` and ``sx2`` to VDD. Each latch is thus set through both nodes of one
redundant pair, and Q falls whatever the clock does. The reset PMOS is
1.00 um wide against a DICE NMOS of 0.30 um, so it wins against the node that
holds the other value. The Verilog model gives reset the same priority: Q is
0 while RESET_B is low, whatever the clock and D do.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - devices
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - DICE devices, both latches
     - 0.30/0.13
     - 0.30/0.13
   * - pass devices
     - 0.64/0.13
     -
   * - reset devices
     -
     - 1.00/0.13
   * - write-line NAND gates
     - 0.74/0.13
     - 0.74/0.13
   * - write-line, clock and output inverters
     - 0.74/0.13
     - 1.12/0.13

The cell has 54 transistors, 29 NMOS and 25 PMOS.

Layout
------

The cell is 48 sites wide (23.04 um by 5.04 um, 116.12 um2) on the cell
template, with its own tap rings, and is drawn by
``layout/ibdual_dfrbpq_1.py``. The script reads the devices from the
schematic, places each diffusion chain by a set of distance constraints taken
from the rule table (gate length, contact size, gate-to-contact and poly
spacing, Activ spacing) and routes the nets on Metal1 and Metal2 with its own
router. Every device is held against its rail: NMOS Activ starts at the
template's NMOS edge and PMOS Activ ends at its PMOS edge, whatever the width.

Each latch occupies one NMOS chain pair and one PMOS chain, in the order
below for the master (the slave is the same with ``ck``, ``ds`` and ``dst``).
A node's NMOS drain lies below its PMOS drain, so that one Metal1 strap joins
them, and the node's name labels that strap.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - strip
     - diffusions and gates, left to right
   * - NMOS
     - VSS | dmb | ``dmt`` | ckn | ``mx1`` | mx2 | VSS | mx1 | ``mx0`` | ckn
       | ``dm`` | D | n4 | RESET_B | VSS, then ``dm`` | ckn | ``mx2`` | mx3 |
       VSS | mx0 | ``mx3`` | ckn | ``dmt``
   * - PMOS
     - ``mx1`` | mx0 | VDD | mx3 | ``mx0`` | RESET_B | VDD | D | ``dm`` |
       RESET_B | VDD | RESET_B | ``mx2`` | mx1 | VDD | mx2 | ``mx3``

The nodes ``mx0`` and ``mx2`` sit on either side of the NAND gate that
drives ``dm``, ``mx1`` and ``mx3`` at the two ends of the latch, and adjacent
nodes share a rail diffusion. The layout's
solver holds the gates of the pass devices of ``mx0`` and ``mx2`` (and of
``sx0`` and ``sx2``) at least ``redundant_node_space`` less one gate length
apart, so the drains on their outer sides can come no nearer than
``redundant_node_space``. Because a node's NMOS is at most 0.64 um wide and
its PMOS at most 1.00 um, an NMOS drain and a PMOS drain that face each other
across the mid strips are at least 2.38 um apart.

The distances below were measured on the GDS of the layout script, between
the source and drain regions of Activ that each node's Metal1 label reaches
through contacts, Metal1, Via1 and Metal2.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - pair
     - least distance (um)
     - regions
   * - ``mx0``-``mx2``, ``sx0``-``sx2`` (redundant)
     - 2.135
     - NMOS drains on either side of the ``dm`` (``ds``) NAND gate
   * - ``mx1``-``mx3``, ``sx1``-``sx3`` (redundant)
     - 4.365
     - NMOS drains
   * - ``mx0``-``mx1``, ``mx2``-``mx3`` and the slave's (adjacent, PMOS to
       NMOS)
     - 2.505
     - PMOS drain of x0 (x2) and NMOS drain of x1 (x3)
   * - ``mx1``-``mx2``, ``mx3``-``mx0`` and the slave's (adjacent, PMOS to
       NMOS)
     - 4.008
     -

The nearest redundant pair is 2.135 um apart, not exactly
``redundant_node_space``: with the two pass gates of this script held at
exactly that distance its router did not finish. This stands on the pending
list as ``miss:dfrbpq_pair_not_exact``. A second script (branch
``dff-layout2``) places ``mx1`` and ``mx0`` left of one long ``dm``
diffusion and ``mx2`` and ``mx3`` right of it, draws both pairs at exactly
2.000 um and passes the drawn checks, but on its extracted netlist the
characteriser's search for the RESET_B pulse width at the slowest slew of the
slow corner stalls on a 1.6 ps bracket (``miss:dfrbpq_reset_width_search``),
so it is not the cell's layout yet. The spacing bench of the cell, which
reads the GDS, follows in the next step.

Timing and area beside the kit's flip-flop
------------------------------------------

The figures below are read from the Liberty that ``make lib`` wrote from the
extracted netlist of commit e08d9c9 (``lib/``, commit 2db3c20), whose
rebuild in each CI run must agree within 1% or 0.5 ps, and from the kit's
Liberty of ``sg13g2_dfrbpq_1`` at the same corner. Clock-to-Q and reset-to-Q
are at a 0.0966 ns input slew and 0.0234 pF, the constraints at the first
constraint slew (0.0186 ns) on both pins, and the energy per clock is the rise
plus fall energy of CLK while Q holds, at a 0.0186 ns slew.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - figure
     - ``ibdual_dfrbpq_1``, typical
     - ``sg13g2_dfrbpq_1``, typical
     - ``ibdual_dfrbpq_1``, slow
     - ``sg13g2_dfrbpq_1``, slow
   * - area (um2)
     - 116.12 (48 sites)
     - 48.99 (27 kit sites)
     - 116.12
     - 48.99
   * - clock-to-Q, Q rising / falling (ps)
     - 421.9 / 420.7
     - 259.6 / 246.8
     - 663.3 / 668.0
     - 387.9 / 374.9
   * - reset-to-Q (ps)
     - 231.9
     - 319.5
     - 340.1
     - 481.0
   * - setup, D rising / falling (ps)
     - 208.4 / 172.8
     - 112.5 / 112.5
     - 350.7 / 283.1
     - 190.7 / 178.5
   * - hold, D rising / falling (ps)
     - -126.0 / -128.6
     - -58.7 / -34.2
     - -207.4 / -202.4
     - -97.8 / -48.9
   * - energy per clock, Q holding (pJ)
     - 0.0345
     - 0.0317
     - 0.0277
     - 0.0256

The hardened cell is 2.37 times the kit's area and about 1.6 times slower
from clock to Q. Its schematic gave 290 ps from clock to Q at the typical
corner; the rest is the wiring of a 23 um cell routed on Metal1 and Metal2,
which the extracted netlist carries. Reset is faster than the kit's, because
the reset devices act on the slave node that drives the output inverter.

Hand check of the constraints
-----------------------------

signoff's arcs check simulates each constraint again at one grid point. One
setup and one removal value are also compared at the slow corner with a
direct sweep in ngspice (``python3 -m ibdual.handcheck``, run by
``make signoff``), which steps the data or release time through a coarse and
then a fine grid, one run a point, and finds the 10% push-out of clock-to-Q
or the last release that leaves Q within 10% of VSS for 2 ns with the clock
held high. It fails when the sweep and the Liberty differ by more than 3 ps or
5%, and when the value of the other D edge (for setup) or of recovery (for
removal) lies within that tolerance too, so that a swapped edge or sense
cannot pass.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - figure, slow corner
     - sweep (ps)
     - Liberty (ps)
     - swapped value (ps)
   * - setup, D rising
     - 351.3
     - 350.7
     - 283.1 (D falling)
   * - removal, RESET_B rising
     - -228.8
     - -228.3
     - 357.3 (recovery)

These figures are from a run of the check on the Liberty of commit 2db3c20.
