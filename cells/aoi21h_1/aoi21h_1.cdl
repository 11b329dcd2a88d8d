* aoi21h_1 -- hand-written schematic (not extracted): low-leakage flavour of aoi21_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, the pull-up stack the other way round
* (template/complex.tcl yfirst: B1 next to Y, the A pair next to VPWR).
* Y = !((A1&A2)|B1)
* nfets: Y - A1 - n1 - A2 - VGND and Y - B1 - VGND; pfets: VPWR - (A1 | A2) - p1 - B1 - Y.
.SUBCKT aoi21h_1 A1 A2 B1 Y VGND VNB VPB VPWR
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMPB1 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
.ENDS
