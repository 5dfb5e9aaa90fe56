// zocarry__mcc4_1 -- functional model: static 4-bit Manchester carry section with its buffer
// Carries in true polarity c0 .. c4, c0 = !CI_N: c(i+1) = P(i) ? c(i) : G(i), with
// P = A ^ B and G = A & B of a half adder.  The chain holds the inverted carries
// (C1_N .. C3_N, the taps for the sum XNORs); the buffer gives the block carry-out CO.
// P = G = 1 in a bit is no half adder's output: the carries from that bit on are x.
`timescale 1ns / 1ps
`celldefine
module zocarry__mcc4_1 (
    output C1_N,
    output C2_N,
    output C3_N,
    output CO,
    input  CI_N,
    input  P0,
    input  P1,
    input  P2,
    input  P3,
    input  G0,
    input  G1,
    input  G2,
    input  G3
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    wire c0 = ~CI_N;
    wire c1 = (P0 & G0) ? 1'bx : (P0 ? c0 : G0);
    wire c2 = (P1 & G1) ? 1'bx : (P1 ? c1 : G1);
    wire c3 = (P2 & G2) ? 1'bx : (P2 ? c2 : G2);
    wire c4 = (P3 & G3) ? 1'bx : (P3 ? c3 : G3);
    assign C1_N = ~c1;
    assign C2_N = ~c2;
    assign C3_N = ~c3;
    assign CO   = c4;
endmodule
`endcelldefine
