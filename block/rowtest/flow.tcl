#!/usr/bin/env tclsh
# rowtest block flow: OpenROAD P&R -> KLayout merge -> Magic DRC + extraction,
# KLayout sky130A_mr.drc -> netgen LVS -> OpenSTA tt/ss -> nodelint.
#   tclsh block/rowtest/flow.tcl all                 the whole flow (make block)
#   tclsh block/rowtest/flow.tcl drc <gds> <dir>     Magic + KLayout DRC of a block GDS
#   tclsh block/rowtest/flow.tcl lvs <spice> <v> <dir>   netgen LVS, report parsed
#   tclsh block/rowtest/flow.tcl sta <corner> <lib> <dir> OpenSTA on the routed block
#   tclsh block/rowtest/flow.tcl routeviol <route_drc.rpt> count the router's violations
#   tclsh block/rowtest/flow.tcl nodelint <gds> <dir>   nodelint --block on a block GDS (a gate)
# Outputs in build/block/rowtest/: rowtest.gds (merged), rowtest.v (powered
# netlist), result.txt ("key value" lines, read by tests/block.test.tcl), logs.
# Liberty: lib/nodelint_tt_025C_1v80.lib and lib/nodelint_ss_100C_1v60.lib
# (NL_LIB_TT / NL_LIB_SS override them, for trying another characterization).
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl
# NL_BLOCK_TOP / NL_BLOCK_LEAF: another block's top cell and leaf cells for the
# drc and lvs subcommands (used by block/rf32x16/flow.tcl and block/gcd/flow.tcl);
# NL_BLOCK_CDLS {cell path ...}: other schematics for some leaf cells (lvs)
set top [expr {[info exists env(NL_BLOCK_TOP)] ? $env(NL_BLOCK_TOP) : "rowtest"}]
set out $root/build/block/$top
set pdk $env(PDK_ROOT)/sky130A
if {![info exists env(FLOW_HOME)]} { fail "flow: FLOW_HOME is not set (ORFS: tech LEF, def2stream.py)" 2 }
# the router's tech LEF: the sky130hd one with the rule table's margins
# (tech/route.tcl), written for every run
set kit_tlef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
set tlef $out/nodelint_route.tlef
# the leaf cells: keep in step with BLOCK_LEAF in mk/block.mk
set leaf {inv_1 inv_2 inv_4 inv_8 buf_4 buf_8 buf_16 invh_1 invh_4 bufh_4 tiehi tielo tap fill_1 fill_2 fill_4 decap_4
    nand2_1 nor2_1 nand2_2 nor2_2 nand3_1 nand4_1 nor3_1 and2_1 or2_1 aoi21_1 oai21_1 aoi22_1 oai22_1
    buf_1 buf_2 xor2_1 xnor2_1 mux2_1 clkbuf_4 clkbuf_8 clkinv_4 diode_2
    dfxtp_1 dfrtp_1
    invh_2 invh_8 bufh_1 bufh_2 bufh_8 bufh_16 nand2h_1 nor2h_1 nand2h_2 nor2h_2 nand3h_1 nand4h_1 nor3h_1 and2h_1 or2h_1 aoi21h_1 oai21h_1 aoi22h_1 oai22h_1 xor2h_1 xnor2h_1 mux2h_1 clkbufh_4 clkbufh_8}
if {[info exists env(NL_BLOCK_LEAF)]} { set leaf $env(NL_BLOCK_LEAF) }
set libs [dict create \
    tt [expr {[info exists env(NL_LIB_TT)] ? $env(NL_LIB_TT) : "$root/lib/nodelint_tt_025C_1v80.lib"}] \
    ss [expr {[info exists env(NL_LIB_SS)] ? $env(NL_LIB_SS) : "$root/lib/nodelint_ss_100C_1v60.lib"}]]

# sh, timed: flow/util.tcl

# --- DRC: Magic drc(full) on the top cell, KLayout deck feol/beol/offgrid ----
proc block_drc {gds dir} {
    global here pdk top
    file mkdir $dir
    if {![file exists $gds]} { fail "drc: $gds: missing" 2 }
    set ::env(NL_GDS) $gds; set ::env(NL_TOP) $top; set ::env(NL_OUT) $dir
    set t0 [clock milliseconds]
    lassign [sh $dir/magic.log {*}[magic_cmd] $here/magic_check.tcl] - log
    set extract [expr {!([info exists ::env(NL_DRC_ONLY)] && $::env(NL_DRC_ONLY))}]
    if {![regexp {Total DRC errors found: (\d+)} $log -> nm] || ($extract && ![regexp {MAGIC_EXTRACT} $log])} {
        fail "drc: Magic did not finish on $gds (see $dir/magic.log)"
    }
    set tm [expr {([clock milliseconds] - $t0) / 1000.0}]
    set t0 [clock milliseconds]
    set rdb $dir/$top.lyrdb
    file delete -force $rdb
    sh $dir/klayout.log klayout -b -r $pdk/libs.tech/klayout/drc/sky130A_mr.drc \
        -rd input=$gds -rd top_cell=$top -rd report=$rdb \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2
    if {![file exists $rdb]} { fail "drc: KLayout wrote no report (see $dir/klayout.log)" }
    lassign [lyrdb_summary $rdb] nk cats
    set tk [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list $nm $nk $cats $tm $tk]
}

# --- LVS: extracted block vs write_verilog -include_pwr_gnd + hand CDLs ------
proc block_lvs {spice verilog dir} {
    global root here pdk top leaf
    foreach f [list $spice $verilog] { if {![file exists $f]} { fail "lvs: $f: missing" 2 } }
    set cdls {}
    foreach c $leaf {
        set cdl $root/cells/$c/$c.cdl
        # NL_BLOCK_CDLS: {cell path ...} schematics read instead of cells/<c>/<c>.cdl
        if {[info exists ::env(NL_BLOCK_CDLS)] && [dict exists $::env(NL_BLOCK_CDLS) $c]} { set cdl [dict get $::env(NL_BLOCK_CDLS) $c] }
        if {![file exists $cdl]} { fail "lvs: $cdl: missing" 2 }
        lappend cdls $cdl
    }
    set rpt $dir/lvs.txt
    file delete -force $rpt
    set ::env(NL_LAYOUT) $spice; set ::env(NL_VERILOG) $verilog; set ::env(NL_CDLS) $cdls
    set ::env(NL_TOP) $top; set ::env(NL_SETUP) $pdk/libs.tech/netgen/sky130A_setup.tcl
    set ::env(NL_REPORT) $rpt
    sh $dir/netgen.log netgen -batch source $here/lvs.tcl
    if {![file exists $rpt]} { return "fail no-report (see $dir/netgen.log)" }
    set f [open $rpt]; set t [read $f]; close $f
    # the top-level verdict is the last "Final result"
    set finals [regexp -all -inline {Final result:\s*([^\n]*)} $t]
    set final [string trim [lindex $finals end]]
    set ok [expect_match $final]
    set prop [regexp {Property errors were found} $t]
    if {$ok && !$prop} { return "match" }
    return "fail [expr {$prop ? {property errors} : {circuits do not match}}] (see $rpt)"
}
proc expect_match {s} { return [regexp {^Circuits match uniquely\.} $s] }

# --- nodelint --block: {exit-code summary} -------------------------------------
proc block_nodelint {gds top dir} {
    global root
    file delete -force $dir
    lassign [sh $dir.log tclsh $root/nodelint/nodelint --block $gds --top $top --lef $root/lib/nodelint.lef --out $dir -q] code log
    set l [lindex [split [string trim $log] \n] end]
    if {![regexp {^nodelint block } $l]} { return [list 2 "error: $l (see $dir.log)"] }
    return [list $code [string map [list "$root/" ""] $l]]
}

# --- STA ----------------------------------------------------------------------
proc block_sta {corner lib dir} {
    global here top
    set ::env(NL_LIB) $lib; set ::env(NL_CORNER) $corner
    set ::env(NL_VERILOG) $dir/${top}_sig.v; set ::env(NL_SPEF) $dir/$top.spef
    set ::env(NL_SDC) $here/rowtest.sdc; set ::env(NL_OUT) $dir
    lassign [sh $dir/sta_$corner.log sta -no_init -exit $here/sta.tcl] code log
    if {$code || ![regexp -line {^STA .*$} $log line]} {
        set why [lindex [split [string trim $log] \n] end]
        return [list fail "$why (see $dir/sta_$corner.log)"]
    }
    if {[regexp -line {^Error.*$} $log e]} { return [list fail "$e (see $dir/sta_$corner.log)"] }
    return [list ok $line]
}

# --- router report: one "violation type" entry per violation -------------------
proc route_viol {rpt} {
    if {![file exists $rpt]} { fail "routeviol: $rpt: missing" 2 }
    set f [open $rpt]; set t [read $f]; close $f
    return [regexp -all {violation type:} $t]
}

lassign $argv mode
switch -- $mode {
    drc {
        lassign $argv - gds dir
        lassign [block_drc [file normalize $gds] [file normalize $dir]] nm nk cats
        puts "DRC magic $nm klayout $nk $cats"
        exit [expr {$nm || $nk}]
    }
    lvs {
        lassign $argv - sp v dir
        set r [block_lvs [file normalize $sp] [file normalize $v] [file normalize $dir]]
        puts "LVS $r"
        exit [expr {$r ne "match"}]
    }
    sta {
        lassign $argv - c lib dir
        if {![file exists $lib]} { fail "sta: $lib: missing" 2 }
        lassign [block_sta $c [file normalize $lib] [file normalize $dir]] st line
        puts $line
        exit [expr {$st ne "ok"}]
    }
    routeviol { puts [route_viol [lindex $argv 1]]; exit 0 }
    nodelint {
        lassign $argv - gds dir
        lassign [block_nodelint [file normalize $gds] $top [file normalize $dir]] code line
        puts "NODELINT $code $line"
        exit $code
    }
    all {}
    default { fail "usage: flow.tcl all | drc <gds> <dir> | lvs <spice> <v> <dir> | sta <corner> <lib> <dir> | routeviol <rpt> | nodelint <gds> <dir>" 2 }
}

