* oai22h_1 -- hand-written schematic (not extracted): low-leakage flavour of oai22_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, widths as oai22_1.
* Y = !((A1|A2)&(B1|B2))
* nfets: A1, A2 in parallel from Y to n1, B1, B2 in parallel from n1 to VGND;
* pfets: VPWR - A1 - p1 - A2 - Y and Y - B2 - p2 - B1 - VPWR.
.SUBCKT oai22h_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNA2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB1 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB2 n1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPA2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB2 Y B2 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB1 p2 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
