# Check 4, abutment: cells placed side by side in every orientation and in rows
# mirrored top-bottom, checked by Magic drc(full) and the kit's KLayout deck
# (feol, beol, offgrid) in parallel parts (nodelint/composite.tcl).  Every error is given to the pair and orientation it sits
# at (nodelint/checks/abut_locate.tcl) and becomes a finding of each cell in it.
#   abutment::self_rows CELL ?TAP?   rows for one cell: |T C C T|, |T C C~ T|,
#                                    |T C~ C T|, |T C~ C~ T| (C~ mirrored left-right);
#                                    rows alternate top-bottom, so top meets top
#                                    and bottom meets bottom; a tap on each side
#                                    keeps every diffusion within the latch-up
#                                    distance of a tap
#   abutment::pair_rows CELLS TAP    every ordered pair in all four left/right
#                                    orientation pairs (as flow/drc.tcl abut)
# The composites are checked by nodelint/composite.tcl.
namespace eval abutment {}

proc abutment::self_rows {c {tap ""}} {
    set rows {}
    foreach oa {N FN} {
        foreach ob {N FN} {
            set row {}
            if {$tap ne ""} { lappend row [list $tap N] }
            lappend row [list $c $oa] [list $c $ob]
            if {$tap ne ""} { lappend row [list $tap N] }
            lappend rows $row
        }
    }
    return $rows
}

proc abutment::pair_rows {cells tap} {
    set rows {}
    foreach oa {N FN} {
        foreach ob {N FN} {
            foreach a $cells {
                set row [list [list $tap N]]
                foreach b $cells { lappend row [list $a $oa] [list $b $ob] [list $tap N] }
                lappend rows $row
            }
        }
    }
    return $rows
}

