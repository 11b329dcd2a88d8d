#!/usr/bin/env tclsh
# Characterize cells at one corner in one ngspice session.
#   tclsh char/run.tcl ?-check? CORNER OUTDIR CELL...
# writes OUTDIR/deck.cir, OUTDIR/ngspice.log, OUTDIR/results.tcl,
# OUTDIR/<cell>.lib (a one-cell library per cell) and OUTDIR/time.txt
# (seconds of the ngspice session).  Exit 1 with a one-line error otherwise.
# -check (make check): char/seq.tcl's searches are left out and the results
# say so (seq_left_out); their Liberty has no setup/hold, recovery/removal or
# min_pulse_width groups and char/writelib.tcl writes it only with -check.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/liberty.tcl
if {[lindex $argv 0] eq "-check"} { set char::no_seq 1; set argv [lrange $argv 1 end] }
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/run.tcl ?-check? CORNER OUTDIR CELL..."; exit 2 }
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
