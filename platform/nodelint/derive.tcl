#!/usr/bin/env tclsh
# The parts of the ORFS platform that are read off the tech folder and the
# library rather than typed: written into build/ (make platform), included by
# platform/nodelint/config.mk.
#   tclsh platform/nodelint/derive.tcl OUTDIR
# OUTDIR/nodelint_route.tlef  the router's tech LEF: sky130hd's with the rule
#                             table's widths and spaces (tech/route.tcl)
# OUTDIR/platform.mk          PLACE_SITE (tech/templates/nodelint.tcl), tap,
#                             fill, tie and buffer cells, DONT_USE_CELLS (the
#                             Liberty: platform/nodelint/liberty.tcl), the
#                             cells' GDS files (build/<cell>/<cell>.gds)
# Bad input: one line naming the file, exit 2, nothing written.
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
source $root/flow/util.tcl
source $root/tech/route.tcl
source $here/liberty.tcl
source $here/lef.tcl

if {[llength $argv] != 1} { fail "usage: tclsh platform/nodelint/derive.tcl OUTDIR" 2 }
set out [file normalize [lindex $argv 0]]
if {![info exists env(FLOW_HOME)]} { fail "platform: FLOW_HOME is not set (ORFS: sky130hd tech LEF)" 2 }
set kit_tlef $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
set lib $root/lib/nodelint_tt_025C_1v80.lib
set lef $root/lib/nodelint.lef

if {[catch {libscan::read $lib} cells]} { fail "platform: $cells" 2 }
if {[catch {leflib::read $lef} macros]} { fail "platform: $macros" 2 }

# cells the Liberty marks for a role; one line per cell with its reason when not usable
proc role {cells attr} {
    set out {}
    dict for {c d} $cells { if {[libscan::attr $d $attr] eq "true"} { lappend out $c } }
    return $out
}
# a tie cell's output pin for value V (0 or 1)
proc tie {cells v} {
    foreach c [role $cells is_tie_cell] {
        set d [dict get $cells $c]
        foreach o [libscan::pins $d output] {
            if {[string map {( "" ) ""} [libscan::pinattr $d $o function]] eq $v} { return [list $c $o] }
        }
    }
    fail "platform: $::lib: no tie cell whose output is $v" 2
}
# the smallest usable buffer: one input, one output, function = the input
proc smallest_buffer {cells} {
    set best ""; set ba Inf
    dict for {c d} $cells {
        if {[libscan::usable $d] ne ""} continue
        set i [libscan::pins $d input]; set o [libscan::pins $d output]
        if {[llength $i] != 1 || [llength $o] != 1} continue
        if {[string map {( "" ) ""} [libscan::pinattr $d $o function]] ne $i} continue
        set a [libscan::attr $d area Inf]
        if {$a < $ba} { set best [list $c $i $o]; set ba $a }
    }
    if {$best eq ""} { fail "platform: $::lib: no buffer" 2 }
    return $best
}

set dont_use {}
set why {}
dict for {c d} $cells {
    set w [libscan::usable $d]
    if {$w ne ""} { lappend dont_use $c; lappend why "#   $c: $w" }
}
set taps [role $cells is_tap_cell]
if {[llength $taps] != 1} { fail "platform: $lib: [llength $taps] tap cells (is_tap_cell), want one" 2 }
# fill cells widest first (filler_placement takes them in order)
set fills [lsort -command {apply {{a b} {
    expr {[dict get $::macros $b width] > [dict get $::macros $a width] ? 1 : -1}
}}} [role $cells is_filler_cell]]
if {![llength $fills]} { fail "platform: $lib: no filler cells (is_filler_cell)" 2 }
set diodes [leflib::antenna_cells $macros]
if {![llength $diodes]} { fail "platform: $lef: no CLASS CORE ANTENNACELL macro" 2 }
lassign [smallest_buffer $cells] buf bi bo

# every macro of the LEF has its GDS and every Liberty cell its macro
set gds {}
foreach m [lsort [dict keys $macros]] {
    set g $root/build/$m/$m.gds
    if {![file exists $g]} { fail "platform: $g: missing (make builds it)" 2 }
    lappend gds $g
}
dict for {c -} $cells {
    if {![dict exists $macros $c]} { fail "platform: $lef: no macro for Liberty cell $c" 2 }
}

set site [route::site]
set lines [list \
    "# written by platform/nodelint/derive.tcl from tech/ and lib/; do not edit" \
    "export NL_SITE_W = [route::site_width]" \
    "export NL_ROW_H = [route::row_height]" \
    "export PLACE_SITE = $site" \
    "export TECH_LEF = $out/nodelint_route.tlef" \
    "export KLAYOUT_TECH_FILE = $out/nodelint.lyt" \
    "export TAP_CELL_NAME = [lindex $taps 0]" \
    "export FILL_CELLS = $fills" \
    "export NL_ANTENNA_CELLS = $diodes" \
    "export TIEHI_CELL_AND_PORT = [tie $cells 1]" \
    "export TIELO_CELL_AND_PORT = [tie $cells 0]" \
    "export MIN_BUF_CELL_AND_PORTS = $buf $bi $bo" \
    "export ABC_DRIVER_CELL = $buf" \
    "# ABC's load: four inputs of that buffer (a fanout of 4), in fF" \
    "export ABC_LOAD_IN_FF = [format %.1f [expr {4 * 1000 * [libscan::pinattr [dict get $cells $buf] $bi capacitance]}]]" \
    "# cells the Liberty says synthesis and the resizer must not use, and why" \
    {*}$why \
    "export DONT_USE_CELLS = [lsort $dont_use]" \
    "export NL_GDS_FILES = $gds"]

file mkdir $out
if {[catch {route::tech_lef $kit_tlef $out/nodelint_route.tlef} err]} { fail "platform: $err" 2 }
if {[catch {route::merge_lyt $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt $out/nodelint.lyt} err]} { fail "platform: $err" 2 }
set f [open $out/platform.mk.tmp w]; puts $f [join $lines \n]; close $f
file rename -force $out/platform.mk.tmp $out/platform.mk
puts "platform: $out/platform.mk ([llength $dont_use] dont_use, site $site, tap [lindex $taps 0], fill $fills, antenna $diodes)"
