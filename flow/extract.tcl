# Extract one cell for LVS: build/<cell>/<cell>.spice (no parasitics) and,
# for characterization, build/<cell>/<cell>.pex.spice (R and C).
#   NL_CELL=<cell> ?NL_DIR=<dir>? magic ... flow/extract.tcl
# (NL_DIR: another folder holding <cell>.mag, default build/<cell>)
set root [file normalize [file dirname [info script]]/..]
set cell $env(NL_CELL)
set dir [expr {[info exists env(NL_DIR)] ? [file normalize $env(NL_DIR)] : "$root/build/$cell"}]
if {![file exists $dir/$cell.mag]} { puts stderr "extract: $dir/$cell.mag: missing"; quit -noprompt; exit 2 }
cd $dir
load $cell.mag
# LVS netlist: devices and connectivity only
extract path $dir
extract all
ext2spice lvs
ext2spice -p $dir -o $dir/$cell.spice
source $root/flow/pex.tcl
nl_diode_units $dir/$cell.spice
# parasitic netlist: coupling C and resistance (only where there are devices:
# extresist has nothing to do, and crashes, on a cell with none)
set f [open $dir/$cell.spice]; set net [read $f]; close $f
if {![regexp -line {^[XM]} $net]} { quit -noprompt; return }
nl_pex $dir $dir/$cell.pex.spice
quit -noprompt
