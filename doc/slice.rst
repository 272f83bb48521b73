The register slice
==================

``dmr_reg16`` is a 16-bit self-voting DMR register for the configuration
registers of a payload controller. Each bit holds three flip-flops. Copies A
and B store the two redundant data copies, a self-voter makes the third copy
from their D inputs, and copy C stores it. Two MAJ3 voters read the three Q
outputs and drive ``q_a`` and ``q_b``, so both output copies always agree.
While a write enable is low, its copy's multiplexer feeds back the voted value,
so an upset copy is rewritten on the next edge.

Clock and reset are redundant in the same way. Copy A runs on ``clk_a`` and
``rst_n_a``, copy B on ``clk_b`` and ``rst_n_b``, and copy C on the self-voted
clock and reset made from them.

========================  =====  =========  ==========================================
port                      width  direction  description
========================  =====  =========  ==========================================
``clk_a``, ``clk_b``      1      input      clock, rising edge, two copies
``rst_n_a``, ``rst_n_b``  1      input      asynchronous reset, active low, two copies
``we_a``, ``we_b``        1      input      write enable, two copies
``d_a``, ``d_b``          16     input      write data, two copies
``q_a``, ``q_b``          16     output     voted register value, two copies
========================  =====  =========  ==========================================

The RTL is ``rtl/dmr_reg16.v``. The voters are the modules ``dmr_maj3`` and
``dmr_selfvoter``, kept as hierarchy, and the flip-flops carry ``keep``, so
that synthesis cannot merge the copies.

Testbench
---------

The testbench ``sim/dmr_reg16_tb.sv`` raises ``clk_a`` and ``clk_b``
together, at the period given by ``+period_ns``. It launches ``d_a``, ``d_b``,
``we_a`` and ``we_b`` on the falling edge and changes the resets a quarter
period after the rising edge. A reference model follows each copy. Copies A
and B run on their own clocks and resets, and copy C on the self-voted clock
and reset, each a C-element of its two inputs, behind the data self-voter of
its bit.
``q_a`` and ``q_b`` are compared with the majority of the model's three
copies, and with each other, at the end of every cycle.

==================  ===========================================================
run                 stimulus
==================  ===========================================================
``+test=workload``  writes and reads of both polarities, equal and unequal
                    enables and data, each copy's reset held alone during
                    unequal writes, then mixed traffic with rare resets
``+test=resets``    the same reset sequences with longer traffic, then mixed
                    traffic with a reset change every few cycles
``+test=clocks``    writes over the complement (``5a5a`` and ``a5a5``) and
                    over a word with rising, falling and steady bits
                    (``0ff0`` and ``3c3c``), first with a lone edge on each
                    clock in turn and then with a low pulse on each clock,
                    then traffic in which every cycle moves the clocks apart,
                    then mixed traffic in which half the cycles do
==================  ===========================================================

In the clocks run the two clocks move apart in some cycles, as a transient on
one clock net would move them. Each cycle still lasts one period, and every
pattern below occurs for either clock.

=============  ===============================================  ===================
pattern        clocks within the cycle                          copies clocked
=============  ===============================================  ===================
together       both rise at half the period                     A, B and C
lone edge      one rises at half the period, the other stays    the copy of the
               low                                              rising clock
skewed edge    one rises at half the period, the other an       the first clock's
               eighth of a period later                         copy, then the
                                                                other copy and C
low pulse      both rise at half the period, the inputs are     A, B and C, then
               launched an eighth later, and one clock is low   the pulsed clock's
               from 13/16 to 7/8 of the period                  copy
=============  ===============================================  ===================

A lone edge clocks the copy of its clock while the C-element holds copy C's
clock. At the first lone edge of a write, the other copy's enable and data
already carry the new word, so copies A and B disagree and copy C decides the
outputs. A clock self-voter that follows one clock, or an OR of the clocks,
clocks copy C there and is caught. After a lone edge on each clock, copies A
and B hold the new word and copy C the old one, so only the ``a & b`` term of
each MAJ3 decides. A low pulse on one clock while both are high gives copy C
no edge, whereas an AND of the clocks gives it one, and the outputs after the
pulse show it because copies A and B disagree there.

