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
#   2.50  nwell bottom edge, implant split (nsdm below, psdm and hvtp above;
#         hvtp, like the nwell, continues to 5.63)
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

    # implant and well bands, edge to edge: {layer x1 y1 x2 y2} for a cell of width w.
    # hvtp runs up to nwell_top, 0.19 past the top edge like the nwell: in
    # mirrored rows an hvt cell whose side edge lines up with another hvt
    # cell's in the row above would otherwise touch it only at a corner (a
    # zero-width hvtp neck, hvtp.1/hvtp.2 in sky130A_mr.drc, seen in the
    # abutment array); with 0.19 each way the neck is 0.38, the hvtp minimum
    # width and space.  Other offsets are whole sites (>= 0.46): no conflict.
    proc bands {w {hvt 0}} {
        variable height; variable nwell_y; variable nwell_top; variable npc_band
        set b [list [list NSDM 0 0 $w $nwell_y] [list PSDM 0 $nwell_y $w $height] \
                   [list NPC 0 {*}[lindex $npc_band 0] $w [lindex $npc_band 1]]]
        if {$hvt} { lappend b [list HVTP 0 $nwell_y $w $nwell_top] }
        return $b
    }
    # The tap cell keeps the core bands and sets each tap in an island of the
    # opposite implant, inside the cell on every side (tap_island_gap of the band
    # all round, at least an implant's minimum width), so an island never meets a
    # cell edge and no neighbour, mirrored row or row end can make a neck or a
    # corner touch.
    variable tap_island_gap 0.38
    proc tap_bands {w} {
        variable height; variable nwell_y; variable npc_band; variable tap_island_gap
        set g $tap_island_gap
        lassign [tap_islands $w] pi ni
        lassign $pi px1 py1 px2 py2
        lassign $ni nx1 ny1 nx2 ny2
        return [list \
            [list NSDM 0 0 $w $py1] [list NSDM 0 $py1 $px1 $py2] [list NSDM $px2 $py1 $w $py2] \
            [list NSDM 0 $py2 $w $nwell_y] [list PSDM $px1 $py1 $px2 $py2] \
            [list PSDM 0 $nwell_y $w $ny1] [list PSDM 0 $ny1 $nx1 $ny2] [list PSDM $nx2 $ny1 $w $ny2] \
            [list PSDM 0 $ny2 $w $height] [list NSDM $nx1 $ny1 $nx2 $ny2] \
            [list NPC 0 {*}[lindex $npc_band 0] $w [lindex $npc_band 1]]]
    }
    # the implant islands {p-island n-island} of a tap cell of width w
    proc tap_islands {w} {
        variable height; variable tap_island_gap
        set g $tap_island_gap
        set ih 1.00  ;# island height: a tap of two stacked licons plus enclosures
        return [list [list $g $g [expr {$w-$g}] [expr {$g+$ih}]] \
                    [list $g [expr {$height-$g-$ih}] [expr {$w-$g}] [expr {$height-$g}]]]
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
