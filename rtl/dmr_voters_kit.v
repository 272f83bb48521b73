// kit variant: each voter as sg13g2_o21ai_1 and two sg13g2_nand2_1
module dmr_maj3 (
  input  a,
  input  b,
  input  c,
  output z
);

  wire either_n;
  wire both_n;

  sg13g2_o21ai_1 either (.A1(a), .A2(b), .B1(c), .Y(either_n));
  sg13g2_nand2_1 both (.A(a), .B(b), .Y(both_n));
  sg13g2_nand2_1 out (.A(either_n), .B(both_n), .Y(z));

endmodule

// The self-voter is the MAJ3 structure with z fed back into B1. OpenSTA cuts
// the loop at the first of its gates in the netlist, so the o21ai comes first
// both here and by name (feedback, match, out), and the SDC disables its B1
// to Y arc.
module dmr_selfvoter (
  input  a,
  input  b,
  output z
);

  wire feedback_n;
  wire match_n;

  sg13g2_o21ai_1 feedback (.A1(a), .A2(b), .B1(z), .Y(feedback_n));
  sg13g2_nand2_1 match (.A(a), .B(b), .Y(match_n));
  sg13g2_nand2_1 out (.A(feedback_n), .B(match_n), .Y(z));

endmodule
