* lat_we_1 -- hand-written schematic (not extracted).
* Storage S / SN: A (S -> SN) and B (SN -> S) cross-coupled.
* Write while WE is high: a1 passes D to S; nw+nd pull SN low when D is 1.
* Q = !SN (output stage Qi).  x is the write stack's inner node.
.SUBCKT lat_we_1 D Q WE VGND VNB VPB VPWR
XNA SN S VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XPA SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XND SN D x VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XNW x WE VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XA1 D WE S VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XNB S SN VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XPB S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNQ Q SN VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XPQ Q SN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS
