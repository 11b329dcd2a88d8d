# Procedures shared by the macro flow (flow.tcl) and the hd comparison
# (hd_flow.tcl).  Needs flow/util.tcl (fail) sourced first.

# sh, timed: flow/util.tcl
# the cells of the macro: the GDS merged into it, its LVS leaves, and the
# cells whose views its committed views are built from (views.tcl)
proc rf_leaf_cells {} { return {lat_we_1 rfrd_1 pch_4 inv_1 inv_2 dor4_1 dand4_1 nor2_1 buf_4 buf_8 tiehi tap fill_1 fill_2 fill_4} }
proc readf {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# Merged GDS of a routed DEF: KLayout def2stream with the ORFS sky130hd .lyt
# pointed at the given LEFs, cell GDS files read in.  Writes <out>/<top>.gds
# (via a temporary file: nothing half-written).
proc merge_gds {out top def lefs gdss} {
    global env
    set lyt [readf $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt]
    regsub {<lef-files>[^<]*</lef-files>} $lyt [join [lmap l $lefs {set _ "<lef-files>$l</lef-files>"}] ""] lyt
    regsub {<base-path>[^<]*</base-path>} $lyt "<base-path>$out</base-path>" lyt
    regsub {<layer-properties_file>[^<]*</layer-properties_file>} $lyt {<layer-properties_file/>} lyt
    set f [open $out/$top.lyt w]; puts -nonewline $f $lyt; close $f
    lassign [sh $out/merge.log klayout -zz -rd design_name=$top -rd in_def=$def -rd in_files=[join $gdss " "] \
        -rd seal_file= -rd out_file=$out/tmp_$top.gds -rd tech_file=$out/$top.lyt -rd layer_map= \
        -r $env(FLOW_HOME)/util/def2stream.py] code log
    if {$code || ![file exists $out/tmp_$top.gds] || [regexp {\[ERROR\]} $log]} {
        file delete -force $out/tmp_$top.gds
        fail "merge: $top failed (see $out/merge.log)"
    }
    file rename -force $out/tmp_$top.gds $out/$top.gds
}
