# Check 4, abutment: cells placed side by side in every orientation and in rows
# mirrored top-bottom, checked by Magic drc(full) and the kit's KLayout deck
# (feol, beol, offgrid) in parallel parts (nodelint/composite.tcl).  Every error is given to the pair and orientation it sits
# at (nodelint/checks/abut_locate.tcl) and becomes a finding of each cell in it.
#   abutment::self_rows CELL ?TAP?   rows for one cell: |T C C T|, |T C C~ T|,
#                                    |T C~ C T| (C~ mirrored left-right; |T C~ C~ T|
#                                    is |T C C T| in a mirror, see chain_groups, and
#                                    its tap seams are in the other rows); rows
#                                    alternate top-bottom, so top meets top and
#                                    bottom meets bottom; a tap on each side keeps
#                                    every diffusion within the latch-up distance
#                                    of a tap
#   abutment::pair_rows CELLS TAP    every ordered pair in all four left/right
#                                    orientation pairs, each between taps
#   abutment::chain_groups CELLS TAP WIDTHS REACH
#                                    the same pairs as one chain (flow/drc.tcl
#                                    abut, nodelint --lib): each seam once (a pair
#                                    and its mirror image are one), a cell's width
#                                    once per seam instead of twice plus a tap
# The composites are checked by nodelint/composite.tcl.
namespace eval abutment {}

proc abutment::self_rows {c {tap ""}} {
    set rows {}
    foreach {oa ob} {N N N FN FN N} {
        set row {}
        if {$tap ne ""} { lappend row [list $tap N] }
        lappend row [list $c $oa] [list $c $ob]
        if {$tap ne ""} { lappend row [list $tap N] }
        lappend rows $row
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


# Every ordered pair of CELLS in all four left/right orientations, as groups
# for nodelint/composite.tcl, each seam drawn once:
#  - "A oA | B oB" and "B oB' | A oA'" (' the other orientation) are one seam
#    seen in a mirror: the same two cell sides meet, and the layout of one is
#    the left-right mirror image of the other.  Both decks' rules (widths,
#    spaces, enclosures, areas, angles, the 5 nm grid, which the mirror axis
#    on a cell edge keeps) do not change under a mirror, so one of the two
#    is drawn (tests/nodelint.test.tcl checks on a damaged set that every
#    pair's errors are its twin's, mirrored).  There are N(2N+1) such seams:
#    the unordered pairs of the 2N cell sides, a side with itself included.
#  - the chain: a walk that enters each cell by one side and leaves by the
#    other, joining every two sides once (an Euler circuit, see chain_walk),
#    cut into rows (alternately mirrored by the composite) between two taps.
#    A row ends wherever its cells would span more than 2 (REACH - tap width):
#    a point between two taps is then at most half that from the nearer tap's
#    edge, and that tap's contact lies within the tap's width, so every
#    diffusion keeps a tap within REACH (the latch-up distance), as between
#    the pair rows' taps.  The next row begins with the row's last cell, so
#    no seam of the chain is lost.  Rows of one span: Magic checks longer
#    rows slower (12 cells: 8, 10, 15 s for rows of 1, 4, 16 spans).
#  - every cell-orientation between two taps, in a normal and a mirrored row
#    (the tap seams of each cell, as pair_rows has them).
proc abutment::chain_groups {cells tap widths reach} {
    set chain [chain_walk $cells]
    set span [expr {2.0 * ($reach - [dict get $widths $tap])}]
    set rows {}
    set first [lindex $chain 0]
    set row [list [list $tap N] $first]
    set seg [dict get $widths [lindex $first 0]]
    foreach p [lrange $chain 1 end] prev [lrange $chain 0 end-1] {
        set w [dict get $widths [lindex $p 0]]
        if {$seg + $w > $span} {
            lappend row [list $tap N]
            lappend rows $row
            set row [list [list $tap N]]
            lappend row $prev
            set seg [dict get $widths [lindex $prev 0]]
        }
        lappend row $p
        set seg [expr {$seg + $w}]
    }
    lappend row [list $tap N]
    lappend rows $row
    set trow [list [list $tap N]]
    foreach c $cells { lappend trow [list $c N] [list $tap N] [list $c FN] [list $tap N] }
    return [list $rows [list $trow $trow]]
}

# The chain as {cell orient} instances.  Sides: s = 2i is cell i's left side,
# 2i+1 its right side; an instance entered by its left side is normal (N), by
# its right side mirrored (FN), and is left by its other side.  Each of the
# N(2N+1) side pairs {s, t} is a seam, walked once from s (leaving a cell) to
# t (entering the next), then on from t's partner side.  The direction of
# each seam is chosen so that every side is left as often as its partner is
# entered (then the walk is an Euler circuit of the graph "s -> partner(t)"):
# sides sit on a circle, right sides at 0..N-1, left sides at N..2N-1; a
# seam goes from s to t when t lies 1..N-1 places after s, a seam across the
# circle from the right side to the left one, a side with itself is a loop.
# Each side then leaves N-1 or N seams to others (left or right side) and
# enters the rest, which balances the walk; Hierholzer's algorithm walks it,
# the same on every run.
proc abutment::chain_walk {cells} {
    set n [llength $cells]
    set m [expr {2 * $n}]
    # circle position of side s and back
    set pos {}; set side [lrepeat $m 0]
    for {set s 0} {$s < $m} {incr s} {
        set p [expr {$s % 2 ? $s / 2 : $n + $s / 2}]
        lappend pos $p
        lset side $p $s
    }
    # out-edges of each side in the graph: s -> partner(t), labelled t
    set out [lrepeat $m {}]
    for {set s 0} {$s < $m} {incr s} {
        for {set d 0} {$d < $m} {incr d} {
            set t [lindex $side [expr {([lindex $pos $s] + $d) % $m}]]
            set fwd [expr {$d == 0 || ($d >= 1 && $d <= $n - 1) || ($d == $n && $s % 2 == 1)}]
            if {$fwd} { lset out $s [linsert [lindex $out $s] end $t] }
        }
    }
    # Hierholzer over the seams; the walk starts leaving cell 0 by its right side
    set next [lrepeat $m 0]
    set stack [list [list 1 ""]]; set circ {}
    while {[llength $stack]} {
        lassign [lindex $stack end] s
        set k [lindex $next $s]
        set ts [lindex $out $s]
        if {$k < [llength $ts]} {
            lset next $s [expr {$k + 1}]
            set t [lindex $ts $k]
            lappend stack [list [expr {$t ^ 1}] $t]
        } else {
            lappend circ [lindex $stack end 1]
            set stack [lrange $stack 0 end-1]
        }
    }
    # the entered sides in order (the first entry of the stack entered nothing)
    set entered [lrange [lreverse $circ] 1 end]
    set first [list [lindex $cells 0] N]
    return [concat [list $first] [lmap t $entered { list [lindex $cells [expr {$t / 2}]] [expr {$t % 2 ? "FN" : "N"}] }]]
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
# four orientations (drawn, or its mirror twin "B oB' | A oA'" drawn), and
# each cell-orientation with TAP on either side
proc abutment::missing_seams {cells tap groups} {
    set have [dict create]
    foreach s [seams $groups] {
        dict set have $s 1
        lassign $s a oa b ob
        if {$a ne $tap && $b ne $tap} { dict set have [list $b [flip $ob] $a [flip $oa]] 1 }
    }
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

proc abutment::flip {o} { return [expr {$o eq "N" ? "FN" : "N"}] }
