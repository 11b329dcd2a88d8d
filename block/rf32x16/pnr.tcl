# OpenROAD: floorplan, the regular bit array and the tap grid placed from the
# generator's plan, PDN, placement of the periphery, routing, fill, outputs of
# one register-file macro.
#   openroad -exit -no_init block/rf32x16/pnr.tcl
# Environment:
#   NL_ROOT  repository root     NL_OUT  output folder     NL_TOP  top (rf<W>x<B>)
#   NL_TLEF  the router's tech LEF (tech/route.tcl)   NL_LIBS Liberty files (optional)
# Reads NL_OUT/<top>_in.v and NL_OUT/<top>_plan.tcl (block/rf32x16/gen.tcl).
# Writes to NL_OUT: <top>.odb .def .v (write_verilog -include_pwr_gnd)
# <top>_sig.v, <top>.spef, <top>.lef (abstract), route_drc.rpt,
# pnr_metrics.txt ("key value" lines), step times.
set root $env(NL_ROOT)
set out  $env(NL_OUT)
set top  $env(NL_TOP)
file mkdir $out
source $root/block/pnr_common.tcl

source $out/${top}_plan.tcl
if {$plan_top ne $top} { pnr::die "$out/${top}_plan.tcl: plan is for $plan_top, not $top" }
pnr::read_design $env(NL_TLEF) $out/${top}_in.v $top
pnr::step_done read

# --- floorplan: core from the plan, one row height of margin for the pins ---
set site [route::site_width]; set rowh [route::row_height]
set mx [expr {12 * $site}]; set my $rowh
set cwu [expr {$plan_core_sites * $site}]
set chu [expr {$plan_rows * $rowh}]
initialize_floorplan -site [route::site] \
    -die_area [list 0 0 [expr {$cwu + 2*$mx}] [expr {$chu + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cwu}] [expr {$my + $chu}]]
pnr::tracks
pnr::step_done floorplan

# --- the plan: tap grid in every row and the bit array, FIRM -------------------
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $rows] != $plan_rows} { pnr::die "floorplan made [llength $rows] rows, the plan has $plan_rows" }
set sdbu [expr {round($site * $dbu)}]
foreach e $plan_fixed {
    lassign $e name r sx
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { pnr::die "plan instance $name is not in the netlist" }
    set row [lindex $rows $r]
    lassign [$row getOrigin] rx ry
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$rx + $sx * $sdbu}] $ry
    $inst setPlacementStatus FIRM
}
pnr::step_done array

pnr::power
pnr::step_done pdn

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
pnr::step_done place

# --- routing and the rest ----------------------------------------------------
# Signals on met1-met3: met4 carries the PDN straps, met4/met5 stay free for
# the parent's routing over the macro, and no met2-met3-met4 via stack leaves
# a met3 landing below the m3.6 area (0.24 um2): seen with met1-met5, where
# the detailed router reported 0 violations and Magic and KLayout flagged two.
# NL_SIGNAL_LAYERS overrides the range.
set layers [expr {[info exists env(NL_SIGNAL_LAYERS)] ? $env(NL_SIGNAL_LAYERS) : "met1-met3"}]
proc bit_area {f block} {
    set dbu [$block getDbUnitsPerMicron]
    set a 0.0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        if {[$m getName] in {lat_we_1 rfrd_1}} { set a [expr {$a + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}] }
    }
    puts $f [format "bit_cell_area_um2 %.2f" $a]
}
pnr::metrics $out [pnr::route_fill_write $out $top $layers 1] bit_area
