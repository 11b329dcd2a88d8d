* tiehi -- hand-written schematic (not extracted).  HI = 1.
* The nfet is diode-connected (gate = drain = g) and holds g low.
.SUBCKT tiehi HI VGND VNB VPB VPWR
XMN0 g g VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 HI g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS
