* invh_8 -- hand-written schematic (not extracted): low-leakage flavour of inv_8,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP0 w=2.10, XMP1 w=2.10, XMP2 w=2.10, XMP3 w=2.10).
* Y = !A, four fingers.
.SUBCKT invh_8 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
