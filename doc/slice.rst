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
