* pch_4 -- hand-written schematic (not extracted).  Precharge header, drive 4:
* two pfet fingers (inv_4's pull-up) pull Z to VPWR while CLK is low; CLK high
* leaves Z to the dynamic line's own pull-down and keeper.  VGND/VNB: rail and
* pwell only (no nfet).
.SUBCKT pch_4 CLK Z VGND VNB VPB VPWR
XMP0 Z CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
XMP1 VPWR CLK Z VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15
.ENDS
