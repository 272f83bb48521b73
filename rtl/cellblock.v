module cellblock (
    input clk,
    input rst_n,
    input [3:0] d_a,
    input [3:0] d_b,
    output [3:0] q,
    output [3:0] q_n
);

    reg [3:0] copy_a, copy_b;
    wire [3:0] copy_c, agreed;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            copy_a <= 4'b0;
            copy_b <= 4'b0;
        end else begin
            copy_a <= d_a;
            copy_b <= d_b;
        end

    // third copy, in hardened flip-flops
    ibdual_sv_1 agree0 (.A(d_a[0]), .B(d_b[0]), .Z(agreed[0]));
    ibdual_sv_1 agree1 (.A(d_a[1]), .B(d_b[1]), .Z(agreed[1]));
    ibdual_sv_1 agree2 (.A(d_a[2]), .B(d_b[2]), .Z(agreed[2]));
    ibdual_sv_1 agree3 (.A(d_a[3]), .B(d_b[3]), .Z(agreed[3]));

    ibdual_dfrbpq_1 hold0 (.CLK(clk), .D(agreed[0]), .RESET_B(rst_n), .Q(copy_c[0]));
    ibdual_dfrbpq_1 hold1 (.CLK(clk), .D(agreed[1]), .RESET_B(rst_n), .Q(copy_c[1]));
    ibdual_dfrbpq_1 hold2 (.CLK(clk), .D(agreed[2]), .RESET_B(rst_n), .Q(copy_c[2]));
    ibdual_dfrbpq_1 hold3 (.CLK(clk), .D(agreed[3]), .RESET_B(rst_n), .Q(copy_c[3]));

    // voted outputs
    ibdual_maj3_1 vote0 (.A(copy_a[0]), .B(copy_b[0]), .C(copy_c[0]), .Z(q[0]));
    ibdual_maj3_1 vote1 (.A(copy_a[1]), .B(copy_b[1]), .C(copy_c[1]), .Z(q[1]));
    ibdual_maj3_1 vote2 (.A(copy_a[2]), .B(copy_b[2]), .C(copy_c[2]), .Z(q[2]));
    ibdual_maj3_1 vote3 (.A(copy_a[3]), .B(copy_b[3]), .C(copy_c[3]), .Z(q[3]));

    ibdual_inv_1 invert0 (.A(q[0]), .Y(q_n[0]));
    ibdual_inv_1 invert1 (.A(q[1]), .Y(q_n[1]));
    ibdual_inv_1 invert2 (.A(q[2]), .Y(q_n[2]));
    ibdual_inv_1 invert3 (.A(q[3]), .Y(q_n[3]));

    // a tap has no pins, so keep tells synthesis not to drop it
    (* keep *) ibdual_tap_1 tap0 ();

endmodule
