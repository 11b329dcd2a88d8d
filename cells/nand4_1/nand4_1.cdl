* nand4_1 -- hand-written schematic (not extracted).  Y = !(A&B&C&D)
* nfets in series Y - A - n1 - B - n2 - C - n3 - D - VGND; pfets in parallel from VPWR to Y.
.SUBCKT nand4_1 A B C D Y VGND VNB VPB VPWR
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMNC n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMND n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=1.40 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
.ENDS
