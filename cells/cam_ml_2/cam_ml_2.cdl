* cam_ml_2 -- hand-written schematic (not extracted).  ML precharged by P0
* while PCH_N is low, held by the long keeper P1; MLN = !ML, MATCH = !MLN.
.SUBCKT cam_ml_2 ML MATCH PCH_N VGND VNB VPB VPWR
XP0 ML PCH_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP1 ML MLN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.50
XMN1 MLN ML VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 MLN ML VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN2 MATCH MLN VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMP2 MATCH MLN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
.ENDS
