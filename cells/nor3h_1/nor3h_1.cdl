* nor3h_1 -- hand-written schematic (not extracted): low-leakage flavour of nor3_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, widths as nor3_1.
* Y = !(A|B|C)
* nfets in parallel from Y to VGND; pfets in series VPWR - C - p2 - B - p1 - A - Y.
.SUBCKT nor3h_1 A B C Y VGND VNB VPB VPWR
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPC p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
