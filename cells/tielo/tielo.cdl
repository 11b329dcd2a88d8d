* tielo -- hand-written schematic (not extracted).  LO = 0.
* The pfet is diode-connected (gate = drain = g) and holds g high.
.SUBCKT tielo LO VGND VNB VPB VPWR
XMN0 LO g VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 g g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS
