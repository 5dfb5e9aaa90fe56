* zocarry__mfa_even_1 -- hand schematic (not derived from the layout)
* Mirror full adder, even bit: SUM = A^B^CI, COUT_N = !MAJ(A,B,CI).
* 24-transistor mirror core + one inverter restoring SUM: 26 transistors.
* Sizes in um (the combined model library sets .option scale=1.0u).
.subckt zocarry__mfa_even_1 A B CI VGND VNB VPB VPWR COUT_N SUM
* -- carry stage: COUT_N = !MAJ(A,B,CI); at most two devices in series
* branch 1: (A || B) in series with CI, the CI device next to the output
XMN1 xn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 xn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 COUT_N CI xn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* branch 2: A in series with B
XMN4 yn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 COUT_N A yn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 xp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 xp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 COUT_N CI xp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP4 yp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP5 COUT_N A yp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* -- sum stage on the inverted carry: SN = !(A^B^CI)
* branch 1: (A || B || CI) in series with COUT_N
XMN6 zn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 zn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 zn CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 SN COUT_N zn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* branch 2: A, B, CI in series
XMN10 wn CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 un B wn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 SN A un VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 zp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP7 zp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP8 zp CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP9 SN COUT_N zp VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP10 wp CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP11 up B wp VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
XMP12 SN A up VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15
* -- SUM inverter, off the carry path
XMN13 SUM SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP13 SUM SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends zocarry__mfa_even_1
