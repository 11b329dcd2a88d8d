#!/usr/bin/env tclsh
# Sizing sweep: build variants of a cell from generator lines, extract them
# with R and C (flow/extract.tcl) and measure one table point of each in ONE
# ngspice session (char::run_corner), as char/compare.tcl does.
#   tclsh char/sweep.tcl ?-corner C? ?-point {I J}? SPEC GENLINE...
# SPEC: the char/specs/<SPEC>.tcl whose pins, arcs and drive apply to every
# variant.  GENLINE: a generator call with %s for the cell name, e.g.
#   "nl::cell_inv %s {nf 3 wn 0.87 wp 2.00}"
# Variant k is built as sw_<SPEC>_<k> in build/sw_<SPEC>_<k>/.  Default point
# {3 3}: input slew 0.1225 ns, load 8.66 fF x drive.  Prints one line per
# variant: every arc's rise and fall delay and transition (ps), their
# rise/fall ratio, the input capacitance (fF) and the mean leakage (nW).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set corner tt_025C_1v80; set point {3 3}
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -corner { set corner [lindex $argv 1] }
        -point { set point [lindex $argv 1] }
        default { puts stderr "sweep: unknown option [lindex $argv 0]"; exit 2 }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} { puts stderr "usage: tclsh char/sweep.tcl ?-corner C? ?-point {I J}? SPEC GENLINE..."; exit 2 }
set argv [lassign $argv spec]
set root $char::root
source $char::root/flow/util.tcl
set magic [magic_cmd]

if {[catch {
    if {![file exists $root/char/specs/$spec.tcl]} { error "sweep: $root/char/specs/$spec.tcl: missing" }
    set names {}
    set k 0
    foreach g $argv {
        set n sw_${spec}_$k
        set d $root/build/$n
        file delete -force $d
        file mkdir $d
        set f [open $d/$n.tcl w]; puts $f [format $g $n]; close $f
        set env(NL_CELL) $n; set env(NL_OUT) $d; set env(NL_GEN) $d/$n.tcl
        catch {exec {*}$magic $root/flow/build_cell.tcl > $d/build.log 2>@1}
        if {![file exists $d/$n.mag]} { error "sweep: variant $k ($g) did not build: [lindex [regexp -inline -line {build_cell:.*} [char::readfile $d/build.log]] 0]" }
        unset env(NL_OUT) env(NL_GEN)
        catch {exec {*}$magic $root/flow/extract.tcl > $d/extract.log 2>@1}
        if {![file exists $d/$n.pex.spice]} { error "sweep: variant $k: no $d/$n.pex.spice (see $d/extract.log)" }
        dict set char::extra $n [dict create spec $root/char/specs/$spec.tcl pex $d/$n.pex.spice]
        lappend names $n
        incr k
    }
    set char::points [list $point]
    lassign [char::run_corner $corner $names $root/build/sweep_$spec] res secs
    lassign $point pi pj
    set k 0
    foreach n $names g $argv {
        set R [dict get $res $n]
        set S [dict get $R spec]
        set txt {}
        set ai -1
        foreach a [dict get $S arcs] {
            incr ai
            if {[dict get $a caponly] || ![dict exists $R arcs $ai]} continue
            set A [dict get $R arcs $ai]
            set v {}
            foreach q {delay trans} {
                set r [expr {[dict exists $A rise] ? [dict get $A rise $q $pi $pj]*1000 : ""}]
                set f [expr {[dict exists $A fall] ? [dict get $A fall $q $pi $pj]*1000 : ""}]
                if {$r ne "" && $f ne ""} {
                    lappend v [format "%s %.1f/%.1f (%.3f)" $q $r $f [expr {$r/$f}]]
                }
            }
            lappend txt "[dict get $a from]->[dict get $a to]: [join $v {, }]"
        }
        set cin [lmap p [char::inputs $S] {format "%s %.2f" $p [expr {1000*[tcl::mathop::+ {*}[char::pin_caps $R $p]]/2.0}]}]
        set lk [lmap s [dict get $R leak] {lindex $s 1}]
        set lk [expr {[llength $lk] ? [tcl::mathop::+ {*}$lk]/[llength $lk] : 0}]
        puts "$k {$g}: [join $txt {; }]; Cin fF [join $cin {, }]; leakage [format %.3g $lk] nW"
        incr k
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
puts "sweep $spec at $corner point {$point}: [llength $argv] variants, ngspice [format %.0f $secs] s"
