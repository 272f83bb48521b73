Design review findings
======================

The design review of the plan read it against the requirements in one round,
and later readings added DR15 to DR28. Each finding is listed below with the
test or run in this repository that is to check it, and with whether that
test or run exists yet. The figures in the failing cases come from the kit's
rule values and from short OpenSTA, OpenROAD, Yosys and schematic-level
ngspice runs made for the review, not from the cells of this library.

The template, ``ibdual_inv_1``, ``ibdual_tap_1``, ``ibdual_maj3_1``,
``ibdual_sv_1``, ``ibdual_dfrbpq_1``, ``ibdual_fill_1``, ``ibdual_fill_2``,
the routed test block and the kit and ibdual variants of the register slice
are built so far.
The library's signoff checks run in CI (drc, abutment, lvs, pex, lef,
original, logic, liberty, arcs, spec, faults, rebuilt and routed), and so do
the slice's whole run on the ibdual variant and the kit variant's gatesim,
logic, timing and layout groups.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - A single transient on the one ``rst_n`` net can hold it low long
       enough to reset all three flip-flops of every bit, and no vote brings
       the value back. A guard gate on the net passes a 1.0 ns pulse whole.
     - high
     - Reset is redundant like the data. ``rst_n_a``, ``rst_n_b`` and their
       self-voted copy for C each drive a tree of their own.
     - The injection list pulses the reset net of each copy with slow and
       fast SDF.
     - ``rtl/dmr_reg16.v`` has ``rst_n_a``, ``rst_n_b`` and the self-voted
       ``rst_n_c``, and both routed variants give each a tree of its own
       behind ``rst_n_a_root``, ``rst_n_b_root`` and ``rst_n_c_root``. The
       testbench holds one copy's reset low during unequal writes, and
       signoff's bench and mutants checks pass on it. The injection test is
       not built yet.
   * - DR2
     - Flip-flops A, B and C of a bit share one clock leaf. A strike on it
       shortly after a write edge gives a second edge while every D input
       still shows the old value, and the write is lost.
     - high
     - Clock is redundant. ``clk_a``, ``clk_b`` and their self-voted copy for
       C each drive a tree of their own.
     - Injection of an extra edge on the clock leaves of each copy, 0.3 ns
       to 1.2 ns after a write edge.
     - Both routed variants give ``clk_a``, ``clk_b`` and the self-voted
       ``clk_c`` a tree of their own, built by clock tree synthesis below
       ``clk_a_root``, ``clk_b_root`` and ``clk_c_root``. The injection test
       is not built yet.
   * - DR3
     - Side strips 0.30 um wide leave 0.18 um of Activ space (Act_b 0.21 um)
       and 0.12 um of pSD space (pSD_b 0.31 um) across one empty site.
       Abutted cells pass, but a routed block with a free site fails DRC.
     - high
     - Side strips 0.15 um wide (at most 0.27 um), with pSD reaching 0.24 um
       past each p+ side strip, which is 0.315 um past the cell edge.
     - Kit DRC on ``ibdual_tap_1`` and ``ibdual_inv_1`` placed 0, 1, 2 and 3
       sites apart (``tests/cases/gaps.py``), and the DRC of the routed test
       block.
     - The template row is built. Activ and pSD are clean across one, two and
       three empty sites with no fill. NW.b fails at an unfilled two-site gap,
       which the fill rule (DR19) forbids, and ``tests/cases/gaps.py`` stays
       as its record under ``miss:dr3_nwell_two_site_gap``. In the routed
       test block, gaps of one, two and three sites between ibdual cells are
       filled, and signoff's routed check finds no DRC violation.
   * - DR4
     - OpenROAD takes a guard gate (Z = A) for a buffer. It can remove one
       before a flip-flop's reset pin, and it treats the two filter widths as
       interchangeable.
     - high
     - ``dont_touch`` on guard gates, voters and ibdual buffers in the flow,
       ``dont_use`` for the resizer, and a footprint of its own for each
       filter width.
     - Instance counts per master are equal in the synthesised and the final
       netlist.
     - The routed test block marks every ibdual instance ``dont_touch`` and
       puts ``ibdual_*`` in ``DONT_USE_CELLS``. ``python3 -m ibdual.block``,
       run by ``make block`` and by ``tests/test_block.py``, finds the count
       of each ibdual master equal in the synthesised netlist and the final
       DEF. In the slice, every voter cell and the ten port and root buffers
       are ``dont_touch``, and ``python3 -m ibdual.slice check``, run by
       ``make slice`` and by ``tests/test_slice.py``, finds every voter
       instance of the synthesised netlist unchanged in the final DEF of
       both variants. The guard gates are not built yet.
   * - DR5
     - The ibdual slice can need more cell area than the kit slice. An
       ibdual MAJ3 X1 of 10 sites is larger than the kit voter (24.19 um2
       against 23.59 um2), and tap cells at the ends of ibdual rows would add
       106 um2 to 126 um2.
     - high
     - Blocks place no tap cells. MAJ3 X1 is held within 9 sites and the
       self-voter X1 within 7 sites.
     - Slice comparison with an area table per master, and the two cell
       widths as issue bars.
     - No tap cells in blocks is the tap policy of the template, because
       every cell carries its rings. ``ibdual_maj3_1`` is 9 sites
       (21.77 um2) and ``ibdual_sv_1`` 7 sites (16.93 um2), as signoff's lef
       check reads their LEF sizes. Neither slice variant places a tap cell,
       which ``python3 -m ibdual.slice check`` holds. The comparison in
       :doc:`slice` gives the cell area of voters, buffers and the whole
       slice with a table per master.
   * - DR6
     - CI cannot end within 60 minutes on a 2-core machine. Characterising
       every point separately and searching Qcrit on every node and state
       would take more than three core-hours.
     - high
     - A budget of about 105 core-minutes, Qcrit in each node's worse state
       to 0.5 fC, one transient shared by the ``when`` states of a grid point,
       and secant searches.
     - ``.ci/run`` prints each stage's wall and CPU time, and a run pinned to
       two cores is made before an issue closes.
     - ``.ci/run`` prints each stage's wall and CPU time. The measured times
       are given in the closing note of the issue, not in this manual.
   * - DR7
     - The kit's self-voter is a loop of gates, and OpenSTA cuts it at an arc
       that depends on instance order. A stage of t_sv can then drop out of
       the timed path without notice.
     - medium
     - The kit mapping instantiates one fixed gate structure, and the SDC
       disables its feedback arc by name.
     - ``report_disabled_edges`` lists exactly those arcs, and each o21ai
       output reaches a flip-flop C.
     - ``rtl/dmr_voters_kit.v`` writes the o21ai first and names it first,
       and the SDC disables its B1 to Y arc on all 18 self-voters.
       ``tests/test_slice.py`` runs ``report_disabled_edges`` on the routed
       kit slice and finds exactly those 18 arcs, each disabled and cut, and
       traces each data self-voter's o21ai through its output gate to the D
       pin of its bit's copy C. signoff's constrained check passes on the
       kit variant.
   * - DR8
     - An sv_set bench that hits every state fails a correct C-element. In
       the held state A = 1, B = 0, Z = 0, a hit on B makes the inputs agree
       and Z switches by the whole supply, as the scheme intends.
     - medium
     - sv_set hits either input in the agreed states (A = B = Z). The
       datasheet shows the held-state case separately.
     - sv_set at both corners, with one held-state case printed beside it.
     - sv_set runs in signoff's spec check at every corner and prints the
       held-state case as ``sv_set.held_dev_mv``, with no bound (1081 mV at
       the slow corner).
   * - DR9
     - A 200 fC hit on the inner input couples 103 mV to 123 mV into Z at
       0.2 fF to 1 fF of load, against a 100 mV bound. The result depends on a
       load that the plan did not state.
     - medium
     - The bench drives each input from ``ibdual_inv_1`` and loads Z with the
       smallest Liberty load and with 5 fF. The worse result counts.
     - sv_set per input and per load at both corners.
     - sv_set strikes each input of the extracted ``ibdual_sv_1``, driven by
       ``ibdual_inv_1``, with 1 fF and 5 fF on Z. The worst case is 95.9 mV
       at the slow corner (hit on A, agreed state 1, 1 fF), within the
       100 mV bound.
   * - DR10
     - The two MAJ3 voters of a bit share their inputs and are placed about
       1 um apart. One strike can upset both and load a wrong value into all
       copies.
     - medium
     - Copy A, B and C logic is placed in separate regions, and the spacing
       script is run on the routed slice.
     - Spacing report of the routed slice per bit, against
       ``redundant_node_space``.
     - Both routed variants place each copy in a band of its own, A, C and B
       from the left, five sites apart, and ``python3 -m ibdual.slice check``
       fails on a cell outside its band. ``python3 -m ibdual.spacing slice``
       measures every cell of one copy against every cell of the others, not
       bit by bit, in ``make slice``. :doc:`slice` gives the least distance
       of each pair of copies with the two nearest instances, and
       ``tests/test_spacing.py`` holds the measurement to a pair drawn
       2.000 um apart by hand.
   * - DR11
     - A guard gate filters high-going and low-going pulses to different
       widths (384 ps and 434 ps at the typical corner), which one width per
       corner cannot describe. A swap of A and D moves the A-to-Z delay by
       only 1.3%, which the arcs check does not catch.
     - medium
     - Two Liberty attributes per corner, both shown in the datasheet.
       ``gg_swap_design`` must fail ``spec:gg300_filter`` with a build that
       leaves Liberty unchanged.
     - Filter benches per polarity at both corners, and the two swap faults.
     - Not built yet (guard gates, filter benches and swap faults).
   * - DR12
     - A shorter voter path than the kit's is not assured. The kit's gates
       give 291 ps (MAJ3) and 316 ps (self-voter) at the slow corner from the
       kit's Liberty at an 85 ps ramp and 10 fF, while a schematic C-element
       gave 333 ps, and 553 ps with a stronger keeper.
     - medium
     - A voter_speed bench simulates each ibdual voter beside the kit's gates
       from extracted netlists. The keeper is kept at the least width that
       holds 5 fC.
     - voter_speed ratios at the slow corner.
     - voter_speed runs in signoff's spec check on extracted netlists of both
       voters and of the kit's gates. At the slow corner the ratios are 0.771
       (MAJ3) and 0.852 (self-voter). The keeper is the kit's least device,
       0.15/0.13 um, and holds 5 fC in sv_hold.
   * - DR13
     - The routed test block was to be the hardened slice, which needs the
       flip-flop and both guard gates, so signoff's routed check would stay
       open for most of the work. Two steps of the plan each spanned several
       issues.
     - medium
     - A small routed test block in hybrid rows that grows with the library,
       and the work split into ten steps.
     - Signoff's routed check from the third step on.
     - The plan is split into ten steps. The routed test block
       (``rtl/cellblock.v``) holds every row cell and runs in CI from the
       third step on. signoff's routed check passes on it, and
       ``ibdual:routed`` is off the pending list.
   * - DR14
     - A locked pending list admits only the rows it holds, and a row under
       which nothing fails fails the run. Rows for parts not yet built must
       therefore be in the lock but not in the project's copy.
     - medium
     - The locked list holds every row the project may need. The project
       carries only failing rows.
     - ``signoff lock``, and a whole run at each landing ending in PASS or
       OPEN.
     - The project carries only failing pending rows. ``signoff run`` ends in
       OPEN at this step.

