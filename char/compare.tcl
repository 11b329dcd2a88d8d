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
    {mux2_1 mux2_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A0->X with S low"}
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
    {aoi22_1 a22oi_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A1->Y with A2, B1 high, B2 low on both sides"}
    {oai22_1 o22ai_1 {0 rise} {0 fall} {0 rise} {0 fall} {0} {0} "A1->Y with A2, B2 low, B1 high on both sides"}
    {cam_bit_1 xnor2_1 {} {0 fall} {} {0 fall} {} {}
        "fall: SL->ML (mismatch, stored 0) vs A->Y (B high); ML is precharged outside the cell and discharged to VGND, so the cell draws no energy per cycle from VPWR: not compared"}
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

if {[catch {
    set hdcells {}; set ours {}; set skipped {}
    foreach p $pairs {
        lassign $p o k
        if {![file exists $char::root/build/$o/$o.pex.spice] || ![file exists $char::root/char/specs/$o.tcl]} { lappend skipped "$o/$k"; continue }
        lappend ours $o; lappend hdcells $k
    }
    # the kit side, extracted into build/char/hd (Magic, from the PDK GDS)
    set need [lmap k [lsort -unique $hdcells] {expr {[file exists $char::root/build/char/hd/hd_$k.pex.spice] ? [continue] : $k}}]
    if {[llength $need]} {
        set env(NL_HD_CELLS) $need
        # its log goes beside build/char/hd (a fresh tree has no build/char yet)
        file mkdir $char::root/build/char
        catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $char::root/char/extract_hd.tcl > $char::root/build/char/extract_hd.log 2>@1}
        foreach k $need { if {![file exists $char::root/build/char/hd/hd_$k.pex.spice]} { error "compare: hd $k not extracted (see build/char/extract_hd.log)" } }
    }
    foreach k [lsort -unique $hdcells] {
        dict set char::extra hd_$k [dict create spec $char::root/char/hd_specs/hd_$k.tcl pex $char::root/build/char/hd/hd_$k.pex.spice]
    }
    set char::points {{3 3}}
    set char::skip_setup_hold 1
    set cells [concat $ours [lmap k [lsort -unique $hdcells] {string cat hd_$k}]]
    lassign [char::run_corner $corner $cells $char::root/build/char/compare] res secs
    set vdd [dict get [char::corner $corner] vdd]

    set rows {}
    set md {}
    set vals [dict create]
    lappend md "# Our cells beside sky130_fd_sc_hd" ""
    lappend md "Generated by \`make\` (char/compare.tcl). Corner $corner: sky130 [dict get [char::corner $corner] model] models, [dict get [char::corner $corner] temp] C, VDD $vdd V."
    lappend md "Both sides Magic-extracted with parasitic R and C (ours: flow/extract.tcl; the kit's cells: char/extract_hd.tcl"
    lappend md "from the PDK GDS into build/char/hd/), simulated in one ngspice session (build/char/compare/deck.cir)"
    lappend md "with the same ideal input ramp (0.1225 ns, 20-80 %) and the same load (8.66 fF x the drive of the pair)."
    lappend md "Delays 50 %-50 %. Energy per cycle: everything drawn from VPWR over one output rise and one output fall at"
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
