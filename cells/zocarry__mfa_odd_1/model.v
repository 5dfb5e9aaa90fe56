// zocarry__mfa_odd_1 -- functional model: odd bit of a mirror-adder ripple
// CIN is the previous bit's inverted carry: SUM = A ^ B ^ !CIN; COUT = MAJ(A, B, !CIN)
`timescale 1ns / 1ps
`celldefine
module zocarry__mfa_odd_1 (
    output SUM,
    output COUT,
    input  A,
    input  B,
    input  CIN
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    wire ci = ~CIN;
    assign SUM  = A ^ B ^ ci;
    assign COUT = (A & B) | (A & ci) | (B & ci);
endmodule
`endcelldefine
