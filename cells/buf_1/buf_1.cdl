* buf_1 -- hand-written schematic (not extracted).  X = A through two stages;
* n1 is the first stage's output.
.SUBCKT buf_1 A X VGND VNB VPB VPWR
* stage 1: inv_1 sizes
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* stage 2: inv_1 sizes
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS
