* decap_4 -- hand-written schematic (not extracted).  Gate capacitors:
* nfet gate on VPWR over a VGND channel, pfet gate on VGND over a VPWR channel.
.SUBCKT decap_4 VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.80
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.80
.ENDS
