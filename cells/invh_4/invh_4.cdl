* invh_4 -- hand-written schematic (not extracted).  Y = !A, two fingers
* sharing the drain column, hvt pfets.
.SUBCKT invh_4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
