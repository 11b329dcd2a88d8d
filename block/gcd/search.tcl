#!/usr/bin/env tclsh
# The figures of a design through ORFS on both libraries (reports/blocks.md):
# the shortest clock period that closes at tt and at ss, searched with full
# ORFS runs (block/gcd/flow.tcl), power and leakage at a common clock, area,
# instances, route DRC; on our library the DRC/LVS gate of the tt run.
#   tclsh block/gcd/search.tcl REPORT OUTROOT DESIGN...
# A period closes at a corner when the routed block (STA with its parasitics)
# has setup and hold slack >= 0 there and the router left 0 violations.
# Periods are tried on a grid of STEP ns: first the period the last run's
# slack points to, then halving between the longest failing and the
# shortest closing period tried; the answer is a closing period whose grid
# neighbour below was tried and fails.  Runs are kept in
# OUTROOT/<lib>/<design>/p<period>/ and reused; the two libraries' searches run
# side by side (NL_JOBS cores between them).  Wall times go to OUTROOT/bench.md.
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl

if {[llength $argv] < 3} { fail "usage: tclsh block/gcd/search.tcl REPORT OUTROOT DESIGN..." 2 }
# (internally: tclsh block/gcd/search.tcl one OUTROOT LIB DESIGN, one library's search)
set argv [lassign $argv report outroot]
set designs $argv
set outroot [file normalize $outroot]
# the grid of periods tried, in ps
set step_ps 50
set step [expr {$step_ps / 1000.0}]
set libs {nodelint sky130hd}
set jobs [expr {[info exists env(NL_JOBS)] ? $env(NL_JOBS) : 2}]

proc grid {p} { return [format %.2f [expr {$::step * round($p / $::step)}]] }
proc rundir {lib design p} { return $::outroot/$lib/$design/p$p }
set outroot_bench ""
proc readres {dir} {
    set r [dict create]
    if {![file exists $dir/result.txt]} { return $r }
    set f [open $dir/result.txt]
    foreach l [split [read $f] \n] { if {[regexp {^(\S+) (.*)$} $l -> k v]} { dict set r $k $v } }
    close $f
    return $r
}
proc closes {r c} {
    expr {[dict exists $r wns_$c] && [dict get $r route_violations] == 0
          && [dict get $r wns_$c] >= 0 && [dict get $r whs_$c] >= 0}
}

# one ORFS run (kept and reused); returns its result dict
proc runat {lib design p gate} {
    global root
    set dir [rundir $lib $design $p]
    set r [readres $dir]
    if {[dict size $r] && (!$gate || [dict exists $r lvs])} { return $r }
    file mkdir $dir
    set ::env(NL_GCD_GATE) $gate
    set t0 [clock seconds]
    catch {exec tclsh $root/block/gcd/flow.tcl $lib $design $p $dir > $dir/search_run.log 2>@1}
    set f [open $::outroot_bench a]; puts $f "$lib $design $p gate=$gate [expr {[clock seconds] - $t0}] s"; close $f
    set r [readres $dir]
    if {![dict exists $r wns_tt]} { fail "search: $lib $design at $p ns: no result (see $dir/flow.log)" }
    return $r
}

