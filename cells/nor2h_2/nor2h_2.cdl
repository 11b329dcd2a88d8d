* nor2h_2 -- hand-written schematic (not extracted): low-leakage flavour of nor2_2,
* every pfet sky130_fd_pr__pfet_01v8_hvt, widths as nor2_2.
* Y = !(A|B), drive 2
* two fingers an input: nfets A (x2) and B (x2) in parallel from Y to VGND;
* pfets A (x2) from Y to p1 and B (x2) from p1 to VPWR.
.SUBCKT nor2h_2 A B Y VGND VNB VPB VPWR
XMNA0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA0 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPA1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB0 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
