* bufh_1 -- hand-written schematic (not extracted): low-leakage flavour of buf_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP0 w=1.50, XMP1 w=1.50).
* X = A through two stages;
* n1 is the first stage's output.
.SUBCKT bufh_1 A X VGND VNB VPB VPWR
* stage 1: invh_1 sizes (0.65 / 1.50)
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
* stage 2: invh_1 sizes (0.65 / 1.50)
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
.ENDS
