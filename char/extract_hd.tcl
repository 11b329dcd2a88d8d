# Magic: extract sky130_fd_sc_hd cells from the PDK's GDS with R and C, the
# same settings as flow/extract.tcl, for the comparison (reports/compare_hd.md).
#   NL_HD_CELLS="inv_1 buf_4" magic -dnull -noconsole -rcfile ... char/extract_hd.tcl
# writes build/char/hd/hd_<cell>.pex.spice (subckt hd_<cell>) -- build/ only.
set root [file normalize [file dirname [info script]]/..]
set out $root/build/char/hd
file mkdir $out
set gds $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
if {![file exists $gds]} { puts stderr "extract_hd: $gds: missing"; quit -noprompt }
cd $out
gds readonly true
gds read $gds
foreach c $env(NL_HD_CELLS) {
    set full sky130_fd_sc_hd__$c
    if {[lsearch -exact [cellname list allcells] $full] < 0} { puts stderr "extract_hd: $gds: no cell $full"; continue }
    load $full
    flatten hd_$c
    load hd_$c
    select top cell
    extract path $out
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    extresist all
    ext2spice extresist on
    ext2spice -p $out -o $out/hd_$c.pex.spice
    puts "extract_hd: hd_$c"
}
quit -noprompt
