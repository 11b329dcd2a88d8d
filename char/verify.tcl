#!/usr/bin/env tclsh
# Gates on the committed Liberty (cells/<c>/<c>_<corner>.lib at git HEAD).
#
#   tclsh char/verify.tcl full CORNER DIR CELL...
#       DIR holds a full regeneration (char/run.tcl); every word of each
#       regenerated file must equal the committed one and every measured
#       number be the same figure (char::same_value, char/libcmp.tcl: 2 % plus
#       a floor per kind, the spread a netlist differing in its last printed
#       digits gives); make check regenerates every corner of char/corners.tcl
#       and runs this on each.  Each difference names cell, pin, related pin,
#       table and [row,column].
#   tclsh char/verify.tcl points CORNER DIR CELL...
#       re-simulate points of every table (its centre and the corner's share
#       of its four corners, gate_points) plus pin capacitance, every leakage
#       state and the cell's mean leakage in one ngspice session and compare
#       with the committed tables (char::same_value: each table point is a
#       circuit of its own, char::cell_circuit, so the point run simulates it
#       exactly as the full run did).  An arc declared -like another pin's
#       carries that pin's tables; its own simulation is held to them within
#       LIKE_REL (5 %: delay; LIKE_TREL 8 %: transition and internal energy)
#       + 1 ps / 0.1 fJ.  make check runs it on the cells with -like arcs
#       (their copies are what a full regeneration cannot check).
#   tclsh char/verify.tcl compare CORNER DIR LIBFILE CELL
#       compare LIBFILE with the results in DIR (from `points` or char/run.tcl):
#       the damage tests of the gate.
#   Options (before the mode): -ref FILE-PATTERN  compare against files named by
#   FILE-PATTERN (%c = cell, %k = corner) instead of git HEAD; -points LIST
#   the table points {i j} to re-simulate instead of gate_points;
#   -noseq (full): DIR was regenerated without the sequential searches (make
#   check, char/run.tcl -check), so the groups char/seq.tcl writes
#   (setup/hold, recovery/removal tables and min_pulse_width of the spec's
#   words) are left out of both sides (char::lib_drop_seq); char/seqcheck.tcl
#   -points all re-simulates every one of their values instead.
# Exit 0 when equal, 1 with the differences listed, 2 on bad input.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/liberty.tcl
source $here/libcmp.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
# the -like arcs' own simulation against the tables they copy
set LIKE_REL 0.05; set LIKE_TREL 0.08
set ref ""; set pts ""; set noseq 0
while {[lindex $argv 0] in {-ref -points -noseq}} {
    switch -- [lindex $argv 0] {
        -ref { set ref [lindex $argv 1]; set argv [lrange $argv 2 end] }
        -points { set pts [lindex $argv 1]; set argv [lrange $argv 2 end] }
        -noseq { set noseq 1; set argv [lrange $argv 1 end] }
    }
}
if {[llength $argv] < 4} { puts stderr "usage: tclsh char/verify.tcl ?-ref PAT? ?-points LIST? ?-noseq? full|points|compare CORNER DIR ..."; exit 2 }
set argv [lassign $argv mode corner dir]

proc committed {c corner} {
    global ref
    if {$ref ne ""} {
        set p [string map [list %c $c %k $corner] $ref]
        if {![file exists $p]} { error "verify: $p: missing" }
        return [char::readfile $p]
    }
    set rel cells/$c/${c}_$corner.lib
    if {[catch {exec git -C $char::root show HEAD:$rel} t]} { error "verify: $rel: not committed" }
    return $t
}

# the table points the points gate re-simulates at a corner: the centre and
# the corner's share of the four table corners, dealt round-robin over the
# corners after the first (which make check regenerates in full): each table
# corner is checked at some corner, every corner checks at least one.  With
# two gated corners each checks three points, with four or more two; the
# five-point gate of three corners re-simulated ten point sets, six corners
# re-simulate ten again (the cost of a point run grows with its instances).
proc gate_points {corner} {
    set gated [lrange [dict keys $char::corners] 1 end]
    set i [lsearch $gated $corner]
    set n [llength $gated]
    set pts [list {3 3}]
    if {$i < 0} { return $pts }
    foreach e {{6 6} {0 0} {0 6} {6 0}} j {0 1 2 3} {
        if {$j % $n == $i || ($n > 4 && $j == $i % 4)} { lappend pts $e }
    }
    return $pts
}

set bad {}; set nval 0
if {[catch {
    char::corner $corner
    switch -- $mode {
        full {
            foreach c $argv {
                set p $dir/$c.lib
                if {![file exists $p]} { error "verify: $p: missing (run make)" }
                set a [committed $c $corner]; set b [char::readfile $p]
                if {$noseq} {
                    set S [char::load_spec $c]
                    set a [char::lib_drop_seq $a $S]; set b [char::lib_drop_seq $b $S]
                }
                set d [char::lib_diff $a $b]
                foreach x $d { lappend bad $x }
                incr nval [llength [lmap x [char::lib_tokens $b] {expr {[char::isnum $x] ? 1 : [continue]}}]]
            }
            set tol "[char::tol_words][expr {$noseq ? " (sequential groups left out)" : ""}]"
        }
        points {
            set char::points [expr {$pts ne "" ? $pts : [gate_points $corner]}]
            lassign [char::run_corner $corner $argv $dir] res secs
            foreach c $argv {
                set L [dict get [char::lib_parse [committed $c $corner]] $c]
                foreach x [char::lib_check_points $L [dict get $res $c] $LIKE_REL $LIKE_TREL] { lappend bad "$c: $x" }
            }
            set tol "[char::tol_words] (arcs -like another pin's: [expr {$LIKE_REL*100}] %, transition and internal energy [expr {$LIKE_TREL*100}] %, + 1 ps / 0.1 fJ)"
            set nval "table points $char::points of every table:"
        }
        compare {
            lassign $argv lib c
            set res [lindex [char::readfile $dir/results.tcl] 0]
            if {![dict exists $res $c]} { error "verify: $dir/results.tcl: no results for $c" }
            set parsed [char::lib_parse [char::readfile $lib]]
            if {![dict exists $parsed $c]} { error "verify: $lib: no cell $c" }
            foreach x [char::lib_check_points [dict get $parsed $c] [dict get $res $c] $LIKE_REL $LIKE_TREL] { lappend bad "$c: $x" }
            set tol "[char::tol_words] (arcs -like another pin's: [expr {$LIKE_REL*100}] %, transition and internal energy [expr {$LIKE_TREL*100}] %, + 1 ps / 0.1 fJ)"
        }
        default { error "verify: unknown mode $mode" }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
if {[llength $bad]} {
    puts "verify $mode $corner: FAIL, [llength $bad] difference(s) beyond $tol"
    foreach x [lrange $bad 0 39] { puts "  $x" }
    exit 1
}
puts "verify $mode $corner: pass ($nval values within $tol)"
