* rom_b0_1 -- hand-written schematic (not extracted).  The programming
* contact grounds the bit's source: WL high pulls BL low (reads 0).
.SUBCKT rom_b0_1 BL WL VGND VNB VPB VPWR
XMN0 BL WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
