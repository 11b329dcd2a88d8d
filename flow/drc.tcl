#!/usr/bin/env tclsh
# DRC gate: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid on)
# on composites of our cells.
#   tclsh flow/drc.tcl cells ?-write? <cell>...  each cell between two taps, normal and
#                                         mirrored, all in one composite (cell: the same)
#   tclsh flow/drc.tcl abut <cell>...     every ordered pair abutted, in all four
#                                         left/right mirror combinations, rows alternately
#                                         mirrored top-bottom so rails abut too: one chain
#                                         holding every pair's seam once, taps within the
#                                         latch-up distance (abutment::chain_groups;
#                                         nodelint's composite engine, parallel parts;
#                                         results also in build/drc/abut.result.tcl)
#   tclsh flow/drc.tcl rows <name> <rowsfile>   rows given in a file, one Magic and one KLayout
#                                         run over the whole composite (the reference the
#                                         parallel engine is tested against; NL_DRC_DIR,
#                                         NL_DRC_GDS/WIDTHS/HEIGHT, see drc_magic.tcl)
# Prints "DRC <name> magic <n> klayout <m>" and exits 1 when either is non-zero;
# then one line per error group naming the pair and orientation it sits at.
set root [file normalize [file dirname [info script]]/..]
source $root/flow/util.tcl

proc composite {name rows out} {
    global root env
    set ::env(NL_DRC_NAME) $name
    # a large composite's rows go by file (NL_DRC_ROWS_FILE): the environment
    # limits one variable to 128 kB (the all-pairs rows of 42 cells are 200 kB)
    if {![info exists ::env(NL_DRC_ROWS_FILE)]} {
        if {[string length $rows] > 65536} {
            set f [open $out/$name.rows w]; puts -nonewline $f $rows; close $f
            set ::env(NL_DRC_ROWS_FILE) $out/$name.rows
        } else {
            set ::env(NL_DRC_ROWS) $rows
        }
    }
    set ::env(NL_DRC_OUT) $out
    set log [magic_run $root/flow/drc_magic.tcl $out/$name.magic.log]
    if {![regexp {MAGIC_DRC \S+ (\d+)} $log -> n]} {
        fail "drc: $name: Magic did not report (see $out/$name.magic.log)"
    }
    return $n
}

proc klayout_count {gds top out {thr 1}} {
    global env
    set deck $env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
    set rdb $out/$top.lyrdb
    file delete -force $rdb
    if {[catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$rdb \
                    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr > $out/$top.klayout.log 2>@1} err]} {
        fail "drc: $top: KLayout failed (see $out/$top.klayout.log)"
    }
    if {![file exists $rdb]} { fail "drc: $top: KLayout wrote no report" }
    return [lyrdb_summary $rdb]
}

# the composite engine (nodelint/composite.tcl) and each cell's sources and width
proc engine_load {cells} {
    global root
    source $root/tech/tech.tcl
    source $root/nodelint/checks/layers.tcl
    source $root/nodelint/checks/abutment.tcl
    package require json::write
    source $root/nodelint/composite.tcl
    set sources [dict create]; set widths [dict create]
    foreach c [lsort -unique [concat $cells tap]] {
        foreach x {mag gds} {
            if {![file exists $root/build/$c/$c.$x]} { fail "drc: build/$c/$c.$x: missing (build the cell first)" 2 }
        }
        set f [open $root/build/$c/$c.mag]; set t [read $f]; close $f
        if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x1 - x2]} { fail "drc: build/$c/$c.mag: no FIXED_BBOX" 2 }
        dict set widths $c [expr {($x2 - $x1) * 0.005}]
        dict set sources $c [dict create mag $root/build/$c/$c.mag gds $root/build/$c/$c.gds]
    }
    return [list $sources $widths]
}

proc jobs {} {
    global env
    return [expr {[info exists env(NL_JOBS)] && $env(NL_JOBS) ne "" ? $env(NL_JOBS) : [exec nproc]}]
}

