# OpenROAD: floorplan, the regular bit array and the tap grid placed from the
# generator's plan, PDN, placement of the periphery, routing, fill, outputs of
# one register-file macro.
#   openroad -exit -no_init block/rf32x16/pnr.tcl
# Environment:
#   NL_ROOT  repository root     NL_OUT  output folder     NL_TOP  top (rf<W>x<B>)
#   NL_TLEF  tech LEF            NL_LIBS Liberty files (optional)
# Reads NL_OUT/<top>_in.v and NL_OUT/<top>_plan.tcl (block/rf32x16/gen.tcl).
# Writes to NL_OUT: <top>.odb .def .v (write_verilog -include_pwr_gnd)
# <top>_sig.v, <top>.spef, <top>.lef (abstract), route_drc.rpt,
# pnr_metrics.txt ("key value" lines), step times.
set root $env(NL_ROOT)
set out  $env(NL_OUT)
set top  $env(NL_TOP)
file mkdir $out

set ::steps {}
set ::t0 [clock milliseconds]
proc step_done {name} {
    set t [clock milliseconds]
    lappend ::steps $name [expr {($t - $::t0) / 1000.0}]
    set ::t0 $t
}
proc die {msg} { puts stderr "pnr: $msg"; exit 1 }

foreach f [list $env(NL_TLEF) $root/lib/nodelint.lef $out/${top}_in.v $out/${top}_plan.tcl] {
    if {![file exists $f]} { die "$f: missing" }
}
source $out/${top}_plan.tcl
if {$plan_top ne $top} { die "$out/${top}_plan.tcl: plan is for $plan_top, not $top" }
read_lef $env(NL_TLEF)
read_lef $root/lib/nodelint.lef
if {[info exists env(NL_LIBS)]} {
    foreach l $env(NL_LIBS) { read_liberty $l }
}
read_verilog $out/${top}_in.v
link_design $top
step_done read

# --- floorplan: core from the plan, one row height of margin for the pins ---
set site 0.46; set rowh 5.44
set mx [expr {12 * $site}]; set my $rowh
set cwu [expr {$plan_core_sites * $site}]
set chu [expr {$plan_rows * $rowh}]
initialize_floorplan -site nodelint_site \
    -die_area [list 0 0 [expr {$cwu + 2*$mx}] [expr {$chu + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cwu}] [expr {$my + $chu}]]
# routing tracks on the cells' pin grid (vertical x = 0.23 + 0.46k, horizontal y = 0.17 + 0.34k)
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
step_done floorplan

# --- the plan: tap grid in every row and the bit array, FIRM -------------------
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $rows] != $plan_rows} { die "floorplan made [llength $rows] rows, the plan has $plan_rows" }
set sdbu [expr {round($site * $dbu)}]
foreach e $plan_fixed {
    lassign $e name r sx
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { die "plan instance $name is not in the netlist" }
    set row [lindex $rows $r]
    lassign [$row getOrigin] rx ry
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$rx + $sx * $sdbu}] $ry
    $inst setPlacementStatus FIRM
}
step_done array

# --- power: the cells' 0.96 um met1 rails, met4 straps ---------------------
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.96 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 27.60 -offset 6.90
add_pdn_connect -grid core -layers {met1 met4}
pdngen
step_done pdn

# --- pins: control and addresses on the left, data on the bottom -----------
set left {}; set bottom {}
foreach p [get_ports *] {
    set n [get_full_name $p]
    if {[regexp {^(D|Q)\[} $n]} { lappend bottom $n } else { lappend left $n }
}
set_io_pin_constraint -pin_names $left -region left:*
set_io_pin_constraint -pin_names $bottom -region bottom:*
place_pins -hor_layers met3 -ver_layers met2

# --- periphery placement around the fixed array ------------------------------
global_placement -density 0.60
detailed_placement
check_placement
step_done place

# --- routing ----------------------------------------------------------------
# Signals on met1-met3: met4 carries the PDN straps, met4/met5 stay free for
# the parent's routing over the macro, and no met2-met3-met4 via stack leaves
# a met3 landing below the m3.6 area (0.24 um2): seen with met1-met5, where
# the detailed router reported 0 violations and Magic and KLayout flagged two.
# NL_SIGNAL_LAYERS overrides the range.
set_routing_layers -signal [expr {[info exists env(NL_SIGNAL_LAYERS)] ? $env(NL_SIGNAL_LAYERS) : "met1-met3"}]
global_route -congestion_iterations 50
step_done global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set nviol [detailed_route_num_drvs]
step_done detailed_route

# --- fill -------------------------------------------------------------------
filler_placement {fill_4 fill_2 fill_1}
global_connect
check_placement
step_done fill

# --- parasitics, outputs ----------------------------------------------------
set rcx $env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
source $env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx
write_spef $out/$top.spef
write_def $out/$top.def
write_db $out/$top.odb
write_verilog -include_pwr_gnd $out/$top.v
write_verilog $out/${top}_sig.v
write_abstract_lef $out/$top.lef
step_done write

# --- figures ----------------------------------------------------------------
set core [$block getCoreArea]
set die  [$block getDieArea]
sta::redirect_string_begin
report_wire_length -net [get_nets *] -detailed_route -summary
set wltab [sta::redirect_string_end]
set wl 0.0
foreach {- um} [regexp -all -inline -line {^\s*(?:li1|met\d)\s+([0-9.]+)um} $wltab] { set wl [expr {$wl + $um}] }
set counts [dict create]
set cellarea 0.0; set logicarea 0.0; set bitarea 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    dict incr counts [$m getName]
    set a [expr {[$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
    set cellarea [expr {$cellarea + $a}]
    if {[$m getType] ni {CORE_SPACER CORE_WELLTAP}} { set logicarea [expr {$logicarea + $a}] }
    if {[$m getName] in {lat_we_1 rfrd_1}} { set bitarea [expr {$bitarea + $a}] }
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
puts $f [format "signal_wirelength_um %.1f" $wl]
dict for {m n} $counts { puts $f "count $m $n" }
foreach {s t} $::steps { puts $f "time $s $t" }
close $f
puts "PNR_DONE violations $nviol"
