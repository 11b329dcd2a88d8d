# ORFS platform (platform/nodelint) and a design through it (issue 13): the
# platform read off tech/ and the Liberty, the routed block's gate (make
# gcd, a prerequisite of make check), and each check on a
# damaged input.
source $root/tech/audit.tcl
source $root/tech/route.tcl
source $root/platform/nodelint/liberty.tcl

# the design make check runs through the platform (mk/gcd.mk GCD_CI)
set gcd_ci gcd
set gcdout $root/build/gcd/nodelint/$gcd_ci
set pcheck $root/platform/nodelint/check.tcl

proc gcd_result {} {
    set p $::gcdout/result.txt
    if {![file exists $p]} { error "$p: missing (make $::gcd_ci did not finish; see [file dirname $p]/flow.log)" }
    set r [dict create]
    foreach line [split [readfile $p] \n] { if {[regexp {^(\S+) (.*)$} $line -> k v]} { dict set r $k $v } }
    return $r
}
# a copy of platform/nodelint in build/ whose config.mk ends with TAIL (make lines)
proc damaged_platform {name tail} {
    set d $::root/build/gcd/dmg/$name/nodelint
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy $::root/platform/nodelint $d
    set cfg [readfile $d/config.mk]
    writefile $d/config.mk "$cfg\n$tail\n"
    return $d
}
# a cell's CDL with pins A and B exchanged everywhere in it
proc swapped_cdl {cell a b} {
    set t [readfile $::root/cells/$cell/$cell.cdl]
    set bad [regsub -all "(\[ \t\])${a}(?=\[ \t\n\])" $t {\1@@}]
    set bad [regsub -all "(\[ \t\])${b}(?=\[ \t\n\])" $bad "\\1$a"]
    set bad [string map [list @@ $b] $bad]
    if {$bad eq $t} { error "swap of $a and $b left $cell.cdl unchanged" }
    set p $::root/build/gcd/dmg/cdl/$cell.cdl
    writefile $p $bad
    return $p
}

test "platform: tech/audit.tcl finds no bare kit or template number in platform/ and block/gcd/" {
    foreach d {platform block/gcd} {
        lassign [audit::counts [audit::scan $root/$d]] k t
        expect {$k == 0 && $t == 0} "$d: kit $k template $t (tclsh tech/audit.tcl -v $d)"
    }
}

test "platform: the config ORFS reads places on the template's site, with the rule table's tech LEF" {
    lassign [run tclsh $pcheck $root/platform/nodelint] code out
    expect {$code == 0 && [regexp {^platform ok:} $out]} "check: $out"
    set mk [readfile $root/build/platform/nodelint/platform.mk]
    expect {[regexp -line "^export PLACE_SITE = [route::site]$" $mk]} "platform.mk: PLACE_SITE is not [route::site]"
}

test "damage: a platform copy with another site name fails the check, and the gcd flow refuses it" {
    set d [damaged_platform site_name "export PLACE_SITE = unithd"]
    lassign [run tclsh $pcheck $d] code out
    expect {$code == 1 && [string match "*PLACE_SITE unithd, the template's site is [route::site]*" $out]} "check passed or said: $out"
    set saved [array get ::env NL_PLATFORM_DIR]
    set ::env(NL_PLATFORM_DIR) $d
    lassign [run tclsh $root/block/gcd/flow.tcl nodelint gcd 2.0 $root/build/gcd/dmg/site_name/run] code out
    unset ::env(NL_PLATFORM_DIR)
    array set ::env $saved
    expect {$code != 0 && [string match "*platform check failed*" $out]} "flow ran on a damaged platform: $out"
}

test "damage: a platform copy whose cell LEF has a site one grid step (0.005) higher fails the check" {
    set lef $root/build/gcd/dmg/site_size/nodelint.lef
    set t [readfile $root/lib/nodelint.lef]
    set h [format %.3f [route::row_height]]
    # one grid step (0.005) higher than the template's row
    set bad [regsub "(SITE [route::site]\n\[^\n\]*\n\[^\n\]*\n  SIZE \[0-9.\]+ BY )$h" $t "\\1[format %.3f [expr {[route::row_height] + 0.005}]]"]
    expect {$bad ne $t} "damage of the site size did not apply"
    set d [damaged_platform site_size "export SC_LEF = $lef"]
    writefile $lef $bad
    lassign [run tclsh $pcheck $d] code out
    expect {$code == 1 && [string match "*site [route::site] is * high, the template's row [route::row_height]*" $out]} "check passed or said: $out"
}

