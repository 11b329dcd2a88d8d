# Domino cells (issue 4): the proof cases on damaged copies made at test time,
# and the domino measurements read back from the reports that `make domino`
# wrote (char/reports/domino_<corner>.md) against the raw results the run left
# in build/domino/.  DRC between taps, the abutment array and LVS of every
# domino cell are in cells.test.tcl (all cells/*/ are picked up there); the
# nodelint clean control over every cell is in nodelint.test.tcl.

source $root/char/domino/plan.tcl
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
    source $root/tech/tech.tcl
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

# --- measurements --------------------------------------------------------------
# The full per-corner runs are `make domino` (committed reports); CI runs a
# reduced bench (tt, dor4_1 as built: delays and the two VTCs, one ngspice
# session, about 30 s) and checks it against the committed tt report's keeper
# row for dor4_1's keeper width.

# the keeper row of a report for width w: dict clk_x a_x nml nmh (ps, V) and
# vil_one vil_all vih_one vih_all (V)
proc dt::keeper_row {md w} {
    foreach l [split $md \n] {
        set f [lmap x [split [string trim $l |] |] {string trim $x}]
        if {[llength $f] == 8 && [lindex $f 0] eq $w && [string is double -strict [lindex $f 1]]} {
            lassign [split [string map {" " ""} [lindex $f 3]] /] vil1 vila
            lassign [split [string map {" " ""} [lindex $f 4]] /] vih1 viha
            return [dict create clk_x [lindex $f 1] a_x [lindex $f 2] nml [lindex $f 5] nmh [lindex $f 6] \
                        vil_one $vil1 vil_all $vila vih_one $vih1 vih_all $viha]
        }
    }
    error "no keeper row for W $w"
}
# section 5 of a report (noise margins of dor4_1 as built): dict vol_one voh_one
# vil_one vih_one (the same for all) nml nmh (V)
proc dt::section5 {md} {
    set a [string first "Noise margins of dor4_1 as built" $md]
    if {$a < 0} { error "no section 5 (noise margins of dor4_1 as built)" }
    set t [string range $md $a [string first "\n## " $md $a]]
    set d [dict create]
    foreach {case key} {{one input} one {all inputs} all} {
        if {![regexp -line "^\\| $case \\| (\\S+) \\| (\\S+) \\| (\\S+) \\| (\\S+) \\|$" $t -> vol voh vil vih]} { error "section 5: no '$case' row" }
        foreach k {vol voh vil vih} { dict set d ${k}_$key [set $k] }
    }
    if {![regexp {NML = (\S+) V, NMH = (\S+) V} $t -> nml nmh]} { error "section 5: no 'NML = .. V, NMH = .. V' line" }
    dict set d nml $nml; dict set d nmh $nmh
    return $d
}
# the differences of section 5 from the quick bench (noise-margin tolerance):
# VOL, VOH and the margins (VIL and VIH: dt::sums)
proc dt::compare5 {res sec} {
    variable agree_nm
    set bad {}
    foreach case {one all} {
        set V [dict get $res dor4_1_vtc_$case]
        foreach k {vol voh} {
            set v [dict get $V $k]; set r [dict get $sec ${k}_$case]
            if {abs($v - $r) > $agree_nm} { lappend bad "section 5 $k ($case): bench [format %.3f $v] V, report $r V" }
        }
    }
    foreach k {nml nmh} {
        set v [dict get $res dor4_1_$k]; set r [dict get $sec $k]
        if {abs($v - $r) > $agree_nm} { lappend bad "section 5 [string toupper $k]: bench [format %.3f $v] V, report $r V" }
    }
    return $bad
}
# How far the quick bench may sit from the committed report: delays within
# 3 % of the report's, noise margins within 0.02 V (the one place these are set)
namespace eval dt {
    variable agree_delay 0.03
    variable agree_nm 0.02
}
# differences between a quick-bench result dict and a report row (empty: agree)
proc dt::compare {res row} {
    variable agree_delay; variable agree_nm
    set bad {}
    foreach {k rk} {dor4_1_clk_x clk_x dor4_1_a_x a_x} {
        set v [expr {[dict get $res $k]*1e12}]; set r [dict get $row $rk]
        if {abs($v - $r) > $agree_delay*$r} { lappend bad "$rk: bench [format %.1f $v] ps, report $r ps" }
    }
    foreach {k rk} {dor4_1_nml nml dor4_1_nmh nmh} {
        set v [dict get $res $k]; set r [dict get $row $rk]
        if {abs($v - $r) > $agree_nm} { lappend bad "$rk: bench [format %.3f $v] V, report $r V" }
    }
    return $bad
}
# The VIL and VIH of a case are where the VTC's slope is -1, which a small
# change of the circuit moves along a flat stretch (the quick bench's dor4_1
# alone against the full bench's session of every variant: VIH of one input
# 0.802 / 0.777 V at tt) while the noise margins, their averages, agree within
# 0.02 V; so VIL and VIH are held to the report's own noise margins
# (NML = VIL - VOL, NMH = VOH - VIH, averaged over the two cases) and to VOL /
# VOH: a changed VIL or VIH, or margin, breaks the sum.
proc dt::sums {md} {
    variable agree_nm
    set bad {}
    set s5 [dt::section5 $md]
    set nml [expr {(([dict get $s5 vil_one] - [dict get $s5 vol_one]) + ([dict get $s5 vil_all] - [dict get $s5 vol_all])) / 2.0}]
    set nmh [expr {(([dict get $s5 voh_one] - [dict get $s5 vih_one]) + ([dict get $s5 voh_all] - [dict get $s5 vih_all])) / 2.0}]
    # the report prints three decimals: half a unit of each of the four terms
    foreach {k v} [list nml $nml nmh $nmh] {
        if {abs($v - [dict get $s5 $k]) > 0.0021} { lappend bad "section 5 [string toupper $k] [dict get $s5 $k] V is not its VIL/VIH/VOL/VOH's [format %.3f $v] V" }
    }
    set wk [dict get [dom_sizing dor4_1] sz wk]
    foreach w $::plan::keeper_w {
        set row [dt::keeper_row $md $w]
        if {$w == $wk} {
            foreach k {vil_one vil_all vih_one vih_all} {
                if {abs([dict get $row $k] - [dict get $s5 [string map {_one _one _all _all} $k]]) > 1e-9} { lappend bad "keeper row $w $k [dict get $row $k] V, section 5 [dict get $s5 $k] V" }
            }
        }
        set rl [expr {([dict get $row vil_one] + [dict get $row vil_all]) / 2.0 - [dict get $s5 vol_one]}]
        set rh [expr {[dict get $s5 voh_one] - ([dict get $row vih_one] + [dict get $row vih_all]) / 2.0}]
        foreach {k v} [list nml $rl nmh $rh] {
            if {abs($v - [dict get $row $k]) > 0.0021} { lappend bad "keeper row $w [string toupper $k] [dict get $row $k] V is not its VIL/VIH's [format %.3f $v] V" }
        }
    }
    return $bad
}
# the quick bench's results at a corner (build/domino/quick_<corner>/results.tcl,
# which make check writes; run if missing)
proc dt::quick_results {{corner tt}} {
    global root
    set p $root/build/domino/quick_$corner/results.tcl
    if {![file exists $p]} {
        lassign [run tclsh $root/char/domino/run.tcl quick $corner] code out
        if {$code} { error "quick bench failed: $out" }
    }
    source $p
    return $results
}
# the bench's own figures as a report row (ps, V, unrounded)
proc dt::bench_row {res} {
    dict create clk_x [expr {[dict get $res dor4_1_clk_x]*1e12}] a_x [expr {[dict get $res dor4_1_a_x]*1e12}] \
        nml [dict get $res dor4_1_nml] nmh [dict get $res dor4_1_nmh]
}
# that row with figure k moved by d: a delay so that the bench sits d (a
# fraction of the report's value) above (side 1) or below (-1) the report, a
# noise margin d volts
proc dt::row_off {row k side d} {
    set v [dict get $row $k]
    dict set row $k [expr {$k in {clk_x a_x} ? $v/(1.0 + $side*$d) : $v - $side*$d}]
    return $row
}

