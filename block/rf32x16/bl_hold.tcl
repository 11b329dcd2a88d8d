#!/usr/bin/env tclsh
# Read bit line hold (issue 17): how long may the high phase last before the
# keeperless read bit lines of rf32x16 leak far enough to flip a read of 0?
#   tclsh block/rf32x16/bl_hold.tcl bench CORNER ?-leak K? ?-phase NS?
#   tclsh block/rf32x16/bl_hold.tcl report OUT.md
# One read-out column, as block/rf32x16/gen.tcl wires it: four segments of RS
# rows (rfrd_1 on the segment line RBL, pch_4 header on the clock, inv_1 sense)
# into one dor4_1 (A..D), 10 fF on X.  The worst data pattern for a read of 0:
# the selected segment (A) has its selected cell storing 0 with its word line
# high (RWL = CLK) and every other cell storing 1 with its word line low, so
# each of them leaks through its off RWL nfet; the three unselected segments
# store 1 in every cell.  CLK is low 2 ns (precharge), then high to the end.
# The read is wrong once X crosses VDD/2 (t_fail, from the CLK rise); the
# bound with margin is half of it: the droop is linear in the leakage, so the
# bound holds for twice the measured leakage.  -leak K multiplies the leaking
# cells of every segment by K (a damaged line); -phase NS ends the run at NS
# after the CLK rise and reports X at that time.
# Cells: the Magic-extracted netlists with R and C (build/<cell>/<cell>.pex.spice,
# make build/<cell>/<cell>.spice); the routed line's wire capacitance is left
# out, which only speeds the droop: the bound is conservative.
set root [file normalize [file dirname [info script]]/../..]
source $root/flow/spiceinit.tcl

namespace eval blh {
    # name: model section, temperature (C), supply (V), longest high phase run (s)
    variable corners {
        ff_n40C_1v95 {lib ff temp -40 vdd 1.95 tend 1}
        ff_125C_1v95 {lib ff temp 125 vdd 1.95 tend 1e-3}
        tt_025C_1v80 {lib tt temp 25 vdd 1.80 tend 1}
    }
    variable rows 8            ;# rows per segment of rf32x16 (32 words / 4)
    variable cells {rfrd_1 pch_4 inv_1 dor4_1}
    variable tpre 2e-9         ;# CLK rises here
    variable cload 10e-15
}

proc blh::readf {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc blh::writef {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }
proc blh::fail {msg} { return -code error $msg }

# the .subckt line's ports of an extracted cell
proc blh::ports {cell} {
    set p $::root/build/$cell/$cell.pex.spice
    if {![file exists $p]} { fail "bl_hold: $p: missing (run: make build/$cell/$cell.spice)" }
    set t [readf $p]
    regsub -all {\n\+} $t " " t
    if {![regexp -line {^\.subckt (\S+) (.*)$} $t -> name ports]} { fail "bl_hold: $p: no .subckt" }
    return [list $p $ports]
}
proc blh::inst {name cell map} {
    lassign [ports $cell] - ports
    set m [dict merge {VPWR vdd VPB vdd VGND 0 VNB 0} $map]
    return "X$name [lmap p $ports {dict get $m $p}] $cell"
}

# the deck of one corner; leak: leaking cells per segment multiplied by it
proc blh::deck {corner leak tend} {
    variable corners; variable rows; variable tpre; variable cload; variable cells
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set d "* rf32x16 read bit line hold, $corner, leakers x$leak\n"
    append d ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $c lib]\n"
    append d ".temp [dict get $c temp]\n"
    foreach cell $cells { append d ".include [lindex [ports $cell] 0]\n" }
    append d "Vdd vdd 0 $vdd\n"
    append d "Vclk clk 0 DC 0 PWL(0 0 [format %g $tpre] 0 [format %g [expr {$tpre + 50e-12}]] $vdd)\n"
    set segs {A B C D}
    foreach s $segs {
        append d [inst p$s pch_4 [dict create CLK clk Z rbl$s]]\n
        append d [inst i$s inv_1 [dict create A rbl$s Y rbn$s]]\n
        # segment A holds the selected cell (stores 0, word line high)
        set nleak [expr {$s eq "A" ? ($rows - 1) * $leak : $rows * $leak}]
        if {$s eq "A"} { append d [inst sel rfrd_1 [dict create B 0 RWL clk RBL rbl$s]]\n }
        for {set k 0} {$k < $nleak} {incr k} {
            append d [inst l${s}$k rfrd_1 [dict create B vdd RWL 0 RBL rbl$s]]\n
        }
    }
    append d [inst ro dor4_1 [dict create CLK clk A rbnA B rbnB C rbnC D rbnD X x]]\n
    append d "Cx x 0 [format %g $cload]\n"
    append d ".nodeset v(rblA)=$vdd v(rblB)=$vdd v(rblC)=$vdd v(rblD)=$vdd v(x)=0\n.ic v(rblA)=$vdd v(rblB)=$vdd v(rblC)=$vdd v(rblD)=$vdd v(x)=0\n"
    set h [expr {$vdd/2.0}]
    append d ".control\nset noaskquit\n"
    # the line held for ever: op with the clock high, from the precharged state
    append d "alter vclk dc=$vdd\nop\n"
    foreach n [concat [lmap s $segs {string cat rbl$s}] x] { append d "let dc_$n = v($n)\necho RES dc_$n \$&dc_$n\n" }
    append d "tran 1n [format %g $tend] 0 [format %g [expr {$tend/1000.0}]] uic\n"
    append d "meas tran tfail WHEN v(x)=$h RISE=1\necho RES tfail \$&tfail\n"
    foreach s $segs {
        append d "meas tran rbl$s FIND v(rbl$s) AT=[format %g $tend]\necho RES rbl$s \$&rbl$s\n"
    }
    append d "meas tran xend FIND v(x) AT=[format %g $tend]\necho RES xend \$&xend\n"
    append d "meas tran xmax MAX v(x) FROM=[format %g [expr {$tpre + 1e-9}]] TO=[format %g $tend]\necho RES xmax \$&xmax\n"
    append d "quit\n.endc\n.end\n"
    return $d
}