# the search of one library: tt first, then ss starting from what tt tried
proc search {lib design} {
    set tried [dict create]
    set p 2.00
    set best [dict create]
    foreach c {tt ss} {
        set lo 0; set hi Inf
        dict for {q r} $tried {
            if {[closes $r $c]} { set hi [expr {min($hi, $q)}] } else { set lo [expr {max($lo, $q)}] }
        }
        if {$hi < Inf} { set p [grid $hi] } elseif {$lo > 0} { set p [grid [expr {$lo * 1.5}]] }
        while {1} {
            if {![dict exists $tried $p]} { dict set tried $p [runat $lib $design $p 0] }
            set r [dict get $tried $p]
            if {[closes $r $c]} { set hi [expr {min($hi, $p)}] } else { set lo [expr {max($lo, $p)}] }
            if {$hi < Inf && $hi - $lo <= $::step + 1e-9} break
            # the period the slack points to, kept inside the open interval
            set next [grid [expr {$p - min([dict get $r wns_$c], [dict get $r whs_$c])}]]
            if {$hi == Inf && $next <= $lo} { set next [grid [expr {$lo * 1.25}]] }
            if {$next <= $lo || $next >= $hi || [dict exists $tried $next]} {
                set next [grid [expr {$hi == Inf ? $lo * 1.25 : ($lo + $hi) / 2.0}]]
                if {$next <= $lo} { set next [grid [expr {$lo + $::step}]] }
                if {$next >= $hi} { set next [grid [expr {$hi - $::step}]] }
            }
            set p $next
        }
        dict set best $c [grid $hi]
    }
    return [list $best $tried]
}

# subcommand: one library's search, written to OUTROOT/<lib>/<design>/search.txt
if {$report eq "one"} {
    lassign $designs lib design
    set outroot_bench $outroot/bench_$lib.txt
    lassign [search $lib $design] best tried
    set f [open $outroot/$lib/$design/search.txt.tmp w]
    puts $f [list best $best]
    puts $f [list tried [dict keys $tried]]
    close $f
    file rename -force $outroot/$lib/$design/search.txt.tmp $outroot/$lib/$design/search.txt
    exit 0
}

set ::fig [dict create]
set ::best [dict create]
set ::tried [dict create]
set md {}
foreach design $designs {
    # the two libraries side by side, each run on half the cores
    set ::env(NL_JOBS) [expr {max(1, $jobs / 2)}]
    set chans {}
    foreach lib $libs {
        file delete -force $outroot/$lib/$design/search.txt
        file mkdir $outroot/$lib/$design
        lappend chans [open "|tclsh [info script] one $outroot $lib $design 2>@1" r]
    }
    foreach ch $chans { read $ch; if {[catch {close $ch} err]} { fail "search: $err" } }
    foreach lib $libs {
        set f [open $outroot/$lib/$design/search.txt]; set t [read $f]; close $f
        set s [dict create]
        foreach l [split [string trim $t] \n] { dict set s [lindex $l 0] [lindex $l 1] }
        dict for {c p} [dict get $s best] { dict set ::best $lib/$design/$c $p }
        set tr [dict create]
        foreach p [dict get $s tried] { dict set tr $p [readres [rundir $lib $design $p]] }
        dict set ::tried $lib/$design $tr
    }
    # the gate and the table's figures: each library's run at its own tt period;
    # power: both libraries' runs at the common clock (the longer tt period)
    set pc [grid [expr {max([dict get $::best nodelint/$design/tt], [dict get $::best sky130hd/$design/tt])}]]
    set outroot_bench $outroot/bench_final.txt
    set ::env(NL_JOBS) $jobs
    foreach lib $libs {
        dict set ::fig $lib/$design/own [runat $lib $design [dict get $::best $lib/$design/tt] [expr {$lib eq "nodelint"}]]
        dict set ::fig $lib/$design/common [runat $lib $design $pc 0]
    }
    lappend md [list $design $pc]
}