test "domino reports: every corner's report is committed with its tables and plots" {apply {{} {
    global root
    foreach c [dict keys $::plan::corners] {
        set p $root/char/reports/domino_$c.md
        expect {[file exists $p]} "$p: missing (make domino)"
        set md [readfile $p]
        foreach s {"Keeper trade-off" "series-stack width" "Charge sharing" "Leakage hold" "Noise margins" "Beside sky130_fd_sc_hd"} {
            expect {[string first $s $md] >= 0} "$p: no section '$s'"
        }
        foreach png [regexp -all -inline {\(domino_[a-z]+_[a-z]+\.png\)} $md] {
            set f $root/char/reports/[string trim $png ()]
            expect {[file exists $f] && [file size $f] > 1000} "$f: missing or empty"
        }
        foreach w $::plan::keeper_w { dt::keeper_row $md $w }
    }
}}}

foreach c [dict keys $::plan::corners] {
    test "domino quick bench ($c, extracted dor4_1 as built) agrees with the committed $c report: its keeper row (CLK->X, A->X, NML, NMH) and section 5 (VOL, VOH, NML, NMH)" [list apply {{c} {
        global root
        set results [dt::quick_results $c]
        set md [readfile $root/char/reports/domino_$c.md]
        set wk [dict get [dom_sizing dor4_1] sz wk]
        set bad [concat [dt::compare $results [dt::keeper_row $md $wk]] [dt::compare5 $results [dt::section5 $md]]]
        expect {![llength $bad]} "quick bench and report disagree: [join $bad {; }]"
    }} $c]
}
test "domino reports: every corner's noise margins are the sums of its VIL, VIH, VOL and VOH (section 5 and every keeper row; dor4_1's row is section 5's)" {apply {{} {
    global root
    set bad {}
    foreach c [dict keys $::plan::corners] {
        foreach b [dt::sums [readfile $root/char/reports/domino_$c.md]] { lappend bad "$c: $b" }
    }
    expect {![llength $bad]} [join [lrange $bad 0 4] {; }]
}}}
test "damage: a domino report with one VIL, one VIH or one margin moved by 0.01 V (one keeper row or section 5) breaks its sums" {apply {{} {
    global root
    set md [readfile $root/char/reports/domino_tt.md]
    set s5 [dt::section5 $md]
    foreach {k} {vil_one vih_all nml nmh} {
        set v [dict get $s5 $k]
        set case [expr {[string match *_* $k] ? [lindex [split $k _] 1] : ""}]
        if {$case ne ""} {
            set row [expr {$case eq "one" ? "one input" : "all inputs"}]
            set old [regexp -inline -line "^\\| $row \\|.*$" $md]
            set new [string map [list " $v |" " [format %.3f [expr {$v + 0.01}]] |"] [lindex $old 0]]
            set bad [string map [list [lindex $old 0] $new] $md]
        } else {
            set bad [string map [list "[string toupper $k] = $v V" "[string toupper $k] = [format %.3f [expr {$v + 0.01}]] V"] $md]
        }
        expect {$bad ne $md} "$k: nothing to damage"
        expect {[llength [dt::sums $bad]]} "$k moved by 0.01 V: the sums held"
    }
}}}
test "damage (case c-report-figures): the checker's domino_ss.md, section 5 NML doubled and NMH halved, fails the quick bench's comparison naming both" {apply {{} {
    global root
    set md [readfile $root/tests/fixtures/cases/c-report-figures/domino_ss.md]
    set bad [dt::compare5 [dt::quick_results ss] [dt::section5 $md]]
    expect {[llength $bad] == 2 && [string match "section 5 NML:*" [lindex $bad 0]] && [string match "section 5 NMH:*" [lindex $bad 1]]} "got: $bad"
}}}

