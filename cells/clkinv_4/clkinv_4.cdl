* clkinv_4 -- hand-written schematic (not extracted).  Y = !A, four fingers
* of 0.65 / 1.90 (pfet sized for equal rise and fall delay).
.SUBCKT clkinv_4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.90 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.90 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.90 l=0.15
XMP3 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.90 l=0.15
.ENDS
