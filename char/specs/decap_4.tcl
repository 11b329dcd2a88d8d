# decap_4: gate capacitors between VPWR and VGND (L = 0.80 um devices)
describe "Decoupling capacitor, 4 sites: nfet gate on VPWR over a VGND channel, pfet gate on VGND over a VPWR channel."
footprint decap
physical decap
nearest_hd sky130_fd_sc_hd__decap_4