# The damaged report rows are made from the bench's own figures (exact), one
# figure off at a time, at fixed fractions of the stated limits (3 %, 0.02 V):
# 1.2 times past them must be flagged, on that figure alone; 0.8 times inside
# must pass (a loosened limit lets the 1.2 times cases through and fails here).
test "domino quick-bench agreement at its limits: a report delay 3.6 % off or a noise margin 0.024 V off, either side, is flagged alone; 2.4 % and 0.016 V pass" {apply {{} {
    set res [dt::quick_results]
    set own [dt::bench_row $res]
    expect {![llength [dt::compare $res $own]]} "the bench disagrees with its own figures: [dt::compare $res $own]"
    set bad {}
    set all_inside $own
    foreach {k past inside} {clk_x 0.036 0.024 a_x 0.036 0.024 nml 0.024 0.016 nmh 0.024 0.016} {
        foreach side {1 -1} {
            set got [dt::compare $res [dt::row_off $own $k $side $past]]
            if {[llength $got] != 1 || ![string match "$k:*" [lindex $got 0]]} { lappend bad "$k off by $side x $past: flagged {$got}, want $k alone" }
            set got [dt::compare $res [dt::row_off $own $k $side $inside]]
            if {[llength $got]} { lappend bad "$k off by $side x $inside: flagged {$got}" }
        }
        set all_inside [dt::row_off $all_inside $k [expr {$k in {a_x nmh} ? -1 : 1}] $inside]
    }
    set got [dt::compare $res $all_inside]
    if {[llength $got]} { lappend bad "every figure 0.8 times its limit off: flagged {$got}" }
    expect {![llength $bad]} [join $bad {; }]
}}}

