* invh_2 -- hand-written schematic (not extracted): low-leakage flavour of inv_2,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP0 w=2.10).
* Y = !A, one finger.
.SUBCKT invh_2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
