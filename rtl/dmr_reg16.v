// 16-bit self-voting DMR register slice. Copies A and B store the two data
// copies, copy C stores their self-voted value, and two MAJ3 voters a bit
// drive q_a and q_b from the three copies.
module dmr_reg16 (
  input         clk_a,
  input         clk_b,
  input         rst_n_a,
  input         rst_n_b,
  input         we_a,
  input         we_b,
  input  [15:0] d_a,
  input  [15:0] d_b,
  output [15:0] q_a,
  output [15:0] q_b
);

  // copy C runs on the self-voted clock and reset, so a transient on one
  // clock or reset net reaches one copy only
  wire clk_c;
  wire rst_n_c;

  dmr_selfvoter clock_vote (.a(clk_a), .b(clk_b), .z(clk_c));
  dmr_selfvoter reset_vote (.a(rst_n_a), .b(rst_n_b), .z(rst_n_c));

  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : slice
      (* keep *) reg copy_a;
      (* keep *) reg copy_b;
      (* keep *) reg copy_c;

      // the hold path feeds back the voted value, so a held upset is rewritten
      wire next_a = we_a ? d_a[i] : q_a[i];
      wire next_b = we_b ? d_b[i] : q_b[i];
      wire next_c;

      dmr_selfvoter data_vote (.a(next_a), .b(next_b), .z(next_c));

      always @(posedge clk_a or negedge rst_n_a)
        if (!rst_n_a)
          copy_a <= 1'b0;
        else
          copy_a <= next_a;

      always @(posedge clk_b or negedge rst_n_b)
        if (!rst_n_b)
          copy_b <= 1'b0;
        else
          copy_b <= next_b;

      always @(posedge clk_c or negedge rst_n_c)
        if (!rst_n_c)
          copy_c <= 1'b0;
        else
          copy_c <= next_c;

      dmr_maj3 vote_a (.a(copy_a), .b(copy_b), .c(copy_c), .z(q_a[i]));
      dmr_maj3 vote_b (.a(copy_a), .b(copy_b), .c(copy_c), .z(q_b[i]));
    end
  endgenerate

endmodule

(* keep_hierarchy *)
module dmr_maj3 (
  input  a,
  input  b,
  input  c,
  output z
);

  assign z = (a & b) | (b & c) | (c & a);

endmodule

// z follows a and b while they agree and holds its value while they differ
(* keep_hierarchy *)
module dmr_selfvoter (
  input  a,
  input  b,
  output z
);

  assign z = (a & b) | ((a | b) & z);

endmodule
