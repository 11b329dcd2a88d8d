#!/usr/bin/env tclsh
# Domino measurements (issue 4) on Magic-extracted netlists with parasitics.
#   tclsh char/domino/run.tcl prep            layout variants (keeper W of dor4_1,
#                                             stack W of dand4_1) built, LVS-checked
#                                             and extracted; hd or4_1 / mux4_1
#                                             extracted from the PDK GDS (build/ only)
#   tclsh char/domino/run.tcl bench CORNER    one ngspice session: every bench of
#                                             the corner; build/domino/CORNER/
#   tclsh char/domino/run.tcl report CORNER   char/reports/domino_CORNER.md + PNGs
#   tclsh char/domino/run.tcl quick ?CORNER?  reduced bench (dor4_1 as built: its
#                                             delays, both VTCs and noise margins;
#                                             default tt): build/domino/quick_CORNER/
#                                             (make check; tests/domino.test.tcl
#                                             holds each corner's report to it)
# CORNER: tt (25 C 1.80 V), ss (100 C 1.60 V), ff (-40 C 1.95 V), hold (ff models
# 125 C 1.95 V: the worst-leakage case); char/domino/plan.tcl reads the first
# three from the signoff corners (char/corners.tcl).
set root [file normalize [file dirname [info script]]/../..]
source $root/flow/util.tcl
source $root/nodelint/noise_margin.tcl
source $root/char/domino/plan.tcl

proc readf {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc writef {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }

proc magic_env {script log args} {
    global root env
    foreach {k v} $args { set env($k) $v }
    set out [magic_run $script $log]
    foreach {k v} $args { unset env($k) }
    return $out
}

# --- prep -----------------------------------------------------------------------
# a variant of a cell: generator and CDL text with substitutions
proc variant {cell new gensub cdlsub} {
    global root
    set gen [string map [list "nl::cell_domino $cell " "nl::cell_domino $new "] [readf $root/cells/$cell/$cell.tcl]]
    set n 0
    foreach {re by} $gensub { incr n [regsub -all $re $gen $by gen] }
    if {!$n} { error "variant $new: generator substitution matched nothing" }
    set cdl [string map [list $cell $new] [readf $root/cells/$cell/$cell.cdl]]
    set n 0
    foreach {re by} $cdlsub { incr n [regsub -all -line $re $cdl $by cdl] }
    if {!$n} { error "variant $new: CDL substitution matched nothing" }
    set dir $root/build/$new
    file delete -force $dir
    writef $dir/$new.gen.tcl $gen
    writef $dir/$new.cdl $cdl
    set log [magic_env $root/flow/build_cell.tcl $dir/build.log NL_CELL $new NL_OUT $dir NL_GEN $dir/$new.gen.tcl]
    if {![file exists $dir/$new.mag]} { fail "prep: $new: build failed (see $dir/build.log)" }
    catch {exec tclsh $root/flow/extract_run.tcl $new $dir > $dir/extract.log 2>@1}
    if {![file exists $dir/$new.pex.spice]} { fail "prep: $new: extraction failed (see $dir/extract.log)" }
    if {[catch {exec tclsh $root/flow/lvs.tcl $new $dir/$new.cdl} out]} { fail "prep: $new: $out" }
    puts "  $new: [lindex [split $out \n] 0]"
}

proc prep {} {
    global root
    foreach w $::plan::keeper_w {
        variant dor4_1 [plan::kname $w] [list {wk [0-9.]+} "wk $w"] [list {^(XMPK .* w=)[0-9.]+} "\\1$w"]
    }
    foreach w $::plan::stack_w {
        variant dand4_1 [plan::sname $w] [list {wn [0-9.]+} "wn $w"] [list {^(XMN[ABCD] .* w=)[0-9.]+} "\\1$w"]
    }
    foreach c $::plan::hd {
        set dir $root/build/$c
        file delete -force $dir
        magic_env $root/char/domino/hd_mag.tcl $root/build/domino/hd_$c.log NL_HD_CELL $c
        if {![file exists $dir/$c.mag]} { fail "prep: $c: not read from the PDK GDS (see build/domino/hd_$c.log)" }
        catch {exec tclsh $root/flow/extract_run.tcl $c $dir > $dir/extract.log 2>@1}
        if {![file exists $dir/$c.pex.spice]} { fail "prep: $c: extraction failed" }
        puts "  $c: extracted"
    }
}

# --- netlists ------------------------------------------------------------------
# read a pex netlist: {name ports text}; with dyn 1, the dynamic node (gate of the
# output inverter's nfet: the device between X and VGND) is added as a port DYN
proc pex {cell {dyn 0}} {
    global root
    set p $root/build/$cell/$cell.pex.spice
    if {![file exists $p]} { fail "bench: $p: missing (run: make domino-prep)" }
    set t [readf $p]
    # join continuation lines
    regsub -all {\n\+} $t " " t
    if {![regexp -line {^\.subckt (\S+) (.*)$} $t -> name ports]} { fail "bench: $p: no .subckt" }
    if {$dyn} {
        set dnode ""
        foreach l [split $t \n] {
            if {[regexp {^X\S* (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8 } $l -> d g s]} {
                set dd [lindex [split $d .] 0]; set ss [lindex [split $s .] 0]
                if {($dd eq "X" && $ss eq "VGND") || ($ss eq "X" && $dd eq "VGND")} { set dnode $g }
            }
        }
        if {$dnode eq ""} { fail "bench: $p: no output inverter found" }
        regsub -line {^(\.subckt \S+ .*)$} $t "\\1 $dnode" t
        lappend ports DYN
    }
    return [list $name $ports $t]
}

source $root/char/domino/bench.tcl
if {[file exists $root/char/domino/report.tcl]} { source $root/char/domino/report.tcl }

lassign $argv cmd corner
switch -- $cmd {
    prep { prep }
    bench {
        if {![dict exists $::plan::corners $corner]} { fail "run.tcl: unknown corner '$corner' ([dict keys $::plan::corners])" 2 }
        bench $corner 0
    }
    quick {
        if {$corner eq ""} { set corner tt }
        if {![dict exists $::plan::corners $corner]} { fail "run.tcl: unknown corner '$corner' ([dict keys $::plan::corners])" 2 }
        bench $corner 1
    }
    report {
        if {![dict exists $::plan::corners $corner]} { fail "run.tcl: unknown corner '$corner' ([dict keys $::plan::corners])" 2 }
        report $corner
    }
    default { fail "usage: run.tcl prep | bench CORNER | report CORNER | quick ?CORNER?" 2 }
}
