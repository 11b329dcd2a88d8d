#!/usr/bin/env tclsh
# Timing groups without `when` against every state they cover (issue 22).
# STA applies such a group in every state of the other inputs in which the
# related pin switches the output with the group's sense (char::arc_states):
# its tables must be the slowest of those states, entry by entry
# (char::cell_results takes the slowest; before, the spec's one state was
# measured and oai21_1's B1->Y fall was 21 % faster than with A1=0 A2=1).
#   tclsh char/states.tcl -list CELL...
#       the cells among CELL with an arc of more than one state
#   tclsh char/states.tcl ?-lib PATTERN? ?-results DIR? ?-points LIST? CORNER OUTDIR CELL...
#       every state of every such arc simulated at the table points LIST
#       (default {0 0} {3 3} {6 6}: both ends and the centre), each point a
#       circuit of its own as in the characterization; a delay or transition
#       entry is flagged when a state is slower than the table (optimistic)
#       or when the table is not the slowest state (char::same_value both
#       ways).  -lib PATTERN: the Liberty per cell (%c cell, %k corner;
#       default the committed cells/<c>/<c>_<corner>.lib); -results DIR: the
#       simulation of an earlier run (DIR/results.tcl) instead of a new one.
# Exit 0 when every table bounds its states, 1 with the entries listed, 2 on
# bad input.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/libcmp.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

# the arcs of spec S with more than one state: list of {arc-index states}
proc multi_state_arcs {S} {
    set out {}
    set ai -1
    foreach a [dict get $S arcs] {
        incr ai
        set st [char::arc_states $S $a]
        if {[llength $st] > 1} { lappend out [list $ai $st] }
    }
    return $out
}

if {[lindex $argv 0] eq "-list"} {
    if {[catch {
        set cells {}
        foreach c [lrange $argv 1 end] {
            if {[llength [multi_state_arcs [char::load_spec $c]]]} { lappend cells $c }
        }
    } err]} { puts stderr [lindex [split $err \n] 0]; exit 2 }
    puts [join $cells " "]
    exit 0
}

set pat ""; set resdir ""; set pts {{0 0} {3 3} {6 6}}
while {[lindex $argv 0] in {-lib -results -points}} {
    switch -- [lindex $argv 0] {
        -lib { set pat [lindex $argv 1] }
        -results { set resdir [lindex $argv 1] }
        -points { set pts [lindex $argv 1] }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/states.tcl ?-lib PATTERN? ?-results DIR? ?-points LIST? CORNER OUTDIR CELL... | -list CELL..."; exit 2 }
set argv [lassign $argv corner out]

# a state as Liberty writes a condition: A1&!A2
proc state_words {st} { join [lmap {p v} $st {expr {$v ? $p : "!$p"}}] & }

set bad {}; set nchk 0; set rows {}
if {[catch {
    char::corner $corner
    set cells {}
    foreach c $argv {
        set S [char::load_spec $c]
        if {[llength [multi_state_arcs $S]]} { lappend cells $c }
    }
    if {$resdir ne ""} {
        set p $resdir/results.tcl
        if {![file exists $p]} { error "states: $p: missing" }
        set res [lindex [char::readfile $p] 0]
    } elseif {[llength $cells]} {
        set char::points $pts
        set char::skip_setup_hold 1
        lassign [char::run_corner $corner $cells $out] res secs
    }
    foreach c $cells {
        if {![dict exists $res $c]} { error "states: no results for $c" }
        set R [dict get $res $c]
        set S [char::load_spec $c]
        set lp [expr {$pat eq "" ? "$char::root/cells/$c/${c}_$corner.lib" : [string map [list %c $c %k $corner] $pat]}]
        if {![file exists $lp]} { error "states: $lp: missing" }
        set parsed [char::lib_parse [char::readfile $lp]]
        if {![dict exists $parsed $c]} { error "states: $lp: no cell $c" }
        set L [dict get $parsed $c]
        set g [dict get $S grid]
        # the n-th group of one pin pair, as lib_parse numbers them
        set seen [dict create]; set nth [dict create]
        set ai -1
        foreach a [dict get $S arcs] {
            incr ai
            set k "[dict get $a from],[dict get $a to]"
            dict set nth $ai [expr {[dict exists $seen $k] ? [dict get $seen $k] : 0}]
            dict incr seen $k
        }
        foreach m [multi_state_arcs $S] {
            lassign $m ai states
            set a [lindex [dict get $S arcs] $ai]
            set from [dict get $a from]; set to [dict get $a to]
            if {![dict exists $R arcs $ai]} { error "states: $c $from->$to: not simulated" }
            dict for {oe A} [dict get $R arcs $ai] {
                foreach {q tbl} [list delay cell_$oe trans ${oe}_transition] {
                    set key [list $to $from $tbl [dict get $nth $ai]]
                    if {![dict exists $L tables $key]} { lappend bad "$c $tbl $from->$to: missing from $lp"; continue }
                    set M [dict get $L tables $key]
                    if {![dict exists $A bystate 0 $q]} { error "states: $c $from->$to: results without the states (an older run)" }
                    dict for {i row} [dict get $A bystate 0 $q] {
                        dict for {j -} $row {
                            set x [lindex $M [lsearch $g $i] [lsearch $g $j]]
                            if {$x eq ""} continue
                            set vs {}
                            for {set si 0} {$si < [llength $states]} {incr si} {
                                lappend vs [dict get $A bystate $si $q $i $j]
                            }
                            set vmax [tcl::mathfunc::max {*}$vs]
                            set smax [lsearch $vs $vmax]
                            incr nchk
                            lappend rows [format "%-9s %-6s %-16s \[%d,%d\] table %9s  states %s" $c $from->$to $tbl $i $j $x \
                                [join [lmap st $states v $vs {format "%s %s" [state_words $st] [char::fmt $v]}] ", "]]
                            foreach st $states v $vs {
                                if {$v > $x && ![char::same_value time $x $v]} {
                                    lappend bad "$c $tbl $from->$to \[$i,$j\]: table $x is faster than the state [state_words $st] ([char::fmt $v], [char::pct $x $v])"
                                }
                            }
                            if {$vmax < $x && ![char::same_value time $x $vmax]} {
                                lappend bad "$c $tbl $from->$to \[$i,$j\]: table $x is not the slowest state, [state_words [lindex $states $smax]] [char::fmt $vmax] ([char::pct $x $vmax])"
                            }
                        }
                    }
                }
            }
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
char::gate_verdict $rows $bad "states $corner: FAIL, [llength $bad] of $nchk entries do not bound their states ([char::tol_words])" \
    "states $corner: pass ([llength $cells] cells, $nchk entries equal to their slowest state within [char::tol_words])" 40
