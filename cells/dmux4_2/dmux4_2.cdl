* dmux4_2 -- hand-written schematic (not extracted).  Footed domino 4:1 mux,
* one-hot selects: X = D0&S0 | D1&S1 | D2&S2 | D3&S3 while CLK is high.
* Each branch: DYN - Dk - nk - Sk - F.
.SUBCKT dmux4_2 D0 D1 D2 D3 S0 S1 S2 S3 CLK X VGND VNB VPB VPWR
XMPC DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMD0 DYN D0 n0 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMS0 n0 S0 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMD1 DYN D1 n1 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMS1 n1 S1 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMD2 DYN D2 n2 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMS2 n2 S2 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMD3 DYN D3 n3 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMS3 n3 S3 F VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMPK DYN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPI X DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMNI X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
.ENDS
