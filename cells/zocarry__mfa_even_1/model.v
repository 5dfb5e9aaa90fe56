// zocarry__mfa_even_1 -- functional model: even bit of a mirror-adder ripple
// SUM = A ^ B ^ CI; COUT_N = !MAJ(A, B, CI)
`timescale 1ns / 1ps
`celldefine
module zocarry__mfa_even_1 (
    output SUM,
    output COUT_N,
    input  A,
    input  B,
    input  CI
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
    assign SUM    = A ^ B ^ CI;
    assign COUT_N = ~((A & B) | (A & CI) | (B & CI));
endmodule
`endcelldefine
