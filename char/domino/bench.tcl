# The ngspice deck of one corner: every domino bench in one netlist, one
# session (op for leakage, dc for the VTCs, tran for timing, charge sharing,
# hold and energy).  Sourced by char/domino/run.tcl.

namespace eval bn {
    variable lines {}     ;# netlist body
    variable ctl {}       ;# .control lines after the analyses
    variable meas {}      ;# {name analysis spec}
    variable vtc {}       ;# {name node}
    variable nodesets {}
    variable subckts {}   ;# included pex files
    variable vdd 1.8
    variable n 0
}
proc bn::add {l} {
    variable lines; variable vlines; variable tovtc
    if {$tovtc} { lappend vlines $l } else { lappend lines $l }
}
proc bn::num {v} { return [format %.6g $v] }

# PWL of a logic wave: initial level l0 (0/1), toggles at times ts (s), 20 ps edges.
# inv 1 gives the complement (for the driver's input).
proc bn::pwl {l0 ts {inv 0} {tr 20e-12}} {
    variable vdd
    set lv [expr {$inv ? 1 - $l0 : $l0}]
    set pts [list 0 [expr {$lv*$vdd}]]
    foreach t $ts {
        lappend pts [num $t] [expr {$lv*$vdd}]
        set lv [expr {1 - $lv}]
        lappend pts [num [expr {$t + $tr}]] [expr {$lv*$vdd}]
    }
    return "PWL([join $pts { }])"
}

# a bench: supplies vdd_<b> (cell) and vdrv_<b> (its input drivers)
proc bn::bench {b} {
    add "Vdd_$b vdd_$b 0 {vdd}"
    add "Vdrv_$b vdrv_$b 0 {vdd}"
}
# a driven pin: ideal PWL -> driver inverter -> node <b>_<pin>
proc bn::drive {b pin l0 ts} {
    add "Vi_${b}_$pin ${b}_${pin}_i 0 [pwl $l0 $ts 1]"
    add "Xd_${b}_$pin ${b}_${pin}_i ${b}_$pin vdrv_$b 0 drv"
    return ${b}_$pin
}
# instance of a cell: map pin -> node; rails from the bench
proc bn::dut {b cell map} {
    variable subckts
    if {![dict exists $subckts $cell]} { error "bench: $cell not included" }
    lassign [dict get $subckts $cell] name ports
    set m [dict merge [dict create VPWR vdd_$b VPB vdd_$b VGND 0 VNB 0] $map]
    set nodes {}
    foreach p $ports {
        if {![dict exists $m $p]} { error "bench $b: no node for pin $p of $cell" }
        lappend nodes [dict get $m $p]
    }
    add "X$b $nodes $name"
}
proc bn::load {node} { variable n; incr n; add "Cl$n $node 0 $::plan::cload" }
proc bn::m {name spec} { variable meas; lappend meas [list $name $spec] }

