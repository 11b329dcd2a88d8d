* aoi22h_1 -- hand-written schematic (not extracted): low-leakage flavour of aoi22_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, widths as aoi22_1.
* Y = !((A1&A2)|(B1&B2))
* nfets: Y - A2 - n1 - A1 - VGND and Y - B2 - n2 - B1 - VGND;
* pfets: A1, A2 in parallel from Y to p1, B1, B2 in parallel from p1 to VPWR.
.SUBCKT aoi22h_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XMNA2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNA1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB2 Y B2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB1 n2 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPA2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB1 p1 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB2 p1 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
