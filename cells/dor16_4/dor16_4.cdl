* dor16_4 -- hand-written schematic (not extracted).  Footed domino OR16:
* CLK low precharges DYN (X low); CLK high evaluates X = A0|...|A15.
.SUBCKT dor16_4 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VGND VNB VPB VPWR
* precharge and footer: two CLK fingers
XMPC0 DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPC1 DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF0 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMNF1 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
* pull-down network: sixteen parallel nfets DYN to F
XMN0 DYN A0 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN1 DYN A1 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN2 DYN A2 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN3 DYN A3 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN4 DYN A4 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN5 DYN A5 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN6 DYN A6 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN7 DYN A7 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN8 DYN A8 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN9 DYN A9 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN10 DYN A10 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN11 DYN A11 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN12 DYN A12 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN13 DYN A13 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN14 DYN A14 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN15 DYN A15 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
* keeper, gate X
XMPK DYN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output inverter DYN -> X, two fingers (inv_4 sizes)
XMPI0 X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMPI1 X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMNI0 X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMNI1 X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
.ENDS
