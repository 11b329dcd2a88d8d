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
#                                    orientation pairs, each between taps
#   abutment::chain_groups CELLS TAP WIDTHS REACH
#                                    the same pairs as one chain (flow/drc.tcl
#                                    abut, nodelint --lib): each pair's seam once,
#                                    a cell's width once per seam instead of twice
#                                    plus a tap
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


# An Euler circuit of the complete directed graph, loops included, on NODES:
# a walk in which every node is followed exactly once by every node (n*n + 1
# steps).  Hierholzer's algorithm; node u's k-th edge goes to u + k (mod n), so
# the walk is the same on every run.
proc abutment::euler {nodes} {
    set n [llength $nodes]
    set next [lrepeat $n 0]
    set stack [list 0]; set circ {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        set k [lindex $next $u]
        if {$k < $n} {
            lset next $u [expr {$k + 1}]
            lappend stack [expr {($u + $k) % $n}]
        } else {
            lappend circ $u
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lmap i [lreverse $circ] { lindex $nodes $i }]
}

# Every ordered pair of CELLS in all four left/right orientations, as groups
# for nodelint/composite.tcl:
#  1. the chain: an Euler circuit over the cells' normal and mirrored
#     orientations (each cell-orientation followed once by every one, itself
#     included), so each pair's seam is drawn once and each cell stands between
#     two seams; cut into rows (alternately mirrored by the composite) that
#     begin and end with a tap.  A tap goes in wherever the cells since the last
#     one would span more than 2 (REACH - tap width): a point between two taps
#     is then at most half that from the nearer tap's edge, and that tap's
#     contact lies within the tap's width, so every diffusion keeps a tap
#     within REACH (the latch-up distance), as between the pair rows' taps.
#     The cell before the tap is repeated after it, so no seam of the chain is
#     lost; a row holds about four such spans, the chain going on in the next
#     row from its last cell.
#  2. every cell-orientation between two taps, in a normal and a mirrored row
#     (the tap seams of each cell, as pair_rows has them).
proc abutment::chain_groups {cells tap widths reach} {
    set nodes {}
    foreach c $cells { lappend nodes [list $c N] [list $c FN] }
    set chain [euler $nodes]
    set span [expr {2.0 * ($reach - [dict get $widths $tap])}]
    set rowlen [expr {4 * $span}]
    set rows {}
    set first [lindex $chain 0]
    set row [list [list $tap N] $first]
    set seg [dict get $widths [lindex $first 0]]; set len $seg
    foreach p [lrange $chain 1 end] prev [lrange $chain 0 end-1] {
        set w [dict get $widths [lindex $p 0]]
        if {$seg + $w > $span} {
            lappend row [list $tap N]
            if {$len + $w > $rowlen} {
                lappend rows $row
                set row [list [list $tap N]]; set len 0.0
            }
            lappend row $prev
            set seg [dict get $widths [lindex $prev 0]]
            set len [expr {$len + $seg}]
        }
        lappend row $p
        set seg [expr {$seg + $w}]; set len [expr {$len + $w}]
    }
    lappend row [list $tap N]
    lappend rows $row
    set trow [list [list $tap N]]
    foreach p $nodes { lappend trow $p [list $tap N] }
    return [list $rows [list $trow $trow]]
}

# the ordered pairs {A oA B oB} that abut in some groups' rows (for the test
# that the chain holds every pair)
proc abutment::seams {groups} {
    set out [dict create]
    foreach g $groups {
        foreach row $g {
            foreach a [lrange $row 0 end-1] b [lrange $row 1 end] { dict set out [concat $a $b] 1 }
        }
    }
    return [lsort [dict keys $out]]
}

# the seams of pair_rows that GROUPS lack: every ordered pair of CELLS in all
# four orientations, and each cell-orientation with TAP on either side
proc abutment::missing_seams {cells tap groups} {
    set have [dict create]
    foreach s [seams $groups] { dict set have $s 1 }
    set miss {}
    foreach a $cells {
        foreach oa {N FN} {
            foreach p [list [list $tap N $a $oa] [list $a $oa $tap N]] {
                if {![dict exists $have $p]} { lappend miss $p }
            }
            foreach b $cells {
                foreach ob {N FN} {
                    if {![dict exists $have [list $a $oa $b $ob]]} { lappend miss [list $a $oa $b $ob] }
                }
            }
        }
    }
    return $miss
}

# the runs of cells between two taps that span more than LIMIT um and hold
# more than one pair (a pair wider than LIMIT stands between two taps, as in
# pair_rows); a row that does not begin and end with a tap is a run of its own
proc abutment::overlong_runs {groups tap widths limit} {
    set out {}
    foreach g $groups {
        foreach row $g {
            if {[lindex $row 0 0] ne $tap || [lindex $row end 0] ne $tap} { lappend out $row; continue }
            set run {}; set len 0.0
            foreach p $row {
                if {[lindex $p 0] eq $tap} {
                    if {$len > $limit + 1e-9 && [llength $run] > 2} { lappend out $run }
                    set run {}; set len 0.0
                    continue
                }
                lappend run $p
                set len [expr {$len + [dict get $widths [lindex $p 0]]}]
            }
        }
    }
    return $out
}