test "damage: a platform copy on the kit's own tech LEF (no rule-table margins) fails the check" {
    set d [damaged_platform tlef "export TECH_LEF = $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"]
    lassign [run tclsh $pcheck $d] code out
    expect {$code == 1 && [string match "*not the tech LEF tech/route.tcl writes*" $out]} "check passed or said: $out"
}

test "damage: a platform copy that merges the GDS with sky130hd's own technology (pins on the pin purpose only) fails the check" {
    set d [damaged_platform lyt "export KLAYOUT_TECH_FILE = $::env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt"]
    lassign [run tclsh $pcheck $d] code out
    expect {$code == 1 && [string match "*not the GDS merge technology tech/route.tcl writes*" $out]} "check passed or said: $out"
}

test "platform: dont_use is read off the Liberty: every domino, array and physical cell, no static gate" {
    set mk [readfile $root/build/platform/nodelint/platform.mk]
    expect {[regexp -line {^export DONT_USE_CELLS = (.*)$} $mk -> du]} "platform.mk: no DONT_USE_CELLS"
    set cells [libscan::read $root/lib/nodelint_tt_025C_1v80.lib]
    dict for {c d} $cells {
        # domino, array and precharge cells, the antenna diode, and what the Liberty marks
        set dyn [expr {[regexp {^(dor|dand|dmux|pch|rfrd|rom_|cam_|diode)} $c] || [libscan::attr $d dont_use] eq "true"}]
        expect {($c in $du) == $dyn} "$c: [expr {$dyn ? {not in} : {in}}] DONT_USE_CELLS ([libscan::usable $d])"
    }
    # a static gate whose output lost its rise tables is no longer usable
    set t [readfile $root/lib/nodelint_tt_025C_1v80.lib]
    set a [string first "  cell (nand2_1) \{" $t]
    set b [string first "\n  cell (" $t [expr {$a + 1}]]
    set grp [string range $t $a $b]
    set bad [regsub -all {cell_rise \(} $grp {cell_rxse (}]
    expect {$bad ne $grp} "damage of nand2_1 did not apply"
    writefile $root/build/gcd/dmg/lib/bad.lib [string replace $t $a $b $bad]
    set dc [libscan::read $root/build/gcd/dmg/lib/bad.lib]
    expect {[string match "*drives one edge only*" [libscan::usable [dict get $dc nand2_1]]]} \
        "nand2_1 without rise tables: '[libscan::usable [dict get $dc nand2_1]]'"
}

test "gcd: ORFS through the platform: routed with 0 violations, merged GDS DRC 0/0, LVS match" {
    set r [gcd_result]
    expect {[dict get $r route_violations] == 0} "router: [dict get $r route_violations] violations"
    expect {[dict get $r drc_magic] == 0 && [dict get $r drc_klayout] == 0} \
        "DRC magic [dict get $r drc_magic] klayout [dict get $r drc_klayout]"
    expect {[dict get $r lvs] eq "match"} "LVS [dict get $r lvs]"
    expect {[string match "*GCD nodelint $gcd_ci * pass" [string trim [readfile $gcdout/flow.log]]]} "flow.log: no pass line"
}

test "gcd: STA at tt and ss on the routed parasitics (every driver annotated), power reported" {
    set r [gcd_result]
    foreach c {tt ss} {
        expect {[dict get $r unannotated_$c] == 0} "$c: [dict get $r unannotated_$c] drivers without parasitics"
        foreach k {wns whs power_w leakage_w} {
            expect {[string is double -strict [dict get $r ${k}_$c]]} "$c: $k is '[dict get $r ${k}_$c]'"
        }
        expect {[dict get $r power_w_$c] > 0} "$c: no power"
    }
    # the ss corner is slower than tt on the same routed block
    expect {[dict get $r wns_ss] < [dict get $r wns_tt]} "ss slack [dict get $r wns_ss] not below tt [dict get $r wns_tt]"
}

# whether the routed block closes at each of PERIODS at corner c (tt, ss):
# dict period -> 0/1 (block/gcd/figures.tcl with NL_CHECK_PERIODS, one run)
proc gcd_closes {c periods} {
    set lib $::root/lib/nodelint_[dict get {tt tt_025C_1v80 ss ss_100C_1v60} $c].lib
    set env [list NL_RESULTS $::gcdout/orfs/results/nodelint/$::gcd_ci/base NL_LIB $lib \
        NL_CORNER $c NL_OUT $::root/build/gcd/dmg NL_POWER_PERIOD [lindex $periods 0] NL_NETLIST 0 \
        NL_SDC $::root/block/gcd/constraint.sdc NL_STEP_PS 10 NL_CHECK_PERIODS $periods]
    foreach {k v} $env { set ::env($k) $v }
    file mkdir $::root/build/gcd/dmg
    lassign [run openroad -exit -no_init $::root/block/gcd/figures.tcl] code out
    foreach {k v} $env { unset ::env($k) }
    if {$code} { error "figures.tcl at $c: $out" }
    set r [dict create]
    foreach p $periods {
        if {![regexp -line "^FIG closes_${c}_$p (\\d)" $out -> v]} { error "figures.tcl at $c: no verdict for $p ns: $out" }
        dict set r $p $v
    }
    return $r
}
# problems of claimed shortest periods {corner pmin ...}: each must close and
# the period 10 ps (the search's grid) below it must not; closes: corner ->
# period -> 0/1
proc gcd_pmin_problems {claims closes} {
    set bad {}
    foreach {c pm} $claims {
        set below [format %.2f [expr {$pm - 0.01}]]
        if {![dict get $closes $c $pm]} { lappend bad "$c: does not close at $pm ns" }
        if {[dict get $closes $c $below]} { lappend bad "$c: closes at $below ns too, not the shortest" }
    }
    return $bad
}
test "gcd: the shortest closing period of the routed block at tt and ss, and it closes there and not 10 ps below; a claim one 10 ps step above or below at one corner is flagged, at that corner alone" {
    set r [gcd_result]
    foreach c {tt ss} {
        expect {[string is double -strict [dict get $r pmin_$c]]} "$c: pmin '[dict get $r pmin_$c]'"
    }
    expect {[dict get $r pmin_ss] > [dict get $r pmin_tt]} "ss period [dict get $r pmin_ss] not above tt [dict get $r pmin_tt]"
    # the routed block re-timed one grid step either side of each figure
    set claims {}; set closes {}
    foreach c {tt ss} {
        set pm [dict get $r pmin_$c]
        lappend claims $c $pm
        dict set closes $c [gcd_closes $c [lmap d {-0.02 -0.01 0 0.01} {format %.2f [expr {$pm + $d}]}]]
    }
    set bad [gcd_pmin_problems $claims $closes]
    expect {![llength $bad]} [join $bad {; }]
    foreach c {tt ss} {
        foreach d {0.01 -0.01} {
            set wrong [dict replace $claims $c [format %.2f [expr {[dict get $claims $c] + $d}]]]
            set got [gcd_pmin_problems $wrong $closes]
            expect {[llength $got] == 1 && [string match "$c: *" [lindex $got 0]]} "$c claimed [dict get $wrong $c] ns: {$got}"
        }
    }
}

test "damage: a cell schematic with two pins swapped fails the block's LVS" {
    set r [gcd_result]
    set masters [dict get $r masters]
    # an asymmetric cell of the block: swapping its pins changes the circuit
    set pick ""
    foreach {c a b} {dfxtp_1 CK D dfrtp_1 CK D mux2_1 S A0 aoi21_1 A1 B1 oai21_1 A1 B1 or2_1 A X and2_1 A X nand2_1 A Y} {
        if {$c in $masters} { set pick [list $c $a $b]; break }
    }
    expect {$pick ne ""} "none of the damage cells in the block ($masters)"
    lassign $pick c a b
    set ::env(NL_BLOCK_TOP) $gcd_ci
    set ::env(NL_BLOCK_LEAF) $masters
    set ::env(NL_BLOCK_CDLS) [list $c [swapped_cdl $c $a $b]]
    set d $root/build/gcd/dmg/lvs
    file mkdir $d
    lassign [run tclsh $root/block/rowtest/flow.tcl lvs $gcdout/$gcd_ci.ext.spice $gcdout/$gcd_ci.v $d] code out
    unset ::env(NL_BLOCK_CDLS)
    expect {$code != 0 && ![regexp {LVS match} $out]} "LVS passed with $c's $a and $b swapped: $out"
    lassign [run tclsh $root/block/rowtest/flow.tcl lvs $gcdout/$gcd_ci.ext.spice $gcdout/$gcd_ci.v $d] code out
    unset ::env(NL_BLOCK_TOP) ::env(NL_BLOCK_LEAF)
    expect {$code == 0} "undamaged LVS failed: $out"
}
