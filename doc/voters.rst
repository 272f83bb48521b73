Voter cells
===========

The register slice votes with two cells. ``ibdual_maj3_1`` reads the three
flip-flop copies of a bit and drives each output copy. ``ibdual_sv_1`` makes
the third copy from the two data copies and drives the D input of flip-flop C.
Both are drawn on the cell template, with their own tap rings, from the
thin-oxide devices ``sg13_lv_nmos`` and ``sg13_lv_pmos``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 10 10 44

   * - cell
     - function
     - sites
     - width (um)
     - area (um2)
     - devices
   * - ``ibdual_maj3_1``
     - Z = AB + BC + CA
     - 9
     - 4.32
     - 21.7728
     - mirror majority gate and output inverter, NMOS 0.94/0.13, PMOS
       1.42/0.13
   * - ``ibdual_sv_1``
     - Z follows A when A = B, else holds
     - 7
     - 3.36
     - 16.9344
     - C-element with keeper and output inverter, stacks and inverter NMOS
       0.94/0.13 and PMOS 1.42/0.13, keepers 0.15/0.13

The kit builds the same functions from ``sg13g2_o21ai_1`` and two
``sg13g2_nand2_1``, which take 23.59 um2 for either voter. ``ibdual_maj3_1``
is 92% of that area and ``ibdual_sv_1`` 72%.

Pins follow the kit's names.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - pin
     - direction
     - Metal2 column x (um)
     - description
   * - A, B, C
     - input
     - 1.20, 0.72, 1.68
     - ``ibdual_maj3_1``: the three copies; C drives the devices next to the
       inner node
   * - Z
     - output
     - 4.08
     - ``ibdual_maj3_1``: the voted value
   * - A, B
     - input
     - 1.20, 0.72
     - ``ibdual_sv_1``: the two data copies
   * - Z
     - output
     - 3.12
     - ``ibdual_sv_1``: the self-voted copy
   * - VDD, VSS
     - supply
     - rails
     - Metal1 rails on the cell edges

Majority voter
--------------

``ibdual_maj3_1`` is an inverting mirror majority gate, whose output ``zn``
drives an inverter. Its NMOS network is a series branch (``zn``, A, B, VSS)
beside a branch in which C leads from ``zn`` to A and B in parallel, and the
PMOS network is the same graph on VDD. The copy on C comes from flip-flop C,
which is clocked by the self-voted clock and launches last, so C drives the
devices next to ``zn`` in both networks. In the series branch A is next to
``zn``.

Both device strips hold one diffusion in the order ``n2``, B, VSS, A, ``n2``,
C, ``zn``, A, ``n1``, B, VSS, inverter, Z (VDD and ``p2``, ``p1`` in the PMOS
strip). The two ``n2`` diffusions are joined by a Metal1 bridge over the
source between them, whose single contact stays low. Every net closes in
Metal1. Each input joins its NMOS and PMOS pads with a vertical strap, and the
second joins of A and B run nested over the PMOS strip. Eight sites cannot
hold the strip, so nine is the least width of this circuit on the template.

Each input drives two device pairs at the template's full widths. The typical
Liberty gives 8.2 fF on A, against 6.3 fF on the kit voter's input a
(``sg13g2_o21ai_1`` A1 and ``sg13g2_nand2_1`` A).

Self-voter
----------

In normal operation both data copies agree, and ``ibdual_sv_1`` passes them
to Z after a delay like that of a buffer. Its storage node ``store`` is pulled
down by an NMOS stack of A and B and pulled up by a PMOS stack of A and B,
and an inverter drives Z from it. A is next to ``store`` in both stacks.

While the copies disagree, neither stack conducts and a keeper holds
``store``. The keeper is a weak inverter from Z back to ``store``, an NMOS
and a PMOS of 0.15/0.13 um, the least device of the kit. The stacks write
over it at every corner of the library, and at the slow corner it holds ``store`` against a
strike of 5 fC (sv_hold). The keepers are narrow channels that join the two
parts of each device strip, so that the strips stay at full width for the
stacks and the inverter.

A strike on one input while the copies agree is filtered, because the other
input keeps its stack open and the keeper holds ``store``. A strike on an
input while the copies disagree makes them agree for its length, and Z takes
the pending value early. The scheme intends this, since the pending value is
the one that both copies will carry after the next write. The figure
``sv_set.held_dev_mv`` shows that case (A = 1, B = 0, Z = 0, hit on B), with
no bound.

