# Extract an array built by build_array.tcl (the cells' folders go on Magic's
# search path first, so its subcells are found):
#   build/<a>/<a>.spice      hierarchical, devices and connectivity (LVS)
#   build/<a>/<a>.pex.spice  flattened, with R and coupling C (simulation),
#                            the same extraction settings as flow/extract.tcl
#   NL_CELL=<array> magic ... block/arrays/extract_array.tcl
set root [file normalize [file dirname [info script]]/../..]
set cell $env(NL_CELL)
set dir $root/build/$cell
if {![file exists $dir/$cell.mag]} { puts stderr "extract_array: $dir/$cell.mag: missing"; quit -noprompt; exit 2 }
foreach d [glob -nocomplain -type d $root/build/*] {
    if {[file exists $d/[file tail $d].mag] && $d ne $dir} { addpath $d }
}
cd $dir
load $cell.mag
extract path $dir
extract all
ext2spice lvs
ext2spice -p $dir -o $dir/$cell.spice
# parasitics on a flat copy (extresist does not descend into subcells)
flatten ${cell}_flat
load ${cell}_flat
source $root/flow/pex.tcl
nl_pex $dir $dir/$cell.pex.spice
puts "EXTRACT_DONE $cell"
quit -noprompt
