#!/usr/bin/env tclsh
# Cost of the sequential searches (char/seq.tcl) of one cell at one corner:
#   tclsh char/seqbench.tcl CORNER OUTDIR CELL
# runs char::seq::measure alone (no arcs), writes its figures to
# OUTDIR/seq.tcl and prints the instances, circuits and ngspice sessions it
# simulated and its wall time (CPU: run it under /usr/bin/time; ngspice is a
# child).  Compare two runs' figures with `-compare A/seq.tcl B/seq.tcl`.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

# the largest difference between two runs' figures (ps), point by point
proc compare {fa fb} {
    set A [lindex [char::readfile $fa] 0]; set B [lindex [char::readfile $fb] 0]
    set max 0.0; set n 0
    dict for {qi C} [expr {[dict exists $A constraint] ? [dict get $A constraint] : {}}] {
        dict for {chk D} $C { dict for {de T} $D { dict for {i row} [dict get $T fig] { dict for {j v} $row {
            set d [expr {1000*([dict get $B constraint $qi $chk $de fig $i $j] - $v)}]
            incr n
            if {abs($d) > abs($max)} { set max $d }
        }}}}
    }
    puts "constraints: $n points, largest difference [format %.2f $max] ps"
    dict for {p v} [expr {[dict exists $A pulse] ? [dict get $A pulse] : {}}] {
        puts [format "pulse %s: %.2f / %.2f ps" $p [expr {1000*$v}] [expr {1000*[dict get $B pulse $p]}]]
    }
}

if {[lindex $argv 0] eq "-compare" && [llength $argv] == 3} { compare {*}[lrange $argv 1 2]; exit 0 }
if {[llength $argv] != 3} { puts stderr "usage: tclsh char/seqbench.tcl CORNER OUTDIR CELL | -compare A B"; exit 2 }
lassign $argv corner out cell
set ninst 0; set ncirc 0; set nsess 0
rename char::seq::simulate char::seq::simulate_counted
proc char::seq::simulate {cname cell S groups tstop out} {
    incr ::nsess; incr ::ncirc [llength $groups]
    foreach g $groups { incr ::ninst [llength $g] }
    return [char::seq::simulate_counted $cname $cell $S $groups $tstop $out]
}
if {[catch {
    char::corner $corner
    set S [char::load_spec $cell]
    set t [clock milliseconds]
    set R [char::seq::measure $corner $cell $S $out]
    set w [expr {([clock milliseconds] - $t)/1000.0}]
    char::writefile $out/seq.tcl [list $R]
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
puts "$cell $corner: $ninst instances, $ncirc circuits, $nsess sessions, wall $w s"
