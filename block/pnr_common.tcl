# What every OpenROAD block of ours does the same way (sourced by
# block/rowtest/pnr.tcl and block/rf32x16/pnr.tcl): read the design with the
# router's tech LEF (tech/route.tcl: the rule table's margins), tracks on our
# pin grid, the power grid on the cells' rails, and the tail: route, fill,
# parasitics, outputs, figures.
#   pnr::read_design TLEF VERILOG TOP   tech LEF, lib/nodelint.lef, Liberty (NL_LIBS), netlist
#   pnr::tracks                     routing tracks of the template
#   pnr::taps MASTER                well taps (checkerboard)
#   pnr::power                      VPWR/VGND, met1 followpins on the rails, met4 straps
#   pnr::pdn_grid                   the same grid defined, pdngen left to the caller (ORFS)
#   pnr::route_fill_write OUT TOP LAYERS ?ABSTRACT?   route, fill, RC, write files
#   pnr::metrics OUT VIOL ?EXTRA?   pnr_metrics.txt ("key value" lines)
source [file join [file dirname [file normalize [info script]]] .. tech route.tcl]
namespace eval pnr {
    variable steps {}
    variable t0 [clock milliseconds]
}

proc pnr::step_done {name} {
    variable steps; variable t0
    set t [clock milliseconds]
    lappend steps $name [expr {($t - $t0) / 1000.0}]
    set t0 $t
}
proc pnr::die {msg} { puts stderr "pnr: $msg"; exit 1 }

proc pnr::read_design {tlef verilog top {extra {}}} {
    global env
    foreach f [concat [list $tlef $env(NL_ROOT)/lib/nodelint.lef $verilog] $extra] {
        if {![file exists $f]} { die "$f: missing" }
    }
    read_lef $tlef
    read_lef $env(NL_ROOT)/lib/nodelint.lef
    if {[info exists env(NL_LIBS)]} {
        foreach l $env(NL_LIBS) { read_liberty $l }
    }
    read_verilog $verilog
    link_design $top
}

proc pnr::tracks {} { route::make_tracks }

# well taps: 14 um between taps in a row, alternate rows offset (checkerboard):
# every diffusion lies within the LU.2/LU.3 distance of a tap (Magic checks it)
proc pnr::taps {master} { tapcell -distance 14 -tapcell_master $master }

# the cells' met1 rails joined by followpins of the template's rail width, met4 straps
proc pnr::power {} {
    pdn_grid
    pdngen
}
# the grid pnr::power builds, without running pdngen (ORFS's PDN step runs it)
proc pnr::pdn_grid {} {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -power VPWR -ground VGND
    define_pdn_grid -name core -pins met4
    add_pdn_stripe -grid core -layer met1 -width [route::rail_w] -followpins
    add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 27.60 -offset 6.90
    add_pdn_connect -grid core -layers {met1 met4}
}

# route on LAYERS, fill with our fill cells, extract RC, write the outputs:
# OUT/TOP.spef .def .odb .v (with power) _sig.v, and TOP.lef when ABSTRACT
proc pnr::route_fill_write {out top layers {abstract 0}} {
    global env
    set_routing_layers -signal $layers
    global_route -congestion_iterations 50
    step_done global_route
    detailed_route -output_drc $out/route_drc.rpt -verbose 1
    set nviol [detailed_route_num_drvs]
    step_done detailed_route
    filler_placement {fill_4 fill_2 fill_1}
    global_connect
    check_placement
    step_done fill
    set rcx $env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
    source $env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rcx
    write_spef $out/$top.spef
    write_def $out/$top.def
    write_db $out/$top.odb
    write_verilog -include_pwr_gnd $out/$top.v
    write_verilog $out/${top}_sig.v
    if {$abstract} { write_abstract_lef $out/$top.lef }
    step_done write
    return $nviol
}

# the figures of a routed block; EXTRA: a command prefix called with the open
# file and the block, for a block's own lines
proc pnr::metrics {out nviol {extra {}}} {
    variable steps
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set die  [$block getDieArea]
    set dbu [$block getDbUnitsPerMicron]
    # routed signal wire length, summed from the router's per-layer table
    sta::redirect_string_begin
    report_wire_length -net [get_nets *] -detailed_route -summary
    set wltab [sta::redirect_string_end]
    set wl 0.0
    foreach {- um} [regexp -all -inline -line {^\s*(?:li1|met\d)\s+([0-9.]+)um} $wltab] { set wl [expr {$wl + $um}] }
    set counts [dict create]
    set cellarea 0.0; set logicarea 0.0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        dict incr counts [$m getName]
        set a [expr {[$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
        set cellarea [expr {$cellarea + $a}]
        if {[$m getType] ni {CORE_SPACER CORE_WELLTAP}} { set logicarea [expr {$logicarea + $a}] }
    }
    set f [open $out/pnr_metrics.txt w]
    puts $f "route_violations $nviol"
    puts $f [format "die_um %.2f %.2f" [expr {[$die dx]/double($dbu)}] [expr {[$die dy]/double($dbu)}]]
    puts $f [format "core_um %.2f %.2f" [expr {[$core dx]/double($dbu)}] [expr {[$core dy]/double($dbu)}]]
    puts $f [format "die_area_um2 %.1f" [expr {[$die dx]*double([$die dy])/($dbu*$dbu)}]]
    puts $f [format "cell_area_um2 %.2f" $cellarea]
    puts $f [format "logic_area_um2 %.2f" $logicarea]
    if {[llength $extra]} { {*}$extra $f $block }
    puts $f "instances [llength [$block getInsts]]"
    puts $f [format "signal_wirelength_um %.1f" $wl]
    dict for {m n} $counts { puts $f "count $m $n" }
    foreach {s t} $steps { puts $f "time $s $t" }
    close $f
    puts "PNR_DONE violations $nviol"
}
