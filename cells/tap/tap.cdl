* tap -- hand-written schematic: the p+ tap ties VNB to VGND and the n+ tap
* ties VPB to VPWR; no devices.
.SUBCKT tap VGND VNB VPB VPWR
.ENDS
