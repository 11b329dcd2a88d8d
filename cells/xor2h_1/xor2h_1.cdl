* xor2h_1 -- hand-written schematic (not extracted): low-leakage flavour of xor2_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP1 w=2.10; xor2_1: 1.70).
* Y = A ^ B
* NOR2: N = !(A|B); AOI21: Y = !(A&B | N).  x, y1, z: series nodes.
.SUBCKT xor2h_1 A B Y VGND VNB VPB VPWR
* NOR2: nfets in parallel, pfets in series VPWR - A - x - B - N
XMN0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN1 N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMP0 x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP1 N B x VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
* AOI21: Y - A - y1 - B - VGND and Y - N - VGND; VPWR - (A | B) - z - N - Y
XMN2 y1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN3 Y A y1 VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN4 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMP2 z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP3 z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP4 Y N z VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
.ENDS
