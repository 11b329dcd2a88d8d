* dor8_2 -- hand-written schematic (not extracted).  Footed domino OR8:
* CLK low precharges DYN (X low); CLK high evaluates X = A0|...|A7.
.SUBCKT dor8_2 A0 A1 A2 A3 A4 A5 A6 A7 CLK X VGND VNB VPB VPWR
* precharge and footer: two CLK fingers
XMPC0 DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPC1 DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF0 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMNF1 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
* pull-down network: eight parallel nfets DYN to F
XMN0 DYN A0 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN1 DYN A1 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN2 DYN A2 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN3 DYN A3 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN4 DYN A4 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN5 DYN A5 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN6 DYN A6 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMN7 DYN A7 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
* keeper, gate X
XMPK DYN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* output inverter DYN -> X (inv_2 sizes)
XMPI X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMNI X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
.ENDS
