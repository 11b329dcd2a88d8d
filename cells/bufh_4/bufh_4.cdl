* bufh_4 -- hand-written schematic (not extracted).  X = A through two stages,
* hvt pfets; n1 is the first stage's output.
.SUBCKT bufh_4 A X VGND VNB VPB VPWR
* stage 1: invh_1 sizes
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
* stage 2: invh_4 sizes, two fingers of 1.30 / 2.10
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN2 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP2 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