proc bench {corner quick} {
    global root
    set c [dict get $::plan::corners $corner]
    set vdd [dict get $c vdd]
    set bn::vdd $vdd
    set bn::lines {}; set bn::meas {}; set bn::vtc {}; set bn::nodesets {}; set bn::subckts {}; set bn::leak {}; set bn::invs {}; set bn::vlines {}; set bn::tovtc 0; set bn::lnodesets {}
    set h [expr {$vdd/2.0}]
    set out $root/build/domino/[expr {$quick ? "quick_$corner" : $corner}]
    file delete -force $out
    file mkdir $out/net
    # netlists (DYN exposed as a port on the domino cells)
    set cells [expr {$quick ? {dor4_1} : [concat $::plan::domino \
                   [lmap w $::plan::keeper_w {plan::kname $w}] [lmap w $::plan::stack_w {plan::sname $w}] $::plan::hd]}]
    set inc {}
    foreach cell $cells {
        set dyn [expr {[string match sky130_* $cell] ? 0 : 1}]
        lassign [pex $cell $dyn] name ports text
        writef $out/net/$cell.spice $text
        lappend inc ".include $out/net/$cell.spice"
        dict set bn::subckts $cell [list $name $ports]
    }
    set T $::plan::period
    # --- keeper benches: CLK->X with A high before CLK; A->X with A rising in evaluation
    set kcells [expr {$quick ? {dor4_1} : [lmap w $::plan::keeper_w {plan::kname $w}]}]
    set k 0
    foreach cell $kcells {
        set b k$k
        bn::bench $b
        set clk [bn::drive $b CLK 0 {1e-9 2e-9 3e-9 4e-9}]
        set a [bn::drive $b A 0 {0.3e-9 2.2e-9 3.3e-9 4.2e-9}]
        bn::dut $b $cell [dict create CLK $clk A $a B 0 C 0 D 0 X ${b}_x DYN ${b}_dyn]
        bn::load ${b}_x
        bn::m ${cell}_clk_x "tran TRIG v($clk) VAL=$h RISE=1 TARG v(${b}_x) VAL=$h RISE=1"
        bn::m ${cell}_a_x "tran TRIG v($a) VAL=$h RISE=2 TARG v(${b}_x) VAL=$h RISE=2"
        # hold: CLK high 5 .. 5+hold with every input low (a separate instance)
        if {!$quick} {
            set b2 kh$k
            bn::bench $b2
            set t1 [expr {5e-9 + $::plan::hold}]
            set clk2 [bn::drive $b2 CLK 0 [list 5e-9 $t1]]
            bn::dut $b2 $cell [dict create CLK $clk2 A 0 B 0 C 0 D 0 X ${b2}_x DYN ${b2}_dyn]
            bn::load ${b2}_x
            bn::m ${cell}_hold_dynmin "tran MIN v(${b2}_dyn) FROM=5.1e-9 TO=[bn::num $t1]"
            bn::m ${cell}_hold_xmax "tran MAX v(${b2}_x) FROM=5.1e-9 TO=[bn::num $t1]"
        }
        # VTCs: one input / all inputs on the swept source vsw, CLK high
        foreach mode {one all} {
            set b3 kv${mode}$k
            set bn::tovtc 1
            bn::bench $b3
            set ins [expr {$mode eq "one" ? [dict create A vsw B 0 C 0 D 0] : [dict create A vsw B vsw C vsw D vsw]}]
            bn::dut $b3 $cell [dict merge $ins [dict create CLK vdd_$b3 X ${b3}_x DYN ${b3}_dyn]]
            bn::load ${b3}_x
            lappend bn::nodesets "v(${b3}_dyn)=$vdd" "v(${b3}_x)=0"
            lappend bn::vtc [list ${cell}_vtc_$mode ${b3}_dyn]
            set bn::tovtc 0
        }
        incr k
    }
    if {!$quick} {
        # --- dand4_1 stack widths: CLK->X with A..D high, judged against the window
        set k 0
        foreach w $::plan::stack_w {
            set cell [plan::sname $w]
            set b s$k
            bn::bench $b
            set clk [bn::drive $b CLK 0 {1e-9 3e-9}]
            bn::dut $b $cell [dict create CLK $clk A vdd_$b B vdd_$b C vdd_$b D vdd_$b X ${b}_x DYN ${b}_dyn]
            bn::load ${b}_x
            bn::m ${cell}_clk_x "tran TRIG v($clk) VAL=$h RISE=1 TARG v(${b}_x) VAL=$h RISE=1"
            bn::m ${cell}_clk_dyn "tran TRIG v($clk) VAL=$h RISE=1 TARG v(${b}_dyn) VAL=$h FALL=1"
            incr k
        }
        # --- charge sharing, dand4_1: cycle 1 (CLK 1..2 ns) B C D high, A low: n1..n3
        # discharged; cycle 2 (CLK 3..4 ns) A B C rise just after CLK, D low: no path
        set b cs0
        bn::bench $b
        set clk [bn::drive $b CLK 0 {1e-9 2e-9 3e-9 4e-9}]
        set pa [bn::drive $b A 0 {3.05e-9}]
        set pb [bn::drive $b B 0 {0.3e-9 2.2e-9 3.05e-9}]
        set pc [bn::drive $b C 0 {0.3e-9 2.2e-9 3.05e-9}]
        set pd [bn::drive $b D 0 {0.3e-9 2.2e-9}]
        bn::dut $b dand4_1 [dict create CLK $clk A $pa B $pb C $pc D $pd X ${b}_x DYN ${b}_dyn]
        bn::load ${b}_x
        bn::m dand4_1_cs_dynmin "tran MIN v(${b}_dyn) FROM=3e-9 TO=4e-9"
        bn::m dand4_1_cs_xmax "tran MAX v(${b}_x) FROM=3e-9 TO=4e-9"
        # dmux4_2: cycles 0..2 select S1, S2, S3 with every D low (n1..n3 discharged),
        # cycle 3 (CLK 3.5..4 ns) selects S0 with D0 low and D1..D3 rising after CLK
        set b cs1
        bn::bench $b
        set clk [bn::drive $b CLK 0 {0.5e-9 1e-9 1.5e-9 2e-9 2.5e-9 3e-9 3.5e-9 4e-9}]
        set s1 [bn::drive $b S1 0 {0.1e-9 1.1e-9}]
        set s2 [bn::drive $b S2 0 {1.1e-9 2.1e-9}]
        set s3 [bn::drive $b S3 0 {2.1e-9 3.1e-9}]
        set s0 [bn::drive $b S0 0 {3.1e-9}]
        set map [dict create CLK $clk S0 $s0 S1 $s1 S2 $s2 S3 $s3 D0 0 X ${b}_x DYN ${b}_dyn]
        foreach d {D1 D2 D3} { dict set map $d [bn::drive $b $d 0 {3.55e-9}] }
        bn::dut $b dmux4_2 $map
        bn::load ${b}_x
        bn::m dmux4_2_cs_dynmin "tran MIN v(${b}_dyn) FROM=3.5e-9 TO=4e-9"
        bn::m dmux4_2_cs_xmax "tran MAX v(${b}_x) FROM=3.5e-9 TO=4e-9"
        # --- hold, every domino cell as built: CLK high 5 .. 5+hold, inputs low
        foreach cell $::plan::domino {
            set b h_$cell
            bn::bench $b
            set t1 [expr {5e-9 + $::plan::hold}]
            set clk [bn::drive $b CLK 0 [list 5e-9 $t1]]
            set map [dict create CLK $clk X ${b}_x DYN ${b}_dyn]
            foreach p [lindex [dict get $bn::subckts $cell] 1] {
                if {![dict exists $map $p] && $p ni {VPWR VPB VGND VNB}} { dict set map $p 0 }
            }
            bn::dut $b $cell $map
            bn::load ${b}_x
            bn::m ${cell}_hold_dynmin "tran MIN v(${b}_dyn) FROM=5.1e-9 TO=[bn::num $t1]"
            bn::m ${cell}_hold_xmax "tran MAX v(${b}_x) FROM=5.1e-9 TO=[bn::num $t1]"
        }
        # --- beside the kit: period 4 ns (or4_1's output fall is longer than the
        # 0.5 ns precharge of the 1 GHz clock, so the comparison runs slower); the
        # data input rises 50 ps into each evaluation and falls 50 ps into the next
        # precharge; energy over the third cycle (8..12 ns)
        set tc $::plan::cmp_period
        set clkts {}; set dts {}
        for {set i 0} {$i < 3} {incr i} {
            lappend clkts [expr {$i*$tc + $tc/2}] [expr {($i+1)*$tc}]
            lappend dts [expr {$i*$tc + $tc/2 + 0.05e-9}] [expr {($i+1)*$tc + 0.05e-9}]
        }
        set cmp {
            dor4_1   {CLK clk A data B 0 C 0 D 0}
            dor4_1:0 {CLK clk A 0 B 0 C 0 D 0}
            sky130_fd_sc_hd__or4_1 {A data B 0 C 0 D 0}
            dmux4_2  {CLK clk D0 data S0 1 D1 0 D2 0 D3 0 S1 0 S2 0 S3 0}
            dmux4_2:0 {CLK clk D0 0 S0 1 D1 0 D2 0 D3 0 S1 0 S2 0 S3 0}
            sky130_fd_sc_hd__mux4_1 {A0 data A1 0 A2 0 A3 0 S0 0 S1 0}
        }
        set k 0
        foreach {key pins} $cmp {
            lassign [split $key :] cell act
            set tag [expr {$act eq "0" ? "${cell}_idle" : $cell}]
            set b c$k
            bn::bench $b
            set map [dict create X ${b}_x]
            if {![string match sky130_* $cell]} { dict set map DYN ${b}_dyn }
            foreach {p v} $pins {
                switch -- $v {
                    clk { dict set map $p [bn::drive $b $p 0 $clkts]; set clkn ${b}_$p }
                    data { dict set map $p [bn::drive $b $p 0 $dts]; set dn ${b}_$p }
                    1 { dict set map $p vdd_$b }
                    default { dict set map $p 0 }
                }
            }
            bn::dut $b $cell $map
            bn::load ${b}_x
            set e1 [bn::num [expr {2*$tc}]]; set e2 [bn::num [expr {3*$tc}]]
            bn::m ${tag}_ecell "tran INTEG i(Vdd_$b) FROM=$e1 TO=$e2"
            bn::m ${tag}_edrv "tran INTEG i(Vdrv_$b) FROM=$e1 TO=$e2"
            if {$act ne "0"} {
                bn::m ${tag}_d_rise "tran TRIG v($dn) VAL=$h RISE=2 TARG v(${b}_x) VAL=$h RISE=2"
                bn::m ${tag}_d_fall "tran TRIG v($dn) VAL=$h FALL=2 TARG v(${b}_x) VAL=$h FALL=2"
                set lo [expr {0.1*$vdd}]; set hi [expr {0.9*$vdd}]
                bn::m ${tag}_slew_in "tran TRIG v($dn) VAL=$lo RISE=2 TARG v($dn) VAL=$hi RISE=2"
                bn::m ${tag}_slew_x "tran TRIG v(${b}_x) VAL=$lo RISE=2 TARG v(${b}_x) VAL=$hi RISE=2"
            }
            incr k
        }
        # --- the delay target against the input slew: dor4_1 and or4_1 with the
        # data input from an ideal ramp (0-100 % in plan::ramps), same load; the
        # cells' own input capacitance does not change the ramp, so both sides
        # see the same slew (the driver benches above do not: dor4_1's input is
        # the larger load)
        foreach r $::plan::ramps {
            set tag [format r%03d [expr {round($r*1e12)}]]
            foreach {cell pins} {dor4_1 {CLK clk B 0 C 0 D 0} sky130_fd_sc_hd__or4_1 {B 0 C 0 D 0}} {
                set b ${tag}_[expr {[string match d* $cell] ? "d" : "o"}]
                bn::bench $b
                bn::add "Vr_$b ${b}_a 0 [bn::pwl 0 $dts 0 $r]"
                set map [dict create X ${b}_x A ${b}_a]
                if {![string match sky130_* $cell]} { dict set map DYN ${b}_dyn }
                foreach {p v} $pins {
                    if {$v eq "clk"} { dict set map $p [bn::drive $b $p 0 $clkts] } else { dict set map $p 0 }
                }
                bn::dut $b $cell $map
                bn::load ${b}_x
                bn::m ${cell}_${tag}_rise "tran TRIG v(${b}_a) VAL=$h RISE=2 TARG v(${b}_x) VAL=$h RISE=2"
            }
        }
        # --- leakage, one op: each state its own instance
        set leak {
            dor4_1 pre  {CLK 0 A 0 B 0 C 0 D 0}
            dor4_1 hold {CLK 1 A 0 B 0 C 0 D 0}
            dor4_1 eval {CLK 1 A 1 B 0 C 0 D 0}
            sky130_fd_sc_hd__or4_1 x0 {A 0 B 0 C 0 D 0}
            sky130_fd_sc_hd__or4_1 x1 {A 1 B 0 C 0 D 0}
            dmux4_2 pre  {CLK 0 D0 0 S0 1 D1 0 D2 0 D3 0 S1 0 S2 0 S3 0}
            dmux4_2 hold {CLK 1 D0 0 S0 1 D1 0 D2 0 D3 0 S1 0 S2 0 S3 0}
            dmux4_2 eval {CLK 1 D0 1 S0 1 D1 0 D2 0 D3 0 S1 0 S2 0 S3 0}
            sky130_fd_sc_hd__mux4_1 x0 {A0 0 A1 0 A2 0 A3 0 S0 0 S1 0}
            sky130_fd_sc_hd__mux4_1 x1 {A0 1 A1 0 A2 0 A3 0 S0 0 S1 0}
        }
        set k 0
        foreach {cell st pins} $leak {
            set b l$k
            bn::bench $b
            set map [dict create X ${b}_x]
            if {![string match sky130_* $cell]} { dict set map DYN ${b}_dyn }
            foreach {p v} $pins { dict set map $p [expr {$v ? "vdd_$b" : 0}] }
            bn::dut $b $cell $map
            if {$st eq "hold"} { lappend bn::lnodesets "v(${b}_dyn)=$vdd" "v(${b}_x)=0" }
            lappend bn::leak [list ${cell}_leak_$st Vdd_$b]
            incr k
        }
        # the output inverters' switching points (schematic inverters of the cells'
        # sizes on vsw)
        set bn::tovtc 1
        foreach cell {dand4_1 dmux4_2 dor4_1} {
            set sz [dom_sz $cell]
            bn::add "XVm_$cell vm_$cell vsw vdd_vm 0 vminv_$cell"
            lappend bn::vtc [list ${cell}_inv vm_$cell]
            lappend bn::invs [list $cell [dict get $sz wni] [dict get $sz wpi] [dict get $sz nfi]]
        }
        bn::add "Vdd_vm vdd_vm 0 {vdd}"
        set bn::tovtc 0
    }
    # --- the decks: deck.cir (op, tran) sources vtc.cir (dc) in the same session
    set lib [dict get $c lib]
    set hdr "* domino benches, corner $corner: [dict get $c lib] [dict get $c temp] C [dict get $c vdd] V\n"
    append hdr ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $lib\n"
    append hdr ".temp [dict get $c temp]\n.param vdd=$vdd\n"
    append hdr ".subckt drv in out vd vs\nXn out in vs vs sky130_fd_pr__nfet_01v8 w=$::plan::drv_wn l=0.15\nXp out in vd vd sky130_fd_pr__pfet_01v8 w=$::plan::drv_wp l=0.15\n.ends\n"
    foreach iv $bn::invs {
        lassign $iv cell wn wp nf
        append hdr ".subckt vminv_$cell y a vd vs\nXn y a vs vs sky130_fd_pr__nfet_01v8 w=$wn l=0.15 m=$nf\nXp y a vd vd sky130_fd_pr__pfet_01v8 w=$wp l=0.15 m=$nf\n.ends\n"
    }
    append hdr [join $inc \n]\n
    set v "${hdr}Vsw vsw 0 0\n[join $bn::vlines \n]\n"
    if {[llength $bn::nodesets]} { append v ".nodeset [join $bn::nodesets { }]\n" }
    append v ".end\n"
    writef $out/vtc.cir $v
    set d "$hdr[join $bn::lines \n]\n"
    if {[llength $bn::lnodesets]} { append d ".nodeset [join $bn::lnodesets { }]\n" }
    append d ".control\nset noaskquit\n"
    if {[llength $bn::leak]} {
        append d "op\n"
        foreach l $bn::leak { lassign $l name src; append d "let $name = -i($src)\necho RES $name \$&$name\n" }
    }
    set tstop [expr {$quick ? 5e-9 : 5.5e-9 + $::plan::hold}]
    append d "tran 10p [bn::num $tstop]\n"
    foreach m $bn::meas {
        lassign $m name spec
        regsub {^tran } $spec "" spec
        append d "meas tran $name $spec\necho RES $name \$&$name\n"
    }
    append d "source $out/vtc.cir\ndc Vsw 0 $vdd 0.005\n"
    foreach vv $bn::vtc { lassign $vv name node; append d "wrdata $out/$name.dat v($node)\n" }
    append d "quit\n.endc\n.end\n"
    writef $out/deck.cir $d
    spiceinit $out
    set t0 [clock milliseconds]
    catch {exec sh -c "cd $out && ngspice -b deck.cir > ngspice.log 2>&1"}
    set dt [expr {([clock milliseconds] - $t0)/1000.0}]
    # results
    set res [dict create corner $corner lib $lib temp [dict get $c temp] vdd $vdd seconds $dt]
    foreach l [split [readf $out/ngspice.log] \n] {
        if {[regexp {^RES (\S+) (\S+)} $l -> name v]} { dict set res $name $v }
    }
    foreach m $bn::meas { if {![dict exists $res [lindex $m 0]]} { dict set res [lindex $m 0] failed } }
    # VTCs -> VIL VIH per case, NML NMH averaged (nodelint/noise_margin.tcl)
    foreach cell $kcells {
        set cases {}
        foreach mode {one all} {
            lassign [nm::read_xy $out/${cell}_vtc_$mode.dat] xs ys
            if {[catch {nm::vtc_case $xs $ys} cs]} {
                # no unity-gain point inside 0..VDD: the keeper holds DYN up (the
                # gate does not evaluate at DC); recorded, not a crash
                if {![regexp {slope} $cs]} { fail "bench: $out/${cell}_vtc_$mode.dat: $cs" }
                set cs [dict create vol [lindex $ys end] voh [lindex $ys 0] vil n/a vih n/a note $cs]
            } else { lappend cases $cs }
            dict set res ${cell}_vtc_$mode $cs
        }
        if {[llength $cases] == 2} {
            set mm [nm::margins $cases]
            dict set res ${cell}_nml [dict get $mm NML]
            dict set res ${cell}_nmh [dict get $mm NMH]
        } else {
            dict set res ${cell}_nml n/a
            dict set res ${cell}_nmh n/a
        }
    }
    foreach iv $bn::invs {
        set cell [lindex $iv 0]
        lassign [nm::read_xy $out/${cell}_inv.dat] xs ys
        set vm ""
        foreach x $xs y $ys { if {$vm eq "" && $y <= $x} { set vm $x } }
        dict set res ${cell}_vm $vm
    }
    writef $out/results.tcl "set results [list $res]\n"
    puts "bench $corner: [dict size $res] results, ngspice [format %.1f $dt] s -> $out/results.tcl"
    return $res
}

# the sizing dict of a domino cell's generator
proc dom_sz {cell} {
    global root
    set t [readf $root/cells/$cell/$cell.tcl]
    if {![regexp {nl::cell_domino\s+\S+\s+\{(.*)\}\s*$} [string trim $t] -> sz]} { error "cells/$cell/$cell.tcl: no nl::cell_domino call" }
    return [dict merge {nfi 1} [string map {\n " "} $sz]]
}
namespace eval bn { variable leak {}; variable invs {}; variable vlines {}; variable tovtc 0; variable lnodesets {} }
