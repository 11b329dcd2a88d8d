#!/usr/bin/env tclsh
# Register-file macro flow: generate -> OpenROAD (array placed from the plan,
# periphery placed and everything routed) -> KLayout merge -> Magic DRC +
# extraction, KLayout sky130A_mr.drc -> netgen LVS -> nodelint -> gate-level
# simulation (iverilog, our Verilog models) -> extraction with C and the
# transistor-level read/write bench at tt and ss (ngspice), the macro's
# Liberty per corner -> result.txt.
#   tclsh block/rf32x16/flow.tcl WORDS BITS      e.g. 32 16 (make macro), 8 4 (CI)
# Outputs in build/macro/rf<W>x<B>/: rf<W>x<B>.gds (merged), rf<W>x<B>.v
# (powered netlist), rf<W>x<B>.lef (abstract), rf<W>x<B>_<corner>.lib
# (tt_025C_1v80, ss_100C_1v60), result.txt ("key value" lines,
# read by tests/macro.test.tcl), logs.
# The DRC and LVS steps are the rowtest block's (block/rowtest/flow.tcl drc|lvs,
# told the top and leaf cells through NL_BLOCK_TOP / NL_BLOCK_LEAF).
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl
if {[llength $argv] != 2} { fail "usage: tclsh block/rf32x16/flow.tcl WORDS BITS" 2 }
lassign $argv W B
set top rf${W}x${B}
set out $root/build/macro/$top
set pdk $env(PDK_ROOT)/sky130A
if {![info exists env(FLOW_HOME)]} { fail "macro: FLOW_HOME is not set (ORFS: tech LEF, def2stream.py)" 2 }
# the router's tech LEF: the sky130hd one with the rule table's margins (tech/route.tcl)
set kit_tlef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
set tlef $out/nodelint_route.tlef
source $here/common.tcl
set leaf [rf_leaf_cells]

set need [list $kit_tlef $env(FLOW_HOME)/util/def2stream.py $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt $root/lib/nodelint.lef]
foreach c $leaf { lappend need $root/build/$c/$c.gds $root/cells/$c/$c.cdl }
foreach f $need { if {![file exists $f]} { fail "macro: $f: missing" 2 } }
# nothing half-written: the previous result and deliverables go first
file mkdir $out
foreach f [list result.txt $top.gds $top.v $top.lef $top.def $top.odb $top.spef ${top}_sig.v] { file delete -force $out/$f }
set ::times [dict create]
set res [dict create]

source $root/tech/route.tcl
if {[catch {route::tech_lef $kit_tlef $tlef} err]} { fail "macro: $err" 2 }

# 1. netlist and plan
lassign [timed gen { sh $out/gen.log tclsh $here/gen.tcl $W $B $out }] code log
if {$code} { fail "macro: gen failed: [string trim $log]" 2 }

# 2. OpenROAD
set env(NL_ROOT) $root; set env(NL_OUT) $out; set env(NL_TOP) $top; set env(NL_TLEF) $tlef
lassign [timed openroad { sh $out/pnr.log openroad -exit -no_init $here/pnr.tcl }] code log
if {$code || ![regexp {PNR_DONE violations (\d+)} $log -> nviol]} {
    fail "macro: OpenROAD failed: [lindex [split [string trim $log] \n] end] (see $out/pnr.log)"
}
set metrics [readf $out/pnr_metrics.txt]
foreach line [split $metrics \n] {
    if {[regexp {^time (\S+) (\S+)} $line -> s t]} { dict set ::times "or_$s" $t }
}
dict set res route_violations $nviol
set rpt $out/route_drc.rpt
dict set res route_rpt_violations [expr {[file exists $rpt] ? [regexp -all {violation type:} [readf $rpt]] : -1}]

# the bit array as placed: a regular array?
lassign [sh $out/regular.log tclsh $here/regular.tcl $out/$top.def] code log
regexp -line {^REGULAR (.*)$} $log -> reg
if {![info exists reg]} { set reg "error: [string trim $log]" }
dict set res array_placement $reg

# 3. merged GDS (def2stream)
timed merge { merge_gds $out $top $out/$top.def [list $tlef $root/lib/nodelint.lef] [lmap c $leaf { set _ $root/build/$c/$c.gds }] }

