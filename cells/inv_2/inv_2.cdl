* inv_2 -- hand-written schematic (not extracted).  Y = !A, one finger.
.SUBCKT inv_2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
.ENDS
