* bufh_16 -- hand-written schematic (not extracted): low-leakage flavour of buf_16,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP0 w=2.10, XMP1 w=2.10, XMP2 w=2.10, XMP3 w=2.10, XMP4 w=2.10, XMP5 w=2.10, XMP6 w=2.10, XMP7 w=2.10, XMP8 w=2.10, XMP9 w=2.10).
* X = A through two stages.
.SUBCKT bufh_16 A X VGND VNB VPB VPWR
* stage 1: two fingers of 1.30 / 2.10 (invh_4 sizes)
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN1 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
* stage 2: eight fingers of 1.30 / 2.10
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN5 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN7 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN8 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMN9 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP3 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP5 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP6 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP7 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP8 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP9 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
