* rom_b1_1 -- hand-written schematic (not extracted).  No programming
* contact: the bit's source SRC floats, BL is not pulled (reads 1).
.SUBCKT rom_b1_1 BL WL VGND VNB VPB VPWR
XMN0 BL WL SRC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