The two inputs of a self-voter must never trade values at the same instant
(``next_a`` rising while ``next_b`` falls), because the held value then
depends on which input moves first. The testbench writes such a bit in one
copy only, and it never moves ``rst_n_a`` and ``rst_n_b``, or ``clk_a`` and
``clk_b``, in opposite directions together.

While both clocks move together, copy C never disagrees alone with copies A
and B. Whenever copies A and B take the same value, their D inputs agree at
that edge, so copy C takes it too, and copy C is held in reset only while
copy A or copy B is. The workload and resets runs therefore cannot reach a
MAJ3 fault that shows only when copy C disagrees alone (for example the
``a & b`` term stuck at 0), nor a clock self-voter fault that shows only while
the clocks differ. The clocks run reaches both. Each fault below was planted
in a copy of the RTL and simulated with the testbench under Verilator 5.046.
Each passes the workload and resets runs and fails the clocks run at the check
given.

====================================  =======================================
fault                                 first failing check
====================================  =======================================
clock self-voter follows ``clk_a``    first lone edge on ``clk_a``
clock self-voter follows ``clk_b``    first lone edge on ``clk_b``
clock self-voter is an OR             first lone edge on ``clk_a``
clock self-voter is an AND            first low pulse on ``clk_a``
``a & b`` term of ``dmr_maj3`` lost   after the first lone edge on each clock
====================================  =======================================

Variants
--------

One RTL serves both variants. After the RTL is read, the flow's
``flow/dmr_reg16/voters.tcl`` deletes the two voter modules and reads the
variant's mapping file in their place.

=======  ===========================  =============================================  ========
variant  mapping file                 voters                                         rows
=======  ===========================  =============================================  ========
kit      ``rtl/dmr_voters_kit.v``     ``sg13g2_o21ai_1`` and two ``sg13g2_nand2_1``  CoreSite
ibdual   ``rtl/dmr_voters_ibdual.v``  ``ibdual_maj3_1``, ``ibdual_sv_1``             hybrid
=======  ===========================  =============================================  ========

The kit self-voter is the MAJ3 structure with its output fed back into the
o21ai's B1 input. OpenSTA cuts each loop at the first of its gates in the
netlist, so the mapping writes the o21ai first and names the gates
``feedback``, ``match`` and ``out``, which keeps that order in the database.
The SDC disables the ``feedback`` gate's B1 to Y arc by name, and
``tests/test_slice.py`` holds ``report_disabled_edges`` on the routed kit
slice to exactly those 18 arcs, each both disabled and cut.

Timing constraints
------------------

``flow/dmr_reg16/dmr_reg16.sdc`` serves both variants and the flow. It takes
its numbers from the slice's specification: a 5.0 ns clock on ``clk_a`` and
``clk_b``, 1.0 ns of setup uncertainty (W_SET) and 0.05 ns of hold
uncertainty, and inputs that stay valid 1.2 ns after each rising edge and
settle by 2.5 ns. Each copy's inputs and output are timed against its own
clock. Port delays count from the mean clock arrival at the registers, through
``at_mean_arrival`` of signoff's ``sdc.tcl``, so the flow reads the SDC again
after clock tree synthesis, before timing repair.

Flow
----

Both variants run through the same OpenROAD-flow-scripts configuration,
``flow/dmr_reg16/config.mk``, with the same libraries, die (200 by 200 um),
core, clock tree arguments and repair settings. They differ only in the
mapping file, the rows (``ibdual_hybrid_site`` for the ibdual variant) and
the fill cells (``ibdual_fill_1`` and ``ibdual_fill_2`` join the kit's in
the ibdual variant). No tap cell is placed.

