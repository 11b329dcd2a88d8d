# OpenROAD for the sky130_fd_sc_hd comparison array (block/rf32x16/gen_hd.tcl),
# with the sky130hd platform where it lies in $FLOW_HOME: the same steps as the
# macro (floorplan, taps, PDN, pins, placement, routing, fill, extraction)
# with the platform's site, tap cell, PDN script and fill cells, plus
# repair_design for the address fan-out (our macro buffers it in its netlist).
#   openroad -exit -no_init block/rf32x16/pnr_hd.tcl
# Environment: NL_OUT (folder with <top>_in.v), NL_TOP (hd<W>x<B>).
# Writes <top>.def .v (powered) _sig.v .spef, route_drc.rpt, pnr_metrics.txt.
set out $env(NL_OUT)
set top $env(NL_TOP)
set plat $env(FLOW_HOME)/platforms/sky130hd
set ::steps {}
set ::t0 [clock milliseconds]
proc step_done {name} {
    set t [clock milliseconds]
    lappend ::steps $name [expr {($t - $::t0) / 1000.0}]
    set ::t0 $t
}
proc die {msg} { puts stderr "pnr_hd: $msg"; exit 1 }
foreach f [list $plat/lef/sky130_fd_sc_hd.tlef $plat/lef/sky130_fd_sc_hd_merged.lef $plat/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $out/${top}_in.v] {
    if {![file exists $f]} { die "$f: missing" }
}
read_lef $plat/lef/sky130_fd_sc_hd.tlef
read_lef $plat/lef/sky130_fd_sc_hd_merged.lef
read_liberty $plat/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $out/${top}_in.v
link_design $top
step_done read

initialize_floorplan -site unithd -utilization 60 -aspect_ratio 1.0 -core_space 5.44
source $plat/make_tracks.tcl
set ::env(TAP_CELL_NAME) sky130_fd_sc_hd__tapvpwrvgnd_1
source $plat/tapcell.tcl
source $plat/pdn.tcl
pdngen
step_done floorplan

set left {}; set bottom {}
foreach p [get_ports *] {
    set n [get_full_name $p]
    if {[regexp {^(D|Q)\[} $n]} { lappend bottom $n } else { lappend left $n }
}
set_io_pin_constraint -pin_names $left -region left:*
set_io_pin_constraint -pin_names $bottom -region bottom:*
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.65
source $plat/setRC.tcl
# input and output ports get buffers (an address bit drives every mux4 of its
# level), then fan-out and slew repair
# (buf_4 as ORFS does; delay and probe cells are not buffers here)
set_dont_use [get_lib_cells {*/*clkdlybuf* */*dlygate* */*dlymetal* */*probe* */*lpflow*}]
buffer_ports -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_4
repair_design
detailed_placement
check_placement
step_done place

set_routing_layers -signal met1-met5
global_route -congestion_iterations 50
step_done global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set nviol [detailed_route_num_drvs]
step_done detailed_route
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement
step_done fill

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $plat/rcx_patterns.rules
write_spef $out/$top.spef
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v
write_verilog $out/${top}_sig.v
step_done write

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]; set die [$block getDieArea]
set counts [dict create]
set cellarea 0.0; set logicarea 0.0; set bitarea 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    dict incr counts [$m getName]
    set a [expr {[$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
    set cellarea [expr {$cellarea + $a}]
    if {[$m getType] ni {CORE_SPACER CORE_WELLTAP}} { set logicarea [expr {$logicarea + $a}] }
    if {[string match *dlxtp_1 [$m getName]]} { set bitarea [expr {$bitarea + $a}] }
}
set f [open $out/pnr_metrics.txt w]
puts $f "route_violations $nviol"
puts $f [format "die_um %.2f %.2f" [expr {[$die dx]/double($dbu)}] [expr {[$die dy]/double($dbu)}]]
puts $f [format "core_um %.2f %.2f" [expr {[$core dx]/double($dbu)}] [expr {[$core dy]/double($dbu)}]]
puts $f [format "die_area_um2 %.1f" [expr {[$die dx]*double([$die dy])/($dbu*$dbu)}]]
puts $f [format "cell_area_um2 %.2f" $cellarea]
puts $f [format "logic_area_um2 %.2f" $logicarea]
puts $f [format "bit_cell_area_um2 %.2f" $bitarea]
puts $f "instances [llength [$block getInsts]]"
dict for {m n} $counts { puts $f "count $m $n" }
foreach {s t} $::steps { puts $f "time $s $t" }
close $f
puts "PNR_DONE violations $nviol"