# run one corner; returns a dict: tfail (s from CLK rise, or "" if X stays
# low to the end), xmax, xend, rbl<s> at the end, tend
proc blh::bench {corner leak phase} {
    variable corners; variable tpre
    if {![dict exists $corners $corner]} { fail "bl_hold: unknown corner '$corner' ([dict keys $corners])" }
    set tend [expr {$tpre + ($phase eq "" ? [dict get $corners $corner tend] : $phase*1e-9)}]
    set out $::root/build/bl_hold/$corner[expr {$leak != 1 ? "_x$leak" : ""}][expr {$phase ne "" ? "_p$phase" : ""}]
    file delete -force $out
    writef $out/deck.cir [deck $corner $leak $tend]
    spiceinit $out
    catch {exec sh -c "cd $out && ngspice -b deck.cir > ngspice.log 2>&1"}
    set r [dict create corner $corner leak $leak tend [expr {$tend - $tpre}]]
    foreach l [split [readf $out/ngspice.log] \n] {
        if {[regexp {^RES (\S+) (\S+)} $l -> n v]} { dict set r $n $v }
    }
    if {![dict exists $r xmax] || ![string is double -strict [dict get $r xmax]]} { fail "bl_hold: $corner: ngspice gave no result (see $out/ngspice.log)" }
    if {![dict exists $r tfail] || ![string is double -strict [dict get $r tfail]]} {
        dict set r tfail ""
    } else {
        dict set r tfail [expr {[dict get $r tfail] - $tpre}]
    }
    return $r
}

# t_fail of a corner's longest run, refined: the run's largest step is 1/1000
# of its length, so a failure found in a long run is measured again in a run
# twice its length (t_fail moved by 30 % between runs of 1 s and 10 ms at
# ff_n40C_1v95 with a step of 1/400; it changes by less than 1 % from here)
proc blh::refined {corner} {
    set r [bench $corner 1 ""]
    for {set k 0} {$k < 4 && [dict get $r tfail] ne ""} {incr k} {
        set t [dict get $r tfail]
        set r2 [bench $corner 1 [expr {2e9*$t}]]
        if {[dict get $r2 tfail] eq ""} break
        set r $r2
        if {abs([dict get $r2 tfail] - $t) < 0.01*$t} break
    }
    return $r
}

