# Extract kit cells of sky130_fd_sc_hd from the PDK's GDS for the side-by-side
# comparison, with the same settings as flow/extract.tcl (R and coupling C).
# Output only under build/: build/char/array/hd/<cell>.pex.spice.
#   NL_HD_CELLS="dlxtp_1 xnor2_1" magic ... char/array/extract_hd.tcl
set root [file normalize [file dirname [info script]]/../..]
set out $root/build/char/array/hd
file mkdir $out
set gds $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
if {![file exists $gds]} { puts stderr "extract_hd: $gds: missing"; quit -noprompt; exit 2 }
cd $out
gds readonly true
gds read $gds
foreach c $env(NL_HD_CELLS) {
    set full sky130_fd_sc_hd__$c
    if {[lsearch -exact [cellname list allcells] $full] < 0} {
        puts stderr "extract_hd: $full: not in $gds"; quit -noprompt; exit 2
    }
    load $full
    flatten ${c}_flat
    load ${c}_flat
    extract path $out
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    extresist all
    ext2spice extresist on
    ext2spice -p $out -o $out/$c.pex.spice
    puts "HD_EXTRACTED $c"
}
quit -noprompt
