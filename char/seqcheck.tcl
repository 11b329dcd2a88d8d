#!/usr/bin/env tclsh
# Re-simulation gate of the sequential figures of a Liberty (char/seq.tcl):
#   tclsh char/seqcheck.tcl ?-lib PATTERN? ?-points centre|all|pulse|I,J? CORNER OUTDIR CELL...
# For every min_pulse of a cell's spec: a write of each value with a pulse of
# the Liberty's min_pulse_width at the pin (through the spec's clock_driver,
# data through its driver) must store both values, and one of that width less
# max(10 ps, 10 %) must not (the figure is neither optimistic nor loose).
# For every setup/hold (recovery/removal) table, at its centre (-points
# centre, the default: driver ramp and related ramp 0.1225 ns), at every
# point (-points all: make check at tt, whose regeneration leaves the
# searches out, mk/char.mk) or at one (-points I,J: driver ramp and related
# ramp char::slews(I), (J); no pulse width then; -points pulse: only the
# pulse widths): the constrained edge placed at the table's value
# plus 2 ps at most at the pin must pass, placed max(10 ps, 10 %) inside it
# must fail, and where index_1 was measured (the first check at the first related
# ramp: the slew at the pin falls with a slower related ramp, measured on
# lat_we_1 at tt from 0.074 to 0.039 ns, as D's edge meets the closing
# latch) the slew the driver gives at the pin must be the row's index_1
# (8 % + 1 ps, the transition tolerance of char/verify.tcl points).  Each row
# is re-simulated with the driver ramp its comment names (rows are in the
# order of the slew at the pin, not of the ramp).  Offsets and widths are set
# at the drivers' inputs and read at the pins.  Exit 1 with one line per
# problem; -lib as char/resim.tcl (default the committed cells/<c>/<c>_<k>.lib).
# The limits (2 ps, max(10 ps, 10 %), 8 % + 1 ps) are set once, in
# the seqcheck namespace below; sourced (tests/seq.test.tcl) the file only defines
# the seqcheck:: procs.
source [file join [file dirname [file normalize [info script]]] char.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

namespace eval seqcheck {
    # the one place the gate's limits are set (ns, fractions):
    #   late        the edge placed at the Liberty's value may land this much
    #               later at the pin and must still pass (2 ps, well inside the
    #               search's 5 ps bracket)
    #   inside_*    placed max(inside_abs, inside_rel x |value|) inside the
    #               value the check must fail: max(10 ps, 10 %)
    #   slew_*      the driver's slew at the pin against the row's index_1:
    #               within slew_rel x index_1 + slew_abs, 8 % + 1 ps (the
    #               transition tolerance of char/verify.tcl points)
    variable late 0.002
    variable inside_abs 0.010
    variable inside_rel 0.10
    variable slew_rel 0.08
    variable slew_abs 0.001
    # what the main run sets: the corner and the -points selection
    variable corner ""
    variable points centre
}
# the pin-level target at the Liberty's value, and the one inside it
proc seqcheck::at_value {lv} { variable late; return [expr {$lv + $late}] }
proc seqcheck::inside {lv} {
    variable inside_abs; variable inside_rel
    return [expr {$lv - max($inside_abs, $inside_rel*abs($lv))}]
}
proc seqcheck::inside_words {} {
    variable inside_abs; variable inside_rel
    return "max([expr {round($inside_abs*1000)}] ps, [expr {round($inside_rel*100)}] %)"
}
# is the driver's slew at the pin off the row's index_1?
proc seqcheck::slew_off {sl idx1} {
    variable slew_rel; variable slew_abs
    return [expr {abs($sl - $idx1) > $slew_rel*$idx1 + $slew_abs}]
}

# pin groups of a cell in our Liberty: pin -> text
proc seqcheck::lib_pins {t cell} {
    set a [string first "\n  cell ($cell) \{" $t]
    if {$a < 0} { error "no cell ($cell) group" }
    set t [string range $t $a end]
    set pins [dict create]
    foreach {m p} [regexp -all -inline {\n    pin \(([A-Za-z0-9_]+)\) \{} $t] {
        set s [string first $m $t]
        set e [string first "\n    \}" $t $s]
        dict set pins $p [string range $t $s $e]
    }
    return $pins
}
# a constraint table of a pin group: dict ramps (the driver input ramp of each
# row, from its comment), idx1, idx2, values (rows); "" if there is none
proc seqcheck::lib_table {ptext rel type de} {
    foreach g [regexp -all -inline {timing \(\) \{.*?\n      \}} $ptext] {
        if {[string first "related_pin : \"$rel\";" $g] < 0 || [string first "timing_type : $type;" $g] < 0} continue
        set a [string first "${de}_constraint (" $g]
        if {$a < 0} { return "" }
        set e [string first "\n        \}" $g $a]
        set t [string range $g $a $e]
        set T [dict create ramps {}]
        if {[regexp {/\* rows: driver input ramps ([^*]*) ns \*/} $t -> r]} { dict set T ramps [nums $r] }
        foreach k {1 2} {
            if {![regexp "index_$k \\(\"(\[^\"\]*)\"\\);" $t -> x]} { return "" }
            dict set T idx$k [nums $x]
        }
        set v [string first "values (" $t]
        dict set T values [lmap row [regexp -all -inline {"[^"]*"} [string range $t $v end]] {nums [string trim $row \"]}]
        return $T
    }
    return ""
}
proc seqcheck::nums {s} { return [lmap x [split $s ,] {string trim $x}] }

# one circuit: the instances of `make` at each parameter; returns judge results
proc seqcheck::run_at {cell S make xs dir} {
    variable corner
    set insts {}; set plan {}
    foreach x $xs {
        lassign [{*}$make $x] ii judge
        lappend plan [list [llength $insts] $judge]
        lappend insts {*}$ii
    }
    set P [char::seq::phase $S]
    set raw [lindex [char::seq::simulate $corner $cell $S [list $insts] [char::seq::tstop $S $corner] $dir] 0]
    return [lmap p $plan {lassign $p k0 judge; {*}$judge $raw $k0}]
}

# the driver's input parameter that puts a pin-level figure at `target`: the
# figure is not the input shifted by a constant (a buffer narrows a short pulse,
# D's load changes as WE closes), so a row of inputs around the value is
# simulated and the target interpolated between the two that bracket it
proc seqcheck::input_for {cell S make lv targets dir} {
    # the shift at the value itself first (a driver's delay moves an edge)
    set f0 [lindex [run_at $cell $S $make [list $lv] $dir/shift] 0 1]
    set c [expr {$f0 eq "" ? $lv : 2*$lv - $f0}]
    set xs {}
    for {set k -6} {$k <= 2} {incr k} { lappend xs [expr {$c + 0.01*$k}] }
    set figs [lmap r [run_at $cell $S $make $xs $dir] {lindex $r 1}]
    set out {}
    foreach tg $targets {
        set x ""
        for {set i 0} {$i < [llength $xs]-1} {incr i} {
            set f1 [lindex $figs $i]; set f2 [lindex $figs $i+1]
            if {$f1 eq "" || $f2 eq "" || $f1 == $f2} continue
            if {($tg - $f1)*($tg - $f2) <= 0} {
                set x [expr {[lindex $xs $i] + ([lindex $xs $i+1]-[lindex $xs $i])*($tg-$f1)/($f2-$f1)}]
                break
            }
        }
        if {$x eq ""} {
            # out of reach (a pulse the driver swallows): the nearest figure
            # above the target that the driver does give
            set best ""
            foreach xx $xs f $figs {
                if {$f ne "" && $f >= $tg && ($best eq "" || $f < [lindex $best 1])} { set best [list $xx $f] }
            }
            if {$best eq ""} { error "seqcheck: $cell: no input around [char::fmt $lv] gives [char::fmt $tg] or more at the pin ([join $figs {, }])" }
            set x [lindex $best 0]
        }
        lappend out $x
    }
    return $out
}

# pass at the Liberty's value (+2 ps at the pin), fail `inside` it; problems
# appended to `bad`
proc seqcheck::check_figure {cell S make lv inside what dir badvar} {
    upvar 1 $badvar bad
    lassign [input_for $cell $S $make $lv [list [at_value $lv] $inside] $dir/cal] xa xi
    lassign [run_at $cell $S $make [list $xa $xi] $dir/at] at in
    if {![lindex $at 0]} { lappend bad "$cell $what [char::fmt $lv]: fails at the Liberty's own value (pin [char::fmt [lindex $at 1]])" }
    if {[lindex $in 0]} { lappend bad "$cell $what [char::fmt $lv]: still passes at [char::fmt [lindex $in 1]] (loose by more than [inside_words])" }
}

# Constraint figures, all of a cell in the same rounds (one ngspice session a
# round, circuits of char::seq::pack instances).  figs: list of dicts
#   what lv make row idx1: the Liberty's value lv, `make X` the candidate at
#   driver-input offset X, row a key shared by the points of one table row
#   (one driver ramp), idx1 the row's index_1.
# Targets at the pin: A = lv + 2 ps must pass, I = lv - max(10 ps, 10 %)
# must fail.  A result settles its target one way by itself (pass at or below
# A, fail at or above I: the figure holds there; fail at or above A, pass at
# or below I: it does not).  The first shot aims to the side that settles the
# expected outcome: A 1 ps below (the search puts the boundary at most its
# 5 ps bracket below the value), I 2.5 ps above; a shot that did not settle
# is followed by one across the target, 0.5, 0.25, 0.125 ps from it.  The
# input for a pin offset: first from one calibrating instance per row (the
# driver's delay), then moved by what the last instance missed by, scaled by
# the pin's response to the input over the last two shots (secant): with a
# slow driver near the closing edge the pin does not move one for one with
# the input (lat_we_1 and cam_bit_1 at ff, driver ramp 0.6507 ns: four rounds
# moved by the miss alone left the edge unplaced).  Up to ROUNDS rounds.
namespace eval seqcheck { variable rounds 6 }
proc seqcheck::check_constraints {cell S figs dir badvar} {
    upvar 1 $badvar bad
    variable corner
    set tstop [char::seq::tstop $S $corner]
    # calibration: the pin offset of an input offset at the row's mean value
    set rows [dict create]
    foreach f $figs { dict lappend rows [dict get $f row] $f }
    set cal {}
    dict for {row fs} $rows {
        set x [expr {[tcl::mathop::+ {*}[lmap f $fs {dict get $f lv}]]/double([llength $fs])}]
        lappend cal [list $row [dict get [lindex $fs 0] make] $x]
    }
    set shift [dict create]
    foreach c $cal r [run_batch $cell $S [lmap c $cal {lrange $c 1 2}] $tstop $dir/cal] {
        dict set shift [lindex $c 0] [expr {[lindex $r 1] - [lindex $c 2]}]
    }
    variable rounds
    # targets: {fig-index A|I target want-pass x-last f-last pass-last x-before f-before}
    set open {}
    set k -1
    foreach f $figs {
        incr k
        set lv [dict get $f lv]
        set s [dict get $shift [dict get $f row]]
        lappend open [list $k A [at_value $lv] 1 "" "" 1 "" ""] [list $k I [inside $lv] 0 "" "" 0 "" ""]
    }
    set verdict [dict create]
    for {set r 1} {$r <= $rounds && [llength $open]} {incr r} {
        set runs {}
        foreach t $open {
            lassign $t k - tg want xl fl pl xb fb
            if {$xl eq ""} {
                # first shot: below a target that should pass (a pass there
                # settles it), above one that should fail
                set aim [expr {$tg + ($want ? -0.001 : 0.0025)}]
            } else {
                # the last shot did not settle: a pass above the target or a
                # fail below it, so the boundary lies between it and the
                # target; aim across the target, closer each round (0.5,
                # 0.25, 0.125 ps), so a boundary just inside a limit settles
                # on the right side instead of bouncing between two shots
                set d [expr {0.001 / double(1 << min($r - 1, 3))}]
                set aim [expr {$tg + ($pl ? -$d : $d)}]
            }
            # the pin's response to the input over the last two shots
            set gain 1.0
            if {$xb ne "" && $xl ne "" && abs($xl - $xb) > 1e-6} {
                set g [expr {($fl - $fb) / ($xl - $xb)}]
                if {$g > 0.1 && $g < 10} { set gain $g }
            }
            set x [expr {$xl eq "" ? $aim - [dict get $shift [dict get [lindex $figs $k] row]] : $xl + ($aim - $fl) / $gain}]
            lappend runs [list [dict get [lindex $figs $k] make] $x]
        }
        set still {}
        foreach t $open run $runs res [run_batch $cell $S $runs $tstop $dir/r$r] {
            lassign $t k ab tg want xl fl
            lassign $res pass fig sl
            set x [lindex $run 1]
            if {$pass && $fig <= $tg || !$pass && $fig >= $tg} {
                dict set verdict $k $ab [list $pass $fig $sl]
            } else {
                lappend still [list $k $ab $tg $want $x $fig $pass $xl $fl]
            }
        }
        set open $still
    }
    set k -1
    foreach f $figs {
        incr k
        set what "[dict get $f what] [char::fmt [dict get $f lv]]"
        foreach ab {A I} {
            if {![dict exists $verdict $k $ab]} {
                lappend bad "$cell $what: the edge was not placed at the [expr {$ab eq "A" ? "value" : "value less [inside_words]"}] in $rounds rounds"
                continue
            }
            lassign [dict get $verdict $k $ab] pass fig sl
            if {$ab eq "A" && !$pass} { lappend bad "$cell $what: fails at the Liberty's own value (pin [char::fmt $fig])" }
            if {$ab eq "I" && $pass} { lappend bad "$cell $what: still passes at [char::fmt $fig] (loose by more than [inside_words])" }
            if {$ab eq "A" && $sl ne "" && [dict get $f idx1] ne "" && [slew_off $sl [dict get $f idx1]]} {
                lappend bad "$cell $what: the driver gives a slew of [char::fmt $sl] ns at the pin, the row's index_1 says [dict get $f idx1]"
            }
        }
    }
}
# one instance list per {make x}, packed into circuits; the judges' results in order
proc seqcheck::run_batch {cell S runs tstop dir} {
    variable corner
    set groups {}; set cur {}; set plan {}
    foreach run $runs {
        lassign $run make x
        lassign [{*}$make $x] ii judge
        if {[llength $cur] + [llength $ii] > $char::seq::pack} { lappend groups $cur; set cur {} }
        lappend plan [list [llength $groups] [llength $cur] $judge]
        lappend cur {*}$ii
    }
    if {[llength $cur]} { lappend groups $cur }
    set raws [char::seq::simulate $corner $cell $S $groups $tstop $dir]
    return [lmap p $plan {lassign $p gi k0 judge; {*}$judge [lindex $raws $gi] $k0}]
}

# the table points -points selects: {row col} pairs into the Liberty's table
proc seqcheck::table_points {T} {
    variable points
    set ramps [dict get $T ramps]
    set rel [dict get $T idx2]
    set ic [char::fmt [lindex $char::slews [lindex $char::seq::drv_slews [expr {[llength $char::seq::drv_slews]/2}]]]]
    set jc [char::fmt [lindex $char::slews [lindex $char::seq::rel_slews [expr {[llength $char::seq::rel_slews]/2}]]]]
    set out {}
    for {set r 0} {$r < [llength $ramps]} {incr r} {
        for {set c 0} {$c < [llength $rel]} {incr c} {
            set dr [lindex $ramps $r]; set rr [lindex $rel $c]
            switch -- $points {
                all { lappend out [list $r $c] }
                centre { if {$dr == $ic && $rr == $jc} { lappend out [list $r $c] } }
                default {
                    lassign [split $points ,] i j
                    if {$dr == [char::fmt [lindex $char::slews $i]] && $rr == [char::fmt [lindex $char::slews $j]]} { lappend out [list $r $c] }
                }
            }
        }
    }
    return $out
}
# what is wrong with a table's shape (its axes must be char/seq.tcl's), or ""
proc seqcheck::table_shape {T} {
    set want1 [lsort -real [lmap i $char::seq::drv_slews {char::fmt [lindex $char::slews $i]}]]
    set want2 [lmap j $char::seq::rel_slews {char::fmt [lindex $char::slews $j]}]
    if {![llength [dict get $T ramps]]} { return "no /* rows: driver input ramps */ comment (written before char/seq.tcl named its rows: regenerate)" }
    if {[lsort -real [dict get $T ramps]] ne $want1} { return "rows from driver ramps [join [dict get $T ramps] {, }] ns, char/seq.tcl uses [join $want1 {, }]" }
    if {[dict get $T idx2] ne $want2} { return "index_2 [join [dict get $T idx2] {, }], char/seq.tcl uses [join $want2 {, }]" }
    set n [llength [dict get $T ramps]]; set m [llength $want2]
    if {[llength [dict get $T idx1]] != $n || [llength [dict get $T values]] != $n || [llength [lsearch -all -inline -not -exact [lmap v [dict get $T values] {llength $v}] $m]]} {
        return "not a ${n}x$m table"
    }
    return ""
}

# The gate over CELLS at CORNER (OUT its work folder, PAT the -lib pattern or
# "", POINTS the -points selection): {figures problems}; a bad input is an error
proc seqcheck::check {corner_ out cells pat points_} {
    variable corner $corner_; variable points $points_
    set bad {}; set n 0
    foreach cell $cells {
        set S [char::load_spec $cell]
        if {![llength [dict get $S seq]]} continue
        set lp [expr {$pat eq "" ? "$char::root/cells/$cell/${cell}_$corner.lib" : [string map [list %c $cell %k $corner] $pat]}]
        if {![file exists $lp]} { error "seqcheck: $lp: missing" }
        set pins [lib_pins [char::readfile $lp] $cell]
        set figs {}; set axis1 [dict create]
        set qi -1
        foreach q [dict get $S seq] {
            incr qi
            set pin [dict get $q pin]
            if {![dict exists $pins $pin]} { lappend bad "$cell: $lp has no pin $pin"; continue }
            set pt [dict get $pins $pin]
            if {[dict get $q kind] eq "pulse"} {
                # one table point asked for: no pulse width
                if {$points ni {all centre pulse}} continue
                set lvl [dict get $q level]
                if {![regexp [format {min_pulse_width_%s : ([-0-9.eE+]+);} $lvl] $pt -> lv]} { lappend bad "$cell: $lp: pin $pin has no min_pulse_width_$lvl"; continue }
                incr n
                set inside [inside $lv]
                check_figure $cell $S [list char::seq::pulse_make $corner $S $q] $lv $inside "min_pulse_width_$lvl of $pin" $out/$cell/p$qi bad
                continue
            }
            if {$points eq "pulse"} continue
            set edge [dict get $q edge]
            set edges [expr {[dict get $q active] eq "" ? {rise fall} : [list [expr {[dict get $q active] ? "fall" : "rise"}]]}]
            foreach chk [dict get $q checks] {
                foreach de $edges {
                    set name "${chk}_$edge ${de}_constraint of $pin"
                    set T [lib_table $pt [dict get $q related] ${chk}_$edge $de]
                    if {$T eq ""} { lappend bad "$cell: $lp: pin $pin has no ${chk}_$edge ${de}_constraint table to [dict get $q related]"; continue }
                    set e [table_shape $T]
                    if {$e ne ""} { lappend bad "$cell: $lp: $name: $e"; continue }
                    # one index_1 (and row order) for both checks of an edge
                    set first [expr {$chk eq [lindex [dict get $q checks] 0]}]
                    if {$first} {
                        dict set axis1 $qi,$de [dict get $T idx1],[dict get $T ramps]
                    } elseif {[dict exists $axis1 $qi,$de] && [dict get $axis1 $qi,$de] ne "[dict get $T idx1],[dict get $T ramps]"} {
                        lappend bad "$cell: $lp: $name: index_1 or its rows differ from the [lindex [dict get $q checks] 0] table's"
                    }
                    foreach rc [table_points $T] {
                        lassign $rc r c
                        set ds [lindex [dict get $T ramps] $r]; set rs [lindex [dict get $T idx2] $c]
                        incr n
                        # index_1 is the slew at the pin of the first check at the
                        # first related ramp (char::seq::measure): checked there
                        set i1 [expr {$first && $c == 0 ? [lindex [dict get $T idx1] $r] : ""}]
                        lappend figs [dict create what "$name (driver ramp $ds ns, related ramp $rs ns)" \
                            lv [lindex [dict get $T values] $r $c] idx1 $i1 \
                            row $qi,$chk,$de,$r make [list char::seq::constraint_make $corner $S $q $chk $de $ds $rs]]
                    }
                }
            }
        }
        if {[llength $figs]} { check_constraints $cell $S $figs $out/$cell/c bad }
    }
    return [list $n $bad]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set pat ""; set points centre
    while {[lindex $argv 0] in {-lib -points}} {
        set argv [lassign $argv o v]
        if {$o eq "-lib"} { set pat $v } else { set points $v }
    }
    if {[llength $argv] < 3 || !($points in {centre all pulse} || [regexp {^\d+,\d+$} $points])} { puts stderr "usage: tclsh char/seqcheck.tcl ?-lib PATTERN? ?-points centre|all|pulse|I,J? CORNER OUTDIR CELL..."; exit 2 }
    set cells [lassign $argv corner out]
    if {[catch {seqcheck::check $corner $out $cells $pat $points} r]} {
        puts stderr [lindex [split $r \n] 0]
        exit 2
    }
    lassign $r n bad
    foreach b $bad { puts $b }
    puts "seqcheck $corner ($points): $n figures re-simulated, [llength $bad] problems"
    exit [expr {[llength $bad] > 0}]
}
