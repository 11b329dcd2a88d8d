#!/usr/bin/env tclsh
# gcd through ORFS ($FLOW_HOME's Makefile, block/gcd/config.mk) on our platform
# (platform/nodelint) or on sky130hd, at one clock period, then:
#   our platform: Magic drc(full) + KLayout sky130A_mr.drc on the merged GDS,
#                 netgen LVS of the Magic-extracted GDS against the powered
#                 netlist with the cells' hand CDLs (block/rowtest/flow.tcl
#                 drc / lvs), the gate;
#   both:         OpenROAD STA at tt and ss with the routed parasitics, the
#                 shortest period at which the routed block closes at each corner
#                 (bisection in STA on a 10 ps grid), power at a common clock,
#                 area and instance figures (block/gcd/figures.tcl).
#   tclsh block/gcd/flow.tcl LIB DESIGN PERIOD OUT
#     LIB nodelint | sky130hd, DESIGN gcd | gcd_step, PERIOD ns, OUT a folder
# Environment: NL_JOBS (cores for ORFS, default 2), NL_PLATFORM_DIR (another
# copy of platform/nodelint, checked first), NL_POWER_PERIOD (ns, the
# clock of report_power; default PERIOD), NL_GCD_GATE=0 (no DRC/LVS), NL_BLOCK_CDLS (LVS with other
# schematics, for damage tests).
# Writes OUT/result.txt ("key value" lines; no wall times) and OUT/times.txt;
# last line "GCD <lib> <design> <period> pass|FAIL". Exit 0 when the gate
# passes (route 0 violations, both STA corners annotated, and on our platform
# DRC 0/0 and LVS match); whether timing closes is a figure, not the gate.
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl

if {[llength $argv] != 4} { fail "usage: tclsh block/gcd/flow.tcl nodelint|sky130hd gcd|gcd_step PERIOD OUT" 2 }
lassign $argv lib design period out
if {$lib ni {nodelint sky130hd}} { fail "gcd flow: library $lib: want nodelint or sky130hd" 2 }
if {$design ni {gcd gcd_step}} { fail "gcd flow: design $design: want gcd or gcd_step" 2 }
if {![string is double -strict $period] || $period <= 0} { fail "gcd flow: period $period: want a positive number (ns)" 2 }
foreach v {FLOW_HOME PDK_ROOT} { if {![info exists env($v)]} { fail "gcd flow: $v is not set" 2 } }
set out [file normalize $out]
set jobs [expr {[info exists env(NL_JOBS)] ? $env(NL_JOBS) : 2}]
set ppower [expr {[info exists env(NL_POWER_PERIOD)] ? $env(NL_POWER_PERIOD) : $period}]
# the grid of the shortest-closing-period search on the routed block (ps)
set step_ps 10

set libs [dict create \
    nodelint [dict create tt $root/lib/nodelint_tt_025C_1v80.lib ss $root/lib/nodelint_ss_100C_1v60.lib] \
    sky130hd [dict create tt $env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
                          ss $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib]]
dict for {c l} [dict get $libs $lib] { if {![file exists $l]} { fail "gcd flow: $l: missing (Liberty for $c)" 2 } }

# sh, timed: flow/util.tcl
proc last_line {t} { return [lindex [split [string trim $t] \n] end] }
# the environment ORFS's make sees: none of our make's own flags or variables
proc clean_env {} {
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES MAKE_TERMOUT MAKE_TERMERR} { unset -nocomplain ::env($v) }
}

# --- 1. ORFS, Verilog to merged GDS --------------------------------------------
# our platform's files come from make platform (tech/ and lib/ read off)
proc orfs {lib design period out} {
    global root env jobs
    if {$lib eq "nodelint"} {
        set pdir [expr {[info exists env(NL_PLATFORM_DIR)] ? $env(NL_PLATFORM_DIR) : "$root/platform/nodelint"}]
        lassign [sh $out/platform_check.log tclsh $root/platform/nodelint/check.tcl $pdir] code log
        if {$code} { fail "gcd flow: platform check failed: [last_line $log]" }
    }
    # our SDC with the period of this run
    set f [open $root/block/gcd/constraint.sdc]; set sdc [read $f]; close $f
    if {![regsub -line {^set clk_period \S+$} $sdc "set clk_period $period" sdc]} { fail "gcd flow: block/gcd/constraint.sdc: no 'set clk_period' line" 2 }
    set f [open $out/constraint.sdc w]; puts -nonewline $f $sdc; close $f
    # a fresh ORFS run: its make does not see a changed design config or platform
    file delete -force $out/orfs
    clean_env
    lassign [sh $out/orfs.log make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/block/gcd/config.mk \
        NL_DESIGN=$design PLATFORM=$lib WORK_HOME=$out/orfs SDC_FILE=$out/constraint.sdc NUM_CORES=$jobs finish] code log
    set res $out/orfs/results/$lib/$design/base
    if {$code || ![file exists $res/6_final.gds]} { fail "gcd flow: ORFS failed: [last_line $log] (see $out/orfs.log)" }
    return $res
}