# every cell between two taps, normal and mirrored left-right (the second row
# mirrored top-bottom), all cells in one composite: one group per cell, the
# groups a latch-up reach apart so each group's errors are its own (one Magic
# and one KLayout start per part instead of per cell: the deck's start is 5 s).
# Prints "DRC taps_<cell> magic <n> klayout <m>" per cell and the located
# errors; with -write also into build/<cell>/<cell>.drc.  Exit 1 on any error.
proc taps_all {cells write out} {
    global root
    lassign [engine_load $cells] sources widths
    set groups [lmap c $cells { list [list {tap N} [list $c N] {tap N}] [list {tap N} [list $c FN] {tap N}] }]
    if {[catch {composite::run taps $groups $out/taps $sources $widths $tpl::height [jobs] [jobs]} r]} {
        fail "drc: taps: $r"
    }
    # an error in a group is its cell's; one inside a cell (KLayout, cell
    # coordinates) is that cell's, or every cell's when it is inside the tap
    set errs [dict create]
    foreach c $cells { dict set errs $c {} }
    foreach e [dict get $r errors] {
        set g [dict get $e group]
        if {$g ne ""} {
            set owners [list [lindex $cells $g]]
        } elseif {"tap" in [dict get $e cells] && "tap" ni $cells} {
            set owners $cells
        } else {
            set owners [dict get $e cells]
        }
        foreach c $owners { if {[dict exists $errs $c]} { dict lappend errs $c $e } }
    }
    set bad 0
    foreach c $cells {
        set n [dict create magic 0 klayout 0]
        set lines {}
        foreach e [dict get $errs $c] {
            dict incr n [dict get $e deck]
            lappend lines "  [dict get $e deck]: [dict get $e rule] at [dict get $e where]"
        }
        set txt "DRC taps_$c magic [dict get $n magic] klayout [dict get $n klayout]"
        foreach l [lsort -unique $lines] { append txt \n $l }
        puts $txt
        if {$write} {
            set f [open $root/build/$c/$c.drc.tmp w]; puts $f $txt; close $f
            file rename -force $root/build/$c/$c.drc.tmp $root/build/$c/$c.drc
        }
        if {[dict get $n magic] || [dict get $n klayout]} { set bad 1 }
    }
    puts "DRC taps: [llength $cells] cells, [dict get $r magic] magic [dict get $r klayout] klayout ([format %.1f [dict get $r seconds]] s)"
    exit $bad
}

# the all-pairs composite through nodelint/composite.tcl
proc abut_all {cells out} {
    lassign [engine_load $cells] sources widths
    set jobs [jobs]
    if {[catch {composite::run abut [abutment::chain_groups $cells tap $widths [rules::kit lu.tap.reach]] $out/abut $sources $widths $tpl::height $jobs $jobs} r]} {
        fail "drc: abut: $r"
    }
    set nm [dict get $r magic]; set nk [dict get $r klayout]
    set f [open $out/abut.result.tcl.tmp w]
    puts $f [list cells [lsort $cells] magic $nm klayout $nk seconds [dict get $r seconds] line [dict get $r line] findings [dict get $r findings]]
    close $f
    file rename -force $out/abut.result.tcl.tmp $out/abut.result.tcl
    puts "DRC abut magic $nm klayout $nk ([format %.1f [dict get $r seconds]] s)"
    set seen [dict create]
    foreach e [dict get $r errors] { dict incr seen "[dict get $e deck] [dict get $e rule] at [dict get $e where]" }
    set n 0
    dict for {k v} $seen { if {[incr n] <= 30} { puts "  [expr {$v > 1 ? "$k (x$v)" : $k}]" } }
    if {$n > 30} { puts "  ... [expr {$n - 30}] more" }
    exit [expr {$nm || $nk}]
}

lassign $argv mode
set out $root/build/drc
file mkdir $out
switch -- $mode {
    cell - cells {
        # each cell between two taps (taps_all); -write: into build/<cell>/<cell>.drc
        set args [lrange $argv 1 end]
        set write [expr {[lindex $args 0] eq "-write"}]
        if {$write} { set args [lrange $args 1 end] }
        if {![llength $args]} { fail "usage: drc.tcl cells ?-write? <cell>..." 2 }
        taps_all $args $write $out
    }
    abut {
        # every ordered pair: nodelint's composite engine, in parallel parts
        # (NL_JOBS processes, default the cores available); its results are kept
        # in abut.result.tcl for nodelint --lib
        abut_all [lrange $argv 1 end] $out
    }
    rows {
        # rows NAME ROWSFILE: a composite whose rows (same form as NL_DRC_ROWS) are
        # in ROWSFILE; NL_DRC_DIR overrides the output folder (used by nodelint)
        lassign $argv - name rowsfile
        if {![file readable $rowsfile]} { fail "drc: $rowsfile: missing" 2 }
        set f [open $rowsfile]; set rows [read $f]; close $f
        set env(NL_DRC_ROWS_FILE) [file normalize $rowsfile]
        if {[info exists env(NL_DRC_DIR)]} { set out $env(NL_DRC_DIR); file mkdir $out }
    }
    default { fail "usage: drc.tcl cells ?-write? <cell>... | abut <cell>... | rows <name> <rowsfile>" 2 }
}
set t0 [clock milliseconds]
set nm [composite $name $rows $out]
lassign [klayout_count $out/$name.gds $name $out [expr {$mode in {abut rows} ? 2 : 1}]] nk cats
set dt [expr {([clock milliseconds] - $t0)/1000.0}]
puts "DRC $name magic $nm klayout $nk ([format %.1f $dt] s)"
if {$nk} { puts "  klayout: $cats" }
if {$nm} {
    set f [open $out/$name.magic_drc.txt]; set lines [split [string trim [read $f]] \n]; close $f
    puts "  magic: [lindex $lines 0]"
}
# name the failing pair and orientation of every error (nodelint's locator)
if {($nm || $nk) && [file exists $out/$name.place]} {
    source $root/nodelint/checks/abut_locate.tcl
    set why [abut::describe $out $name]
    foreach l [lrange $why 0 29] { puts "  $l" }
    if {[llength $why] > 30} { puts "  ... [expr {[llength $why] - 30}] more" }
}
exit [expr {$nm || $nk}]