The Liberty describes the self-voter with a ``statetable`` on the inputs A and
B, an internal node ``IQ`` and ``state_function : "IQ"`` on Z, and a
combinational, positive-unate arc from each input. The arc from A is measured
with B already at the level to which A moves, so that A is the input that
switches Z. Leakage is given for the two agreed states and for each held
state with both levels of Z. The Verilog model is a user-defined primitive
with the same table. The storage node carries a Metal1 label, ``store``, so
that benches can strike it in a layout copy too.

Hardening and speed
-------------------

Each figure below was printed by the benches in the spec check of ``signoff
run signoff/ibdual.toml`` on extracted netlists, post-processed by
``ibdual.seu``. The typical and slow figures come from the ``.ci/run`` of
commit 36af4cf on a clean clone, and the fast figures from a whole signoff
run of commit 91238f3 in a work tree, after ``make lib verilog``.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 12 12 26

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - bound
     - case
   * - ``sv_set.out_dev_mv``
     - 75.7 mV
     - 95.9 mV
     - 49.9 mV
     - at most 100 mV
     - hit on A in the agreed state 1, 1 fF on Z
   * - ``sv_set.held_dev_mv``
     - 1201 mV
     - 1081 mV
     - 1321 mV
     - none
     - the held state above; Z switches by the supply
   * - ``sv_hold.out_dev_mv``
     - 0.00005 mV
     - 0.0006 mV
     - 0.00005 mV
     - at most 100 mV
     - after 100 ns of hold
   * - ``sv_hold.peak_dev_mv``
     - 9.5 mV
     - 15.3 mV
     - 6.4 mV
     - none
     - during the strike
   * - ``voter_speed.maj3_ratio``
     - not run
     - 0.771 (211 ps against 274 ps)
     - not run
     - at most 1.0
     - slowest arc of each voter
   * - ``voter_speed.sv_ratio``
     - not run
     - 0.852 (260 ps against 305 ps)
     - not run
     - at most 1.0
     - slowest arc of each voter

sv_set has the least margin. Its worst case is a strike that pulls A low
while both copies are at 1. The PMOS of A then opens and shares the charge of
the node between the PMOS devices with ``store``, which the keeper pulls back.
With 5 fF on Z the same case gives 62.6 mV. The keeper fault
(``keeper_deleted``) gives 882 mV in sv_hold at the slow corner, because
``store`` floats in a held state and a strike of 5 fC flips it.

The kit's Liberty gives its gates 291 ps (MAJ3) and 316 ps (self-voter) at the
slow corner under the bench's conditions. In the bench the kit's extracted
gates give 274 ps and 305 ps, 6% and 4% less, close to the 6% to 8% by which
the kit's Liberty for ``sg13g2_inv_1`` misses its extracted netlist.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - bench
     - stimulus
     - figure
   * - ``benches/sv_set.sp``
     - Each input is driven by ``ibdual_inv_1``. The voter is written into an
       agreed state from the other one, and 200 fC strikes one input 3 ns
       later. Both agreed states, both inputs and both loads (1 fF, the least
       Liberty load, and 5 fF) are simulated at once.
     - the largest deviation of Z from its level, worst case
   * - ``benches/sv_hold.sp``
     - The voter is moved into a held state with Z at 0 and with Z at 1, and
       5 fC strikes ``store``.
     - the largest deviation of Z in the last nanosecond of 100 ns of hold,
       worse state
   * - ``benches/voter_speed.sp``
     - Every arc of ``ibdual_maj3_1`` and ``ibdual_sv_1`` beside the kit's
       gates for the same function, the self-voter's feedback closed, with an
       85 ps ramp (20% to 80%) and 10 fF, in one ngspice run.
     - the slowest ibdual delay over the slowest kit delay

A strike is the double-exponential current
I(t) = Q / (tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r)), with tau_r = 5 ps
and tau_f = 100 ps. It pulls a node at 1 down and a node at 0 up. The decks
print their measures, and ``python3 -m ibdual.seu BENCH`` reads them from the
run's log and prints the figures. A measure that is missing, printed twice or
not a number stops it with no figure, and signoff then fails the row.
