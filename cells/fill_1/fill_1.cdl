* fill_1 -- hand-written schematic: no devices, power pins only.
.SUBCKT fill_1 VGND VNB VPB VPWR
.ENDS
