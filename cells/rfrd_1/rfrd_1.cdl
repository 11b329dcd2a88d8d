* rfrd_1 -- hand-written schematic (not extracted).  RBL is pulled low when
* RWL is high and the stored bit B is 1; mid is the stack's shared node.
.SUBCKT rfrd_1 B RBL RWL VGND VNB VPB VPWR
XMN0 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 RBL RWL mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
