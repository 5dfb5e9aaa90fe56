* zocarry__mcc4_1 -- hand schematic (not derived from a layout)
* Static 4-bit Manchester carry section with its buffer.  The chain holds the inverted
* carries n0 = CI_N, n1 = C1_N .. n3 = C3_N, n4: per bit i a transmission gate n(i) <->
* n(i+1) on P(i) and its complement PN(i), and a generate/kill driver that holds n(i+1)
* while the bit does not propagate (static: every node is driven at all times):
* generate (G = 1) pulls it low through one nFET, kill (P = G = 0) high through two pFETs
* in series on G and P.  The buffer inverts n4 into the block carry-out CO.
* Devices as fingers of at most 0.65 um (n) and 1.0 um (p); sizes in um (the combined
* model library sets .option scale=1.0u).  Pre-layout sizing: 3-finger transmission
* gates, a 2-finger generate nFET on bit 0 (one finger on bits 1-3), kill pFETs of two
* fingers each (they charge every node a propagating run joins), a 3-finger buffer.
.subckt zocarry__mcc4_1 CI_N P0 P1 P2 P3 G0 G1 G2 G3 VGND VNB VPB VPWR C1_N C2_N C3_N CO
* -- bit 0
XTN00 CI_N P0 C1_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN01 CI_N P0 C1_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN02 CI_N P0 C1_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP00 CI_N PN0 C1_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP01 CI_N PN0 C1_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP02 CI_N PN0 C1_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN0 PN0 P0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP0 PN0 P0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XGN00 C1_N G0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN01 C1_N G0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP00 k0 G0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP01 k0 G0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ00 C1_N P0 k0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ01 C1_N P0 k0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- bit 1
XTN10 C1_N P1 C2_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN11 C1_N P1 C2_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN12 C1_N P1 C2_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP10 C1_N PN1 C2_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP11 C1_N PN1 C2_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP12 C1_N PN1 C2_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN1 PN1 P1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP1 PN1 P1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XGN10 C2_N G1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP10 k1 G1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP11 k1 G1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ10 C2_N P1 k1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ11 C2_N P1 k1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- bit 2
XTN20 C2_N P2 C3_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN21 C2_N P2 C3_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN22 C2_N P2 C3_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP20 C2_N PN2 C3_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP21 C2_N PN2 C3_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP22 C2_N PN2 C3_N VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN2 PN2 P2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP2 PN2 P2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XGN20 C3_N G2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP20 k2 G2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP21 k2 G2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ20 C3_N P2 k2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ21 C3_N P2 k2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- bit 3
XTN30 C3_N P3 n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN31 C3_N P3 n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN32 C3_N P3 n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP30 C3_N PN3 n4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP31 C3_N PN3 n4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTP32 C3_N PN3 n4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XIN3 PN3 P3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP3 PN3 P3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XGN30 n4 G3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XKP30 k3 G3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKP31 k3 G3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ30 n4 P3 k3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XKQ31 n4 P3 k3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- buffer: CO = !n4
XBN0 CO n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBN1 CO n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBN2 CO n4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP0 CO n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XBP1 CO n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XBP2 CO n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends zocarry__mcc4_1
