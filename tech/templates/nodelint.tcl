# Template "nodelint": the 16-track library built here (template/*.tcl draws on
# these numbers; nodelint --template nodelint checks against them).
# A template file is data: key value pairs (a Tcl dict), '#' comment lines.
# Keys every template has (tech/template.tcl checks them):
#   name, height (one row), sites {SITE rows ...} (LEF site names and the rows
#   each spans), site (width), grid_x0 grid_px grid_y0 grid_py (the pin layer's
#   routing grid), pin_layer, rail_w (met1 rails centred on the bottom and top
#   edges), nwell_y nwell_top (nwell from nwell_y, across the cell, to nwell_top),
#   sides {LAYER lo_min lo_max hi_min hi_max always|if_present ...}: where well
#   and implant layers cross a side edge (y range of each end); a layer whose
#   band starts at or below 0 covers the bottom edge, one reaching the height
#   the top edge.
#
# Vertical plan (um, from the VGND edge):
#   0.00  VGND rail centre (met1 0.96 wide, li1 0.34 wide), mcons on the x tracks
#   0.40  nfet diffusion bottom (all nfets bottom-aligned)
#   1.825 highest nfet diffusion top (Wn <= 1.425)
#   2.125..2.635  mid zone (pad li1 reaches 2.045..2.715 over its licons): input
#         pads (poly licons at y 2.21 and 2.55) and the output bar, both on li1
#         across two horizontal tracks
#   2.50  nwell bottom edge, implant split (nsdm below, psdm and hvtp above;
#         hvtp, like the nwell, continues to 5.63)
#   2.935 lowest pfet diffusion bottom (Wp <= 2.105)
#   5.04  pfet diffusion top (all pfets top-aligned)
#   5.44  VPWR rail centre; nwell continues to 5.63 so mirrored rows share it
name        nodelint
height      5.44
tracks      16
site        0.46
sites       {nodelint_site 1}
pin_layer   li1
grid_x0     0.23
grid_px     0.46
grid_y0     0.17
grid_py     0.34
rail_w      0.96
lirail_w    0.34
nwell_y     2.50
nwell_top   5.63
# hvtp runs up to nwell_top, 0.19 past the top edge like the nwell: in mirrored
# rows an hvt cell whose side edge lines up with another hvt cell's in the row
# above would otherwise touch it only at a corner (hvtp.1/hvtp.2 in
# sky130A_mr.drc, seen in the abutment array); with 0.19 each way the neck is
# 0.38, the hvtp minimum width and space.
sides {
    nwell 2.50 2.50 5.63 5.63 always
    nsdm  0    0    2.50 2.50 always
    psdm  2.50 2.50 5.44 5.44 always
    hvtp  2.50 2.50 5.63 5.63 if_present
}
# builder geometry (template/*.tcl)
ndiff_bot      0.40
ndiff_top_max  1.825
pdiff_top      5.04
pdiff_bot_min  2.935
mid_lo         2.125
mid_hi         2.635
pad_y          {2.21 2.55}
npc_band       {2.025 2.735}
edge_keep      0.18
gate_pitch     0.44
sd_off         0.22
sd_half        0.145
tap_island_gap 0.38
tap_island_h   1.00
# OpenROAD routing tracks (tech/route.tcl): layer x_offset x_pitch y_offset y_pitch;
# li1 is the pin grid above, met1 the horizontal pin tracks
route_tracks {
    li1  0.23 0.46 0.17 0.34
    met1 0.17 0.34 0.17 0.34
    met2 0.23 0.46 0.23 0.46
    met3 0.34 0.68 0.34 0.68
    met4 0.46 0.92 0.46 0.92
    met5 1.70 3.40 1.70 3.40
}
