* bufh_8 -- hand-written schematic (not extracted): low-leakage flavour of buf_8,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP0 w=2.10, XMP1 w=2.10, XMP2 w=2.10, XMP3 w=2.10, XMP4 w=2.10).
* X = A through two stages.
.SUBCKT bufh_8 A X VGND VNB VPB VPWR
* stage 1: invh_2 sizes (1.30 / 2.10)
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
* stage 2: four fingers of 1.30 / 2.10
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN2 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN4 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP2 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP4 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
