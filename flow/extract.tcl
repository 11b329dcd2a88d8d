# Extract one cell for LVS: <cell>.spice (no parasitics) and, for
# characterization, <cell>.pex.spice (R and C), beside <cell>.mag.
#   NL_CELL=<cell> ?NL_DIR=<dir>? magic ... flow/extract.tcl
# (NL_DIR: the folder holding <cell>.mag, default build/<cell>).  The build
# and the tests run it through flow/extract_run.tcl, which makes the netlist
# the same wherever and by whomever it is run (see there).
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
source [file join [file dirname [info script]] pex.tcl]
nl_diode_units $dir/$cell.spice
# parasitic netlist: coupling C and resistance (only where there are devices:
# extresist has nothing to do, and crashes, on a cell with none)
set f [open $dir/$cell.spice]; set net [read $f]; close $f
if {![regexp -line {^[XM]} $net]} { quit -noprompt; return }
nl_pex $dir $dir/$cell.pex.spice
quit -noprompt
