#!/usr/bin/env tclsh
# Characterize cells at one corner in one ngspice session.
#   tclsh char/run.tcl CORNER OUTDIR CELL...
# writes OUTDIR/deck.cir, OUTDIR/ngspice.log, OUTDIR/results.tcl,
# OUTDIR/<cell>.lib (a one-cell library per cell) and OUTDIR/time.txt
# (seconds of the ngspice session).  Exit 1 with a one-line error otherwise.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/liberty.tcl
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/run.tcl CORNER OUTDIR CELL..."; exit 2 }
set argv [lassign $argv corner out]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {[catch {
    char::corner $corner
    lassign [char::run_corner $corner $argv $out] res secs
    foreach c $argv {
        char::writefile $out/$c.lib [char::lib_file $corner [list [dict get $res $c]]]
    }
    char::writefile $out/time.txt "$secs [llength $argv]\n"
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
puts "char $corner: [llength $argv] cells in $secs s (one ngspice session)"
