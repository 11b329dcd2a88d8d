* fill_4 -- hand-written schematic: no devices, power pins only.
.SUBCKT fill_4 VGND VNB VPB VPWR
.ENDS
