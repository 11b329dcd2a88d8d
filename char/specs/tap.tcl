# tap: well taps (p+ to VGND, n+ to VPWR); no devices, no logic
describe "Well tap: p+ tap ties VNB to VGND, n+ tap ties VPB to VPWR. No devices."
footprint tap
physical tap
nearest_hd sky130_fd_sc_hd__tapvpwrvgnd_1