Every voter cell is ``dont_touch``, so that the resizer neither removes nor
resizes it, and the ibdual cells are ``dont_use``. OpenROAD cannot rewire a
``dont_touch`` pin: ``buffer_ports`` skips a port that drives one, clock tree
synthesis stops with ODB-0370 when it reaches one, and ``repair_design``
stops with RSZ-3006 on a net that has one beside other loads. The floorplan
hook ``flow/dmr_reg16/dont_touch.tcl`` therefore inserts one ``sg13g2_buf_4``
at each clock and reset port (``clk_a_port`` and so on) and one in front of
the flip-flops of each clock and reset net behind the voters (``clk_a_root``
to ``rst_n_c_root``). These ten buffers are ``dont_touch`` as well, and stop
the flow if any other net mixes voter pins with eight or more other loads.

Clock tree synthesis builds the trees of ``clk_a_root_out``,
``clk_b_root_out`` and ``clk_c_root_out`` with ``-no_insertion_delay``. It
crashed (signal 11) on a tree through the kit's looped self-voter in a 4-bit
run of the kit slice, and ``repair_design`` leaves clock nets alone: the
first routed kit slice, with trees for ``clk_a`` and ``clk_b`` only, left
copy C's clock with a fanout of 16, which signoff's electrical check failed.
With the root buffer in front of the flip-flops, the self-voted clock gets
its own tree in both variants. The reset trees are left to
``repair_design``.

Copy bands
----------

The three copies of a bit are kept apart in the routed slice as the copies of
a node are kept apart inside a cell. Every instance of the netlist belongs to
copy A, B or C by a fixed rule, ``python3 -m ibdual.slice.copies``:

=====================================================  ====================================
instances                                              copy
=====================================================  ====================================
``slice[i].copy_a``, ``slice[i].vote_a``                A
``slice[i].copy_b``, ``slice[i].vote_b``                B
``slice[i].copy_c``, ``slice[i].data_vote``             C
``clock_vote``, ``reset_vote``                          C
any other cell                                         the copy of the cells and ports that
                                                       drive its input nets
=====================================================  ====================================

Ports ending in ``_a`` belong to copy A and those ending in ``_b`` to copy B.
The last rule places each multiplexer, port buffer, tree buffer, repair buffer
and antenna diode with the copy that drives it. A cell whose inputs come from
two copies, or that has no input, stops the flow and the check with its name,
and so does a net with no driver.

Each copy is placed in a vertical band across every row, A, C and B from the
left. The bands are the three equal thirds of the rows less two strips of
five sites (2.40 um), which hold fill cells only. An ibdual cell's side strips
reach 0.135 um past its edge, so two such cells across a strip stay more than
2.00 um apart. The bands are OpenDB fence regions, each with a group that
holds its copy's instances, made by ``flow/dmr_reg16/copies.tcl`` after the
floorplan. The same file joins every new instance to its copy's group after
global placement, after the resizer's repair, after clock tree synthesis and
its repair, and after global routing's repair, and the hooks legalise the
placement again before each step goes on. Both variants use the same bands
and hooks.

OpenROAD keeps the cells of a group in its fence, but three of its limits
shape the hooks:

- Detailed placement finds no legal site for a cell of no group once every
  site outside the strips is fenced, and clock tree synthesis and global
  routing legalise their own buffers before a hook can join them to a group
  (DPL-0036, 15 tree buffers of the first kit run).
- ``check_placement`` stops with a vector range error when a region lies over
  the ibdual variant's hybrid rows.
- The flow buffers the ports just before global placement. With 64 port
  buffers of no group, global placement still had an overflow near 0.5 in
  the region outside the bands after 850 iterations, and the run was
  stopped.

The bands therefore stand from the floorplan through global placement and
the resizer's repair, and again inside the hooks after clock tree synthesis
and after global routing. Each hook legalises the placement in the bands and
drops them before the flow legalises or checks placement itself, which then
finds every cell legal where it stands.
The ports are buffered in the hook after global placement
(``DONT_BUFFER_PORTS`` is set), where each buffer joins its copy at once.
No script of the project's own places cells; OpenROAD's detailed placement
keeps every cell in its band.

