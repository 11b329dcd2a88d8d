* diode_2 -- hand-written schematic (not extracted).  Antenna diode: an n+
* diffusion (0.56 x 1.30 um) in the pwell; cathode DIODE, anode VNB.
.SUBCKT diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.728 perim=3.72
.ENDS
