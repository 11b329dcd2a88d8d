* nand2h_2 -- hand-written schematic (not extracted): low-leakage flavour of nand2_2,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMPA0 w=2.10, XMPA1 w=2.10, XMPB0 w=2.10, XMPB1 w=2.10).
* Y = !(A&B), drive 2
* two fingers an input: nfets A (x2) from Y to n1 and B (x2) from n1 to VGND;
* pfets A (x2) and B (x2) in parallel from VPWR to Y.
.SUBCKT nand2h_2 A B Y VGND VNB VPB VPWR
XMNA0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNA1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNB0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