# --- the whole flow -----------------------------------------------------------
set need [list $kit_tlef $env(FLOW_HOME)/util/def2stream.py $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt $root/lib/nodelint.lef]
foreach c $leaf { lappend need $root/build/$c/$c.gds }
foreach f $need { if {![file exists $f]} { fail "block: $f: missing" 2 } }
dict for {c l} $libs { if {![file exists $l]} { fail "block: $l: missing (Liberty for corner $c)" 2 } }
# nothing half-written: a previous result and the two deliverables go first
file mkdir $out
foreach f [list result.txt $top.gds $top.v $top.def $top.odb $top.spef ${top}_sig.v] { file delete -force $out/$f }
set ::times [dict create]
set res [dict create]

source $root/tech/route.tcl
if {[catch {route::tech_lef $kit_tlef $tlef} err]} { fail "block: $err" 2 }

# 1. OpenROAD (Liberty read for timing-driven steps: tt)
set env(NL_ROOT) $root; set env(NL_OUT) $out; set env(NL_TLEF) $tlef
set env(NL_LIBS) [dict get $libs tt]
lassign [timed openroad { sh $out/pnr.log openroad -exit -no_init $here/pnr.tcl }] code log
if {$code || ![regexp {PNR_DONE violations (\d+)} $log -> nviol]} {
    fail "block: OpenROAD failed: [lindex [split [string trim $log] \n] end] (see $out/pnr.log)"
}
set f [open $out/pnr_metrics.txt]; set metrics [read $f]; close $f
foreach line [split $metrics \n] {
    if {[regexp {^time (\S+) (\S+)} $line -> s t]} { dict set ::times "or_$s" $t }
}
dict set res route_violations $nviol
dict set res route_rpt_violations [route_viol $out/route_drc.rpt]

# 2. merged GDS: def2stream with a .lyt made from the ORFS sky130hd one, the
#    LEF list pointing at the tech LEF and our merged LEF
#    (tech/route.tcl route::merge_lyt: the block's pins as drawn metal)
route::merge_lyt $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt $out/$top.lyt [list \
    {<lef-files>[^<]*</lef-files>} "<lef-files>$tlef</lef-files><lef-files>$root/lib/nodelint.lef</lef-files>" \
    {<base-path>[^<]*</base-path>} "<base-path>$out</base-path>" \
    {<layer-properties_file>[^<]*</layer-properties_file>} {<layer-properties_file/>}]
set gdsin [join [lmap c $leaf { set _ $root/build/$c/$c.gds }] " "]
lassign [timed merge {
    sh $out/merge.log klayout -zz -rd design_name=$top -rd in_def=$out/$top.def -rd in_files=$gdsin \
        -rd seal_file= -rd out_file=$out/tmp_$top.gds -rd tech_file=$out/$top.lyt -rd layer_map= \
        -r $env(FLOW_HOME)/util/def2stream.py
}] code log
if {$code || ![file exists $out/tmp_$top.gds] || [regexp {\[ERROR\]} $log]} {
    file delete -force $out/tmp_$top.gds
    fail "block: merge failed (see $out/merge.log)"
}
file rename -force $out/tmp_$top.gds $out/$top.gds

# 3. DRC (and Magic extraction)
lassign [block_drc $out/$top.gds $out] nm nk cats tm tk
dict set ::times magic_drc_extract $tm
dict set ::times klayout_drc $tk
dict set res drc_magic $nm
dict set res drc_klayout $nk

# 4. LVS
dict set res lvs [timed lvs { block_lvs $out/$top.ext.spice $out/$top.v $out }]

# 5. STA per corner
dict for {c l} $libs {
    lassign [timed sta_$c { block_sta $c $l $out }] st line
    dict set res sta_$c $line
    dict set res sta_${c}_ok [expr {$st eq "ok"}]
}

# 6. nodelint on the merged GDS (a gate: the block must be clean): every cell
#    master once, every distinct neighbour pair, the routing shapes against
#    the rule table's margins
lassign [timed nodelint { block_nodelint $out/$top.gds $top $out/nodelint }] nlcode nlline
dict set res nodelint $nlline

# result file
set f [open $out/result.txt.tmp w]
dict for {k v} $res { puts $f "$k $v" }
foreach line [split $metrics \n] {
    if {[regexp {^(die_um|core_um|cell_area_um2|logic_area_um2|instances|signal_wirelength_um|count) } $line]} { puts $f $line }
}
dict for {s t} $::times { puts $f "time $s $t" }
close $f
file rename -force $out/result.txt.tmp $out/result.txt
set f [open $out/result.txt]; puts -nonewline [read $f]; close $f
set ok [expr {$nviol == 0 && [dict get $res route_rpt_violations] == 0 && $nm == 0 && $nk == 0
              && [dict get $res lvs] eq "match" && [dict get $res sta_tt_ok] && [dict get $res sta_ss_ok] && $nlcode == 0}]
puts "BLOCK $top [expr {$ok ? "pass" : "FAIL"}]"
exit [expr {!$ok}]
