#!/usr/bin/env tclsh
# Test runner: sources every tests/*.test.tcl; each registers tests with
#   test NAME BODY        BODY passes by returning, fails by raising an error
# Prints PASS/FAIL per test, a table of wall time per test file (stage), and
# last the line "N passed, N failed".
#   tclsh tests/run.tcl ?PATTERN?     only tests whose name matches the glob
set root [file normalize [file dirname [info script]]/..]
cd $root
source $root/flow/util.tcl
source $root/tests/lib.tcl
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set ::tests {}
proc test {name body} { lappend ::tests [list $::stage $name $body] }
foreach f [lsort [glob -nocomplain $root/tests/*.test.tcl]] {
    set ::stage [file rootname [file rootname [file tail $f]]]
    if {[catch {source $f} err]} {
        lappend ::tests [list $::stage "load $::stage" [list error "cannot load $f: $err"]]
    }
}
set pass 0; set failn 0
set stages [dict create]
foreach t $::tests {
    lassign $t stage name body
    if {![string match $pattern $name]} continue
    set t0 [clock milliseconds]
    if {[catch {uplevel #0 $body} err]} {
        incr failn
        puts "FAIL $name: [lindex [split $err \n] 0]"
    } else {
        incr pass
        puts "PASS $name"
    }
    dict incr stages $stage [expr {[clock milliseconds] - $t0}]
}
set cores [expr {[info exists ::env(NL_JOBS)] ? $::env(NL_JOBS) : [exec nproc]}]
puts "\nstage                      wall (s)  cores"
dict for {s ms} $stages { puts [format "%-26s %8.1f  %5s" $s [expr {$ms/1000.0}] $cores] }
if {[info exists ::env(NL_MAKE_SECONDS)]} {
    puts [format "%-26s %8.1f  %5s" "make (build+check)" $::env(NL_MAKE_SECONDS) $cores]
}
# the one list of unmet figures, printed just before the summary
if {[file exists $root/UNMET.md]} { puts "\n[string trim [readfile $root/UNMET.md]]" }
puts "\n$pass passed, $failn failed"
exit [expr {$failn > 0}]
