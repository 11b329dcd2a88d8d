* aoi21_1 -- hand-written schematic (not extracted).  Y = !((A1&A2)|B1)
* nfets: A1, A2 in series Y - A1 - n1 - A2 - VGND, B1 from Y to VGND;
* pfets: B1 from VPWR to p1, A1 and A2 in parallel from p1 to Y.
.SUBCKT aoi21_1 A1 A2 B1 Y VGND VNB VPB VPWR
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
XMPA2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
XMPB1 p1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
.ENDS