``make slice`` runs the flow of each variant in an empty folder, writes the
copy of every instance of the final netlist to
``build/dmr_reg16-VARIANT/copies.txt``, and runs
``python3 -m ibdual.slice check``. The check fails if a voter cell of the
synthesised netlist is missing or changed in the final layout, if the voter
counts differ from the mapping's (50 o21ai and 100 nand2 cells for the kit,
32 MAJ3 and 18 self-voter cells for ibdual), if a tap cell or an unplaced
cell is found, if an ibdual row has an empty site, or if a cell other than
fill lies outside its copy's band. It computes the bands from the DEF's rows
by the same rule as the hook, not from the hook's regions.

Copies' spacing
---------------

``python3 -m ibdual.spacing slice`` measures the least Activ distance between
every cell of one copy and every cell of the other two, for the pairs A-B,
B-C and C-A, with the two nearest instances named. It reads the final DEF,
each master's outline from the LEF and its Activ (layer 1/0) from the kit's
and ibdual's GDS, places the Activ at each instance's location and
orientation in whole nanometres, and holds the least distance to
``redundant_node_space`` of the rule table. Fill and tap cells are not
measured. ``make slice`` runs it on each variant and writes
``build/dmr_reg16-VARIANT/spacing.rpt``.
``tests/test_spacing.py`` checks it on a pair of test cells drawn 2.000 um
apart by hand, one of them mirrored, which measures 2000 nm and passes, and
on the same pair 5 nm closer, which fails.

The kit's cells carry their rail taps' Activ across the whole cell, so two
kit cells that face each other across a strip are exactly the strip's
2.40 um apart.

Cycle time
----------

``python3 -m ibdual.slice cycle`` runs ``flow/dmr_reg16/cycle_time.tcl`` in
OpenROAD on the slice that signoff extracted, at each corner, with the same
SDC. It reports the worst register-to-register path through the output of
any data self-voter and the worst register-to-register path overall, with
six decimals, and the latest rising clock arrival at every flip-flop. The
reader sums each path's arcs into the terms of the cycle time:

============  ================================================================
term          arcs
============  ================================================================
clock to Q    the launching flip-flop's clock pin to its Q
MAJ3 voter    the ``vote_a`` or ``vote_b`` cells on the path
multiplexer   the ``sg13g2_mux2`` cells
self-voter    the ``data_vote`` cells
other cells   any other cell, such as a repair buffer
wires         every net from a cell's output to the next cell's input
setup         the capturing flip-flop's setup time
W_SET         the setup uncertainty
clock skew    capture clock latency less launch clock latency, with the
              clock reconvergence pessimism removal
============  ================================================================

The launch latency and the arcs must add up to OpenSTA's data arrival time,
and the period, capture latency, pessimism removal, uncertainty and setup to
its required time, each within 1 ps, or the comparison stops. T_min is the
period less the worst register-to-register slack, and the path that sets it
is named. Copy C's clock lag is the mean clock arrival at copy C's 16
flip-flops less the mean at copies A and B, and is reported beside T_min.
``tests/test_slice_cycle.py`` sums one reported path by hand.

In both variants and at every corner the worst register-to-register path
runs from a copy C flip-flop through a MAJ3 voter, the multiplexer and the
data self-voter back to copy C. Launch and capture both pass the clock
self-voter, so copy C's lag does not set T_min, and matching it in the trees
of ``clk_a`` and ``clk_b`` was not tried.

Sign-off
--------

``signoff/dmr_reg16.toml`` is one configuration with the variable
``variant``. It includes the locked specification and
``signoff/dmr_reg16_VARIANT.toml``: the kit part lists the self-voters'
loops, and the ibdual part names the ibdual views as the platform's and the
ibdual Liberty of each corner. The ibdual variant gets a whole run, and the
kit variant, as the reference, the groups that can differ on the same RTL::

   signoff run signoff/dmr_reg16.toml -D variant=ibdual
   signoff run signoff/dmr_reg16.toml -D variant=kit --only gatesim,logic,timing,layout

