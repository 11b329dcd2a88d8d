* dand4_1 -- hand-written schematic (not extracted).  Footed domino AND4:
* CLK low precharges DYN (X low); CLK high evaluates X = A&B&C&D.
* n1 n2 n3: series nodes of the stack; F: footer node.
.SUBCKT dand4_1 A B C D CLK X VGND VNB VPB VPWR
XMPC DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
* series stack DYN - A - B - C - D - F
XMNA DYN A n1 VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMNC n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMND n3 D F VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMPK DYN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPI X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMNI X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
