#!/usr/bin/env tclsh
# nodelint benchmark (make bench): wall time of nodelint
#   - per cell of ours (single-cell form: every check, abutment with itself and the tap)
#   - the whole library (--lib: every check, all-pairs abutment composite)
#   - every sky130_fd_sc_hd cell (GDS + LEF form, each with itself and the hd tap);
#     its findings per rule go to reports/hd_findings.md
# Prints the figures and writes build/nodelint/bench.md.
#   tclsh nodelint/report_bench.tcl CELL...
set root [file normalize [file dirname [info script]]/..]
cd $root
set cells $argv
set cores [exec nproc]
proc timed {args} {
    set t0 [clock milliseconds]
    set code 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $code $out]
}
set md "# nodelint benchmark\n\nMachine: $cores cores available ([exec uname -m]); wall times of `nodelint/nodelint`.\n\n"
append md "## Per cell (single-cell form, all eight checks, abutment with itself and the tap)\n\n| cell | seconds | result |\n|---|---|---|\n"
puts "nodelint bench on $cores cores"
set tot 0
foreach c $cells {
    lassign [timed tclsh nodelint/nodelint build/$c/$c.gds] dt code out
    set tot [expr {$tot + $dt}]
    set res [lindex [split [string trim $out] \n] end]
    regsub { -> .*$} $res {} res
    puts [format "  %-12s %6.1f s  %s" $c $dt $res]
    append md "| $c | [format %.1f $dt] | $res |\n"
}
append md "| **sum** | [format %.1f $tot] | [llength $cells] cells |\n\n"
puts [format "  per cell: %.1f s for %d cells (mean %.1f s)" $tot [llength $cells] [expr {$tot / max(1, [llength $cells])}]]
lassign [timed tclsh nodelint/nodelint -q --lib --no-reuse] dt code out
set l [lindex [split [string trim $out] \n] end]
puts [format "  library (--lib, all-pairs abutment): %.1f s: %s" $dt $l]
append md "## Whole library\n\n`nodelint --lib`: [format %.1f $dt] s ($l), including the all-pairs abutment composite.\n\n"
set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
lassign [timed tclsh nodelint/nodelint -q --gds $hd/gds/sky130_fd_sc_hd.gds --lef $hd/lef/sky130_fd_sc_hd.lef \
             --tap sky130_fd_sc_hd__tapvpwrvgnd_1 --name hd] dt code out
set l [lindex [split [string trim $out] \n] end]
puts [format "  sky130_fd_sc_hd (every cell): %.1f s: %s" $dt $l]
append md "## sky130_fd_sc_hd\n\nEvery cell: [format %.1f $dt] s ($l).\n"
if {$code <= 1 && [file exists build/nodelint/hd/rules.md]} {
    file copy -force build/nodelint/hd/rules.md reports/hd_findings.md
    puts "  findings per rule -> reports/hd_findings.md"
}
set f [open build/nodelint/bench.md w]; puts -nonewline $f $md; close $f
puts "  -> build/nodelint/bench.md"
