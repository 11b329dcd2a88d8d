#!/usr/bin/env tclsh
# Delay / area / energy frontier of a domino cell's sizing and layout variants
# beside its nearest sky130_fd_sc_hd cell (issue 17).
#   tclsh char/domino/pareto.tcl ?-corner C? ?-jobs N? SPEC HD OUT.md VARIANTS.tcl
# SPEC: char/specs/<SPEC>.tcl (pins, arcs) applied to every variant; HD: the
# kit cell (char/hd_specs/hd_<HD>.tcl).  VARIANTS.tcl sets `variants`, a list
# of {label generator-line} with %s for the cell name, e.g.
#   {nfp2 "nl::cell_domino %s {kind or in {A B C D} nfp 2 ...}"}
# Each variant is built (flow/build_cell.tcl) and extracted with R and C
# (flow/extract.tcl) as pa_<TAG>_<k> in build/ (TAG: the variants file's
# name, so two sweeps can run at once), then every variant and the
# kit cell run in ONE ngspice session (char::run_corner, as char/compare.tcl):
#   centre   input slew 0.1225 ns (20-80 %, about 200 ps 0-100 %), 8.66 fF
#   slow     input slew 0.24 ns (20-80 %, 400 ps 0-100 %), 8.66 fF
# Figures: the first data arc's rise delay (A->X), the energy of the clock arc
# (one evaluate + precharge cycle from VPWR, as compare.tcl), the LEF area;
# ratios to the kit cell's A->X rise, energy (its A->X rise + fall), area.
# A variant is on the frontier when no other is at most as slow at the centre,
# as large and as costly in energy, and better in one of them.
set here [file dirname [file normalize [info script]]]
source $here/../char.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set corner tt_025C_1v80; set jobs 1
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -corner { set corner [lindex $argv 1] }
        -jobs { set jobs [lindex $argv 1] }
        default { puts stderr "pareto: unknown option [lindex $argv 0]"; exit 2 }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 4} { puts stderr "usage: tclsh char/domino/pareto.tcl ?-corner C? ?-jobs N? SPEC HD OUT.md VARIANTS.tcl"; exit 2 }
lassign $argv spec hd outmd vfile
set root $char::root
source $char::root/flow/util.tcl
set magic [magic_cmd]

# build and extract one variant in the background; returns the shell's pid
proc pa_build {n g} {
    global root magic
    set d $root/build/$n
    file delete -force $d
    file mkdir $d
    set f [open $d/$n.tcl w]; puts $f [format $g $n]; close $f
    set sh "cd $d && NL_CELL=$n NL_OUT=$d NL_GEN=$d/$n.tcl [join $magic { }] $root/flow/build_cell.tcl > build.log 2>&1;\
            NL_CELL=$n [join $magic { }] $root/flow/extract.tcl > extract.log 2>&1"
    return [exec sh -c $sh &]
}
proc pa_wait {pids} {
    foreach p $pids { while {![catch {exec kill -0 $p}]} { after 500 } }
}
proc pa_pick {R ai oe q i j} {
    if {![dict exists $R arcs $ai $oe $q $i $j]} { return "" }
    return [dict get $R arcs $ai $oe $q $i $j]
}
proc r2 {a b} { expr {$a eq "" || $b eq "" ? "-" : [format %.2f [expr {double($a)/$b}]]} }
proc f1 {x} { expr {$x eq "" ? "-" : [format %.1f [expr {$x*1000}]]} }

