# Magic: write one sky130_fd_sc_hd cell from the PDK's GDS as build/<cell>/<cell>.mag
# (build/ only, never the repository), for flow/extract.tcl.
#   NL_HD_CELL=sky130_fd_sc_hd__or4_1 magic ... char/domino/hd_mag.tcl
set root [file normalize [file dirname [info script]]/../..]
set cell $env(NL_HD_CELL)
set gds $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
if {![file exists $gds]} { puts stderr "hd_mag: $gds: missing"; exit 2 }
gds readonly true
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} { puts stderr "hd_mag: $gds: no cell $cell"; exit 2 }
load $cell
file mkdir $root/build/$cell
gds readonly false
save $root/build/$cell/$cell.mag
quit -noprompt
