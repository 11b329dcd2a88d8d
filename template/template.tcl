# The template's builder procs (bands, tap islands, track positions).  The
# template's numbers are data in tech/templates/nodelint.tcl, loaded by
# tech/tech.tcl as tpl::KEY variables (with the rule table); this file holds only
# the code that draws on them.
source [file join [file dirname [file normalize [info script]]] .. tech tech.tcl]

namespace eval tpl {
    # implant and well bands, edge to edge: {layer x1 y1 x2 y2} for a cell of width w.
    # hvtp runs up to nwell_top like the nwell (why: tech/templates/nodelint.tcl).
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
        variable tap_island_h; set ih $tap_island_h  ;# a tap of two stacked licons plus enclosures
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
