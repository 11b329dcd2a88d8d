* dor4_1 -- hand-written schematic (not extracted).  Footed domino OR4:
* CLK low precharges DYN high (X low); CLK high evaluates: X = A|B|C|D.
* DYN: dynamic node; F: footer node.
.SUBCKT dor4_1 A B C D CLK X VGND VNB VPB VPWR
* precharge and footer, one CLK finger
XMPC DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
* pull-down network: four parallel nfets from DYN to F
XMNA DYN A F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNB DYN B F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNC DYN C F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMND DYN D F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
* keeper: pfet from VPWR to DYN, gate X
XMPK DYN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* static output inverter DYN -> X
XMPI X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMNI X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