# the leakage-hold rows of a report that do not hold X low: the row must say
# "yes" and its X max (mV) must be below plan::x_low of the corner's VDD
proc dt::hold_problems {md vdd} {
    set bad {}
    foreach cell $::plan::domino {
        if {![regexp -line "^\\| $cell \\| \[0-9.\]+ \\| -?\[0-9.\]+ \\| (-?\[0-9.\]+) \\| (yes|no) \\|$" $md -> xm word]} {
            lappend bad "$cell: no hold row"; continue
        }
        if {$word ne "yes" || !($xm < $::plan::x_low*$vdd*1000.0)} { lappend bad "$cell: X rises to $xm mV in the hold ($word)" }
    }
    return $bad
}
# the charge-sharing rows whose lowest DYN is not above the inverter's VM
# (margin mV > 0)
proc dt::sharing_problems {md} {
    set bad {}
    foreach cell {dand4_1 dmux4_2} {
        if {![regexp -line "^\\| $cell \\| (\[0-9.\]+) \\| -?\[0-9.\]+ \\| (\[0-9.\]+) \\| (-?\[0-9.\]+) \\| -?\[0-9.\]+ \\|$" $md -> dmin vm mg]} {
            lappend bad "$cell: no charge-sharing row"; continue
        }
        if {!($mg > 0)} { lappend bad "$cell: charge sharing droops below the inverter's VM ($dmin V, VM $vm V, margin $mg mV)" }
    }
    return $bad
}
test "domino reports: hold keeps X low, charge sharing stays above the inverter's switching point" {apply {{} {
    global root
    foreach c [dict keys $::plan::corners] {
        set md [readfile $root/char/reports/domino_$c.md]
        set bad [concat [dt::hold_problems $md [dict get $::plan::corners $c vdd]] [dt::sharing_problems $md]]
        expect {![llength $bad]} "$c: [join $bad {; }]"
    }
}}}

# a report text with one table row's field (1-based, after the cell name) replaced
proc dt::set_field {md cell nf k v} {
    set re "(?n)^\\| ${cell}((?: \\| \[^|\]*){$nf}) \\|$"
    if {![regexp $re $md row]} { error "no $nf-field row for $cell" }
    set f [lmap x [lrange [split $row |] 2 end-1] {string trim $x}]
    lset f [expr {$k - 1}] $v
    return [string map [list $row "| $cell | [join $f { | }] |"] $md]
}
test "domino reports at their limits: X in the hold at 12 % VDD (the row saying yes), or a charge-sharing margin of -0.1 mV, is flagged alone; 8 % VDD and +0.1 mV pass" {apply {{} {
    global root
    set md [readfile $root/char/reports/domino_tt.md]
    set vdd [dict get $::plan::corners tt vdd]
    set bad {}
    foreach {frac want} {0.12 1 0.08 0} {
        set xm [format %.1f [expr {$frac*$vdd*1000}]]
        set got [dt::hold_problems [dt::set_field $md dor8_2 4 3 $xm] $vdd]
        if {[llength $got] != $want || ($want && ![string match "dor8_2:*" [lindex $got 0]])} { lappend bad "hold X $xm mV: {$got}" }
    }
    set got [dt::hold_problems [dt::set_field $md dor8_2 4 4 no] $vdd]
    if {[llength $got] != 1} { lappend bad "a row saying no: {$got}" }
    foreach {mg want} {-0.1 1 0.1 0} {
        set got [dt::sharing_problems [dt::set_field $md dmux4_2 5 4 $mg]]
        if {[llength $got] != $want || ($want && ![string match "dmux4_2:*" [lindex $got 0]])} { lappend bad "sharing margin $mg mV: {$got}" }
    }
    expect {![llength $bad]} [join $bad {; }]
}}}
