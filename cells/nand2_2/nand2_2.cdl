* nand2_2 -- hand-written schematic (not extracted).  Y = !(A&B), drive 2
* two fingers an input: nfets A (x2) from Y to n1 and B (x2) from n1 to VGND;
* pfets A (x2) and B (x2) in parallel from VPWR to Y.
.SUBCKT nand2_2 A B Y VGND VNB VPB VPWR
XMNA0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNA1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNB0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
.ENDS