# 4. DRC (Magic drc(full) + extraction, KLayout deck) and 5. LVS, through the
#    rowtest block's subcommands
set env(NL_BLOCK_TOP) $top
set env(NL_BLOCK_LEAF) $leaf
set rflow $root/block/rowtest/flow.tcl
lassign [timed drc { sh $out/drc.log tclsh $rflow drc $out/$top.gds $out }] code log
if {![regexp {DRC magic (\d+) klayout (\d+)(.*)} $log -> nm nk cats]} {
    fail "macro: DRC did not finish: [string trim $log] (see $out/drc.log)"
}
dict set res drc_magic $nm
dict set res drc_klayout $nk
if {$nk} { dict set res drc_klayout_rules [string trim $cats] }
lassign [timed lvs { sh $out/lvs.log tclsh $rflow lvs $out/$top.ext.spice $out/$top.v $out }] code log
regexp -line {^LVS (.*)$} $log -> lvs
if {![info exists lvs]} { set lvs "fail: [string trim $log]" }
dict set res lvs $lvs

# 6. nodelint --block on the merged GDS (a gate: every cell master once, every
#    distinct neighbour pair, the routing shapes against the table's margins)
lassign [timed nodelint { sh $out/nodelint_step.log tclsh $rflow nodelint $out/$top.gds $out/nodelint }] code log
if {[regexp -line {^NODELINT (\d+) (.*)$} $log -> nlcode nlline]} {
    dict set res nodelint $nlline
} else {
    set nlcode 2
    dict set res nodelint "error: [lindex [split [string trim $log] \n] end]"
}

# 7. gate-level simulation: every word written and read back (sim.tcl)
lassign [timed sim { sh $out/sim.log tclsh $here/sim.tcl $W $B $out/${top}_sig.v $out/sim }] code log
if {[regexp -line {^SIM (.*)$} $log -> s]} { dict set res sim $s } else { dict set res sim "error: [lindex [split [string trim $log] \n] end]" }

# 8. transistor level: the extraction with C (pex.tcl, from the DRC step's
#    .ext files) and the ngspice read/write bench at tt and ss (spice.tcl),
#    which also writes the macro's Liberty per corner
#    NL_MACRO_SPICE=0 skips it (make macro: the full 32x16 takes about an
#    hour per corner; make macro-spice runs it)
set env(NL_GDS) $out/$top.gds; set env(NL_OUT) $out
file delete -force $out/$top.pex.spice
set dospice [expr {![info exists env(NL_MACRO_SPICE)] || $env(NL_MACRO_SPICE)}]
lassign [timed pex { sh $out/pex.log {*}[magic_cmd] $here/pex.tcl }] code log
if {![regexp {MAGIC_PEX} $log] || ![file exists $out/$top.pex.spice]} { fail "macro: extraction with C failed (see $out/pex.log)" }
if {$dospice} {
    foreach f [glob -nocomplain $out/${top}_*.lib] { file delete $f }
    lassign [timed spice { sh $out/spice.log tclsh $here/spice.tcl $W $B tt ss }] code log
    foreach c {tt ss} {
        if {[regexp -line "^SPICE $c (.*)$" $log -> s]} { dict set res spice_$c $s } else { dict set res spice_$c "error: [lindex [split [string trim $log] \n] end]" }
    }
} else {
    foreach c {tt ss} { dict set res spice_$c "not run (NL_MACRO_SPICE=0)" }
}

# result file
set f [open $out/result.txt.tmp w]
dict for {k v} $res { puts $f "$k $v" }
foreach line [split $metrics \n] {
    if {[regexp {^(die_um|core_um|die_area_um2|cell_area_um2|logic_area_um2|bit_cell_area_um2|instances|signal_wirelength_um|count) } $line]} { puts $f $line }
}
dict for {s t} $::times { puts $f "time $s $t" }
close $f
file rename -force $out/result.txt.tmp $out/result.txt
puts -nonewline [readf $out/result.txt]
set ok [expr {$nviol == 0 && [dict get $res route_rpt_violations] == 0 && $nm == 0 && $nk == 0
              && $lvs eq "match" && [regexp {^pass} [dict get $res sim]] && [regexp {^ok} $reg] && $nlcode == 0
              && (!$dospice || ([regexp {^pass} [dict get $res spice_tt]] && [regexp {^pass} [dict get $res spice_ss]]))}]
puts "MACRO $top [expr {$ok ? "pass" : "FAIL"}]"
exit [expr {!$ok}]
