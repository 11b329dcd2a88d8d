# char/reports/domino_<corner>.md and its PNG plots from build/domino/<corner>/results.tcl.
# Sourced by char/domino/run.tcl.

proc r_get {res key} {
    if {![dict exists $res $key]} { return "" }
    return [dict get $res $key]
}
proc ps {v} { expr {[string is double -strict $v] ? [format %.1f [expr {$v*1e12}]] : "n/a"} }
proc mv {v} { expr {[string is double -strict $v] ? [format %.1f [expr {$v*1e3}]] : "n/a"} }
proc v3 {v} { expr {[string is double -strict $v] ? [format %.3f $v] : "n/a"} }

# cell area (um2) from LEF SIZE
proc lef_area {cell} {
    global root
    if {[string match sky130_* $cell]} {
        set p $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    } else { set p $root/cells/$cell/$cell.lef }
    set t [readf $p]
    if {![regexp "MACRO $cell\n.*?SIZE (\\S+) BY (\\S+) ;" $t -> w h]} { fail "report: $p: no SIZE for $cell" }
    return [list $w $h [expr {$w*$h}]]
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} err]} { fail "report: gnuplot: $err" }
}

proc report {corner} {
    global root
    set out $root/build/domino/$corner
    if {![file exists $out/results.tcl]} { fail "report: $out/results.tcl: missing (run: make domino)" }
    source $out/results.tcl
    set res $results
    set vdd [dict get $res vdd]
    set md "# Domino measurements, corner $corner\n\n"
    append md "Models `[dict get $res lib]`, [dict get $res temp] C, VDD [dict get $res vdd] V. Every figure is from one ngspice\n"
    append md "session (`build/domino/$corner/deck.cir`) on Magic-extracted netlists\n"
    append md "with parasitic R and C (`build/<cell>/<cell>.pex.spice`, flow/extract.tcl), the sky130_fd_sc_hd\n"
    append md "cells extracted the same way from the PDK GDS. Inputs and CLK are driven by an inverter\n"
    append md "(nfet $::plan::drv_wn / pfet $::plan::drv_wp um) from 20 ps ideal edges; X carries [expr {$::plan::cload*1e15}] fF.\n"
    append md "Target clock 1 GHz, 50 % duty: evaluation window [expr {$::plan::window*1e12}] ps; the hold test keeps CLK high\n"
    append md "[expr {$::plan::hold*1e9}] ns ([expr {round($::plan::hold/$::plan::window)}] windows) with every input low.\n\n"
    append md "Made by:\n\n    make domino                                  # all corners, or:\n"
    append md "    tclsh char/domino/run.tcl prep               # layout variants + hd extraction\n"
    append md "    tclsh char/domino/run.tcl bench $corner\n    tclsh char/domino/run.tcl report $corner\n\n"
    # keeper table
    append md "## 1. Keeper trade-off (dor4_1 layout variants, keeper L [format %.2f [dict get [dom_sz dor4_1] lk]])\n\n"
    append md "Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where\n"
    append md "dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;\n"
    append md "NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).\n"
    append md "Hold droop: DYN over the [expr {$::plan::hold*1e9}] ns hold at this corner.\n\n"
    append md "| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |\n|---|---|---|---|---|---|---|---|\n"
    set pd ""
    foreach w $::plan::keeper_w {
        set c [plan::kname $w]
        set one [r_get $res ${c}_vtc_one]; set all [r_get $res ${c}_vtc_all]
        set dmin [r_get $res ${c}_hold_dynmin]
        set droop [expr {[string is double -strict $dmin] ? $vdd - $dmin : ""}]
        append md "| $w | [ps [r_get $res ${c}_clk_x]] | [ps [r_get $res ${c}_a_x]] | [v3 [dict get $one vil]] / [v3 [dict get $all vil]] | [v3 [dict get $one vih]] / [v3 [dict get $all vih]] | [v3 [r_get $res ${c}_nml]] | [v3 [r_get $res ${c}_nmh]] | [mv $droop] |\n"
        append pd "$w [ps [r_get $res ${c}_clk_x]] [ps [r_get $res ${c}_a_x]] [r_get $res ${c}_nml] [r_get $res ${c}_nmh]\n"
    }
    writef $out/keeper.dat $pd
    set png1 $root/char/reports/domino_${corner}_keeper.png
    gnuplot "set terminal pngcairo size 800,500\nset output '$png1'\nset title 'dor4_1 keeper trade-off, $corner'\nset xlabel 'keeper W (um)'\nset ylabel 'delay (ps)'\nset y2label 'noise margin (V)'\nset ytics nomirror\nset y2tics\nset key top left\nplot '$out/keeper.dat' u 1:2 w lp t 'CLK->X', '' u 1:3 w lp t 'A->X', '' u 1:4 axes x1y2 w lp t 'NML', '' u 1:5 axes x1y2 w lp t 'NMH'\n"
    append md "\n!\[keeper trade-off\](domino_${corner}_keeper.png)\n\n"
    # VTC plot
    set png2 $root/char/reports/domino_${corner}_vtc.png
    set pl {}
    foreach w $::plan::keeper_w {
        set c [plan::kname $w]
        lappend pl "'$out/${c}_vtc_one.dat' u 1:2 w l t 'one, Wk $w'" "'$out/${c}_vtc_all.dat' u 1:2 w l dt 2 t 'all, Wk $w'"
    }
    gnuplot "set terminal pngcairo size 800,500\nset output '$png2'\nset title 'dor4_1 dynamic-node VTC (CLK high), $corner'\nset xlabel 'Vin (V)'\nset ylabel 'DYN (V)'\nset key outside right\nplot [join $pl {, }]\n"
    append md "!\[dynamic-node VTC\](domino_${corner}_vtc.png)\n\n"
    # dor4_1 as built
    set kw [dict get [dom_sz dor4_1] wk]
    set c [plan::kname $kw]
    set one [r_get $res ${c}_vtc_one]; set all [r_get $res ${c}_vtc_all]
    append md "## 5. Noise margins of dor4_1 as built (keeper $kw)\n\n| case | VOL V | VOH V | VIL V | VIH V |\n|---|---|---|---|---|\n"
    foreach {n cs} [list "one input" $one "all inputs" $all] {
        append md "| $n | [v3 [dict get $cs vol]] | [v3 [dict get $cs voh]] | [v3 [dict get $cs vil]] | [v3 [dict get $cs vih]] |\n"
    }
    append md "\nNML = [v3 [r_get $res ${c}_nml]] V, NMH = [v3 [r_get $res ${c}_nmh]] V (averaged over the two cases).\n\n"
    # stack
    append md "## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)\n\n"
    append md "| stack W um | CLK->DYN fall ps | CLK->X ps | within the [format %.0f [expr {$::plan::window*1e12}]] ps window |\n|---|---|---|---|\n"
    set minw ""
    foreach w [lsort -real -decreasing $::plan::stack_w] {
        set c [plan::sname $w]
        set d [r_get $res ${c}_clk_x]
        set ok [expr {[string is double -strict $d] && $d < $::plan::window}]
        if {$ok} { set minw $w }
        append md "| $w | [ps [r_get $res ${c}_clk_dyn]] | [ps $d] | [expr {$ok ? "yes" : "no"}] |\n"
    }
    append md "\nSmallest stack width that evaluates within the window at this corner: **[expr {$minw eq "" ? "none" : "$minw um"}]**"
    append md " (the builder draws nothing narrower than 0.63: two licons per S/D column).\n\n"
    # charge sharing
    append md "## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)\n\n"
    append md "dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.\n"
    append md "dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.\n"
    append md "Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).\n\n"
    append md "| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |\n|---|---|---|---|---|---|\n"
    foreach cell {dand4_1 dmux4_2} {
        set dmin [r_get $res ${cell}_cs_dynmin]; set vm [r_get $res ${cell}_vm]
        append md "| $cell | [v3 $dmin] | [mv [expr {$vdd - $dmin}]] | [v3 $vm] | [mv [expr {$dmin - $vm}]] | [mv [r_get $res ${cell}_cs_xmax]] |\n"
    }
    # hold
    append md "\n## 4. Leakage hold ([expr {$::plan::hold*1e9}] ns, CLK high, every input low, [dict get $res temp] C)\n\n"
    append md "| cell | DYN min V | droop mV | X max mV | X stays low |\n|---|---|---|---|---|\n"
    foreach cell $::plan::domino {
        set dmin [r_get $res ${cell}_hold_dynmin]; set xm [r_get $res ${cell}_hold_xmax]
        append md "| $cell | [v3 $dmin] | [mv [expr {$vdd - $dmin}]] | [mv $xm] | [expr {$xm < $::plan::x_low*$vdd ? "yes" : "no"}] |\n"
    }
    # beside the kit
    append md "\n## Beside sky130_fd_sc_hd (same drivers, same load, same session)\n\n"
    append md "Period [expr {$::plan::cmp_period*1e9}] ns (sky130_fd_sc_hd__or4_1's output fall takes longer than the 0.5 ns precharge of\n"
    append md "the 1 GHz clock): the data input rises 50 ps into each evaluation and falls 50 ps into the next\n"
    append md "precharge (the hd cells see the same data wave). Energy over the third cycle from the cell's supply\n"
    append md "(precharge included) and from the drivers of its inputs and CLK; idle: data low, CLK running.\n"
    append md "Leakage: op per state, cell supply only.\n\n"
    append md "| cell | W x H um | area um2 | data->X rise ps | data->X fall ps | input slew ps | E cell fJ | E drivers fJ | E total fJ | E idle fJ | leakage nW (states) |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach cell {dor4_1 sky130_fd_sc_hd__or4_1 dmux4_2 sky130_fd_sc_hd__mux4_1} {
        lassign [lef_area $cell] w h a
        set ec [expr {-[r_get $res ${cell}_ecell]*$vdd}]; set ed [expr {-[r_get $res ${cell}_edrv]*$vdd}]
        set ei [expr {[dict exists $res ${cell}_idle_ecell] ? [format %.1f [expr {-([r_get $res ${cell}_idle_ecell]+[r_get $res ${cell}_idle_edrv])*$vdd*1e15}]] : "-"}]
        set lk {}
        dict for {k v} $res { if {[string match ${cell}_leak_* $k]} { lappend lk "[string range $k [string length ${cell}_leak_] end] [format %.2f [expr {$v*$vdd*1e9}]]" } }
        set fall [expr {[string match d* $cell] ? "(precharge)" : [ps [r_get $res ${cell}_d_fall]]}]
        append md "| $cell | $w x $h | [format %.2f $a] | [ps [r_get $res ${cell}_d_rise]] | $fall | [ps [r_get $res ${cell}_slew_in]] | [format %.1f [expr {$ec*1e15}]] | [format %.1f [expr {$ed*1e15}]] | [format %.1f [expr {($ec+$ed)*1e15}]] | $ei | [join $lk {, }] |\n"
    }
    set dd [r_get $res dor4_1_d_rise]; set o1 [r_get $res sky130_fd_sc_hd__or4_1_d_rise]; set o2 [r_get $res sky130_fd_sc_hd__or4_1_d_fall]
    set ow [expr {max($o1,$o2)}]
    append md "\ndor4_1 A->X over or4_1 A->X: [format %.2f [expr {$dd/$ow}]] against or4_1's worse (falling) edge, "
    append md "[format %.2f [expr {$dd/$o1}]] against its rising edge (target <= 0.50: [expr {$dd <= 0.5*$ow ? "met" : "not met \[unmet:dor4-edge\]"}] against the worse edge, "
    append md "[expr {$dd <= 0.5*$o1 ? "met" : "not met \[unmet:dor4-edge\]"}] against the rising edge). "
    # the target against the input slew
    append md "\n\nThe target against the input slew (ideal ramp on A, 0-100 %, the same on both sides; 10 fF on X):\n\n"
    append md "| input ramp ps | dor4_1 A->X rise ps | or4_1 A->X rise ps | ratio | <= 0.50 |\n|---|---|---|---|---|\n"
    foreach r $::plan::ramps {
        set tag [format r%03d [expr {round($r*1e12)}]]
        set a [r_get $res dor4_1_${tag}_rise]; set o [r_get $res sky130_fd_sc_hd__or4_1_${tag}_rise]
        if {[string is double -strict $a] && [string is double -strict $o]} {
            set q [format %.2f [expr {$a/$o}]]; set ok [expr {$a <= 0.5*$o ? "met" : "not met \[unmet:dor4-ramp[expr {round($r*1e12)}]\]"}]
        } else { set q n/a; set ok "n/a (measurement failed)" }
        append md "| [expr {round($r*1e12)}] | [ps $a] | [ps $o] | $q | $ok |\n"
    }
    append md "\n"
    set ea [expr {-([r_get $res dor4_1_ecell]+[r_get $res dor4_1_edrv])}]; set eb [expr {-([r_get $res sky130_fd_sc_hd__or4_1_ecell]+[r_get $res sky130_fd_sc_hd__or4_1_edrv])}]
    append md "It costs [format %.1f [expr {$ea/$eb}]]x the energy per switching cycle and [format %.1f [expr {[lindex [lef_area dor4_1] 2]/[lindex [lef_area sky130_fd_sc_hd__or4_1] 2]}]]x the area.\n"
    source $root/flow/reports.tcl
    writef $root/char/reports/domino_$corner.md [reports::stamp $md char/reports/domino_$corner.md]
    puts "report: char/reports/domino_$corner.md"
}
