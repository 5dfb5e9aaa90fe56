* zocarry__mcc4_1 -- hand schematic (not derived from the layout)
* Static 4-bit Manchester carry section with its buffer.  The chain holds the inverted
* carries n0 = CI_N, n1 = C1_N .. n3 = C3_N, n4: per bit i a transmission gate n(i) <->
* n(i+1) on P(i) and its complement PN(i), and a generate/kill driver that holds n(i+1)
* while the bit does not propagate (static: every node is driven at all times):
* generate (G = 1) pulls it low through three nFETs, kill (P = G = 0) high through three
* stacks of two pFETs in series on P and G.  The buffer inverts n4 into the block carry-out CO.
* Sizes in um (the combined model library sets .option scale=1.0u), as the layout draws
* them: per transmission gate one 0.65 um nFET and three 1.0 um pFETs (a pre-layout chain
* of sections gave carry rise/fall 0.95 at tt and 0.94 at ss with this split, 1.06 and
* 1.18 with three nFETs: the hvt pFETs pass the rising node, the nFET the falling one);
* three kill stacks of 1.0 um pFETs (a kill charges every node of the propagating run
* after it: with two, the extracted layout left C3_N at 1.37 V 2 ns after a kill at ss,
* the rail band asks 1.44 V); three 0.65 um generate nFETs; a P inverter of 0.65 / 1.0 um;
* a three-finger buffer of 0.65 / 1.0 um.
.subckt zocarry__mcc4_1 CI_N P0 P1 P2 P3 G0 G1 G2 G3 VGND VNB VPB VPWR C1_N C2_N C3_N CO
* -- bit 0: C1_N = P0 ? CI_N : !G0
XTN0 CI_N P0 C1_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP00 CI_N PN0 C1_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP01 CI_N PN0 C1_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP02 CI_N PN0 C1_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN0 PN0 P0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIP0 PN0 P0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XGN00 C1_N G0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN01 C1_N G0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN02 C1_N G0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKQ00 C1_N P0 k00 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP00 k00 G0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ01 C1_N P0 k01 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP01 k01 G0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ02 C1_N P0 k02 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP02 k02 G0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- bit 1: C2_N = P1 ? C1_N : !G1
XTN1 C1_N P1 C2_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP10 C1_N PN1 C2_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP11 C1_N PN1 C2_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP12 C1_N PN1 C2_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN1 PN1 P1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIP1 PN1 P1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XGN10 C2_N G1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN11 C2_N G1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN12 C2_N G1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKQ10 C2_N P1 k10 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP10 k10 G1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ11 C2_N P1 k11 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP11 k11 G1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ12 C2_N P1 k12 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP12 k12 G1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- bit 2: C3_N = P2 ? C2_N : !G2
XTN2 C2_N P2 C3_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP20 C2_N PN2 C3_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP21 C2_N PN2 C3_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP22 C2_N PN2 C3_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN2 PN2 P2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIP2 PN2 P2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XGN20 C3_N G2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN21 C3_N G2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN22 C3_N G2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKQ20 C3_N P2 k20 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP20 k20 G2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ21 C3_N P2 k21 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP21 k21 G2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ22 C3_N P2 k22 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP22 k22 G2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- bit 3: n4 = P3 ? C3_N : !G3
XTN3 C3_N P3 n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP30 C3_N PN3 n4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP31 C3_N PN3 n4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP32 C3_N PN3 n4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN3 PN3 P3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIP3 PN3 P3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XGN30 n4 G3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN31 n4 G3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN32 n4 G3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKQ30 n4 P3 k30 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP30 k30 G3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ31 n4 P3 k31 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP31 k31 G3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ32 n4 P3 k32 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP32 k32 G3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- buffer: CO = !n4
XBN0 CO n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBN1 CO n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBN2 CO n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP0 CO n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XBP1 CO n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XBP2 CO n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends zocarry__mcc4_1