# the bound with margin: half the failure time, two significant digits, down
proc blh::bound {tfail} {
    if {$tfail eq ""} { return "" }
    set b [expr {$tfail/2.0}]
    set e [expr {int(floor(log10($b))) - 1}]
    set q [expr {pow(10, $e)}]
    return [expr {floor($b/$q)*$q}]
}
proc blh::rbl {r} { return "[format %.2f [dict get $r dc_rblA]] / [format %.2f [dict get $r dc_rblB]]" }
proc blh::ns {t} {
    # three significant digits, written out in full (no exponent)
    set v [expr {$t*1e9}]
    set e [expr {int(floor(log10($v))) - 2}]
    set q [expr {pow(10, $e)}]
    set v [expr {round($v/$q)*$q}]
    return [expr {$e >= 0 ? [format %.0f $v] : [format %.[expr {-$e}]f $v]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set args [lassign $argv cmd]
    if {[catch {
    switch -- $cmd {
        bench {
            set args [lassign $args corner]
            set leak 1; set phase ""
            foreach {k v} $args {
                switch -- $k { -leak { set leak $v } -phase { set phase $v } default { blh::fail "bl_hold: unknown option $k" } }
            }
            set r [blh::bench $corner $leak $phase]
            puts [list $r]
        }
        report {
            set out [lindex $args 0]
            if {$out eq ""} { blh::fail "usage: bl_hold.tcl report OUT.md" }
            set rows {}; set bounds {}
            foreach corner [dict keys $blh::corners] {
                set r [blh::refined $corner]
                # twice the leaking cells: the line's level held for ever (op)
                set r2 [blh::bench $corner 2 1]
                set tf [dict get $r tfail]
                set b [blh::bound $tf]
                if {$b ne ""} { lappend bounds $b }
                set v [dict get [dict get $blh::corners $corner] vdd]
                set xs [expr {[dict get $r dc_x] > $v/2 ? "high (wrong)" : "low"}]
                set xs2 [expr {[dict get $r2 dc_x] > $v/2 ? "high (wrong)" : "low"}]
                lappend rows "| $corner | [blh::rbl $r] V, X $xs | [blh::rbl $r2] V, X $xs2 | [expr {$tf eq "" ? "none within [blh::ns [dict get $r tend]]" : [blh::ns $tf]}] | [expr {$b eq "" ? "none (held at DC)" : [blh::ns $b]}] |"
            }
            set md {}
            lappend md "# rf32x16 read bit line hold (issue 17)" ""
            lappend md "Generated by \`tclsh block/rf32x16/bl_hold.tcl report block/rf32x16/bl_hold.md\` (not by make):"
            lappend md "one read-out column (four segments of $blh::rows rows: rfrd_1 on RBL, pch_4 header, inv_1 sense; dor4_1"
            lappend md "read-out, 10 fF on X), the Magic-extracted cell netlists with R and C, the routed line's wire"
            lappend md "capacitance left out (it only slows the droop). Worst pattern for a read of 0: the selected cell"
            lappend md "stores 0 with its word line high, every other cell of its segment and every cell of the three"
            lappend md "unselected segments stores 1 with its word line low. CLK low 2 ns, then high to the end of the run."
            lappend md "DC: the operating point with CLK high from the precharged state (the level the line settles to"
            lappend md "however long the phase); t_fail: CLK rise to X crossing VDD/2 (the read returns 1); bound: half of"
            lappend md "t_fail, so a line with twice the leakage at the bound still has not failed." ""
            lappend md "| corner | DC: RBL A / B..D, X | DC, twice the leaking cells | t_fail ns | bound ns |"
            lappend md "|---|---|---|---|---|"
            lappend md {*}$rows
            lappend md ""
            if {[llength $bounds]} {
                lappend md "max high phase (ns): [blh::ns [tcl::mathfunc::min {*}$bounds]]"
            } else {
                lappend md "max high phase (ns): none"
            }
            source $root/flow/reports.tcl
            blh::writef $out [reports::stamp "[join $md \n]\n" block/rf32x16/bl_hold.md]
            puts "bl_hold: [llength $rows] corners -> $out"
        }
        default { blh::fail "usage: bl_hold.tcl bench CORNER ?-leak K? ?-phase NS? | report OUT.md" }
    }
    } err]} { puts stderr [lindex [split $err \n] 0]; exit 1 }
}