# --- 2. figures and STA per corner (OpenROAD) -----------------------------------
proc figures {res corner liberty out netlist} {
    global env root ppower
    set env(NL_RESULTS) $res; set env(NL_LIB) $liberty; set env(NL_CORNER) $corner
    set env(NL_OUT) $out; set env(NL_POWER_PERIOD) $ppower; set env(NL_NETLIST) $netlist
    set env(NL_SDC) $root/block/gcd/constraint.sdc; set env(NL_STEP_PS) $::step_ps
    lassign [sh $out/figures_$corner.log openroad -exit -no_init $root/block/gcd/figures.tcl] code log
    if {$code || ![regexp "FIG done $corner" $log]} { fail "gcd flow: figures at $corner: [last_line $log] (see $out/figures_$corner.log)" }
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^FIG (\S+) (.*)$} $log] { dict set d $k $v }
    return $d
}

# --- 3. the gate on our platform: DRC, LVS (block/rowtest/flow.tcl) ------------------
proc rowflow {log args} {
    global root
    return [sh $log tclsh $root/block/rowtest/flow.tcl {*}$args]
}

file mkdir $out
foreach f {result.txt times.txt} { file delete -force $out/$f }
set ::times [dict create]
set res [timed orfs { orfs $lib $design $period $out }]
set top $design
set r [dict create lib $lib design $design period $period power_period $ppower]
set rpt $out/orfs/reports/$lib/$design/base/5_route_drc.rpt
if {![file exists $rpt]} { fail "gcd flow: $rpt: missing (the router wrote no report)" }
lassign [rowflow $out/routeviol.log routeviol $rpt] - nv
dict set r route_violations [string trim $nv]

set fig [dict create]
foreach c {tt ss} {
    set fig [dict merge $fig [timed sta_$c { figures $res $c [dict get $libs $lib $c] $out [expr {$c eq "tt" && $lib eq "nodelint"}] }]]
}
foreach k {die_um cell_area_um2 instances masters wns_tt whs_tt tns_tt wns_ss whs_ss tns_ss unannotated_tt unannotated_ss
        pmin_tt pmin_ss power_w_tt leakage_w_tt power_w_ss leakage_w_ss} {
    dict set r $k [dict get $fig $k]
}
set ok [expr {[dict get $r route_violations] == 0 && [dict get $r unannotated_tt] == 0 && [dict get $r unannotated_ss] == 0}]

# NL_GCD_GATE=0: figures only (the period search's runs)
set gate [expr {$lib eq "nodelint" && !([info exists env(NL_GCD_GATE)] && $env(NL_GCD_GATE) eq "0")}]
if {$gate} {
    set env(NL_BLOCK_TOP) $top
    set env(NL_BLOCK_LEAF) [dict get $fig masters]
    lassign [timed drc { rowflow $out/drc.log drc $res/6_final.gds $out }] code log
    if {![regexp -line {^DRC magic (\d+) klayout (\d+)} $log -> nm nk]} { fail "gcd flow: DRC did not finish: [last_line $log] (see $out/drc.log)" }
    dict set r drc_magic $nm
    dict set r drc_klayout $nk
    lassign [timed lvs { rowflow $out/lvs.log lvs $out/$top.ext.spice [dict get $fig netlist] $out }] code log
    set lvs [expr {[regexp -line {^LVS (.*)$} $log -> v] ? $v : "fail: [last_line $log]"}]
    dict set r lvs $lvs
    set ok [expr {$ok && $nm == 0 && $nk == 0 && $lvs eq "match"}]
}

set f [open $out/result.txt.tmp w]
dict for {k v} $r { puts $f "$k $v" }
close $f
file rename -force $out/result.txt.tmp $out/result.txt
set f [open $out/times.txt w]
dict for {k v} $::times { puts $f "time $k $v" }
close $f
set f [open $out/result.txt]; puts -nonewline [read $f]; close $f
puts "GCD $lib $design $period [expr {$ok ? "pass" : "FAIL"}]"
exit [expr {!$ok}]
