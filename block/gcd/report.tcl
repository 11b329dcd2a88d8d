#!/usr/bin/env tclsh
# reports/blocks.md: designs through the same ORFS on our library and on
# sky130hd, side by side, from the runs of make gcd / gcd-hd (block/gcd/flow.tcl
# result.txt), and the power of both at a common clock.
#   tclsh block/gcd/report.tcl REPORT DESIGN...
# Reads build/gcd/<lib>/<design>/result.txt; runs block/gcd/figures.tcl again
# at tt for the power at the common clock (the longer of the two libraries'
# shortest closing tt periods). Figures at a precision stable run to run; no
# wall times (those are in build/gcd/*/*/times.txt and make gcd-bench).
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl
if {[llength $argv] < 2} { fail "usage: tclsh block/gcd/report.tcl REPORT DESIGN..." 2 }
set argv [lassign $argv report]
set libs {nodelint sky130hd}
set liberty_tt [dict create nodelint $root/lib/nodelint_tt_025C_1v80.lib \
    sky130hd $env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]

proc readres {p} {
    if {![file exists $p]} { fail "report: $p: missing (make gcd / gcd-hd first)" 2 }
    set r [dict create]
    set f [open $p]
    foreach l [split [read $f] \n] { if {[regexp {^(\S+) (.*)$} $l -> k v]} { dict set r $k $v } }
    close $f
    return $r
}
# power and leakage of a routed run at tt with the clock at PERIOD
proc power_at {lib design period} {
    global root env liberty_tt
    set d $root/build/gcd/$lib/$design
    set env(NL_RESULTS) $d/orfs/results/$lib/$design/base; set env(NL_LIB) [dict get $liberty_tt $lib]
    set env(NL_CORNER) tt; set env(NL_OUT) $d/common; set env(NL_POWER_PERIOD) $period; set env(NL_NETLIST) 0
    unset -nocomplain env(NL_SDC)
    file mkdir $d/common
    if {[catch {exec openroad -exit -no_init $root/block/gcd/figures.tcl 2>@1} log] || ![regexp -line {^FIG power_w_tt (\S+)} $log -> p]} {
        fail "report: power of $lib $design at $period ns: [lindex [split $log \n] end]"
    }
    regexp -line {^FIG leakage_w_tt (\S+)} $log -> l
    return [list $p $l]
}
proc ratio {a b} { return [format %.2f [expr {double($a) / $b}]] }
proc mw {w} { return [format %.3g [expr {1000.0 * $w}]] }
proc uw {w} { return [format %.3g [expr {1e6 * $w}]] }

set out {}
lappend out "# Blocks through ORFS: our library against sky130_fd_sc_hd" ""
lappend out "Written by \`make blocks-report\` (block/gcd/report.tcl) from the runs of \`make gcd\` and"
lappend out "\`make gcd-hd\` (block/gcd/flow.tcl). Each design goes through the same ORFS (\`\$FLOW_HOME/Makefile\`,"
lappend out "design config block/gcd/config.mk, the settings of ORFS's own sky130hd gcd config but flat) on"
lappend out "platform/nodelint and on sky130hd, implemented (synthesis, placement, CTS, timing repair, route)"
lappend out "at the clock period of block/gcd/constraint.sdc, inputs and outputs at 20 % of the period."
lappend out "STA in OpenROAD on the routed block with its OpenRCX parasitics, every driver annotated:"
lappend out "lib/nodelint_tt_025C_1v80.lib / _ss_100C_1v60.lib against the kit's sky130_fd_sc_hd tt_025C_1v80 /"
lappend out "ss_100C_1v60. Shortest closing period: the routed block as it is, timed with our SDC at each"
lappend out "period tried (bisection on a 10 ps grid) until setup and hold slack are >= 0 at that corner."
lappend out "Power: OpenROAD report_power (default activities) at tt, both libraries at the common clock (the"
lappend out "longer of the two tt periods). Cell area and instances: logic cells (tap, fill and decap cells"
lappend out "not counted)."
foreach design $argv {
    set a [readres $root/build/gcd/nodelint/$design/result.txt]
    set b [readres $root/build/gcd/sky130hd/$design/result.txt]
    foreach k {pmin_tt pmin_ss} {
        foreach x [list $a $b] { if {![string is double -strict [dict get $x $k]]} { fail "report: $design: $k is [dict get $x $k] (the block closes at no period)" } }
    }
    set pc [format %.2f [expr {max([dict get $a pmin_tt], [dict get $b pmin_tt])}]]
    lassign [power_at nodelint $design $pc] pa la
    lassign [power_at sky130hd $design $pc] pb lb
    lassign [dict get $a die_um] ax ay
    lassign [dict get $b die_um] bx by
    lappend out "" "## $design (implemented at [dict get $a period] ns)" ""
    lappend out "| figure | nodelint | sky130_fd_sc_hd | nodelint / hd |" "|---|---|---|---|"
    lappend out "| die (um) | $ax x $ay | $bx x $by | [ratio [expr {$ax * $ay}] [expr {$bx * $by}]] (area) |"
    lappend out "| cell area (um2) | [format %.0f [dict get $a cell_area_um2]] | [format %.0f [dict get $b cell_area_um2]] | [ratio [dict get $a cell_area_um2] [dict get $b cell_area_um2]] |"
    lappend out "| instances | [dict get $a instances] | [dict get $b instances] | [ratio [dict get $a instances] [dict get $b instances]] |"
    foreach c {tt ss} {
        lappend out "| shortest closing period at $c (ns) | [dict get $a pmin_$c] | [dict get $b pmin_$c] | [ratio [dict get $a pmin_$c] [dict get $b pmin_$c]] |"
    }
    lappend out "| setup slack at [dict get $a period] ns, tt / ss (ns) | [format %.3f [dict get $a wns_tt]] / [format %.3f [dict get $a wns_ss]] | [format %.3f [dict get $b wns_tt]] / [format %.3f [dict get $b wns_ss]] | |"
    lappend out "| power at $pc ns, tt (mW) | [mw $pa] | [mw $pb] | [ratio $pa $pb] |"
    lappend out "| leakage, tt (uW) | [uw $la] | [uw $lb] | [ratio $la $lb] |"
    lappend out "| leakage, ss (uW) | [uw [dict get $a leakage_w_ss]] | [uw [dict get $b leakage_w_ss]] | [ratio [dict get $a leakage_w_ss] [dict get $b leakage_w_ss]] |"
    lappend out "| route DRC (violations) | [dict get $a route_violations] | [dict get $b route_violations] | |"
    lappend out "| merged GDS DRC, Magic drc(full) / KLayout | [dict get $a drc_magic] / [dict get $a drc_klayout] | not run | |"
    lappend out "| LVS (netgen, hand CDLs) | [dict get $a lvs] | not run | |"
    set cells [lmap m [dict get $a masters] { if {$m in {tap fill_1 fill_2 fill_4 decap_4}} continue; set m }]
    lappend out "" "Our cells in the routed $design: [join $cells {, }]."
}
source $root/flow/reports.tcl
set f [open $report.tmp w]; puts $f [reports::stamp [join $out \n] reports/blocks.md]; close $f
file rename -force $report.tmp $report
puts "blocks report: $report"