signoff's ``rtl`` check takes ``ibdual_sv_1``, a cell whose Liberty has a
statetable, for a macro, and cannot match it to the RTL's self-voter loop, so
the registers of copy C and the clock and reset of copy C fail there. The
smallest own check stands in: ``python3 -m ibdual.slice cells`` proves with
Yosys, case by case, that ``ibdual_maj3_1`` and ``ibdual_sv_1``, connected as
``rtl/dmr_voters_ibdual.v`` connects them, take exactly the states that the
RTL's ``dmr_maj3`` and ``dmr_selfvoter`` allow, at every corner's Liberty.
signoff's ``equiv`` check proves the final netlist equal to the synthesised
one.

Kit and ibdual variants compared
--------------------------------

``make signoff`` runs ``python3 -m ibdual.slice path`` on each variant,
which reports the worst path of bit 5 from copy A through ``vote_a``, the
multiplexer and ``data_vote`` to copy C on the extracted slice at the slow
corner, then ``python3 -m ibdual.slice cycle`` on each variant, and then
``python3 -m ibdual.slice compare``. ``make slice-doc`` writes the
comparison below, which comes from the build of ``.ci/run`` pinned to two
cores on commit 68e26f7.


.. generated by python3 -m ibdual.slice compare

The figures below come from the signoff runs of both variants on commit 68e26f7.

Area
~~~~

Cell area is the sum of the placed instances' Liberty areas, fill excluded.

========================  =========  ============  ============
cells                     kit (um2)  ibdual (um2)  ibdual / kit
========================  =========  ============  ============
voters                    1179.4     1001.5        0.849
clock and repair buffers  1271.9     1268.3        0.997
whole slice               5405.1     5223.7        0.966
========================  =========  ============  ============

Placed instances by master, with each master's Liberty area.

===================  ==========  ===  ======
master               area (um2)  kit  ibdual
===================  ==========  ===  ======
``ibdual_maj3_1``    21.7728     0    32
``ibdual_sv_1``      16.9344     0    18
``sg13g2_buf_1``     7.2576      104  106
``sg13g2_buf_2``     9.0720      2    0
``sg13g2_buf_4``     14.5152     10   10
``sg13g2_buf_8``     23.5872     15   15
``sg13g2_dfrbpq_1``  48.9888     48   48
``sg13g2_mux2_1``    18.1440     20   20
``sg13g2_mux2_2``    19.9584     12   12
``sg13g2_nand2_1``   7.2576      100  0
``sg13g2_o21ai_1``   9.0720      50   0
===================  ==========  ===  ======

Each copy's cells fill their band to the share below, by LEF outline, fill excluded.

======  =====  ======
area    kit    ibdual
======  =====  ======
band A  0.285  0.286
band C  0.194  0.180
band B  0.282  0.283
core    0.246  0.241
======  =====  ======

Spacing between copies
~~~~~~~~~~~~~~~~~~~~~~

Least Activ distance between any cell of one copy and any cell of another, buffers included, from the final placement and each master's Activ in the kit's and ibdual's GDS, fill excluded, against ``redundant_node_space`` (2.00 um).

======  =======  =============  ================================================  ================================================
copies  variant  distance (um)  nearest cell                                      and
======  =======  =============  ================================================  ================================================
A-B     kit      52.800         ``slice[14].copy_a$_DFF_PN0_`` (sg13g2_dfrbpq_1)  ``slice[14].copy_b$_DFF_PN0_`` (sg13g2_dfrbpq_1)
A-B     ibdual   52.800         ``rst_n_a_port`` (sg13g2_buf_4)                   ``fanout17`` (sg13g2_buf_1)
B-C     kit      2.400          ``fanout13`` (sg13g2_buf_1)                       ``slice[5].copy_c$_DFF_PN0_`` (sg13g2_dfrbpq_1)
B-C     ibdual   13.799         ``_48_`` (sg13g2_buf_1)                           ``clkbuf_2_3__f_clk_c_root_out`` (sg13g2_buf_8)
C-A     kit      2.400          ``fanout11`` (sg13g2_buf_1)                       ``slice[8].vote_a.either`` (sg13g2_o21ai_1)
C-A     ibdual   4.320          ``fanout11`` (sg13g2_buf_1)                       ``slice[6].copy_a$_DFF_PN0_`` (sg13g2_dfrbpq_1)
======  =======  =============  ================================================  ================================================