if {[catch {
    if {![file exists $root/char/specs/$spec.tcl]} { error "pareto: $root/char/specs/$spec.tcl: missing" }
    if {![file exists $vfile]} { error "pareto: $vfile: missing" }
    source $vfile
    if {![info exists variants] || ![llength $variants]} { error "pareto: $vfile: sets no variants" }
    # build in batches of `jobs`
    set names {}; set labels {}; set gens {}
    set k 0
    set tag [file rootname [file tail $vfile]]
    foreach v $variants { lassign $v l g; lappend names pa_${tag}_$k; lappend labels $l; lappend gens $g; incr k }
    for {set i 0} {$i < [llength $names]} {incr i $jobs} {
        set pids {}
        foreach n [lrange $names $i [expr {$i+$jobs-1}]] g [lrange $gens $i [expr {$i+$jobs-1}]] { lappend pids [pa_build $n $g] }
        pa_wait $pids
    }
    set ok {}
    foreach n $names l $labels {
        set d $root/build/$n
        if {![file exists $d/$n.mag]} { puts stderr "pareto: $l did not build: [lindex [regexp -inline -line {build_cell:.*} [char::readfile $d/build.log]] 0]"; continue }
        if {![file exists $d/$n.pex.spice]} { puts stderr "pareto: $l: no extraction (see $d/extract.log)"; continue }
        dict set char::extra $n [dict create spec $root/char/specs/$spec.tcl pex $d/$n.pex.spice]
        lappend ok $n
    }
    if {![file exists $root/build/char/hd/hd_$hd.pex.spice]} {
        file mkdir $root/build/char
        set env(NL_HD_CELLS) $hd
        catch {exec {*}$magic $root/char/extract_hd.tcl > $root/build/char/extract_hd.log 2>@1}
        if {![file exists $root/build/char/hd/hd_$hd.pex.spice]} { error "pareto: hd $hd not extracted (see build/char/extract_hd.log)" }
    }
    dict set char::extra hd_$hd [dict create spec $root/char/hd_specs/hd_$hd.tcl pex $root/build/char/hd/hd_$hd.pex.spice]
    # slew axis: index 3 the Liberty centre, index 4 a 400 ps (0-100 %) ramp
    set char::slews [lreplace $char::slews 4 4 0.24]
    set char::points {{3 3} {4 3}}
    set char::skip_setup_hold 1
    lassign [char::run_corner $corner [concat $ok hd_$hd] $root/build/pareto_$tag] res secs
    set K [dict get $res hd_$hd]
    set kc [pa_pick $K 0 rise delay 3 3]; set ks [pa_pick $K 0 rise delay 4 3]
    set ke [expr {[pa_pick $K 0 rise etotal 3 3] + [pa_pick $K 0 fall etotal 3 3]}]
    set pef $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    set t [char::readfile $pef]
    set a [string first "MACRO sky130_fd_sc_hd__$hd\n" $t]
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $t $a end] -> kw kh
    set ka [expr {$kw*$kh}]
    # the first data arc: the first arc from a pin that is not the clock
    set S [dict get [dict get $res [lindex $ok 0]] spec]
    set ai 0
    foreach a [dict get $S arcs] { if {[dict get $a from] ne "CLK"} break; incr ai }
    set rows {}
    foreach n $ok {
        set R [dict get $res $n]
        set l [lindex $labels [lsearch $names $n]]
        if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [char::readfile $root/build/$n/$n.lef] -> w h]} { error "pareto: build/$n/$n.lef: no SIZE" }
        set ar [expr {$w*$h}]
        set dc [pa_pick $R $ai rise delay 3 3]; set ds [pa_pick $R $ai rise delay 4 3]
        set e [expr {[pa_pick $R 0 rise etotal 3 3] + [pa_pick $R 0 fall etotal 3 3]}]
        lappend rows [list $l $w $ar $dc $ds $e]
    }
    # frontier: not dominated in (centre delay, area, energy)
    set out {}
    foreach r $rows {
        lassign $r l w ar dc ds e
        set dom 0
        foreach q $rows {
            lassign $q - - a2 d2 - e2
            if {$q ne $r && $d2 <= $dc && $a2 <= $ar && $e2 <= $e && ($d2 < $dc || $a2 < $ar || $e2 < $e)} { set dom 1 }
        }
        lappend out [list $l $w $ar $dc $ds $e [expr {$dom ? "" : "yes"}]]
    }
    set md {}
    lappend md "# $spec: delay / area / energy frontier beside sky130_fd_sc_hd__$hd" ""
    lappend md "Generated by \`tclsh char/domino/pareto.tcl $spec $hd [file tail $outmd] [file tail $vfile]\` (paths under char/; not by make)."
    lappend md "Corner $corner. Every variant built by its generator line (the variants file), Magic-extracted with R"
    lappend md "and C, simulated with the kit cell (extracted the same way) in one ngspice session (char::run_corner, as"
    lappend md "char/compare.tcl). A->X rise: the first data input's arc at input slew 0.1225 ns (20-80 %, the Liberty"
    lappend md "centre; about a 200 ps 0-100 % ramp) and 0.24 ns (a 400 ps ramp), 8.66 fF. Energy: one evaluate + precharge"
    lappend md "cycle (the clock arc's rise and fall) from VPWR; the kit cell's A->X rise and fall. Area from the LEF;"
    lappend md "ratio 16/9: ours scaled to the kit's 9-track height. Frontier: not beaten in centre delay, area and"
    lappend md "energy together by another variant." ""
    lappend md "| variant | width um | area um2 | area ratio | ratio 16/9 | A->X centre ps | ratio | A->X 400 ps ramp ps | ratio | energy fJ | ratio | frontier |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r [lsort -real -index 3 $out] {
        lassign $r l w ar dc ds e fr
        lappend md "| $l | [format %.2f $w] | [format %.2f $ar] | [r2 $ar $ka] | [r2 [expr {$ar*9/16.0}] $ka] | [f1 $dc] | [r2 $dc $kc] | [f1 $ds] | [r2 $ds $ks] | [f1 $e] | [r2 $e $ke] | $fr |"
    }
    lappend md "| sky130_fd_sc_hd__$hd | $kw | [format %.2f $ka] | 1.00 | - | [f1 $kc] | 1.00 | [f1 $ks] | 1.00 | [f1 $ke] | 1.00 | |"
    source $char::root/flow/reports.tcl
    char::writefile $outmd [reports::stamp "[join $md \n]\n" char/reports/dor4_pareto.md]
} err]} {
    puts stderr "pareto: [lindex [split $err \n] 0]"
    exit 1
}
puts "pareto $spec at $corner: [llength $ok] variants, ngspice [format %.0f $secs] s -> $outmd"
