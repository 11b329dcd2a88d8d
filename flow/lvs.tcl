#!/usr/bin/env tclsh
# netgen LVS of build/<cell>/<cell>.spice against the hand CDL.  netgen exits 0
# even on a mismatch, so the report is parsed: a pass needs "Circuits match
# uniquely." and no "Property errors".  Prints one line: LVS <cell> pass|fail <why>.
#   tclsh flow/lvs.tcl <cell> ?<cdl>?
set root [file normalize [file dirname [info script]]/..]
lassign $argv cell cdl
if {$cell eq ""} { puts stderr "usage: lvs.tcl <cell> ?<cdl>?"; exit 2 }
if {$cdl eq ""} { set cdl $root/cells/$cell/$cell.cdl }
set dir $root/build/$cell
set lay $dir/$cell.spice
foreach f [list $lay $cdl] {
    if {![file exists $f]} { puts stderr "lvs: $f: missing"; exit 2 }
}
# netgen refuses the .cdl suffix: give it a .spice copy
set ref $dir/$cell.ref.spice
file copy -force $cdl $ref
set rpt $dir/$cell.lvs.txt
file delete -force $rpt
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
if {[catch {exec netgen -batch lvs "$lay $cell" "$ref $cell" $setup $rpt -json > $dir/$cell.netgen.log 2>@1} err]} {
    # netgen prints to stderr freely; the report decides
}
if {![file exists $rpt]} { puts "LVS $cell fail no-report"; exit 1 }
set f [open $rpt]; set txt [read $f]; close $f
set ok [regexp {Circuits match uniquely\.} $txt]
# A cell with no devices (fill, tap) has nothing for netgen to compare: it says
# "has no elements ... Not checked".  Then the pins decide: both sides must have
# no devices and netgen must find the pin lists equivalent.
if {!$ok && [regexp {has no elements and/or nodes\.  Not checked\.} $txt]} {
    set f [open $lay]; set net [read $f]; close $f
    set f [open $cdl]; set sch [read $f]; close $f
    set devs [expr {[regexp -line {^[XMxm]} $net] + [regexp -line {^[XMxm]} $sch]}]
    if {$devs == 0 && [regexp {Cell pin lists are equivalent\.} $txt]} {
        puts "LVS $cell pass (no devices; pins equivalent)"
        exit 0
    }
}
set prop [regexp {Property errors were found} $txt]
set why {}
if {!$ok} { lappend why "circuits do not match" }
if {$prop} { lappend why "property errors" }
if {$ok && !$prop} { puts "LVS $cell pass"; exit 0 }
puts "LVS $cell fail [join $why {; }] (see $rpt)"
exit 1
