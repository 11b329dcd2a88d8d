# Magic on the merged block GDS: drc(full) on the whole hierarchy (drc count
# total on the top cell) and extraction for LVS.
#   NL_GDS=<merged gds> NL_TOP=<top> NL_OUT=<dir> magic -dnull -noconsole -rcfile <sky130A.magicrc> magic_check.tcl
# Prints "MAGIC_DRC_TOTAL <n>" and "MAGIC_EXTRACT <spice>"; the DRC listing by
# rule goes to <dir>/<top>.magic_drc.txt ("N :: why :: x1 y1 x2 y2", the extent
# of the rule's error boxes in um).  NL_DRC_ONLY=1: DRC alone, no extraction
# (the damage test of a block's DRC gate).
set gds $env(NL_GDS)
set top $env(NL_TOP)
set out $env(NL_OUT)
if {![file exists $gds]} { puts stderr "magic_check: $gds: missing"; quit -noprompt; exit 2 }
file mkdir $out/ext
cd $out/ext
gds readonly true
gds read $gds
load $top
select top cell
# --- DRC ---------------------------------------------------------------------
drc style drc(full)
drc check
drc catchup
set total [drc count total]
# drc count total returns nothing when clean on some builds: read it as 0
if {$total eq ""} { set total 0 }
regexp {(\d+)\s*$} $total -> total
set scale [cif scale out]
set f [open $out/$top.magic_drc.txt w]
foreach {why boxes} [drc listall why] {
    set xs {}; set ys {}
    foreach b $boxes { lassign $b x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    set ext [lmap v [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {format %.3f [expr {$v * $scale}]}]
    puts $f "[llength $boxes] :: $why :: $ext"
}
close $f
puts "MAGIC_DRC_TOTAL $total"
if {[info exists env(NL_DRC_ONLY)] && $env(NL_DRC_ONLY)} { quit -noprompt }
# --- extraction for LVS --------------------------------------------------------
extract path $out/ext
extract all
ext2spice lvs
ext2spice -p $out/ext -o $out/$top.ext.spice
# diode area/perimeter in the units the hand CDLs use (see flow/pex.tcl)
source [file normalize [file dirname [info script]]/../../flow/pex.tcl]
nl_diode_units $out/$top.ext.spice
puts "MAGIC_EXTRACT $out/$top.ext.spice"
quit -noprompt
