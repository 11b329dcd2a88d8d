* cam_bit_1 -- hand-written schematic (not extracted).
* Storage S / SN written as in lat_we_1 (a1 passes D to S; nw+nd pull SN low
* when D is 1, both while WE is high).  Compare: ML falls through CL+CS when
* SL=1 and S=0 (SN=1), through CLN+CT when SL_N=1 and S=1.
.SUBCKT cam_bit_1 D ML SL SL_N WE VGND VNB VPB VPWR
XNA SN S VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XPA SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XND SN D x VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XNW x WE VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XA1 D WE S VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XNB S SN VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XPB S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XCS y1 SN VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XCL ML SL y1 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XCLN ML SL_N y2 VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
XCT y2 S VGND VNB sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
.ENDS
