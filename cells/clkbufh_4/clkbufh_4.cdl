* clkbufh_4 -- hand-written schematic (not extracted): low-leakage flavour of clkbuf_4,
* every pfet sky130_fd_pr__pfet_01v8_hvt, output stage pfets 1.50 (balanced at tt).
* X = A through two
* stages; n1 is the first stage's output.
.SUBCKT clkbufh_4 A X VGND VNB VPB VPWR
* stage 1: one finger, 0.65 / 2.10
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
* stage 2: four fingers of 0.65 / 1.50
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMP2 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMP4 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
.ENDS
