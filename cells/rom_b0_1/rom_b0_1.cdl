* rom_b0_1 -- hand-written schematic (not extracted).  The bit's drain is
* joined to BL by the programming contact: WL high pulls BL low (reads 0).
.SUBCKT rom_b0_1 BL WL VGND VNB VPB VPWR
XMN0 BL WL VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
