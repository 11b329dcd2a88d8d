* fill_2 -- hand-written schematic: no devices, power pins only.
.SUBCKT fill_2 VGND VNB VPB VPWR
.ENDS
