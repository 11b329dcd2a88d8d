# OpenSTA on the routed rowtest block, one corner per run.
#   sta -no_init -exit block/rowtest/sta.tcl   with
#   NL_LIB      the corner's Liberty            NL_CORNER   tt | ss
#   NL_VERILOG  routed signal netlist (write_verilog without power pins)
#   NL_SPEF     OpenROAD extraction of the routed block
#   NL_SDC      constraints                     NL_OUT      output folder
# Writes <out>/sta_<corner>.rpt and prints
#   STA <corner> wns <ns> tns <ns> worst_hold <ns> paths <n> regpaths <n> unannotated <n>
# (regpaths: setup and hold paths that end on a flip-flop's data pin, clocked
# at both ends)
foreach v {NL_LIB NL_CORNER NL_VERILOG NL_SPEF NL_SDC NL_OUT} {
    if {![info exists env($v)]} { puts stderr "sta.tcl: $v not set"; exit 2 }
}
foreach v {NL_LIB NL_VERILOG NL_SPEF NL_SDC} {
    if {![file exists $env($v)]} { puts stderr "sta.tcl: $env($v): missing"; exit 2 }
}
set c $env(NL_CORNER)
read_liberty $env(NL_LIB)
read_verilog $env(NL_VERILOG)
# tap, fill and decap cells have no timing arcs; they are physical only and
# write_verilog without -include_pwr_gnd still lists them: link_design makes
# them black boxes.  Every logic cell of the block must be in the Liberty.
foreach cell {inv_1 inv_2 inv_4 inv_8 buf_4 buf_8 buf_16 invh_1 invh_4 bufh_4 tiehi tielo
        nand2_1 nor2_1 nand2_2 nor2_2 nand3_1 nand4_1 nor3_1 and2_1 or2_1 aoi21_1 oai21_1 aoi22_1 oai22_1
        buf_1 buf_2 xor2_1 xnor2_1 mux2_1 clkbuf_4 clkbuf_8 clkinv_4
        dfxtp_1 dfrtp_1
        invh_2 invh_8 bufh_1 bufh_2 bufh_8 bufh_16 nand2h_1 nor2h_1 nand2h_2 nor2h_2 nand3h_1 nand4h_1 nor3h_1 and2h_1 or2h_1 aoi21h_1 oai21h_1 aoi22h_1 oai22h_1 xor2h_1 xnor2h_1 mux2h_1 clkbufh_4 clkbufh_8} {
    if {[llength [get_lib_cells -quiet */$cell]] == 0} {
        puts stderr "sta.tcl: $env(NL_LIB): no cell $cell"; exit 2
    }
}
link_design rowtest
read_sdc $env(NL_SDC)
read_spef $env(NL_SPEF)
set rpt $env(NL_OUT)/sta_$c.rpt
proc grab {cmd pat} {
    sta::redirect_string_begin
    uplevel 1 $cmd
    set s [sta::redirect_string_end]
    if {![regexp $pat $s -> v]} { puts stderr "sta.tcl: cannot read '$cmd': $s"; exit 1 }
    return $v
}
set num {(-?[0-9.]+(?:e[-+]?[0-9]+)?)}
set wns [grab {report_worst_slack -max -digits 3} "worst slack max $num"]
set whs [grab {report_worst_slack -min -digits 3} "worst slack min $num"]
set tns [grab {report_tns -digits 3} "tns max $num"]
report_checks -path_delay max -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -digits 3 >> $rpt
report_check_types -max_slew -max_capacitance -violators >> $rpt
report_parasitic_annotation -report_unannotated >> $rpt
# signal drivers without SPEF parasitics (the power nets VPWR/VGND are not in the SPEF)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
set unann 0
if {![regexp {Found \d+ unannotated drivers\.\n(.*?)Found} $ann -> list]} { set list "" }
foreach d [split [string trim $list] \n] {
    if {[string trim $d] ni {"" VPWR VGND}} { incr unann }
}
set paths [llength [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]
# the flip-flops' setup and hold checks: paths that end on a register's data
# pin, each with a clock at both ends
set regpaths 0
foreach pd {max min} {
    foreach p [find_timing_paths -path_delay $pd -to [all_registers -data_pins] -group_path_count 1000 -endpoint_path_count 1] {
        if {[get_property $p startpoint_clock] ne "" && [get_property $p endpoint_clock] ne ""} { incr regpaths }
    }
}
puts [format "STA %s wns %.3f tns %.3f worst_hold %.3f paths %d regpaths %d unannotated %s" $c $wns $tns $whs $paths $regpaths $unann]
