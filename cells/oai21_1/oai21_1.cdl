* oai21_1 -- hand-written schematic (not extracted).  Y = !((A1|A2)&B1)
* nfets: A1 and A2 in parallel from Y to n1, B1 from n1 to VGND;
* pfets: A1, A2 in series Y - A1 - p1 - A2 - VPWR, B1 from VPWR to Y.
.SUBCKT oai21_1 A1 A2 B1 Y VGND VNB VPB VPWR
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNA2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB1 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.10 l=0.15
.ENDS
