* nor2h_1 -- hand-written schematic (not extracted): low-leakage flavour of nor2_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, widths as nor2_1.
* Y = !(A|B)
* nfets in parallel from Y to VGND; pfets in series VPWR - B - n1 - A - Y.
.SUBCKT nor2h_1 A B Y VGND VNB VPB VPWR
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMPB n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
.ENDS
