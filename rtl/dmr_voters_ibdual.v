// ibdual variant: each voter as one ibdual cell
module dmr_maj3 (
  input  a,
  input  b,
  input  c,
  output z
);

  ibdual_maj3_1 vote (.A(a), .B(b), .C(c), .Z(z));

endmodule

module dmr_selfvoter (
  input  a,
  input  b,
  output z
);

  ibdual_sv_1 vote (.A(a), .B(b), .Z(z));

endmodule
