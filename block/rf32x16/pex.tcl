# Magic: the extracted macro with parasitic capacitance (ground and coupling;
# no resistance) for the transistor-level benches.  Reuses the hierarchical
# extraction that block/rowtest/magic_check.tcl left in <dir>/ext (the .ext
# files carry the capacitances; the LVS netlist was written without them).
#   NL_GDS=<merged gds> NL_TOP=<top> NL_OUT=<dir> magic -dnull -noconsole -rcfile <sky130A.magicrc> pex.tcl
# Writes <dir>/<top>.pex.spice; prints "MAGIC_PEX <file>".
set gds $env(NL_GDS); set top $env(NL_TOP); set out $env(NL_OUT)
if {![file exists $gds]} { puts stderr "pex: $gds: missing"; quit -noprompt }
if {![file exists $out/ext/$top.ext]} { puts stderr "pex: $out/ext/$top.ext: missing (run the DRC/extraction step first)"; quit -noprompt }
cd $out/ext
gds readonly true
gds read $gds
load $top
extract path $out/ext
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice subcircuit top on
ext2spice -p $out/ext -o $out/$top.pex.spice
puts "MAGIC_PEX $out/$top.pex.spice"
quit -noprompt