# --- report --------------------------------------------------------------------
proc f {v fmt} { return [format $fmt $v] }
set out {}
lappend out "# Blocks through ORFS: our library against sky130_fd_sc_hd" ""
lappend out "Written by \`make blocks-report\` (block/gcd/search.tcl). Each design goes through the same"
lappend out "ORFS (\`\$FLOW_HOME/Makefile\`, design config block/gcd/config.mk) on platform/nodelint"
lappend out "and on sky130hd; STA in OpenROAD on the routed block with its OpenRCX parasitics"
lappend out "(lib/nodelint_<corner>.lib; the kit's sky130_fd_sc_hd tt_025C_1v80 / ss_100C_1v60)."
lappend out "A period closes at a corner when setup and hold slack are >= 0 there and the router left"
lappend out "0 violations; periods are searched on a $step ns grid (every run a full ORFS run timed"
lappend out "at tt), the shortest closing period given with the neighbour below it failing. Power:"
lappend out "OpenROAD report_power (default activities) at tt, both libraries at the common clock (the"
lappend out "longer of the two tt periods), each on its run at that period. Cell area and instances:"
lappend out "logic cells (tap, fill and decap cells not counted). Wall times: build/gcd/search/bench.md."
foreach x $md {
    lassign $x design pc
    set a [dict get $::fig nodelint/$design/own]; set b [dict get $::fig sky130hd/$design/own]
    set ac [dict get $::fig nodelint/$design/common]; set bc [dict get $::fig sky130hd/$design/common]
    lappend out "" "## $design" ""
    lappend out "| figure | nodelint | sky130_fd_sc_hd | ratio |" "|---|---|---|---|"
    foreach {name key fmt} {"die (um x um), run at its tt period" die_um {} "cell area (um2)" cell_area_um2 %.0f "instances" instances %d} {
        set va [dict get $a $key]; set vb [dict get $b $key]
        if {$fmt eq ""} {
            lappend out "| $name | [join $va { x }] | [join $vb { x }] | [f [expr {[lindex $va 0]*[lindex $va 1] / ([lindex $vb 0]*[lindex $vb 1])}] %.2f] (area) |"
        } else {
            lappend out "| $name | [f $va $fmt] | [f $vb $fmt] | [f [expr {double($va) / $vb}] %.2f] |"
        }
    }
    foreach c {tt ss} {
        set pa [dict get $::best nodelint/$design/$c]; set pb [dict get $::best sky130hd/$design/$c]
        lappend out "| shortest closing period at $c (ns) | $pa | $pb | [f [expr {$pa / $pb}] %.2f] |"
    }
    lappend out "| power at $pc ns, tt (mW) | [f [expr {1000*[dict get $ac power_w_tt]}] %.3g] | [f [expr {1000*[dict get $bc power_w_tt]}] %.3g] | [f [expr {[dict get $ac power_w_tt] / [dict get $bc power_w_tt]}] %.2f] |"
    lappend out "| leakage at tt (uW) | [f [expr {1e6*[dict get $ac leakage_w_tt]}] %.3g] | [f [expr {1e6*[dict get $bc leakage_w_tt]}] %.3g] | [f [expr {[dict get $ac leakage_w_tt] / [dict get $bc leakage_w_tt]}] %.2f] |"
    lappend out "| route DRC (violations) | [dict get $a route_violations] | [dict get $b route_violations] | |"
    lappend out "| merged GDS DRC, Magic / KLayout | [dict get $a drc_magic] / [dict get $a drc_klayout] | - | |"
    lappend out "| LVS (netgen, hand CDLs) | [dict get $a lvs] | - | |"
    lappend out "" "Periods tried (ns: tt, ss verdict; c closes, f fails):" ""
    foreach lib $libs {
        set l {}
        dict for {p r} [lsort -stride 2 -real [dict get $::tried $lib/$design]] {
            lappend l "$p [expr {[closes $r tt] ? "c" : "f"}][expr {[closes $r ss] ? "c" : "f"}]"
        }
        lappend out "- $lib: [join $l {, }]"
    }
}
set f [open $report.tmp w]; puts $f [join $out \n]; close $f
file rename -force $report.tmp $report
# wall times (host facts): not in the committed report
set f [open $outroot/bench.md w]
puts $f "# ORFS runs of the blocks report: wall time per run, NL_JOBS=$jobs on [exec nproc] cores"
foreach b [glob -nocomplain $outroot/bench_*.txt] { set g [open $b]; puts -nonewline $f [read $g]; close $g }
close $f
puts "blocks report: $report"
