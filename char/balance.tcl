#!/usr/bin/env tclsh
# Rise/fall balance of the clock cells in a Liberty file.
#   tclsh char/balance.tcl ?-lib PATTERN? CORNER CELL...
# For every cell whose spec says `clock_cell -balance F`: its first arc's
# cell_rise and cell_fall at the table centre (input slew 0.1225 ns, the
# middle load) must agree within F: |rise/fall - 1| <= F.  Cells without
# clock_cell are skipped.  -lib PATTERN: the Liberty per cell (%c cell, %k
# corner); default the committed cells/<c>/<c>_<corner>.lib.
# One line per clock cell; exit 1 when one is out of balance, 2 on bad input.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/libcmp.tcl
set pat ""
if {[lindex $argv 0] eq "-lib"} { set pat [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] < 2} { puts stderr "usage: tclsh char/balance.tcl ?-lib PATTERN? CORNER CELL..."; exit 2 }
set argv [lassign $argv corner]
set bad 0; set n 0
if {[catch {
    char::corner $corner
    foreach c $argv {
        set S [char::load_spec $c]
        if {![llength [dict get $S clock]]} continue
        set lim [dict get $S clock balance]
        set p [expr {$pat eq "" ? "$char::root/cells/$c/${c}_$corner.lib" : [string map [list %c $c %k $corner] $pat]}]
        if {![file exists $p]} { error "balance: $p: missing" }
        set L [char::lib_parse [char::readfile $p]]
        if {![dict exists $L $c]} { error "balance: $p: no cell $c" }
        set a [lindex [dict get $S arcs] 0]
        set m [lsearch [dict get $S grid] 3]
        set v {}
        foreach rf {rise fall} {
            set k [list [dict get $a to] [dict get $a from] cell_$rf 0]
            if {![dict exists $L $c tables $k]} { error "balance: $p: $c has no cell_$rf [dict get $a from]->[dict get $a to]" }
            lappend v [expr {[lindex [dict get $L $c tables $k] $m $m] * 1000}]
        }
        lassign $v r f
        set ratio [expr {$r / $f}]
        set ok [expr {abs($ratio - 1) <= $lim + 1e-9}]
        incr n
        if {!$ok} { incr bad }
        puts [format "balance %-9s %s->%s rise %.1f ps fall %.1f ps ratio %.3f (limit 1 +- %g) %s" $c \
                  [dict get $a from] [dict get $a to] $r $f $ratio $lim [expr {$ok ? "pass" : "FAIL"}]]
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
puts "balance $corner: $n clock cells, $bad out of balance"
exit [expr {$bad > 0}]
