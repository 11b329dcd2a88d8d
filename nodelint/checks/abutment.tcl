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
#   abutment::pair_rows CELLS TAP ?WIDTHS REACH?
#                                    every ordered pair in all four left/right
#                                    orientation pairs (as flow/drc.tcl abut);
#                                    with the widths, packed (below)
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

# Unpacked, a row of cell A in orientation OA holds |T A B T A B' T ...| for
# every B: per ordered pair a tap and two tap junctions, the same T|A again
# and again.  Packed (WIDTHS given, REACH the latch-up tap distance, tech/rules
# lu.tap.reach), the row of the k-th cell A holds only the cells B from A on
# (the k-th onwards), chained |T A B A B' A ... T|: each B meets A on both
# sides, so one row holds (A OA, B OB) and (B OB, A OA), and over the four
# orientation pairs every ordered pair in every orientation abuts as before
# (for B before A, in B's row; tests/cells.test.tcl proves the junctions are
# those of the unpacked rows).  No junction is lost: the tap junctions T|A and
# B|T stay in the rows (and between taps in flow/drc.tcl cell).  A tap closes
# a run of cells before it passes 2 REACH - tap width, so every diffusion stays
# within the latch-up distance of a tap; a pair too wide to chain gets
# |A B T B A T| as unpacked, each cell beside a tap.
proc abutment::pair_rows {cells tap {widths ""} {reach 0}} {
    if {$widths ne "" && $reach > 0} { return [packed_rows $cells $tap $widths $reach] }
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


proc abutment::packed_rows {cells tap widths reach} {
    set rows {}
    set T [list $tap N]
    # a run between two taps: its middle is span/2 from a tap's edge, so
    # span/2 plus half a tap stays within reach of the tap's diffusion
    set span [expr {2*$reach - [dict get $widths $tap]}]
    foreach oa {N FN} {
        foreach ob {N FN} {
            set i 0
            foreach a $cells {
                set wa [dict get $widths $a]
                set row [list $T]; set run {}; set len 0.0
                foreach b [lrange $cells $i end] {
                    set wb [dict get $widths $b]
                    if {[llength $run] && $len + $wb + $wa > $span} {
                        lappend row {*}$run $T; set run {}; set len 0.0
                    }
                    if {![llength $run]} {
                        if {2*$wa + $wb > $span} {
                            lappend row [list $a $oa] [list $b $ob] $T [list $b $ob] [list $a $oa] $T
                            continue
                        }
                        set run [list [list $a $oa]]; set len $wa
                    }
                    lappend run [list $b $ob] [list $a $oa]
                    set len [expr {$len + $wb + $wa}]
                }
                if {[llength $run]} { lappend row {*}$run $T }
                lappend rows $row
                incr i
            }
        }
    }
    return $rows
}

# the distinct junctions {left right} of some rows ({cell orient} each side)
proc abutment::junctions {rows} {
    set seen [dict create]
    foreach r $rows {
        foreach p [lrange $r 0 end-1] q [lrange $r 1 end] { dict set seen [list $p $q] 1 }
    }
    return [lsort [dict keys $seen]]
}
# the longest run of cells between two taps (um) of some rows
proc abutment::longest_run {rows tap widths} {
    set most 0.0
    foreach r $rows {
        set len 0.0
        foreach p $r {
            if {[lindex $p 0] eq $tap} { set most [expr {max($most, $len)}]; set len 0.0; continue }
            set len [expr {$len + [dict get $widths [lindex $p 0]]}]
        }
        set most [expr {max($most, $len)}]
    }
    return $most
}
