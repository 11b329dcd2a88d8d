* oai21h_1 -- hand-written schematic (not extracted): low-leakage flavour of oai21_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, the pull-down stack the other way round
* (template/complex.tcl yfirst: B1 next to Y, the A pair next to VGND).
* Y = !((A1|A2)&B1)
* nfets: Y - B1 - n1 - (A1 | A2) - VGND; pfets: VPWR - A2 - p1 - A1 - Y and VPWR - B1 - Y.
.SUBCKT oai21h_1 A1 A2 B1 Y VGND VNB VPB VPWR
XMNA1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB1 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
