#!/usr/bin/env tclsh
# Magic's extractions in a canonical place (the build's, the tests' and the
# comparisons'): the same layout gives the same netlist, byte for byte.
#   tclsh flow/extract_run.tcl CELL DIR
#       one of our cells: DIR/CELL.mag -> DIR/CELL.spice (LVS) and
#       DIR/CELL.pex.spice (R and C), flow/extract.tcl
#   tclsh flow/extract_run.tcl -hd CELL OUTDIR ?PREFIX?
#       a sky130_fd_sc_hd cell from the PDK's GDS -> OUTDIR/PREFIX<CELL>.pex.spice
#       (PREFIX hd_), char/extract_hd.tcl, one cell a session
# Magic keys hash tables by address, and the order in which extraction sums a
# node's capacitance follows them: with address randomization the same GDS
# gave lat_we_1's C43 as 0.14011f or 0.14012f in different runs; with it off
# (setarch -R) the addresses still follow everything Magic allocates before,
# so the environment, the folder and the script paths moved it too (CI's test
# run extracted the other value than its own build).  So Magic runs here with
# randomization off, an empty environment but for fixed variables, in a fresh
# folder of fixed length under /tmp holding copies of the layout and of the
# scripts, one cell a session: the same layout gives the same netlist whatever
# the clone's path, the caller's environment or folder (all 73 cells with
# devices, from three contexts, byte-identical to one another).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

# run SCRIPT (a copy, with FILES copied beside it) in a fresh /tmp/nlx.XXXXXXXX
# with an environment of PATH, HOME, PDK_ROOT, PDK and ENVS only; copy OUTS
# (names in that folder) into DEST -> {exit-status log}
proc sandboxed_magic {script files envs outs dest} {
    set magic [auto_execok magic]
    if {$magic eq ""} { return [list 2 "magic: not on PATH"] }
    for {set i 0} {$i < 100} {incr i} {
        set sb /tmp/nlx.[format %08x [expr {int(rand() * 0xffffffff)}]]
        if {![file exists $sb] && ![catch {file mkdir $sb}]} break
    }
    foreach f [concat [list $script] $files] { file copy -force $f $sb/[file tail $f] }
    set cmd [list env -i PATH=[file dirname [lindex $magic 0]]:/usr/bin:/bin HOME=$sb \
                 PDK_ROOT=$::env(PDK_ROOT) PDK=sky130A {*}$envs]
    if {![catch {exec setarch -R true}]} { lappend cmd setarch -R }
    lappend cmd {*}$magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc [file tail $script]
    set code [catch {exec sh -c {cd "$0" && exec "$@"} $sb {*}$cmd 2>@1} log]
    file mkdir $dest
    foreach f $outs {
        file delete $dest/$f
        if {[file exists $sb/$f]} { file copy -force $sb/$f $dest/$f }
    }
    file delete -force $sb
    return [list $code $log]
}

if {[lindex $argv 0] eq "-hd"} {
    if {[llength $argv] < 3 || [llength $argv] > 4} { puts stderr "usage: tclsh flow/extract_run.tcl -hd CELL OUTDIR ?PREFIX?"; exit 2 }
    lassign $argv - cell dest pre
    if {$pre eq ""} { set pre hd_ }
    lassign [sandboxed_magic $root/char/extract_hd.tcl [list $here/pex.tcl] \
                 [list NL_HD_CELLS=$cell NL_HD_OUT=. NL_HD_PREFIX=$pre] [list $pre$cell.pex.spice] [file normalize $dest]] code log
    puts $log
    if {![file exists $dest/$pre$cell.pex.spice]} { puts stderr "extract: sky130_fd_sc_hd__$cell: Magic wrote no netlist"; exit 1 }
    exit 0
}
if {[llength $argv] != 2} { puts stderr "usage: tclsh flow/extract_run.tcl CELL DIR | -hd CELL OUTDIR ?PREFIX?"; exit 2 }
lassign $argv cell dir
set dir [file normalize $dir]
if {![file exists $dir/$cell.mag]} { puts stderr "extract: $dir/$cell.mag: missing"; exit 2 }
lassign [sandboxed_magic $here/extract.tcl [list $dir/$cell.mag $here/pex.tcl] \
             [list NL_CELL=$cell NL_DIR=.] [list $cell.spice $cell.pex.spice] $dir] code log
puts $log
if {![file exists $dir/$cell.spice]} { puts stderr "extract: $cell: Magic wrote no netlist"; exit 1 }
exit 0
