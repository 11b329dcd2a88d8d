# Domino cells (issue 4): the proof cases on damaged copies made at test time,
# and the domino measurements read back from the reports that `make domino`
# wrote (char/reports/domino_<corner>.md) against the raw results the run left
# in build/domino/.  DRC between taps, the abutment array and LVS of every
# domino cell are in cells.test.tcl (all cells/*/ are picked up there); the
# nodelint clean control over every cell is in nodelint.test.tcl.

namespace eval dt {
    variable cells {dor4_1 dor8_2 dor16_4 dand4_1 dmux4_2 pch_4}
}

proc dt::unit {txt} { return [expr {[regexp {magscale 1 2} $txt] ? 0.005 : 0.01}] }
proc dt::rects {txt layer} {
    if {![regexp "<< $layer >>\n((?:rect \[^\n\]*\n)*)" $txt -> body]} { return {} }
    return [lmap l [split [string trim $body] \n] { lrange $l 1 4 }]
}

# x (um) of the keeper's drain column in a domino cell built from SIZING: the
# generator's plan (template/domino.tcl): inverter from the first column,
# then the keeper's diffusion a diffusion space after it.
proc dt::keeper_drain_x {sz} {
    global root
    namespace eval ::rules {}; namespace eval ::tpl {}
    source $root/nodelint/rules.tcl
    source $root/template/template.tcl
    set snap {v {expr {round($v * 200.0) / 200.0}}}
    set sd {l {expr {round(($l/2.0 + 0.06 + [rules::kit licon.size]/2.0) * 200.0) / 200.0}}}
    set first [apply $snap [expr {$tpl::edge_keep + $tpl::sd_half}]]
    set last [expr {$first + [dict get $sz nfi] * 2 * [apply $sd 0.15]}]
    set ck0 [apply $snap [expr {$last + 2*$tpl::sd_half + [rules::drawn diff space]}]]
    return [expr {$ck0 + 2*[apply $sd [dict get $sz lk]]}]
}

# The keeper drain keeps one of its two licons: its pdiffc area shrinks to one
# licon at the top; the rest becomes plain pdiff under the same li1 (the node
# stays connected, so LVS cannot see it).
proc dt::cut_keeper_contact {xk licon txt} {
    set u [unit $txt]
    set xi [expr {round($xk / $u)}]
    set hit {}
    foreach r [rects $txt pdiffc] {
        lassign $r x1 y1 x2 y2
        if {($x1 + $x2) == 2*$xi} { set hit $r }
    }
    if {$hit eq ""} { error "no pdiffc column at x $xk" }
    lassign $hit x1 y1 x2 y2
    set s [expr {round($licon / $u)}]
    if {$y2 - $y1 < 2*$s} { error "the keeper drain holds one contact already" }
    set re "(<< pdiffc >>\n(?:rect \[^\n\]*\n)*?)rect [join $hit { }]\n"
    if {![regsub $re $txt "\\1rect $x1 [expr {$y2 - $s}] $x2 $y2\n" txt]} { error "pdiffc rect not replaced" }
    set txt [mag_add_rect pdiff [expr {$x1*$u}] [expr {$y1*$u}] [expr {$x2*$u}] [expr {($y2-$s)*$u}] $txt]
    return [mag_add_rect locali [expr {$x1*$u}] [expr {$y1*$u}] [expr {$x2*$u}] [expr {($y2-$s)*$u}] $txt]
}

# swap two pin labels of a .mag text
proc dt::swap_labels {a b txt} {
    set t [string map [list " 0 $a\n" " 0 DT_SWAP\n"] $txt]
    set t [string map [list " 0 $b\n" " 0 $a\n"] $t]
    return [string map [list " 0 DT_SWAP\n" " 0 $b\n"] $t]
}

# extract a damaged copy and LVS it against the cell's CDL renamed
proc dt::lvs_copy {cell new} {
    global root
    magic_script $root/flow/extract.tcl $root/build/$new/extract.log NL_CELL $new
    writefile $root/build/$new/$new.cdl [string map [list $cell $new] [readfile $root/cells/$cell/$cell.cdl]]
    return [run tclsh $root/flow/lvs.tcl $new $root/build/$new/$new.cdl]
}

test "domino proof: dor4_1 with CLK and A swapped (footer vs pull-down gate) fails LVS" {apply {{} {
    global root
    set new dt_dor4_1_swap
    file delete -force $root/build/$new
    writefile $root/build/$new/$new.mag [dt::swap_labels CLK A [readfile $root/build/dor4_1/dor4_1.mag]]
    expect {[readfile $root/build/$new/$new.mag] ne [readfile $root/build/dor4_1/dor4_1.mag]} "the swap changed nothing"
    lassign [dt::lvs_copy dor4_1 $new] code out
    expect {$code != 0} "LVS passed with CLK and A swapped: $out"
    expect {[regexp {circuits do not match} $out]} "LVS failed for another reason: $out"
    # control: the undamaged cell passes the same gate
    lassign [run tclsh $root/flow/lvs.tcl dor4_1] code out
    expect {$code == 0} "undamaged dor4_1 fails LVS: $out"
}}}

test "domino proof: one of the keeper drain's two contacts removed (dor4_1): LVS passes, nodelint flags it" {apply {{} {
    global root
    set new dt_dor4_1_keeper
    set sz [dict get [dom_sizing dor4_1] sz]
    set xk [dt::keeper_drain_x $sz]
    file delete -force $root/build/$new
    writefile $root/build/$new/$new.mag [dt::cut_keeper_contact $xk [rules::kit licon.size] [readfile $root/build/dor4_1/dor4_1.mag]]
    lassign [dt::lvs_copy dor4_1 $new] code out
    expect {$code == 0} "LVS does not pass on the damaged copy (the drain stays connected, so it should): $out"
    if {![file exists $root/nodelint/nodelint]} { error "nodelint/nodelint is not there yet: the contacts check cannot be run" }
    lassign [run tclsh $root/nodelint/nodelint --no-abut build/$new/$new.mag] code out
    expect {$code == 1} "nodelint exit $code (want 1: findings): $out"
    package require json
    set d [json::json2dict [readfile $root/build/$new/$new.nodelint.json]]
    set hit 0
    foreach f [dict get $d checks contacts findings] {
        lassign [dict get $f box] x1 y1 x2 y2
        if {$x1 <= $xk + 1e-6 && $x2 >= $xk - 1e-6 && $y1 > $tpl::nwell_y} { incr hit }
    }
    expect {$hit >= 1} "no contacts finding on the keeper drain at x $xk: [dict get $d checks contacts findings]"
    # control: the undamaged cell's report (make nodelint) has no contacts finding
    set d [json::json2dict [readfile $root/build/dor4_1/dor4_1.nodelint.json]]
    expect {[dict get $d checks contacts status] eq "pass"} "undamaged dor4_1 has contacts findings"
}}}

# the sizing dict a cell generator passes (read from cells/<c>/<c>.tcl)
proc dom_sizing {cell} {
    global root
    set t [readfile $root/cells/$cell/$cell.tcl]
    if {![regexp {nl::cell_domino\s+(\S+)\s+\{(.*)\}\s*$} [string trim $t] -> name sz]} { error "cells/$cell/$cell.tcl: no nl::cell_domino call" }
    return [dict create name $name sz [string map {\n " "} $sz]]
}
