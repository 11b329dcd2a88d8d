#!/usr/bin/env tclsh
# DRC gate: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid on)
# on composites of our cells.
#   tclsh flow/drc.tcl cell <cell>        the cell between two taps, normal and mirrored
#   tclsh flow/drc.tcl abut <cell>...     every ordered pair abutted, in all four
#                                         left/right mirror combinations, rows alternately
#                                         mirrored top-bottom so rails abut too
#   tclsh flow/drc.tcl rows <name> <rowsfile>   rows given in a file (nodelint's composites;
#                                         NL_DRC_DIR, NL_DRC_GDS/WIDTHS/HEIGHT, see drc_magic.tcl)
# Prints "DRC <name> magic <n> klayout <m>" and exits 1 when either is non-zero;
# then one line per error group naming the pair and orientation it sits at.
set root [file normalize [file dirname [info script]]/..]
source $root/flow/util.tcl

proc composite {name rows out} {
    global root env
    set ::env(NL_DRC_NAME) $name
    # a large composite's rows go by file (NL_DRC_ROWS_FILE): the environment
    # limits one variable to 128 kB
    if {![info exists ::env(NL_DRC_ROWS_FILE)]} { set ::env(NL_DRC_ROWS) $rows }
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

lassign $argv mode
set out $root/build/drc
file mkdir $out
switch -- $mode {
    cell {
        set cell [lindex $argv 1]
        set rows [list [list {tap N} [list $cell N] {tap N}] [list {tap N} [list $cell FN] {tap N}]]
        set name taps_$cell
    }
    abut {
        set cells [lrange $argv 1 end]
        set rows {}
        foreach oa {N FN} {
            foreach ob {N FN} {
                foreach a $cells {
                    set row {{tap N}}
                    foreach b $cells { lappend row [list $a $oa] [list $b $ob] {tap N} }
                    lappend rows $row
                }
            }
        }
        set name abut
        # the rows go by file: with 40 cells they pass the environment's 128 kB
        # limit on one variable (Magic then never starts)
        set f [open $out/$name.rows w]; puts -nonewline $f $rows; close $f
        set env(NL_DRC_ROWS_FILE) [file normalize $out/$name.rows]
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
    default { fail "usage: drc.tcl cell <cell> | abut <cell>... | rows <name> <rowsfile>" 2 }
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
