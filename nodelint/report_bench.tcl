#!/usr/bin/env tclsh
# nodelint benchmark (make bench): wall time of nodelint on two cores
# (every run under `taskset -c 0,1`, so the figures are comparable between
# machines), against the issue's targets:
#   - one cell of ours (single-cell form: every check, abutment with itself
#     and the tap): under 1 s
#   - the whole library (--lib --no-reuse: every check, all-pairs abutment): under 30 s
#   - every sky130_fd_sc_hd cell (GDS + LEF form with hd's template, each with
#     itself and the hd tap): under 60 s; its findings per rule go to
#     reports/hd_findings.md
# Prints the figures and writes build/nodelint/bench.md (not committed: wall
# times are host facts).
#   tclsh nodelint/report_bench.tcl CELL...
set root [file normalize [file dirname [info script]]/..]
cd $root
set cells $argv
set pin {taskset -c 0,1}
proc timed {args} {
    set t0 [clock milliseconds]
    set code 0
    if {[catch {exec {*}$::pin {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $code $out]
}
proc last {out} { regsub { -> .*$} [lindex [split [string trim $out] \n] end] {} l; return $l }
set load [lindex [split [exec cat /proc/loadavg]] 0]
set md "# nodelint benchmark\n\nWall times of `nodelint/nodelint` under `taskset -c 0,1` (2 cores; [exec nproc] on the host, load average $load at the start).\n\n"
puts "nodelint bench on 2 cores (taskset -c 0,1; load average $load)"

append md "## One cell (single-cell form, every check, abutment with itself and the tap; target < 1 s)\n\n| cell | seconds | of which abutment | result |\n|---|---|---|---|\n"
set times {}
foreach c $cells {
    lassign [timed tclsh nodelint/nodelint build/$c/$c.gds] dt code out
    lassign [timed tclsh nodelint/nodelint --no-abut build/$c/$c.gds] dg
    lappend times $dt
    puts [format "  %-12s %6.1f s (without abutment %4.1f s)  %s" $c $dt $dg [last $out]]
    append md "| $c | [format %.1f $dt] | [format %.1f [expr {$dt - $dg}]] | [last $out] |\n"
}
set times [lsort -real $times]
if {[llength $times]} {
    set med [lindex $times [expr {[llength $times] / 2}]]
    append md "\nMedian [format %.1f $med] s, fastest [format %.1f [lindex $times 0]] s, slowest [format %.1f [lindex $times end]] s.\n\n"
    puts [format "  one cell: median %.1f s, fastest %.1f s, slowest %.1f s" $med [lindex $times 0] [lindex $times end]]
}

lassign [timed tclsh nodelint/nodelint -q --lib --no-reuse] dt code out
set l [last $out]
set tail [lindex [split [string trim [exec cat build/nodelint/summary.md]] \n] end]
puts [format "  library (--lib --no-reuse, all-pairs abutment): %.1f s: %s" $dt $l]
append md "## Whole library (target < 30 s)\n\n`nodelint --lib --no-reuse`: [format %.1f $dt] s ($l). $tail\n\n"

set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
lassign [timed tclsh nodelint/nodelint -q --gds $hd/gds/sky130_fd_sc_hd.gds --lef $hd/lef/sky130_fd_sc_hd.lef \
             --tap sky130_fd_sc_hd__tapvpwrvgnd_1 --template sky130_fd_sc_hd --cells sky130_fd_sc_hd__* --name hd] dt code out
set l [last $out]
set tail [lindex [split [string trim [exec cat build/nodelint/hd/summary.md]] \n] end]
puts [format "  sky130_fd_sc_hd (every cell, hd's template): %.1f s: %s" $dt $l]
append md "## sky130_fd_sc_hd (target < 60 s)\n\nEvery cell: [format %.1f $dt] s ($l). $tail\n"
if {$code <= 1 && [file exists build/nodelint/hd/rules.md]} {
    file copy -force build/nodelint/hd/rules.md reports/hd_findings.md
    puts "  findings per rule -> reports/hd_findings.md"
}
set f [open build/nodelint/bench.md w]; puts -nonewline $f $md; close $f
puts "  -> build/nodelint/bench.md"
