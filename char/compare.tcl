#!/usr/bin/env tclsh
# Our cells beside the nearest sky130_fd_sc_hd cells: reports/compare_hd.md
#   tclsh char/compare.tcl OUT.md ?CORNER?
# Both sides are Magic-extracted with R and C (ours: flow/extract.tcl; the
# kit's: char/extract_hd.tcl from the PDK GDS into build/char/hd/) and
# simulated in ONE ngspice session (char::run_corner) at the same input slew
# (0.1225 ns, 20-80 %) and the same load (8.66 fF x drive), ideal ramps.
# A pair is left out (and said so) when one of its cells is not there yet.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/flop_energy.tcl
source [file join $here .. flow util.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {[llength $argv] < 1} { puts stderr "usage: tclsh char/compare.tcl OUT.md ?CORNER?"; exit 2 }
lassign $argv outmd corner
if {$corner eq ""} { set corner tt_025C_1v80 }

# ours kit {arc edge} for the rise delay, for the fall delay (ours, kit),
# arcs whose edges sum to the energy per cycle (ours, kit), note
set pairs {
    {inv_1 inv_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {inv_2 inv_2 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {inv_4 inv_4 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {inv_8 inv_8 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {buf_4 buf_4 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {buf_8 buf_8 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {buf_16 buf_16 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {buf_1 buf_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {buf_2 buf_2 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} ""}
    {clkinv_4 clkinv_4 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "pfets sized for equal rise and fall delay (both cells)"}
    {clkbuf_4 clkbuf_4 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "pfets sized for equal rise and fall delay (both cells)"}
    {clkbuf_8 clkbuf_8 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "pfets sized for equal rise and fall delay (both cells)"}
    {xor2_1 xor2_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y (X) with B low; energy: A rising and falling with B low"}
    {xnor2_1 xnor2_1 {1 rise} {1 fall} {0 rise} {0 fall} {1} {0} "A->Y with B high; energy: A rising and falling with B high"}
    {mux2_1 mux2_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A0->X with S low, the slower of A1 low and high (char::arc_states) on both sides"}
    {diode_2 diode_2 {} {} {} {} {} {} "antenna diodes: no arc; Cin is the DIODE pin's capacitance, leakage from VPWR (none: the junction leaks from the pin)"}
    {dor4_1 or4_1 {1 rise} {0 fall} {0 rise} {0 fall} {0} {0}
        "rise: A->X during evaluation; fall: CLK->X precharge; energy: one evaluate+precharge cycle with A high"}
    {dmux4_2 mux4_1 {1 rise} {0 fall} {0 rise} {0 fall} {0} {0}
        "rise: D0->X during evaluation (S0 high); fall: CLK->X precharge; kit: A0->X with S0=S1=0"}
    {lat_we_1 dlxtp_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0}
        "D->Q while transparent; the D input of lat_we_1 drives the storage node through the pass device and overpowers the feedback, so its input charge (Cin) includes that contention"}
    {nand2_1 nand2_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y with B high on both sides"}
    {nor2_1 nor2_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y with B low on both sides"}
    {nand2_2 nand2_2 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y with B high on both sides"}
    {nand3_1 nand3_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y with B, C high on both sides"}
    {nand4_1 nand4_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y with B, C, D high on both sides"}
    {nor2_2 nor2_2 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y with B low on both sides"}
    {nor3_1 nor3_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->Y with B, C low on both sides"}
    {and2_1 and2_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->X with B high on both sides"}
    {or2_1 or2_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A->X with B low on both sides"}
    {aoi21_1 a21oi_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A1->Y with A2 high, B1 low on both sides"}
    {oai21_1 o21ai_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A1->Y with A2 low, B1 high on both sides"}
    {aoi22_1 a22oi_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A1->Y with A2 high, the slowest state of B1 and B2 (not both high) on both sides"}
    {oai22_1 o22ai_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A1->Y with A2 low, the slowest state of B1 and B2 (not both low) on both sides"}
    {cam_bit_1 xnor2_1 {} {0 fall} {} {0 fall} {} {}
        "fall: SL->ML (mismatch, stored 0) vs A->Y (B high); ML is precharged outside the cell and discharged to VGND, so the cell draws no energy per cycle from VPWR: not compared"}
}

# flip-flops: ours kit, note.  Their own table: area, clock-to-Q (the CK arc
# at the table centre), setup and hold of D (char/seq.tcl at the centre: D
# driven by the spec's driver cell from a 0.1225 ns ramp, the clock a
# 0.1225 ns ramp; the larger of the rise and fall constraint), energy per
# clock with D still and toggling (char/flop_energy.tcl), leakage, CK Cin
set flop_pairs {
    {dfxtp_1 dfxtp_1 ""}
    {dfrtp_1 dfrtp_1 "RESET_B high"}
}

# every flavour (template/flavour.tcl: a generator "nl::flavour NAME BASE
# {KEYS}") beside its base's kit cell, measured alike, right after the base's
# row; the low-leakage ones (hvt 1) get the table of svt / low-leakage / kit
proc flavours {} {
    set fl {}
    foreach g [lsort [glob -nocomplain $char::root/cells/*/*.tcl]] {
        if {[regexp -line {^nl::flavour (\S+) (\S+) \{(.*)\}} [char::readfile $g] -> n b keys]} { lappend fl $n $b $keys }
    }
    return $fl
}
proc with_flavours {pairs fl} {
    set out {}
    foreach p $pairs {
        lappend out $p
        foreach {n b keys} $fl {
            if {[lindex $p 0] ne $b} continue
            set hvt [expr {[dict exists $keys hvt] && [dict get $keys hvt]}]
            lappend out [lreplace $p 0 0 $n]
            lset out end end [string trimright "[expr {$hvt ? "low-leakage flavour of $b (pfet_01v8_hvt)" : "flavour of $b"}][expr {[lindex $p end] ne "" ? "; [lindex $p end]" : ""}]"]
        }
    }
    return $out
}
set fl [flavours]
set pairs [with_flavours $pairs $fl]

# Low-leakage flavours: leakage and delay of the svt base, the flavour and the
# kit cell (the rows above); the delay penalty is the flavour's over the base's
proc hvt_table {fl vals} {
    set md {}
    foreach {n b keys} $fl {
        if {!([dict exists $keys hvt] && [dict get $keys hvt]) || ![dict exists $vals $n] || ![dict exists $vals $b]} continue
        if {![llength $md]} {
            lappend md "" "## Low-leakage flavours: svt / low-leakage / kit" ""
            lappend md "Each low-leakage cell (pfet_01v8_hvt) beside its svt base and the base's kit cell, from the rows above."
            lappend md "Penalty: low-leakage delay / svt delay - 1." ""
            lappend md "| low-leakage (svt base) / kit | leakage nW: svt / low-leakage / kit | low-leakage / kit | rise ps: svt / low-leakage / kit | rise penalty | fall ps: svt / low-leakage / kit | fall penalty |"
            lappend md "|---|---|---|---|---|---|---|"
        }
        lassign [dict get $vals $b] k ls lk rs rk fs fk
        lassign [dict get $vals $n] - lh - rh - fh -
        set pen {{a b} { expr {$a eq "" || $b eq "" ? "-" : [format %+.0f%% [expr {100.0*($a/$b - 1)}]]} }}
        lappend md "| $n ($b) / $k | [f $ls %.3g] / [f $lh %.3g] / [f $lk %.3g] | [ratio $lh $lk] | [f $rs] / [f $rh] / [f $rk] | [apply $pen $rh $rs] | [f $fs] / [f $fh] / [f $fk] | [apply $pen $fh $fs] |"
    }
    return $md
}

proc mean {l} { expr {[llength $l] ? [tcl::mathop::+ {*}$l] / double([llength $l]) : 0} }
proc hd_size {c} {
    set lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    set t [char::readfile $lef]
    set a [string first "MACRO sky130_fd_sc_hd__$c\n" $t]
    if {$a < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $t $a end] -> w h]} { error "compare: $lef: no SIZE for $c" }
    return [list $w $h]
}
proc pick {R ed q} {
    if {![llength $ed]} { return "" }
    lassign $ed ai oe
    set i [lsearch -exact [dict get $R slews] 0.1225]
    set j 3
    if {![dict exists $R arcs $ai $oe $q 3 $j]} { return "" }
    return [dict get $R arcs $ai $oe $q 3 $j]
}
proc ratio {a b} { expr {($a eq "" || $b eq "" || $b == 0) ? "-" : [format %.2f [expr {$a / double($b)}]]} }
proc f {x {fmt %.1f}} { expr {$x eq "" ? "-" : [format $fmt $x]} }

# setup and hold of D at the table centre (the larger of its rise and fall
# constraint), measured as the characterizer does (char/seq.tcl) on one point
proc d_setup_hold {corner c out} {
    set S [char::load_spec $c]
    set qs [lmap q [dict get $S seq] {expr {[dict get $q kind] eq "constraint" && [dict get $q pin] eq "D" ? $q : [continue]}}]
    if {![llength $qs]} { return {"" ""} }
    dict set S seq [lrange $qs 0 0]
    set char::seq::rel_slews {3}; set char::seq::drv_slews {3}
    set R [char::seq::measure $corner $c $S $out]
    set r {}
    foreach chk {setup hold} {
        set v ""
        dict for {de D} [dict get $R constraint 0 $chk] {
            set x [dict get $D fig 3 3]
            if {$v eq "" || $x > $v} { set v $x }
        }
        lappend r $v
    }
    return $r
}
proc flop_rows {corner fours res} {
    global flop_pairs
    set md {}
    set E [char::flop_energy $corner [concat $fours [lmap p $flop_pairs {expr {[lindex $p 0] in $fours ? "hd_[lindex $p 1]" : [continue]}}]] $char::root/build/char/compare/energy]
    lappend md "" "## Flip-flops" ""
    lappend md "Clock-to-Q: the CK -> Q arc at the table centre (CK ramp 0.1225 ns, 8.66 fF), rise / fall. Setup and hold of D:"
    lappend md "char/seq.tcl at the table centre on both sides (D through the spec's driver cell from a 0.1225 ns ramp, the clock a"
    lappend md "0.1225 ns ramp; the larger of the rise and fall constraint; a negative hold: D may change before the edge)."
    lappend md "Energy per clock (char/flop_energy.tcl): everything drawn from VPWR per clock cycle (period 2 x the spec's"
    lappend md "phase), D still (low) and D toggling every cycle (Q toggles), Q loaded with 8.66 fF. Ratio = ours / kit." ""
    lappend md "| ours / kit | area um2 | ratio | CK->Q rise ps | ratio | CK->Q fall ps | ratio | setup ps | ratio | hold ps | ratio | energy/clock D still fJ | ratio | D toggling fJ | ratio | leakage nW | ratio | CK Cin fF | ratio |"
    lappend md "|[string repeat ---| 19]"
    set notes {}
    foreach p $flop_pairs {
        lassign $p o k note
        if {$o ni $fours} continue
        set row [list "$o / $k"]
        lassign [char::lef_size $o] w h; set ao [expr {$w*$h}]
        lassign [hd_size $k] w h; set ak [expr {$w*$h}]
        set vals [list [list $ao $ak %.2f]]
        set Ro [dict get $res $o]; set Rk [dict get $res hd_$k]
        foreach oe {rise fall} {
            set a [pick $Ro [list 0 $oe] delay]; set b [pick $Rk [list 0 $oe] delay]
            lappend vals [list [expr {$a eq "" ? "" : $a*1000}] [expr {$b eq "" ? "" : $b*1000}] %.1f]
        }
        lassign [d_setup_hold $corner $o $char::root/build/char/compare/seq_$o] so ho
        lassign [d_setup_hold $corner hd_$k $char::root/build/char/compare/seq_hd_$k] sk hk
        foreach {a b} [list $so $sk $ho $hk] { lappend vals [list [expr {$a eq "" ? "" : $a*1000}] [expr {$b eq "" ? "" : $b*1000}] %.1f] }
        lassign [dict get $E $o] eso eto; lassign [dict get $E hd_$k] esk etk
        lappend vals [list [expr {$eso*1e15}] [expr {$esk*1e15}] %.1f] [list [expr {$eto*1e15}] [expr {$etk*1e15}] %.1f]
        lappend vals [list [mean [lmap s [dict get $Ro leak] {lindex $s 1}]] [mean [lmap s [dict get $Rk leak] {lindex $s 1}]] %.3g]
        set cko [lindex [char::inputs [dict get $Ro spec]] 0]; set ckk [lindex [char::inputs [dict get $Rk spec]] 0]
        lappend vals [list [expr {[mean [char::pin_caps $Ro $cko]]*1000}] [expr {[mean [char::pin_caps $Rk $ckk]]*1000}] %.2f]
        foreach v $vals {
            lassign $v a b fm
            # a ratio of signed figures (setup, hold) is no measure: only magnitudes of like sign
            set r [expr {($a ne "" && $b ne "" && $a*$b > 0) ? [ratio $a $b] : "-"}]
            lappend row "[f $a $fm] / [f $b $fm]" $r
        }
        lappend md "| [join $row { | }] |"
        if {$note ne ""} { lappend notes "- $o / $k: $note." }
    }
    lappend md "" {*}$notes
    return $md
}

if {[catch {
    set hdcells {}; set ours {}; set skipped {}; set fours {}
    foreach p $pairs {
        lassign $p o k
        if {![file exists $char::root/build/$o/$o.pex.spice] || ![file exists $char::root/char/specs/$o.tcl]} { lappend skipped "$o/$k"; continue }
        lappend ours $o; lappend hdcells $k
    }
    foreach p $flop_pairs {
        lassign $p o k
        if {![file exists $char::root/build/$o/$o.pex.spice] || ![file exists $char::root/char/specs/$o.tcl]} { lappend skipped "$o/$k"; continue }
        lappend fours $o; lappend hdcells $k
    }
    # the kit side, extracted into build/char/hd (Magic, from the PDK GDS)
    # one cell a session in flow/extract_run.tcl's canonical place, so the
    # netlist does not depend on which cells were extracted before
    set need [lmap k [lsort -unique $hdcells] {expr {[file exists $char::root/build/char/hd/hd_$k.pex.spice] ? [continue] : $k}}]
    file mkdir $char::root/build/char/hd
    foreach k $need {
        if {[catch {exec tclsh $char::root/flow/extract_run.tcl -hd $k $char::root/build/char/hd > $char::root/build/char/hd/extract_$k.log 2>@1}]} {
            error "compare: hd $k not extracted (see build/char/hd/extract_$k.log)"
        }
    }
    foreach k [lsort -unique $hdcells] {
        dict set char::extra hd_$k [dict create spec $char::root/char/hd_specs/hd_$k.tcl pex $char::root/build/char/hd/hd_$k.pex.spice]
    }
    set char::points {{3 3}}
    set char::skip_setup_hold 1
    set cells [concat $ours $fours [lmap k [lsort -unique $hdcells] {string cat hd_$k}]]
    lassign [char::run_corner $corner $cells $char::root/build/char/compare] res secs
    set vdd [dict get [char::corner $corner] vdd]

    set rows {}
    set md {}
    set vals [dict create]
    lappend md "# Our cells beside sky130_fd_sc_hd" ""
    lappend md "Generated by \`make\` (char/compare.tcl). Corner $corner: sky130 [dict get [char::corner $corner] model] models, [dict get [char::corner $corner] temp] C, VDD $vdd V."
    lappend md "Both sides Magic-extracted with parasitic R and C (ours: flow/extract.tcl; the kit's cells: char/extract_hd.tcl"
    lappend md "from the PDK GDS into build/char/hd/), simulated in one ngspice session of a few circuits per process (build/char/compare/deck_<i>.cir)"
    lappend md "with the same ideal input ramp (0.1225 ns, 20-80 %) and the same load (8.66 fF x the drive of the pair)."
    lappend md "Delays 50 %-50 %, the slowest of the states of the other inputs the arc's timing group covers (char::arc_states)."
    lappend md "Energy per cycle: everything drawn from VPWR over one output rise and one output fall at"
    lappend md "that load (C V^2 of the load included). Leakage: mean of the .op leakage over the input states simulated."
    lappend md "Ratio = ours / kit." ""
    lappend md "| ours / kit | area um2 | ratio | rise ps | ratio | fall ps | ratio | energy/cycle fJ | ratio | leakage nW | ratio | Cin fF | ratio |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set notes {}
    foreach p $pairs {
        lassign $p o k ro fo rk fk eo ek note
        if {$o ni $ours} continue
        set Ro [dict get $res $o]; set Rk [dict get $res hd_$k]
        lassign [char::lef_size $o] w h; set ao [expr {$w*$h}]
        lassign [hd_size $k] w h; set ak [expr {$w*$h}]
        set dro [pick $Ro $ro delay]; set drk [pick $Rk $rk delay]
        set dfo [pick $Ro $fo delay]; set dfk [pick $Rk $fk delay]
        set eno [expr {[llength $eo] ? 0.0 : ""}]; set enk [expr {[llength $ek] ? 0.0 : ""}]
        foreach ai $eo { dict for {oe A} [dict get $Ro arcs $ai] { set eno [expr {$eno + [dict get $A etotal 3 3]}] } }
        foreach ai $ek { dict for {oe A} [dict get $Rk arcs $ai] { set enk [expr {$enk + [dict get $A etotal 3 3]}] } }
        set lo [mean [lmap s [dict get $Ro leak] {lindex $s 1}]]
        set lk [mean [lmap s [dict get $Rk leak] {lindex $s 1}]]
        # Cin of the compared arc's input; a cell with no arc: its first input
        set pin_o [expr {[llength [concat $ro $fo]] ? [dict get [lindex [dict get $Ro spec arcs] [lindex [concat $ro $fo] 0]] from] : [lindex [char::inputs [dict get $Ro spec]] 0]}]
        set pin_k [expr {[llength [concat $rk $fk]] ? [dict get [lindex [dict get $Rk spec arcs] [lindex [concat $rk $fk] 0]] from] : [lindex [char::inputs [dict get $Rk spec]] 0]}]
        set co [mean [char::pin_caps $Ro $pin_o]]; set ck [mean [char::pin_caps $Rk $pin_k]]
        set ps {}
        foreach x {dro drk dfo dfk} { set $x [expr {[set $x] eq "" ? "" : [set $x]*1000}] }
        lappend md "| $o / $k | [f $ao %.2f] / [f $ak %.2f] | [ratio $ao $ak] | [f $dro] / [f $drk] | [ratio $dro $drk] | [f $dfo] / [f $dfk] | [ratio $dfo $dfk] | [f [expr {$eno eq "" ? "" : $eno*1000}]] / [f [expr {$enk eq "" ? "" : $enk*1000}]] | [ratio $eno $enk] | [f $lo %.3g] / [f $lk %.3g] | [ratio $lo $lk] | [f [expr {$co*1000}] %.2f] / [f [expr {$ck*1000}] %.2f] | [ratio $co $ck] |"
        if {$note ne ""} { lappend notes "- $o / $k: $note." }
        dict set vals $o [list $k $lo $lk $dro $drk $dfo $dfk]
    }
    lappend md "" {*}$notes
    if {[llength $fours]} { lappend md {*}[flop_rows $corner $fours $res] }
    lappend md {*}[hvt_table $fl $vals]
    if {[llength $skipped]} { lappend md "" "Not yet compared (cell or spec missing): [join $skipped {, }]." }
    lappend md "" "Our svt pfets are standard-Vt pfet_01v8 (pfet_01v8_hvt in the low-leakage flavours, <function>h_<drive>) and"
    lappend md "the cells are 16 tracks tall; the kit's are 9 tracks with pfet_01v8_hvt in most cells, hence much lower"
    lappend md "leakage on the kit side beside our svt cells, and more area and wire on ours."
    char::writefile $outmd "[join $md \n]\n"
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
puts "compare: [llength $ours] pairs in one session ([format %.0f $secs] s) -> $outmd"
