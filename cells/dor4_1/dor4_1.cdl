* dor4_1 -- hand-written schematic (not extracted).  Footed domino OR4:
* CLK low precharges DYN high (X low); CLK high evaluates: X = A|B|C|D.
* DYN: dynamic node; F: footer node.
.SUBCKT dor4_1 A B C D CLK X VGND VNB VPB VPWR
* precharge and footer, three CLK fingers
XMPC0 DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPC1 DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPC2 DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMNF0 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNF1 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNF2 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
* pull-down network: two parallel nfet fingers per input from DYN to F
XMNA0 DYN A F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNA1 DYN A F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNB0 DYN B F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNB1 DYN B F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNC0 DYN C F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNC1 DYN C F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMND0 DYN D F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMND1 DYN D F VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
* keeper: pfet from VPWR to DYN, gate X
XMPK DYN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.30
* static output inverter DYN -> X, high-skew: two pfet fingers, one nfet
XMPI0 X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
XMPI1 X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
XMNI0 X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ENDS
