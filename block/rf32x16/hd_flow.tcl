#!/usr/bin/env tclsh
# The sky130_fd_sc_hd comparison array through the same steps as the macro:
# generate (gen_hd.tcl) -> OpenROAD (pnr_hd.tcl, sky130hd platform) -> KLayout
# merge with the hd GDS -> Magic DRC + KLayout deck (the rowtest block's drc
# subcommand) -> OpenSTA at tt and ss (sta_hd.tcl) -> result.txt.
#   tclsh block/rf32x16/hd_flow.tcl WORDS BITS    -> build/macro/hd<W>x<B>/
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl
source $here/common.tcl
if {[llength $argv] != 2} { fail "usage: tclsh block/rf32x16/hd_flow.tcl WORDS BITS" 2 }
lassign $argv W B
set top hd${W}x${B}
set out $root/build/macro/$top
if {![info exists env(FLOW_HOME)]} { fail "hd: FLOW_HOME is not set" 2 }
set plat $env(FLOW_HOME)/platforms/sky130hd
set hdref $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set libs [dict create tt $plat/lib/sky130_fd_sc_hd__tt_025C_1v80.lib ss $hdref/lib/sky130_fd_sc_hd__ss_100C_1v60.lib]
foreach f [concat [dict values $libs] [list $plat/gds/sky130_fd_sc_hd.gds $plat/lef/sky130_fd_sc_hd_merged.lef]] {
    if {![file exists $f]} { fail "hd: $f: missing" 2 }
}
file mkdir $out
foreach f [list result.txt $top.gds $top.v $top.def] { file delete -force $out/$f }
set ::times [dict create]
set res [dict create]
lassign [timed gen { sh $out/gen.log tclsh $here/gen_hd.tcl $W $B $out }] code log
if {$code} { fail "hd: gen failed: [string trim $log]" 2 }
set env(NL_OUT) $out; set env(NL_TOP) $top
lassign [timed openroad { sh $out/pnr.log openroad -exit -no_init $here/pnr_hd.tcl }] code log
if {$code || ![regexp {PNR_DONE violations (\d+)} $log -> nviol]} {
    fail "hd: OpenROAD failed: [lindex [split [string trim $log] \n] end] (see $out/pnr.log)"
}
dict set res route_violations $nviol
timed merge { merge_gds $out $top $out/$top.def [list $plat/lef/sky130_fd_sc_hd.tlef $plat/lef/sky130_fd_sc_hd_merged.lef] [list $plat/gds/sky130_fd_sc_hd.gds] }
set env(NL_BLOCK_TOP) $top
lassign [timed drc { sh $out/drc.log tclsh $root/block/rowtest/flow.tcl drc $out/$top.gds $out }] code log
if {[regexp {DRC magic (\d+) klayout (\d+)(.*)} $log -> nm nk cats]} {
    dict set res drc_magic $nm; dict set res drc_klayout $nk
    if {$nk} { dict set res drc_klayout_rules [string trim $cats] }
} else {
    dict set res drc "did not finish (see $out/drc.log)"
}
dict for {c l} $libs {
    set env(NL_LIB) $l; set env(NL_CORNER) $c; set env(NL_DIR) $out
    lassign [timed sta_$c { sh $out/sta_$c.log sta -no_init -exit $here/sta_hd.tcl }] code log
    if {[regexp -line {^HDSTA (.*)$} $log -> s]} { dict set res sta_$c $s } else { dict set res sta_$c "error (see $out/sta_$c.log)" }
}
set f [open $out/result.txt.tmp w]
dict for {k v} $res { puts $f "$k $v" }
foreach line [split [readf $out/pnr_metrics.txt] \n] {
    if {[regexp {^(die_um|core_um|die_area_um2|cell_area_um2|logic_area_um2|bit_cell_area_um2|instances|count) } $line]} { puts $f $line }
}
dict for {s t} $::times { puts $f "time $s $t" }
close $f
file rename -force $out/result.txt.tmp $out/result.txt
puts -nonewline [readf $out/result.txt]
