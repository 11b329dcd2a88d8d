# Template sky130_fd_sc_hd: read off sky130_fd_sc_hd.gds and sky130_fd_sc_hd.lef by tech/derive_template.py
# (its tech LEF sky130_fd_sc_hd__nom.tlef for the pin grid); regenerate with `make template-sky130_fd_sc_hd`.
# 437 macros, 425 of one row (2.72 um, the commonest height).
name        sky130_fd_sc_hd
height      2.72
site        0.46
# sites: LEF SITE names and the rows each spans
sites       {unithd 1 unithddbl 2}
# signal pins per LEF layer: li1 1707, met1 56, met5 2, met4 2, met3 2, met2 1
pin_layer   {li1 met1 met5 met4 met3 met2}
# the li1 routing grid of the tech LEF (PITCH 0.46 0.34, OFFSET 0.23 0.17)
grid_x0     0.230
grid_px     0.460
grid_y0     0.170
grid_py     0.340
# met1 rail across y = 0 at the side edges: 0.480 (850 edges)
rail_w      0.480
# nwell at the side edges: 1.305-2.910 (850 edges)
nwell_y     1.305
nwell_top   2.910
# side plan: each layer's interval at the side edges of the one-row cells with one
# interval there, the range of its bottom and of its top (edges counted)
sides {
    nwell 1.305 1.305 2.910 2.910 always
    nsdm  -0.190 -0.190 1.015 1.015 always
    psdm  1.355 2.530 2.910 2.910 always
    hvtp  1.250 1.250 2.720 2.720 always
}
# the well-tap cells (5: sky130_fd_sc_hd__tap_1 sky130_fd_sc_hd__tap_2 sky130_fd_sc_hd__tapvgnd2_1 sky130_fd_sc_hd__tapvgnd_1 sky130_fd_sc_hd__tapvpwrvgnd_1), every interval of each layer at their side edges
tap_sides {
    nwell 1.305 1.305 2.910 2.910 always
    nsdm  -0.190 -0.190 0.190 0.190 always
    nsdm  1.395 1.395 2.530 2.530 always
    psdm  0.190 0.190 0.975 0.975 always
    psdm  2.530 2.530 2.910 2.910 always
    hvtp  1.250 1.250 2.720 2.720 always
}
# per layer: one-row cells with the layer at a side edge, of 425: nwell 425, nsdm 425, psdm 425, hvtp 425
