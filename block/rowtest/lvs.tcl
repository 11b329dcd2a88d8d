# netgen LVS of the Magic-extracted block against OpenROAD's powered netlist.
#   netgen -batch source block/rowtest/lvs.tcl   with
#   NL_LAYOUT   extracted SPICE (magic_check.tcl)   NL_VERILOG  write_verilog -include_pwr_gnd
#   NL_CDLS     hand CDLs of the leaf cells           NL_TOP      top cell
#   NL_SETUP    sky130A_setup.tcl                     NL_REPORT   report file
# The caller (flow.tcl) parses the report: netgen's exit code says nothing.
set lay [readnet spice $env(NL_LAYOUT)]
set ref [readnet verilog $env(NL_VERILOG)]
foreach cdl $env(NL_CDLS) { readnet spice $cdl $ref }
lvs "$lay $env(NL_TOP)" "$ref $env(NL_TOP)" $env(NL_SETUP) $env(NL_REPORT) -json
