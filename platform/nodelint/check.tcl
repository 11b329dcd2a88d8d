#!/usr/bin/env tclsh
# Check an ORFS platform folder against tech/: the platform as ORFS's make sees
# it (its config.mk evaluated) must place on our site, with our row height, on
# the rule table's tech LEF, with cells that exist.  Run before every ORFS run
# of ours (block/gcd/flow.tcl) and on damaged copies by the tests.
#   tclsh platform/nodelint/check.tcl PLATFORM_DIR
# Prints "platform ok: ..." (exit 0) or one line per fault (exit 1); exit 2
# when the folder or its config.mk cannot be read.
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl
source $root/tech/route.tcl
source $here/lef.tcl

if {[llength $argv] != 1} { fail "usage: tclsh platform/nodelint/check.tcl PLATFORM_DIR" 2 }
set pdir [file normalize [lindex $argv 0]]
if {![file exists $pdir/config.mk]} { fail "platform check: $pdir/config.mk: missing" 2 }
if {![info exists env(FLOW_HOME)]} { fail "platform check: FLOW_HOME is not set" 2 }

# the variables as ORFS reads them: config.mk included with PLATFORM_DIR set
set vars {PLACE_SITE TECH_LEF KLAYOUT_TECH_FILE SC_LEF LIB_FILES GDS_FILES TAP_CELL_NAME FILL_CELLS TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT MAKE_TRACKS}
set mk "PLATFORM_DIR := $pdir\nNL_ROOT := $root\ninclude $pdir/config.mk\nprint:\n"
foreach v $vars { append mk "\t@echo '$v=\$($v)'\n" }
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($v) }
if {[catch {exec make -s -f - print << $mk 2>@1} txt]} { fail "platform check: $pdir/config.mk: [lindex [split $txt \n] end]" 2 }
set cfg [dict create]
foreach l [split $txt \n] { if {[regexp {^([A-Z_]+)=(.*)$} $l -> k v]} { dict set cfg $k [string trim $v] } }

set faults {}
proc fault {msg} { lappend ::faults $msg }

# site: the template's name and size, in the cell LEF the rows are made from
set site [dict get $cfg PLACE_SITE]
if {$site ne [route::site]} { fault "$pdir: PLACE_SITE $site, the template's site is [route::site] (tech/templates/nodelint.tcl)" }
set sclef [dict get $cfg SC_LEF]
if {[catch {leflib::sites $sclef} sites] || [catch {leflib::read $sclef} macros]} {
    fault "$pdir: SC_LEF: cannot read $sclef"
    set sites {}; set macros {}
}
if {[dict exists $sites $site]} {
    lassign [list [dict get $sites $site width] [route::site_width]] a b
    if {!(abs($a - $b) < 1e-6)} { fault "$sclef: site $site is $a wide, the template's [route::site_width]" }
    lassign [list [dict get $sites $site height] [route::row_height]] a b
    if {!(abs($a - $b) < 1e-6)} { fault "$sclef: site $site is $a high, the template's row [route::row_height]" }
} elseif {[llength $sites]} {
    fault "$sclef: no site $site (defines [join [dict keys $sites] {, }])"
}
dict for {m d} $macros {
    if {[dict get $d site] ne "" && [dict get $d site] ne [route::site]} { fault "$sclef: macro $m on site [dict get $d site], not [route::site]" }
    set rows [expr {[dict get $d height] / [route::row_height]}]
    if {abs($rows - round($rows)) > 1e-6} { fault "$sclef: macro $m is [dict get $d height] high, not whole rows of [route::row_height]" }
}

# tech LEF: exactly what tech/route.tcl writes from the kit's (the rule table's margins)
set tlef [dict get $cfg TECH_LEF]
set want [file join [file dirname $tlef] check_[file tail $tlef]]
if {![file exists $tlef]} {
    fault "$pdir: TECH_LEF $tlef: missing (make platform)"
} elseif {[catch {route::tech_lef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef $want} err]} {
    fault "platform check: $err"
} else {
    set f [open $tlef]; set a [read $f]; close $f
    set f [open $want]; set b [read $f]; close $f
    file delete $want
    if {$a ne $b} { fault "$tlef: not the tech LEF tech/route.tcl writes (rule table's widths and spaces)" }
}

# GDS merge: exactly the technology route::merge_lyt writes (the block's pins
# as drawn metal; sky130hd's own leaves them on the pin purpose only)
set lyt [dict get $cfg KLAYOUT_TECH_FILE]
set want [file join [file dirname $lyt] check_[file tail $lyt]]
if {![file exists $lyt]} {
    fault "$pdir: KLAYOUT_TECH_FILE $lyt: missing (make platform)"
} elseif {[catch {route::merge_lyt $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt $want} err]} {
    fault "platform check: $err"
} else {
    set f [open $lyt]; set a [read $f]; close $f
    set f [open $want]; set b [read $f]; close $f
    file delete $want
    if {$a ne $b} { fault "$lyt: not the GDS merge technology tech/route.tcl writes (the block's pins as drawn metal)" }
}

# the cells the platform names are in the cell LEF
foreach {v idx} {TAP_CELL_NAME 0 TIEHI_CELL_AND_PORT 0 TIELO_CELL_AND_PORT 0} {
    set c [lindex [dict get $cfg $v] $idx]
    if {$c eq "" || ![dict exists $macros $c]} { fault "$pdir: $v names '$c', not a macro of $sclef" }
}
foreach c [dict get $cfg FILL_CELLS] {
    if {![dict exists $macros $c]} { fault "$pdir: FILL_CELLS names '$c', not a macro of $sclef" }
}
foreach g [dict get $cfg GDS_FILES] { if {![file exists $g]} { fault "$pdir: GDS_FILES: $g missing" } }
foreach l [dict get $cfg LIB_FILES] { if {![file exists $l]} { fault "$pdir: LIB_FILES: $l missing" } }

if {[llength $faults]} {
    foreach x $faults { puts $x }
    exit 1
}
puts "platform ok: $pdir (site $site [route::site_width] x [route::row_height], [dict size $macros] macros, tech LEF [file tail $tlef])"
