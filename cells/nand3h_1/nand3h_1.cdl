* nand3h_1 -- hand-written schematic (not extracted): low-leakage flavour of nand3_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, nfets 3 x 0.82 (nand3_1: 1.40).
* Y = !(A&B&C)
* nfets in series Y - A - n1 - B - n2 - C - VGND; pfets in parallel from VPWR to Y.
.SUBCKT nand3h_1 A B C Y VGND VNB VPB VPWR
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
.ENDS
