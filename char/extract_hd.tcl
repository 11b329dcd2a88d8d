# Magic: extract sky130_fd_sc_hd cells from the PDK's GDS with R and C, with
# the recipe of our own cells (flow/pex.tcl), for the comparisons beside the
# kit (reports/compare_hd.md, the array benches).  build/ only.
#   NL_HD_CELLS="inv_1 buf_4" [NL_HD_OUT=dir] [NL_HD_PREFIX=hd_] \
#       magic -dnull -noconsole -rcfile ... char/extract_hd.tcl
# writes OUT/PREFIX<cell>.pex.spice (subckt PREFIX<cell>); OUT defaults to
# build/char/hd, PREFIX to hd_.  An unknown cell is a one-line error, exit 2.
set root [file normalize [file dirname [info script]]/..]
# flow/pex.tcl, or its copy beside this script (flow/extract_run.tcl -hd)
set pex [file join [file dirname [info script]] pex.tcl]
source [expr {[file exists $pex] ? $pex : "$root/flow/pex.tcl"}]
set out [expr {[info exists env(NL_HD_OUT)] ? $env(NL_HD_OUT) : "$root/build/char/hd"}]
set pre [expr {[info exists env(NL_HD_PREFIX)] ? $env(NL_HD_PREFIX) : "hd_"}]
file mkdir $out
set gds $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
if {![file exists $gds]} { puts stderr "extract_hd: $gds: missing"; quit -noprompt; exit 2 }
cd $out
gds readonly true
gds read $gds
# (nl_pex warms the session up itself: every cell gets the full netlist,
# whatever its place in the list; flow/pex.tcl)
set cells $env(NL_HD_CELLS)
foreach c $cells {
    set full sky130_fd_sc_hd__$c
    if {[lsearch -exact [cellname list allcells] $full] < 0} {
        puts stderr "extract_hd: $full: not in $gds"; quit -noprompt; exit 2
    }
    load $full
    flatten $pre$c
    load $pre$c
    # no 'select top cell' here: our cells are extracted without a selection,
    # and with one extresist also adds R on unlabelled internal nets (buf_4's
    # inter-stage node: 8 more resistors), so the two sides would differ
    nl_pex $out $out/$pre$c.pex.spice
    puts "HD_EXTRACTED $pre$c"
}
quit -noprompt
