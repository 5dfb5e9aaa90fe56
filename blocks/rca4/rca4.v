// rca4 -- 4-bit ripple adder of zocarry mirror full adders between kit flip-flops (issue 2).
// Bits alternate even/odd so that no inverter sits on the carry path:
// even bits take the true carry (CI) and give the inverted one (COUT_N),
// odd bits take the inverted carry (CIN) and give the true one (COUT).
// Hand-instantiated: synthesis keeps the adders as they are (black boxes, dont_touch).
module rca4 (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    output wire [3:0] sum,
    output wire       cout
);
    wire [3:0] a_q, b_q, sum_d;
    wire       cin_q;
    wire       c0_n, c1, c2_n, c3;   // carry between bits: _n marks the inverted one

    // input registers
    sky130_fd_sc_hd__dfxtp_1 ff_a0 (.CLK(clk), .D(a[0]), .Q(a_q[0]));
    sky130_fd_sc_hd__dfxtp_1 ff_a1 (.CLK(clk), .D(a[1]), .Q(a_q[1]));
    sky130_fd_sc_hd__dfxtp_1 ff_a2 (.CLK(clk), .D(a[2]), .Q(a_q[2]));
    sky130_fd_sc_hd__dfxtp_1 ff_a3 (.CLK(clk), .D(a[3]), .Q(a_q[3]));
    sky130_fd_sc_hd__dfxtp_1 ff_b0 (.CLK(clk), .D(b[0]), .Q(b_q[0]));
    sky130_fd_sc_hd__dfxtp_1 ff_b1 (.CLK(clk), .D(b[1]), .Q(b_q[1]));
    sky130_fd_sc_hd__dfxtp_1 ff_b2 (.CLK(clk), .D(b[2]), .Q(b_q[2]));
    sky130_fd_sc_hd__dfxtp_1 ff_b3 (.CLK(clk), .D(b[3]), .Q(b_q[3]));
    sky130_fd_sc_hd__dfxtp_1 ff_cin (.CLK(clk), .D(cin), .Q(cin_q));

    // the ripple: even, odd, even, odd
    zocarry__mfa_even_1 fa0 (.A(a_q[0]), .B(b_q[0]), .CI(cin_q), .COUT_N(c0_n), .SUM(sum_d[0]));
    zocarry__mfa_odd_1  fa1 (.A(a_q[1]), .B(b_q[1]), .CIN(c0_n), .COUT(c1),     .SUM(sum_d[1]));
    zocarry__mfa_even_1 fa2 (.A(a_q[2]), .B(b_q[2]), .CI(c1),    .COUT_N(c2_n), .SUM(sum_d[2]));
    zocarry__mfa_odd_1  fa3 (.A(a_q[3]), .B(b_q[3]), .CIN(c2_n), .COUT(c3),     .SUM(sum_d[3]));

    // output registers
    sky130_fd_sc_hd__dfxtp_1 ff_s0 (.CLK(clk), .D(sum_d[0]), .Q(sum[0]));
    sky130_fd_sc_hd__dfxtp_1 ff_s1 (.CLK(clk), .D(sum_d[1]), .Q(sum[1]));
    sky130_fd_sc_hd__dfxtp_1 ff_s2 (.CLK(clk), .D(sum_d[2]), .Q(sum[2]));
    sky130_fd_sc_hd__dfxtp_1 ff_s3 (.CLK(clk), .D(sum_d[3]), .Q(sum[3]));
    sky130_fd_sc_hd__dfxtp_1 ff_cout (.CLK(clk), .D(c3), .Q(cout));
endmodule
