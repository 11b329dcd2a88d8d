#!/usr/bin/env tclsh
# Sizing sweep on a hand CDL: the figures quoted in the cells' generators.
#   tclsh char/sizing.tcl CELL CORNER VARIANT...
# VARIANT: {PREFIX W ...} sets w= of every device whose name starts with PREFIX
# (e.g. {XMN 1.00 XMP 1.50}).  Each variant is the cell's CDL with those widths
# (schematic: no wiring parasitics), simulated by char::run_corner with the
# cell's own spec at the table centre (slew 0.1225 ns, load 8.66 fF x drive),
# all variants in one ngspice session.  Prints per variant and arc: rise and
# fall delay (ps), input capacitance of the arc's pin (fF), energy per cycle (fJ).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/sizing.tcl CELL CORNER VARIANT..."; exit 2 }
set argv [lassign $argv cell corner]
if {[catch {
    set cdl $char::root/cells/$cell/$cell.cdl
    if {![file exists $cdl]} { error "sizing: $cdl: missing" }
    set out $char::root/build/char/sizing/$cell
    file mkdir $out
    set src [char::readfile $cdl]
    set names {}; set k 0
    foreach v $argv {
        if {[llength $v] % 2} { error "sizing: variant '$v' is not PREFIX W pairs" }
        set n sz${k}_$cell; incr k
        set lines {}
        foreach l [split $src \n] {
            regsub -nocase "^(\\.subckt\\s+)$cell\\M" $l "\\1$n" l
            foreach {pre w} $v {
                if {[string match -nocase "$pre*" [lindex $l 0]]} { regsub {w=\S+} $l "w=$w" l }
            }
            lappend lines $l
        }
        char::writefile $out/$n.spice [join $lines \n]
        dict set char::extra $n [dict create spec [char::spec_path $cell] pex $out/$n.spice]
        lappend names $n $v
    }
    set char::points {{3 3}}
    lassign [char::run_corner $corner [dict keys $names] $out] res secs
    puts "sizing $cell at $corner, schematic, slew 0.1225 ns, load [expr {8.66*[dict get [char::load_spec $cell] drive]}] fF"
    foreach {n v} $names {
        set R [dict get $res $n]
        set ai 0
        foreach a [dict get $R spec arcs] {
            set r [expr {[dict exists $R arcs $ai rise delay 3 3] ? [dict get $R arcs $ai rise delay 3 3]*1000 : -1}]
            set f [expr {[dict exists $R arcs $ai fall delay 3 3] ? [dict get $R arcs $ai fall delay 3 3]*1000 : -1}]
            set e 0.0
            dict for {oe A} [dict get $R arcs $ai] { set e [expr {$e + [dict get $A etotal 3 3]}] }
            set c [tcl::mathop::+ {*}[char::pin_caps $R [dict get $a from]]]
            set c [expr {$c / [llength [char::pin_caps $R [dict get $a from]]]}]
            puts [format "  %-28s %-3s->%s rise %6.1f fall %6.1f Cin %5.2f energy %6.1f" $v [dict get $a from] [dict get $a to] $r $f [expr {$c*1000}] [expr {$e*1000}]]
            incr ai
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
