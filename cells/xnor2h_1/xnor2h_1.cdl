* xnor2h_1 -- hand-written schematic (not extracted): low-leakage flavour of xnor2_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP1 w=2.10).
* Y = !(A ^ B)
* NAND2: P = !(A&B); OAI21: Y = !((A|B) & P).  m, q, w: series nodes
* (SPICE names are case-blind: the NAND output is P, not M beside m).
.SUBCKT xnor2h_1 A B Y VGND VNB VPB VPWR
* NAND2: nfets in series VGND - A - m - B - P, pfets in parallel
XMN0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN1 P B m VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMP0 P A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP1 P B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
* OAI21: Y - P - w - (A | B) - VGND; VPWR - B - q - A - Y and VPWR - P - Y
XMN2 w B VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN3 w A VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN4 Y P w VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMP2 q B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP3 Y A q VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMP4 Y P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
