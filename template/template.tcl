# The 16-track template: every cell of the library is drawn on these numbers.
# Kit rule figures come from nodelint/rules.tcl; this file holds only the
# template's own geometry (heights, site, grid), stated once.
#
# Vertical plan (um, from the VGND edge):
#   0.00  VGND rail centre (met1 0.96 wide, li1 0.34 wide), mcons on the x tracks
#   0.40  nfet diffusion bottom (all nfets bottom-aligned)
#   1.825 highest nfet diffusion top (Wn <= 1.425)
#   2.125..2.635  mid zone (pad li1 reaches 2.045..2.715 over its licons): input pads (poly licons at y 2.21 and 2.55) and the
#         output bar, both on li1 across two horizontal tracks
#   2.50  nwell bottom edge, implant split (nsdm below, psdm and hvtp above)
#   2.935 lowest pfet diffusion bottom (Wp <= 2.105)
#   5.04  pfet diffusion top (all pfets top-aligned)
#   5.44  VPWR rail centre; nwell continues to 5.63 so mirrored rows share it

namespace eval tpl {
    variable height    5.44   ;# 16 tracks of 0.34
    variable tracks    16
    variable site      0.46
    variable sitename  nodelint_site
    # routing grid for pins: vertical tracks x = x0 + k*px, horizontal y = y0 + k*py
    variable grid_x0   0.23
    variable grid_px   0.46
    variable grid_y0   0.17
    variable grid_py   0.34
    variable rail_w    0.96   ;# met1 rails, centred on the cell edges
    variable lirail_w  0.34   ;# li1 under each rail
    variable nwell_y   2.50   ;# nwell bottom edge, shared by every cell
    variable nwell_top 5.63   ;# nwell top (beyond the cell: mirrored rows overlap)
    variable ndiff_bot 0.40
    variable ndiff_top_max 1.825
    variable pdiff_top 5.04
    variable pdiff_bot_min 2.935
    variable mid_lo    2.125  ;# li1 mid-zone band (pads and output bars)
    variable mid_hi    2.635
    variable pad_y     {2.21 2.55}  ;# poly-licon centres of an input pad
    variable npc_band  {2.025 2.735}
    variable edge_keep 0.18   ;# diffusion stays this far from the side edges (pfet nwell enclosure 0.18 stays inside)
    variable gate_pitch 0.44  ;# contacted pitch of the generator's nf=1 devices
    variable sd_off    0.22   ;# S/D column centre from gate centre at L=0.15
    variable sd_half   0.145  ;# diffusion half-width about an S/D column
    # the tap cell's own diffusions
    variable ptap_y    {0.13 0.88}
    variable ntap_y    {4.55 5.30}

    # implant and well bands, edge to edge: {layer ylo yhi}
    proc bands {{hvt 0}} {
        variable height; variable nwell_y; variable npc_band
        set b [list [list NSDM 0 $nwell_y] [list PSDM $nwell_y $height] \
                   [list NPC {*}$npc_band]]
        if {$hvt} { lappend b [list HVTP $nwell_y $height] }
        return $b
    }
    # the tap cell flips the implants: p+ tap in the pwell, n+ tap in the nwell
    proc tap_bands {} {
        variable height; variable nwell_y; variable npc_band
        return [list [list PSDM 0 $nwell_y] [list NSDM $nwell_y $height] \
                    [list NPC {*}$npc_band]]
    }
    proc track_x {k} { variable grid_x0; variable grid_px; return [expr {$grid_x0 + $k*$grid_px}] }
    proc track_y {k} { variable grid_y0; variable grid_py; return [expr {$grid_y0 + $k*$grid_py}] }
    # first vertical track at or right of x
    proc track_right_of {x} {
        variable grid_x0; variable grid_px
        return [track_x [expr {int(ceil(($x - $grid_x0)/$grid_px - 1e-6))}]]
    }
    # nearest vertical track to x
    proc near_track_x {x} {
        variable grid_x0; variable grid_px
        return [track_x [expr {round(($x - $grid_x0)/$grid_px)}]]
    }
}
