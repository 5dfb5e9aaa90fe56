* zocarry__mfa_odd_1 -- hand schematic (not derived from the layout)
* Mirror full adder, odd bit, by the inversion property: the mirror core is fed
* with !A, !B and CIN (the previous bit's COUT_N), so that its inverting outputs
* give COUT = MAJ(A,B,!CIN) and SUM = A^B^!CIN with no inverter between CIN and COUT.
* 24-transistor mirror core + inverters on A and B: 28 transistors.
* Sizes in um (the combined model library sets .option scale=1.0u).
.subckt zocarry__mfa_odd_1 A B CIN VGND VNB VPB VPWR COUT SUM
* -- input inverters: AN = !A, BN = !B
XMN13 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP13 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN14 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP14 BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- carry stage: COUT = !MAJ(AN,BN,CIN)
XMN1 xn AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 xn BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 COUT CIN xn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 yn BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 COUT AN yn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 xp AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
XMP2 xp BN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
XMP3 COUT CIN xp VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
XMP4 yp BN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
XMP5 COUT AN yp VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
* -- sum stage on the carry node: SUM = !XOR3(AN,BN,CIN) = A^B^!CIN
XMN6 zn AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 zn BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 zn CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 SUM COUT zn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 wn CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 un BN wn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 SUM AN un VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 zp AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP7 zp BN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP8 zp CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP9 SUM COUT zp VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP10 wp CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP11 up BN wp VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP12 SUM AN up VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
.ends zocarry__mfa_odd_1