Slack
~~~~~

Worst slack over the paths of each corner, from signoff's timing check.

===============  ==============  =================  =============  ================
corner           kit setup (ns)  ibdual setup (ns)  kit hold (ns)  ibdual hold (ns)
===============  ==============  =================  =============  ================
slow_1p08V_125C  0.137           0.331              0.520          0.672
typ_1p20V_25C    0.648           0.772              0.297          0.394
fast_1p32V_m40C  1.037           1.044              0.218          0.236
===============  ==============  =================  =============  ================

Power
~~~~~

signoff's power check, with the testbench's workload on the final netlist at the typical corner.

======  ========  ===========  ============
figure  kit (mW)  ibdual (mW)  ibdual / kit
======  ========  ===========  ============
power   1.1638    1.1561       0.993
======  ========  ===========  ============

Voter path
~~~~~~~~~~

Delays of the MAJ3 voter and the self-voter along the worst register-to-register path of bit 5 from copy A through ``vote_a``, the multiplexer and ``data_vote`` to copy C, at slow_1p08V_125C. Each delay runs from the voter's input pin to its output pin on that path.

==========  ========  ===========  ============
voter       kit (ns)  ibdual (ns)  ibdual / kit
==========  ========  ===========  ============
MAJ3 voter  0.3376    0.2195       0.650
self-voter  0.2916    0.2251       0.772
both        0.6292    0.4446       0.707
==========  ========  ===========  ============

Each cell arc on the path against its Liberty table, interpolated by hand at the arc's input slew and output load, with the 5% late derate. A difference over 5% stops the comparison.

=================================  ================  ====================
arc output                         on the path (ns)  Liberty by hand (ns)
=================================  ================  ====================
``slice[5].vote_a.either/Y``       0.1965            0.1967
``slice[5].vote_a.out/Y``          0.1408            0.1412
``slice[5].data_vote.feedback/Y``  0.1790            0.1792
``slice[5].data_vote.out/Y``       0.1125            0.1126
``slice[5].vote_a.vote/Z``         0.2195            0.2196
``slice[5].data_vote.vote/Z``      0.2251            0.2253
=================================  ================  ====================

Cycle-time terms
~~~~~~~~~~~~~~~~

The terms of the minimum cycle time are read per arc from OpenSTA's report of the worst register-to-register path through a data self-voter's output, at each corner, on the routed slice with signoff's parasitics. Clock skew is the capture clock's latency less the launch clock's, with the clock reconvergence pessimism removal, and the cycle time is the sum of the terms from clock to Q to W_SET less the clock skew. The terms add up to OpenSTA's arrival and required times within 1 ps, or the comparison stops.

Voter path at slow_1p08V_125C, kit from ``slice[9].copy_c$_DFF_PN0_`` to ``slice[9].copy_c$_DFF_PN0_`` (clk_a to clk_b), ibdual from ``slice[1].copy_c$_DFF_PN0_`` to ``slice[1].copy_c$_DFF_PN0_`` (clk_a to clk_b).

===========  ========  ===========  ============
term         kit (ns)  ibdual (ns)  ibdual / kit
===========  ========  ===========  ============
clock to Q   0.3477    0.3624       1.042
MAJ3 voter   0.2538    0.2133       0.841
multiplexer  0.3110    0.2798       0.900
self-voter   0.3159    0.2455       0.777
other cells  0.0000    0.0000
wires        0.0051    0.0039       0.763
setup        0.2049    0.1886       0.920
W_SET        1.0000    1.0000       1.000
clock skew   -0.1060   -0.0765
cycle time   2.5444    2.3700       0.931
===========  ========  ===========  ============

