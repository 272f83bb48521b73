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

======================  =====  =========  ==========================================
port                    width  direction  description
======================  =====  =========  ==========================================
``clk_a``, ``clk_b``    1      input      clock, rising edge, two copies
``rst_n_a``, ``rst_n_b`` 1     input      asynchronous reset, active low, two copies
``we_a``, ``we_b``      1      input      write enable, two copies
``d_a``, ``d_b``        16     input      write data, two copies
``q_a``, ``q_b``        16     output     voted register value, two copies
======================  =====  =========  ==========================================

The RTL is ``rtl/dmr_reg16.v``. The voters are the modules ``dmr_maj3`` and
``dmr_selfvoter``, kept as hierarchy, and a mapping file of each variant
replaces them with cells.

Testbench
---------

The testbench ``sim/dmr_reg16_tb.sv`` drives ``clk_a`` and ``clk_b`` from one
net at the period given by ``+period_ns``. It launches ``d_a``, ``d_b``,
``we_a`` and ``we_b`` on the falling edge and changes the resets a quarter
period after the rising edge. A reference model of the three copies, the data
self-voter of each bit and the reset self-voter predicts the voted value.
``q_a`` and ``q_b`` are compared with it, and with each other, at every
falling edge.

==================  ===========================================================
run                 stimulus
==================  ===========================================================
``+test=workload``  writes and reads of both polarities, equal and unequal
                    enables and data, each copy's reset held alone during
                    unequal writes, then mixed traffic with rare resets
``+test=resets``    the same reset sequences with longer traffic, then mixed
                    traffic with a reset change every few cycles
==================  ===========================================================

The two inputs of a self-voter must never trade values at the same instant
(``next_a`` rising while ``next_b`` falls), because the held value then
depends on which input moves first. The testbench writes such a bit in one
copy only, and it never moves ``rst_n_a`` and ``rst_n_b`` in opposite
directions together.

Copy C never disagrees alone with copies A and B. Whenever copies A and B
take the same value, their D inputs agree at that edge, so copy C takes it
too, and copy C is held in reset only while copy A or copy B is. A MAJ3 fault
that shows only when copy C disagrees alone (for example the ``a & b`` term
stuck at 0) cannot reach ``q_a`` or ``q_b``.
Faults of the clock self-voter that show only while ``clk_a`` and ``clk_b``
differ cannot reach them either, since both clocks come from one net.
Mutation testing can leave such faults as survivors.
