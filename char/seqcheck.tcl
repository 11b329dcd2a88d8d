#!/usr/bin/env tclsh
# Re-simulation gate of the sequential figures of a Liberty (char/seq.tcl):
#   tclsh char/seqcheck.tcl ?-lib PATTERN? CORNER OUTDIR CELL...
# For every min_pulse of a cell's spec: a write of each value with a pulse of
# the Liberty's min_pulse_width at the pin (through the spec's clock_driver,
# data through its driver) must store both values, and one of that width less
# max(10 ps, 10 %) must not (the figure is neither optimistic nor loose).
# For every setup/hold (recovery/removal) table: at its centre point (driver
# ramp and related ramp 0.1225 ns) the constrained edge placed at the table's
# value (+2 ps) at the pin must pass, and placed max(10 ps, 10 %) inside it
# must fail.  Offsets and widths are set at the drivers' inputs and read at the
# pins; a first run measures the driver's own shift.  Exit 1 with one line per
# problem; -lib as char/resim.tcl (default the committed cells/<c>/<c>_<k>.lib).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set pat ""
if {[lindex $argv 0] eq "-lib"} { set pat [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/seqcheck.tcl ?-lib PATTERN? CORNER OUTDIR CELL..."; exit 2 }
set argv [lassign $argv corner out]

# pin groups of a cell in our Liberty: pin -> text
proc lib_pins {t cell} {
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
# the centre value of a constraint table of a pin group ("" if none)
proc lib_constraint {ptext rel type de} {
    foreach g [regexp -all -inline {timing \(\) \{.*?\n      \}} $ptext] {
        if {[string first "related_pin : \"$rel\";" $g] < 0 || [string first "timing_type : $type;" $g] < 0} continue
        set a [string first "${de}_constraint (" $g]
        if {$a < 0} { return "" }
        set v [string first "values (" $g $a]
        set e [string first ");" $g $v]
        set rows [regexp -all -inline {"[^"]*"} [string range $g $v $e]]
        set row [split [string trim [lindex $rows [expr {[llength $rows]/2}]] \"] ,]
        return [string trim [lindex $row [expr {[llength $row]/2}]]]
    }
    return ""
}

# one circuit: the instances of `make` at each parameter; returns judge results
proc run_at {cell S make xs dir} {
    global corner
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
proc input_for {cell S make lv targets dir} {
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
proc check_figure {cell S make lv inside what dir badvar} {
    upvar 1 $badvar bad
    lassign [input_for $cell $S $make $lv [list [expr {$lv + 0.002}] $inside] $dir/cal] xa xi
    lassign [run_at $cell $S $make [list $xa $xi] $dir/at] at in
    if {![lindex $at 0]} { lappend bad "$cell $what [char::fmt $lv]: fails at the Liberty's own value (pin [char::fmt [lindex $at 1]])" }
    if {[lindex $in 0]} { lappend bad "$cell $what [char::fmt $lv]: still passes at [char::fmt [lindex $in 1]] (loose by more than max(10 ps, 10 %))" }
}

set bad {}; set n 0
if {[catch {
    foreach cell $argv {
        set S [char::load_spec $cell]
        if {![llength [dict get $S seq]]} continue
        set lp [expr {$pat eq "" ? "$char::root/cells/$cell/${cell}_$corner.lib" : [string map [list %c $cell %k $corner] $pat]}]
        if {![file exists $lp]} { error "seqcheck: $lp: missing" }
        set pins [lib_pins [char::readfile $lp] $cell]
        set mid [lindex $char::slews 3]
        set qi -1
        foreach q [dict get $S seq] {
            incr qi
            set pin [dict get $q pin]
            if {![dict exists $pins $pin]} { lappend bad "$cell: $lp has no pin $pin"; continue }
            set pt [dict get $pins $pin]
            if {[dict get $q kind] eq "pulse"} {
                set lvl [dict get $q level]
                if {![regexp [format {min_pulse_width_%s : ([-0-9.eE+]+);} $lvl] $pt -> lv]} { lappend bad "$cell: $lp: pin $pin has no min_pulse_width_$lvl"; continue }
                incr n
                set inside [expr {$lv - max(0.01, 0.1*$lv)}]
                check_figure $cell $S [list char::seq::pulse_make $corner $S $q] $lv $inside "min_pulse_width_$lvl of $pin" $out/$cell/p$qi bad
                continue
            }
            set edge [dict get $q edge]
            set edges [expr {[dict get $q active] eq "" ? {rise fall} : [list [expr {[dict get $q active] ? "fall" : "rise"}]]}]
            foreach chk [dict get $q checks] {
                foreach de $edges {
                    set lv [lib_constraint $pt [dict get $q related] ${chk}_$edge $de]
                    if {$lv eq ""} { lappend bad "$cell: $lp: pin $pin has no ${chk}_$edge ${de}_constraint to [dict get $q related]"; continue }
                    incr n
                    set inside [expr {$lv - max(0.01, 0.1*abs($lv))}]
                    check_figure $cell $S [list char::seq::constraint_make $corner $S $q $chk $de $mid $mid] $lv $inside \
                        "${chk}_$edge ${de}_constraint of $pin (table centre)" $out/$cell/c$qi$chk$de bad
                }
            }
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
foreach b $bad { puts $b }
puts "seqcheck $corner: $n figures re-simulated, [llength $bad] problems"
exit [expr {[llength $bad] > 0}]