For DR3, ``tests/cases/gaps.py`` places ``ibdual_tap_1`` and ``ibdual_inv_1``
side by side and 1, 2 and 3 empty sites apart, with no fill. One run of the
kit's ``run_drc.py`` on that arrangement, with its extra rules and without
density, found one violation. At the two-site gap the NWells of the two cells
are 0.33 um apart, against NW.b (0.62 um NWell space). No symmetric NWell
extension can pass every gap, because the gap grows in steps of 0.48 um,
which is less than 0.62 um. The kit's own cells fail in the same way at a
two-site gap. This is DR19, and the library requires fill in every gap of an
ibdual row.

Later findings
--------------

DR15 to DR18 come from a second reading of the plan against the
specification, with nothing simulated, DR19 from the kit's DRC on the first
two cells, DR20 to DR24 from a reading of the slice's sign-off plan with
a short OpenSTA probe of kit gates, and DR25 to DR28 from a reading of the
copy bands, the cycle-time terms, the slice testbench's clocks and the DICE
flip-flop's characterisation, with a 16-bit kit-gate slice in OpenSTA, the
kit's flip-flop schematic in ngspice and a one-bit model of the testbench. A finding whose part is not built yet
stands on the pending list under its own ``miss:`` row until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR15
     - A 1.0 ns transient holds ``clk_a`` low at a write edge. Copy B takes
       the new word, and the clock self-voter makes copy C's edge 1.0 ns
       late. If ``we`` and ``d`` change about 0.4 ns after the edge, copies A
       and C take the old word, the vote keeps it and the write is lost.
     - high
     - ``d`` and ``we`` stay valid for W_SET plus clock skew (1.2 ns) after
       each edge, as the ports' hold requirement and the SDC's minimum input
       delay.
     - The injection test delays the ``clk_a`` and ``clk_b`` roots by W_SET
       during writes of both polarities.
     - The ports' hold requirement is built. The SDC sets a minimum input
       delay of 1.2 ns on ``d``, ``we`` and ``rst_n`` of each copy, and
       signoff's timing check holds both variants' hold slack at every
       corner. The injection half is not built yet and stays listed as
       ``miss:review2_clock_edge_write``.
   * - DR16
     - Clock, reset, enable and repair buffers belong to no bit. A leaf
       buffer of ``rst_n_a`` beside one of ``rst_n_b`` is upset with it by
       one strike, copies A and B clear, and the next edge writes the vote
       into C, while a spacing check per bit passes.
     - high
     - Each copy's tree and repair buffers are placed in its copy's region,
       and the spacing script measures every cell of one copy against every
       cell of the other copies.
     - Slice spacing report over all cells of each copy, buffers included.
     - Every buffer belongs to the copy of the cell or port that drives it
       (``python3 -m ibdual.slice.copies``), joins that copy's group after
       each step that adds cells, and is legalised in its band. The spacing
       report of both variants includes every buffer, and
       ``tests/test_slice.py`` checks the copy rule on a hand-written
       netlist with one instance of each kind.
   * - DR17
     - In a DICE latch, one strike that lifts one node through an off PMOS
       drain and pulls its neighbour through an off NMOS drain flips the
       latch. Only the redundant pairs were to be measured, while the
       template lets a PMOS and an NMOS drain face across the mid strips at
       about 1.66 um.
     - high
     - dff_spacing also measures, in both stored states, each PMOS-drain to
       NMOS-drain pair of adjacent nodes that flips the latch, against
       ``redundant_node_space``.
     - dff_spacing over both kinds of pair, and the spacing fault.
     - Not built yet (flip-flop and spacing check), listed as
       ``miss:review2_dice_opposite_pairs``.
   * - DR18
     - The injection test checks held outputs only. With a constant word a
       missing W_SET margin, or a hold path that feeds back one copy's Q
       instead of the voted value, goes unseen.
     - high
     - Injections repeat during writes of both polarities with W_SET-wide
       pulses, and all three flip-flops of each bit are checked after the
       next clean edge.
     - Injection list with write cases and per-copy checks.
     - Not built yet (injection test), listed as
       ``miss:review2_injection_writes``.
   * - DR19
     - A cell's NWell reaches 0.315 um past its edge. Two cells two empty
       sites apart leave their NWells 0.33 um apart, against NW.b (0.62 um),
       and no NWell extension passes every gap.
     - high
     - Every gap in an ibdual row is filled with ``ibdual_fill_1`` and
       ``ibdual_fill_2``, which carry the template's NWell and rings, and a
       block flow's filler step names them.
     - Kit DRC on the unfilled gaps (``tests/cases/gaps.py``), and the routed
       block's DRC with gaps of one, two and three sites filled.
     - Both fill cells pass signoff's drc, abutment, lvs, lef, logic and
       rebuilt checks. The routed test block fixes ``invert0``, ``agree0``,
       ``vote0`` and ``tap0`` one, two and three sites apart, and
       ``python3 -m ibdual.block`` finds each gap filled and no empty site in
       any ibdual row. signoff's routed check runs the kit's DRC on the
       block with no violation. The unfilled case stays as
       ``miss:dr3_nwell_two_site_gap``.
   * - DR20
     - The port window [1.2, 1.5] ns at a 4.0 ns clock could not be met. A
       writer that holds ``d`` and ``we`` 1.2 ns must launch on the falling
       edge, and settles at about 2.35 ns at the slow corner, and the port
       path to copy C did not fit the rest of the period.
     - high
     - The writer launches on the falling edge, inputs settle by 2.5 ns, and
       the clock is 5.0 ns.
     - The slice's signoff timing at every corner.
     - Both variants pass signoff's slack, sdc and constrained checks at the
       slow, typical and fast corners with a 5.0 ns clock and input delays of
       1.2 ns (minimum) and 2.5 ns (maximum). The figures are in
       :doc:`slice`.
   * - DR21
     - OpenSTA cuts each loop of the kit's self-voter at an arc of its own
       choice. With the nand2 that reads both inputs first in the netlist, it
       cut the output nand2's input from the o21ai and timed the falling
       output through the wrong gate, 0.11 ns early at the slow corner.
     - medium
     - The kit mapping writes the o21ai first, and the SDC disables its B1
       to Y arc by name.
     - A test that ``report_disabled_edges`` on the final netlist lists
       exactly the o21ai feedback arcs.
     - The first routed kit slice named the nand2 reading both inputs
       ``both``, which sorted ahead of ``feedback`` in the database, and
       signoff's constrained check found the loops cut at ``out`` A to Y.
       The gate was renamed ``match``. ``tests/test_slice.py`` now finds
       exactly the 18 feedback arcs, each disabled and cut.
   * - DR22
     - The kit variant needs clock trees for ``clk_a`` and ``clk_b`` only,
       since clock tree synthesis crashes on the looped self-voter, while
       the ibdual variant would build copy C's tree too. Buffers then differ
       by flow, not by voter, and copy C's clock lag moves the worst path.
     - medium
     - The same clock tree arguments for both variants, area reported for
       voters, buffers and the whole, and voter delays read per arc on one
       fixed bit.
     - The comparison table of the slice.
     - Both variants run one configuration with the same clock tree
       arguments and the same copy bands. A root buffer in front of each
       copy's flip-flops keeps the loop out of the trees, so clock tree
       synthesis builds copy C's tree in both. :doc:`slice` gives the areas
       of voters, buffers and the whole slice, the MAJ3 and self-voter
       delays on bit 5, and copy C's clock lag at each corner.
   * - DR23
     - Both voters read the same Q outputs, so ``q_a`` equals ``q_b``. A
       mutant in one copy's enable or reset is outvoted unless the other two
       copies disagree.
     - high
     - The bench writes with unequal enables and holds a single copy's reset
       during unequal writes.
     - signoff mutants on the ibdual variant.
     - ``sim/dmr_reg16_tb.sv`` writes with unequal enables and data and
       holds each copy's reset alone during unequal writes. signoff's
       mutants check catches 30 of 30 mutants and 20 of 20 in control logic
       on the ibdual variant. A MAJ3 fault that shows only when copy C
       disagrees alone reaches the outputs only in the clocks run (DR28).
   * - DR24
     - Two whole slice runs with bench, coverage and mutants, three corners
       of characterisation and two flows exceed about 105 core-minutes.
     - medium
     - The bench stays near 10 s, the kit reference runs gatesim, logic,
       timing and layout only, and the budget counts three corners.
     - ``.ci/run`` stage times pinned to two cores.
     - The bench takes about 2 s over its two runs. The kit variant runs
       ``--only gatesim,logic,timing,layout``. The stage times are given in
       the closing note of the issue.
   * - DR25
     - The worst register-to-register path need not pass the data
       self-voter. In a 16-bit kit-gate slice at the slow corner copy C's
       clock arrived 0.391 ns late through the clock self-voter, and the
       path from copy C through a MAJ3 and the multiplexer to copy A had
       less slack than any path through the data self-voter, so terms read
       from the worst path had no self-voter arc.
     - high
     - The voter path's terms are read from the worst path through a data
       self-voter's output, unrounded, with the clock pessimism removal in
       the sum. T_min is reported apart from the named worst path, with
       copy C's clock lag as a term of its own.
     - The slice's cycle-time table with its sum check, per variant and
       corner.
     - ``python3 -m ibdual.slice cycle`` reads both paths at every corner of
       both variants, and the comparison stops if the terms miss OpenSTA's
       arrival or required time by more than 1 ps. In both routed variants
       the worst path runs from copy C to copy C through the data
       self-voter, so launch and capture both carry copy C's lag.
       ``tests/test_slice_cycle.py`` sums one reported path by hand.
   * - DR26
     - Sequential characterisation on the kit's four by four constraint
       grid costs about 200 core-minutes for three corners, against 40 for
       the whole stage.
     - high
     - Constraints on three by three, searches started from the
       neighbour's result, clock-to-Q loads in one transient a slew, and the
       budget recounted on a run pinned to two cores.
     - ``.ci/run`` stage times pinned to two cores with the flip-flop
       characterised.
     - Built in ``ibdual/flop.py``. ``make lib`` on the extracted netlists
       of commit e08d9c9 characterised every cell at the three corners in
       1752 s of CPU (29.2 core-minutes) with six jobs, the flip-flop
       included. ``.ci/run`` prints the stage's time, and the closing note
       of the issue gives it on a run pinned to two cores.
   * - DR27
     - A secant search for a 10% push-out leaves its bracket where clock-to-Q
       is flat, and removal has no push-out, so a push-out search returns
       the recovery crossing. The reset's pulse width has no clock edge.
     - medium
     - Bracket first and narrow by the Illinois method. Removal and the
       reset's pulse width are found where Q last stays within 10% of its
       reset rail.
     - signoff's arcs check on the flip-flop's constraints, and a hand sweep
       of one removal point.
     - Built in ``ibdual/search.py`` and ``ibdual/flop.py``, with the rail
       test watching Q for 2 ns after the last edge, because a slave left
       half written can resolve late. signoff's arcs check on commit 2db3c20
       passed all 246 items, the flip-flop's setup, hold, recovery, removal
       and pulse widths among them. ``python3 -m ibdual.handcheck`` sweeps
       one removal point at the slow corner directly in ngspice and found
       -228.8 ps against the Liberty's -228.3 ps (:doc:`dff`), and
       ``tests/test_handcheck.py`` checks the sweep's crossing rules.
   * - DR28
     - After a lone edge on each clock, copies A and B hold the new word and
       copy C the old one, so only the A-B term of the MAJ3 decides, and a
       clock self-voter that follows one clock or is an OR gives the same
       outputs as the C-element.
     - medium
     - The outputs are also checked after the first lone edge with the
       other copy's data already new, and a low pulse on one clock while
       both are high separates a C-element from an AND where A and B
       disagree.
     - signoff mutants on the slice with more than one seed.
     - The ``+test=clocks`` run of ``sim/dmr_reg16_tb.sv`` writes with a
       lone edge on each clock in turn and with a low pulse on each clock,
       and its reference model follows each copy. A clock self-voter that
       follows either clock, an OR or an AND of the clocks, and a MAJ3 with
       its ``a & b`` term lost each pass the workload and resets runs and
       fail the clocks run, each planted in a copy of the RTL.
       signoff's mutants on the ibdual variant of commit cfe5365 caught 30
       of 30 mutants and 20 of 20 in control logic in each of the default
       draw, ``--seed 2`` and ``--seed 3``, with no survivor.