Voter path at typ_1p20V_25C, kit from ``slice[9].copy_c$_DFF_PN0_`` to ``slice[9].copy_c$_DFF_PN0_`` (clk_a to clk_b), ibdual from ``slice[1].copy_c$_DFF_PN0_`` to ``slice[1].copy_c$_DFF_PN0_`` (clk_a to clk_b).

===========  ========  ===========  ============
term         kit (ns)  ibdual (ns)  ibdual / kit
===========  ========  ===========  ============
clock to Q   0.2121    0.2210       1.042
MAJ3 voter   0.1524    0.1290       0.847
multiplexer  0.1895    0.1695       0.894
self-voter   0.1970    0.1525       0.774
other cells  0.0000    0.0000
wires        0.0049    0.0037       0.752
setup        0.1248    0.1173       0.940
W_SET        1.0000    1.0000       1.000
clock skew   -0.0646   -0.0481
cycle time   1.9453    1.8409       0.946
===========  ========  ===========  ============

Voter path at fast_1p32V_m40C, kit from ``slice[9].copy_c$_DFF_PN0_`` to ``slice[9].copy_c$_DFF_PN0_`` (clk_a to clk_b), ibdual from ``slice[1].copy_c$_DFF_PN0_`` to ``slice[1].copy_c$_DFF_PN0_`` (clk_a to clk_b).

===========  ========  ===========  ============
term         kit (ns)  ibdual (ns)  ibdual / kit
===========  ========  ===========  ============
clock to Q   0.1400    0.1457       1.041
MAJ3 voter   0.0962    0.0812       0.845
multiplexer  0.1195    0.1060       0.887
self-voter   0.1247    0.0897       0.719
other cells  0.0000    0.0000
wires        0.0048    0.0035       0.737
setup        0.0746    0.0703       0.943
W_SET        1.0000    1.0000       1.000
clock skew   -0.0424   -0.0323
cycle time   1.6022    1.5289       0.954
===========  ========  ===========  ============

The least cycle time T_min is the period less the worst register-to-register slack, from the path named. Copy C's clock lag is the mean clock arrival at copy C's flip-flops less that at copies A and B, and is not added to T_min.

===============  ==============  =================  ============  ============  ===============
corner           kit T_min (ns)  ibdual T_min (ns)  ibdual / kit  kit lag (ns)  ibdual lag (ns)
===============  ==============  =================  ============  ============  ===============
slow_1p08V_125C  2.5444          2.3700             0.931         0.2305        0.1666
typ_1p20V_25C    1.9453          1.8409             0.946         0.1404        0.1037
fast_1p32V_m40C  1.6022          1.5289             0.954         0.0915        0.0682
===============  ==============  =================  ============  ============  ===============

===============  =======  =============================  =============================  ==============
corner           variant  worst path from                to                             clocks
===============  =======  =============================  =============================  ==============
slow_1p08V_125C  kit      ``slice[9].copy_c$_DFF_PN0_``  ``slice[9].copy_c$_DFF_PN0_``  clk_a to clk_b
slow_1p08V_125C  ibdual   ``slice[1].copy_c$_DFF_PN0_``  ``slice[1].copy_c$_DFF_PN0_``  clk_a to clk_b
typ_1p20V_25C    kit      ``slice[9].copy_c$_DFF_PN0_``  ``slice[9].copy_c$_DFF_PN0_``  clk_a to clk_b
typ_1p20V_25C    ibdual   ``slice[1].copy_c$_DFF_PN0_``  ``slice[1].copy_c$_DFF_PN0_``  clk_a to clk_b
fast_1p32V_m40C  kit      ``slice[9].copy_c$_DFF_PN0_``  ``slice[9].copy_c$_DFF_PN0_``  clk_a to clk_b
fast_1p32V_m40C  ibdual   ``slice[1].copy_c$_DFF_PN0_``  ``slice[1].copy_c$_DFF_PN0_``  clk_a to clk_b
===============  =======  =============================  =============================  ==============
