# OpenROAD: floorplan, taps, PDN, placement, routing, fill of the rowtest block.
#   openroad -exit -no_init block/rowtest/pnr.tcl
# Environment:
#   NL_ROOT   repository root          NL_OUT   output folder (build/block/rowtest)
#   NL_TLEF   the router's tech LEF (tech/route.tcl: the sky130hd tlef with the
#             rule table's margins)
#   NL_LIBS   Liberty files to read (optional; space-separated)
# Writes to NL_OUT: rowtest.odb, rowtest.def, rowtest.v (write_verilog
# -include_pwr_gnd), rowtest_sig.v (signal-only, for STA), rowtest.spef,
# route_drc.rpt, pnr_metrics.txt ("key value" lines), step times.
set root $env(NL_ROOT)
set out  $env(NL_OUT)
set top  rowtest
set here $root/block/rowtest
file mkdir $out
source $root/block/pnr_common.tcl

pnr::read_design $env(NL_TLEF) $here/rowtest_in.v $top [list $here/rowtest.sdc]
read_sdc $here/rowtest.sdc
pnr::step_done read

# --- floorplan on our own site ---------------------------------------------
# core: 12 rows; width chosen for about 45 % utilisation
initialize_floorplan -site [route::site] -utilization 40 -aspect_ratio 0.9 -core_space [route::row_height]
pnr::tracks
pnr::step_done floorplan

# --- well taps (pnr::taps: checkerboard within the LU.2/LU.3 distance) -------
pnr::taps tap
pnr::step_done tapcell

pnr::power
pnr::step_done pdn

# --- pins, placement --------------------------------------------------------
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.55
detailed_placement
check_placement
pnr::step_done place

pnr::metrics $out [pnr::route_fill_write $out $top met1-met5]
