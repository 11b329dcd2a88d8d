#!/usr/bin/env tclsh
# Who drives a latch's data pin (issue 23).  A cell whose spec names a
# `driver` other than the default (lat_we_1, cam_bit_1: buf_4) has a ratioed
# write: while the enable is high the pass device joins the data pin to the
# storage node, and only a driver that holds the pin against the stored
# value writes it (inv_1 on lat_we_1's D: no WE pulse writes a 1, D sits at
# 0.35 V; char/latch_write.tcl).  Its Liberty is characterized with that
# driver and no Liberty attribute bounds a driver's strength, so the cell is
# dont_use (char/dont_use.tcl) and a netlist that places it is held here:
# the net on each data pin of such an instance must be driven by a cell whose
# output resistance, pull-up and pull-down, is no larger than the spec
# driver's.  The resistance is read off the tt Liberty: the slope of
# cell_rise (pull-up) and cell_fall (pull-down) over the load between the
# table's middle and second-last load at the middle input slew (buf_4:
# 1.59 / 0.91 kohm; inv_4 1.58 / 0.87 passes, bufh_4 1.96 / 0.89 and inv_1
# 6.07 / 3.50 do not).  A pin driven by no cell of the netlist (a port, a tie
# cell, an undriven net) is flagged too: its driver is not known.
#   tclsh char/drivers.tcl ?-lib LIBERTY? NETLIST.v...
# (LIBERTY: default lib/nodelint_tt_025C_1v80.lib).  One line per checked
# pin; exit 0 when every one is driven strongly enough, 1 with the failures
# listed, 2 on bad input (one line naming the file).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/libcmp.tcl
source $here/netlist.tcl
set lib $char::root/lib/nodelint_tt_025C_1v80.lib
if {[lindex $argv 0] eq "-lib"} { set lib [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {![llength $argv]} { puts stderr "usage: tclsh char/drivers.tcl ?-lib LIBERTY? NETLIST.v..."; exit 2 }

# output pin -> {pull-up kohm pull-down kohm} of every cell of a parsed Liberty
# (its first timing group to that pin)
proc drive_resistance {L} {
    set R [dict create]
    dict for {c D} $L {
        dict for {k M} [dict get $D tables] {
            lassign $k pin rel tbl n
            if {$tbl ni {cell_rise cell_fall} || $n != 0} continue
            if {[dict exists $R $c $pin $tbl]} continue
            set loads [dict get $D loads $k]
            set row [lindex $M [expr {[llength $M] / 2}]]
            set j1 [expr {[llength $loads] / 2}]; set j2 [expr {[llength $loads] - 2}]
            if {$j2 <= $j1} continue
            dict set R $c $pin $tbl [expr {([lindex $row $j2] - [lindex $row $j1]) / ([lindex $loads $j2] - [lindex $loads $j1])}]
        }
    }
    return $R
}
# output pins of every cell: Liberty `direction : output`
proc output_pins {text} {
    set out [dict create]
    foreach part [lrange [split [string map [list "\n  cell (" \x01] $text] \x01] 1 end] {
        regexp {^(\S+)\)} $part -> c
        foreach {- p} [regexp -all -inline {pin \((\S+)\) \{\s*direction : output;} $part] { dict lappend out $c $p }
    }
    return $out
}
set rows {}; set bad {}
if {[catch {
    if {![file exists $lib]} { error "drivers: $lib: missing" }
    set ltext [char::readfile $lib]
    set L [char::lib_parse $ltext]
    set res [drive_resistance $L]
    set outs [output_pins $ltext]
    # the cells with a named driver, their data pins and the driver's resistance
    set strict [dict create]
    foreach sp [glob -directory $char::root/char/specs *.tcl] {
        set c [file rootname [file tail $sp]]
        set S [char::load_spec $c]
        if {[dict get $S driver] eq [dict get [char::seq::spec_defaults] driver]} continue
        set pins {}
        if {[llength [dict get $S latch]]} { lappend pins [lindex [dict get $S latch] 3] }
        if {[llength [dict get $S ff]]} { lappend pins [lindex [dict get $S ff] 3] }
        set dr [dict get $S driver]
        set po [lindex [dict get $outs $dr] 0]
        if {![dict exists $res $dr $po cell_rise] || ![dict exists $res $dr $po cell_fall]} { error "drivers: $lib: no timing of the driver $dr" }
        dict set strict $c [list $pins $dr [dict get $res $dr $po cell_rise] [dict get $res $dr $po cell_fall]]
    }
    foreach v $argv {
        if {![file exists $v]} { error "drivers: $v: missing" }
        set insts [char::v_instances [char::readfile $v]]
        # net -> {cell instance pin} of its driver
        set drv [dict create]
        foreach i $insts {
            lassign $i cell name conn
            if {![dict exists $outs $cell]} continue
            foreach {p n} $conn { if {$p in [dict get $outs $cell]} { dict set drv $n [list $cell $name $p] } }
        }
        foreach i $insts {
            lassign $i cell name conn
            if {![dict exists $strict $cell]} continue
            lassign [dict get $strict $cell] pins dr rup rdn
            foreach p $pins {
                if {![dict exists $conn $p]} { lappend bad "[file tail $v]: $cell $name: $p not connected"; continue }
                set n [dict get $conn $p]
                if {![dict exists $drv $n]} { lappend bad "[file tail $v]: $cell $name.$p (net $n): driven by no cell of the netlist (want one as strong as $dr)"; continue }
                lassign [dict get $drv $n] dc dn dp
                set ok 0; set what "no timing arc"
                if {[dict exists $res $dc $dp cell_rise] && [dict exists $res $dc $dp cell_fall]} {
                    set up [dict get $res $dc $dp cell_rise]; set dw [dict get $res $dc $dp cell_fall]
                    set ok [expr {$up <= $rup && $dw <= $rdn}]
                    set what [format "pull-up %.2f / pull-down %.2f kohm against %s's %.2f / %.2f" $up $dw $dr $rup $rdn]
                }
                lappend rows [format "%s: %s %s.%s driven by %s %s.%s: %s %s" [file tail $v] $cell $name $p $dc $dn $dp $what [expr {$ok ? "pass" : "FAIL"}]]
                if {!$ok} { lappend bad "[file tail $v]: $cell $name.$p driven by $dc $dn ($what)" }
            }
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
char::gate_verdict $rows $bad "drivers: FAIL, [llength $bad] data pin(s) without a driver as strong as the spec's" \
    "drivers: pass ([llength $rows] data pins, each driven at least as strongly as its spec's driver)"
