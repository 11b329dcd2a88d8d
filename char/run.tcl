#!/usr/bin/env tclsh
# Characterize cells at one corner in one ngspice session.
#   tclsh char/run.tcl ?-check? CORNER OUTDIR CELL...
# writes OUTDIR/deck_<i>.cir (a few circuits each, one ngspice process each), OUTDIR/ngspice.log, OUTDIR/results.tcl,
# OUTDIR/<cell>.lib (a one-cell library per cell) and OUTDIR/time.txt
# (seconds of the ngspice session).  Exit 1 with a one-line error otherwise.
#   tclsh char/run.tcl -results CORNER OUTDIR CELL...
# only the Liberty files, rewritten from OUTDIR/results.tcl (no simulation):
# make reruns this alone when the Liberty writer or a LEF changed.
# -check (make check): char/seq.tcl's searches are left out and the results
# say so (seq_left_out); their Liberty has no setup/hold, recovery/removal or
# min_pulse_width groups, and char/writelib.tcl or -results writes it from
# such results only with -check (make views never takes them).
# -pex FILE (one cell): its extracted netlist from FILE instead of
# build/<cell>/<cell>.pex.spice (the repeatability test: two extractions of
# one layout).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/liberty.tcl
set simulate 1; set check 0; set pex ""
while {[lindex $argv 0] in {-results -check -pex}} {
    switch -- [lindex $argv 0] {
        -results { set simulate 0 }
        -check { set check 1; set char::no_seq 1 }
        -pex { set pex [lindex $argv 1]; set argv [lrange $argv 1 end] }
    }
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/run.tcl ?-results? ?-check? ?-pex FILE? CORNER OUTDIR CELL..."; exit 2 }
set argv [lassign $argv corner out]
if {$pex ne ""} {
    if {[llength $argv] != 1} { puts stderr "char: -pex names the netlist of one cell"; exit 2 }
    if {![file exists $pex]} { puts stderr "char: $pex: missing"; exit 2 }
    set c [lindex $argv 0]
    dict set char::extra $c [dict create spec [char::spec_path $c] pex [file normalize $pex]]
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {[catch {
    char::corner $corner
    if {$simulate} {
        lassign [char::run_corner $corner $argv $out] res secs
    } else {
        set p $out/results.tcl
        if {![file exists $p]} { error "char: $p: missing (simulate first: tclsh char/run.tcl $corner $out ...)" }
        set res [lindex [char::readfile $p] 0]
    }
    foreach c $argv {
        if {![dict exists $res $c]} { error "char: $out/results.tcl: no results for $c" }
        if {!$check && [dict exists $res $c seq_left_out]} { error "char: $out/results.tcl: $c was characterized without its sequential searches (make check, -check): not for make views" }
        char::writefile $out/$c.lib [char::lib_file $corner [list [dict get $res $c]]]
    }
    if {$simulate} { char::writefile $out/time.txt "$secs [llength $argv]\n" }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
if {$simulate} {
    puts "char $corner: [llength $argv] cells in $secs s (one ngspice session)"
} else {
    puts "char $corner: [llength $argv] Liberty files from $out/results.tcl"
}
