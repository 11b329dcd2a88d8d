# Sequential characterization (char/seq.tcl, issue 12): spec words refused when
# wrong, the search on a hand-drawn test flip-flop (tests/cases/seq_dff.cdl),
# the Liberty's min_pulse_width and setup/hold re-simulated (char/seqcheck.tcl
# gate verdicts of make check), a transistor-level write of lat_we_1 at ss with
# the Liberty's own min_pulse_width and with half of it, and damaged Liberty
# copies the gate must flag.
source $root/char/char.tcl

set seq_cells [lsort [lmap sf [glob -nocomplain $root/char/specs/*.tcl] {
    set c [file rootname [file tail $sf]]
    expr {[file exists $root/cells/$c/$c.tcl] && [regexp -line {^(setup_hold|min_pulse|recovery_removal) } [readfile $sf]] ? $c : [continue]}
}]]

# a spec copy with one line replaced; returns the load error (or "")
proc seq_spec_error {cell from to} {
    set t [readfile $::root/char/specs/$cell.tcl]
    set d [string map [list $from $to] $t]
    if {$d eq $t} { error "damage of $cell's spec left it unchanged" }
    set p $::root/build/char/dmg_seq/$cell.tcl
    writefile $p $d
    dict set char::extra dmg_$cell [dict create spec $p pex [char::pex_path $cell]]
    set r [catch {char::load_spec dmg_$cell} err]
    dict unset char::extra dmg_$cell
    return [expr {$r ? $err : ""}]
}
test "damage: a sequential spec word with a bad edge, an unknown pin or no latch group is refused in one line naming the file" {
    set e [seq_spec_error lat_we_1 "-edge falling" "-edge sideways"]
    expect {[regexp {dmg_seq/lat_we_1.tcl: setup_hold D: -edge sideways} $e] && [llength [split $e \n]] == 1} "bad edge: '$e'"
    set e [seq_spec_error lat_we_1 "min_pulse WE high -out Q" "min_pulse WE high -out QQ"]
    expect {[regexp {dmg_seq/lat_we_1.tcl: pulse WE: out QQ is not a declared pin} $e]} "unknown pin: '$e'"
    set e [seq_spec_error lat_we_1 "latch IQ IQN -enable WE -data D" ""]
    expect {[regexp {need a latch or ff group} $e]} "no latch group: '$e'"
}

# --- the flip-flop test input: min pulse width found by the search, then a
# write at it passes and one at half of it fails -----------------------------
test "seq: on the test flip-flop (schematic, tt) a CK high pulse of the searched min_pulse_width stores both values, half of it does not" {
    set c $::root/tests/cases
    dict set char::extra seq_dff [dict create spec $c/seq_dff.tcl pex $c/seq_dff.cdl]
    set S [char::load_spec seq_dff]
    set q [lindex [lmap x [dict get $S seq] {expr {[dict get $x kind] eq "pulse" && [dict get $x level] eq "high" ? $x : [continue]}}] 0]
    set k tt_025C_1v80
    set P [char::seq::phase $S]
    set out $::root/build/char/seq_dff
    set r [char::seq::search $k seq_dff $S [list [dict create id w lo 0.02 hi [expr {$P/2.0}] \
        make [list char::seq::pulse_make $k $S $q]]] [char::seq::tstop $S $k] $out/search]
    set w [lindex [dict get $r w] 2]
    lassign [char::seq::write_at $k seq_dff $S $q $w $out/full] ok1 w1
    lassign [char::seq::write_at $k seq_dff $S $q [expr {$w/2.0}] $out/half] ok2 w2
    dict unset char::extra seq_dff
    # a pulse buf_4 swallows has no width at the pin ("")
    expect {$ok1 && !$ok2} "min pulse [char::fmt $w] ns: at '$w1' ns ok=$ok1, at '$w2' ns ok=$ok2"
}

# --- gate verdicts (mk/chargate.mk, char/seqcheck.tcl) ------------------------
# every table point at tt (make check's tt regeneration leaves these groups out
# of its comparison, tests/char.test.tcl), the centre at the other corners
foreach k [dict keys $char::corners] {
    set where [expr {$k eq "tt_025C_1v80" ? "every point of the setup/hold, recovery/removal tables" : "table-centre setup/hold, recovery/removal"}]
    test "char: min_pulse_width and $where of the storage cells re-simulated at $k (at the value: pass; max(10 ps, 10 %) inside: fail)" [list apply {{k} {
        set bad {}
        foreach c $::seq_cells {
            set p $::root/build/char/gate/$k/$c.seq
            if {![file exists $p]} { lappend bad "$c: $p missing (make check did not run the gate)"; continue }
            set t [string trim [readfile $p]]
            if {[lindex [split $t \n] end] ne "exit 0"} { lappend bad "$c: [lindex [split $t \n] 0]" }
        }
        expect {![llength $bad]} [join $bad {; }]
    }} $k]
}

# --- the write the Liberty promises, at transistor level ----------------------
proc lib_min_pulse {cell k} {
    set t [readfile $::root/cells/$cell/${cell}_$k.lib]
    if {![regexp {min_pulse_width_high : ([0-9.eE+-]+);} $t -> w]} { error "cells/$cell/${cell}_$k.lib: no min_pulse_width_high" }
    return $w
}
test "seq: lat_we_1 at ss (extracted, D and WE through the Liberty's drivers) writes both values with the Liberty's min_pulse_width and fails to with half of it" {
    set w [lib_min_pulse lat_we_1 ss_100C_1v60]
    set out $::root/build/char/latch_write_test
    lassign [run tclsh $::root/char/latch_write.tcl -width $w lat_we_1 $out/full ss_100C_1v60] c1 o1
    lassign [run tclsh $::root/char/latch_write.tcl -width [expr {$w/2.0}] lat_we_1 $out/half ss_100C_1v60] c2 o2
    expect {$c1 == 0 && [regexp {writes both values} $o1]} "at the Liberty's [char::fmt $w] ns: $o1"
    expect {$c2 == 1 && [regexp {FAILS} $o2]} "at half of it: $o2"
}

# --- damaged Liberty copies the gate must flag ---------------------------------
proc seq_damaged_lib {cell k map} {
    set t [readfile $::root/cells/$cell/${cell}_$k.lib]
    set d [{*}$map $t]
    if {$d eq $t} { error "damage of cells/$cell/${cell}_$k.lib left it unchanged" }
    writefile $::root/build/char/dmg_seqlib/${cell}_$k.lib $d
}
# a value of the table row a driver ramp gives, at a related ramp (the row
# named by the table's rows comment), moved by dv; with scale, that row's
# index_1 multiplied by it
proc move_point {type de ramp rel dv scale t} {
    set a [string first "timing_type : $type;" $t]
    set a [string first "${de}_constraint (" $t $a]
    set e [string first "\n        \}" $t $a]
    set g [string range $t $a $e]
    regexp {/\* rows: driver input ramps ([^*]*) ns \*/} $g -> ramps
    set r [lsearch -exact [lmap x [split $ramps ,] {string trim $x}] $ramp]
    regexp {index_2 \("([^"]*)"\);} $g -> i2
    set c [lsearch -exact [lmap x [split $i2 ,] {string trim $x}] $rel]
    if {$r < 0 || $c < 0} { return $t }
    regexp {index_1 \("([^"]*)"\);} $g m1 i1
    set i1 [lmap x [split $i1 ,] {string trim $x}]
    lset i1 $r [char::fmt [expr {[lindex $i1 $r]*$scale}]]
    set v [string first "values (" $g]
    set rows [regexp -all -inline -indices {"[^"]*"} [string range $g $v end]]
    lassign [lindex $rows $r] r0 r1
    set row [split [string trim [string range $g $v+$r0 $v+$r1] \"] ,]
    lset row $c " [char::fmt [expr {[string trim [lindex $row $c]] + $dv}]]"
    set g [string replace $g $v+$r0 $v+$r1 "\"[string trimleft [join $row ,]]\""]
    set g [string map [list $m1 "index_1 (\"[join $i1 {, }]\");"] $g]
    return [string replace $t $a $e $g]
}
proc halve_pulse {t} {
    regexp {min_pulse_width_high : ([0-9.eE+-]+);} $t -> w
    return [string map [list "min_pulse_width_high : $w;" "min_pulse_width_high : [char::fmt [expr {$w/2.0}]];"] $t]
}
proc double_pulse {t} {
    regexp {min_pulse_width_high : ([0-9.eE+-]+);} $t -> w
    return [string map [list "min_pulse_width_high : $w;" "min_pulse_width_high : [char::fmt [expr {$w*2.0}]];"] $t]
}
test "damage: a lat_we_1 Liberty whose min_pulse_width is halved (optimistic) or doubled (loose) fails the re-simulation gate" {
    set k tt_025C_1v80
    foreach {dmg want} {halve_pulse {fails at the Liberty's own value} double_pulse {still passes}} {
        seq_damaged_lib lat_we_1 $k $dmg
        lassign [run tclsh $::root/char/seqcheck.tcl -lib $::root/build/char/dmg_seqlib/%c_%k.lib -points pulse $k $::root/build/char/dmg_seqlib/$dmg lat_we_1] code out
        expect {$code == 1 && [regexp "min_pulse_width_high of WE \[^:\]*: $want" $out]} "$dmg: $out"
    }
}
test "damage: a lat_we_1 Liberty whose setup_falling centre is 100 ps more optimistic fails the re-simulation gate" {
    set k tt_025C_1v80
    # the centre: driver ramp and related ramp 0.1225 ns (char::slews 3)
    seq_damaged_lib lat_we_1 $k {move_point setup_falling rise 0.1225 0.1225 -0.1 1.0}
    lassign [run tclsh $::root/char/seqcheck.tcl -lib $::root/build/char/dmg_seqlib/%c_%k.lib -points 3,3 $k $::root/build/char/dmg_seqlib/setup lat_we_1] code out
    expect {$code == 1 && [regexp {setup_falling rise_constraint of D \(driver ramp 0.1225 ns, related ramp 0.1225 ns\) [^:]*: fails at the Liberty's own value} $out]} "earlier setup: $out"
}
test "damage: a lat_we_1 tt Liberty with one corner of a setup table 30 ps more optimistic and its row's index_1 30 % off fails the re-simulation at that point" {
    set k tt_025C_1v80
    # the point driver ramp 0.6507 ns, related ramp 0.01 ns (char::slews 5 and 0)
    seq_damaged_lib lat_we_1 $k {move_point setup_falling rise 0.6507 0.01 -0.03 1.3}
    lassign [run tclsh $::root/char/seqcheck.tcl -lib $::root/build/char/dmg_seqlib/%c_%k.lib -points 5,0 $k $::root/build/char/dmg_seqlib/corner lat_we_1] code out
    set what {setup_falling rise_constraint of D \(driver ramp 0.6507 ns, related ramp 0.01 ns\) [^:]*}
    expect {$code == 1 && [regexp "$what: fails at the Liberty's own value" $out]} "value 30 ps optimistic: $out"
    expect {[regexp "$what: the driver gives a slew of \[^,\]*, the row's index_1 says" $out]} "index_1 30 % off: $out"
}

# --- the gate's limits, exactly: a model cell in place of ngspice -------------
# char/seqcheck.tcl's own code (Liberty tables, targets, aiming, verdicts) runs
# on lat_we_1's committed tt Liberty with a model in place of the simulation:
# a candidate passes when its pin figure is at or above the model's boundary
# for that figure, the pin figure is the driver's input offset plus a delay
# the gate must calibrate away, and the slew at the pin is the model's.  The
# stated limits are typed here, not read from the gate: the edge at the
# value + 2 ps must pass, max(10 ps, 10 %) inside the value must fail, the
# slew within 8 % + 1 ps of index_1.  One figure at a time is put 1.2 times
# its limit past (flagged, alone) or 0.8 times inside (passes); every other
# figure has its boundary 2 ps below its value (a good Liberty).
source $root/char/seqcheck.tcl
namespace eval seqt {
    variable truth {}       ;# figure key -> {boundary slew}
    variable delay 0.0371   ;# ns: the model driver's delay
    variable lib $::root/cells/lat_we_1/lat_we_1_tt_025C_1v80.lib
}
# the limits as stated (ns)
proc seqt::stated_late {} { return 0.002 }
proc seqt::stated_inside {lv} { return [expr {max(0.010, 0.10*abs($lv))}] }
proc seqt::stated_slew {idx1} { return [expr {0.08*$idx1 + 0.001}] }

# the model's answer for candidate {make x}: {pass pin-figure slew}
proc seqt::model {make x} {
    variable truth; variable delay
    set key [expr {[lindex $make 0] eq "char::seq::pulse_make" ? "pulse" : [lrange $make 4 7]}]
    lassign [dict get $truth $key] b sl
    set fig [expr {$x + $delay}]
    return [list [expr {$fig >= $b}] $fig $sl]
}
# the gate at -points POINTS with the model in place of ngspice: {figures problems}
proc seqt::gate {points} {
    rename ::seqcheck::run_at ::seqt::real_run_at
    rename ::seqcheck::run_batch ::seqt::real_run_batch
    proc ::seqcheck::run_at {cell S make xs dir} { lmap x $xs { ::seqt::model $make $x } }
    proc ::seqcheck::run_batch {cell S runs tstop dir} { lmap r $runs { ::seqt::model {*}$r } }
    try {
        return [::seqcheck::check tt_025C_1v80 $::root/build/char/seqt lat_we_1 "" $points]
    } finally {
        rename ::seqcheck::run_at ""; rename ::seqcheck::run_batch ""
        rename ::seqt::real_run_at ::seqcheck::run_at; rename ::seqt::real_run_batch ::seqcheck::run_batch
    }
}
# the figures the gate checks at driver ramp ds, related ramp rs (and, with
# pulse 1, the pulse width): key -> {what value index_1}, read off the
# committed Liberty
proc seqt::figures {ds rs pulse} {
    variable lib
    set S [char::load_spec lat_we_1]
    set pins [seqcheck::lib_pins [char::readfile $lib] lat_we_1]
    set out {}
    foreach q [dict get $S seq] {
        set pin [dict get $q pin]; set pt [dict get $pins $pin]
        if {[dict get $q kind] eq "pulse"} {
            if {!$pulse} continue
            regexp [format {min_pulse_width_%s : ([-0-9.eE+]+);} [dict get $q level]] $pt -> lv
            dict set out pulse [list "min_pulse_width_[dict get $q level] of $pin" $lv ""]
            continue
        }
        foreach chk [dict get $q checks] {
            foreach de {rise fall} {
                set T [seqcheck::lib_table $pt [dict get $q related] ${chk}_[dict get $q edge] $de]
                set r [lsearch -exact [dict get $T ramps] $ds]; set c [lsearch -exact [dict get $T idx2] $rs]
                set i1 [expr {$chk eq [lindex [dict get $q checks] 0] && $c == 0 ? [lindex [dict get $T idx1] $r] : ""}]
                dict set out [list $chk $de $ds $rs] [list "${chk}_[dict get $q edge] ${de}_constraint of $pin (driver ramp $ds ns, related ramp $rs ns)" \
                    [lindex [dict get $T values] $r $c] $i1]
            }
        }
    }
    return $out
}
# a good cell for FIGS: every boundary 2 ps below its value, the slew index_1
proc seqt::good {figs} {
    dict map {k f} $figs { lassign $f - lv i1; list [expr {$lv - 0.002}] $i1 }
}
# the gate's problems with figure KEY's boundary at b (slew sl), the rest good
proc seqt::problems {points figs key b sl} {
    variable truth [dict replace [good $figs] $key [list $b $sl]]
    lassign [gate $points] n bad
    if {$n != [dict size $figs]} { error "the gate checked $n figures, the model knows [dict size $figs]" }
    return $bad
}
# the cases at one table point: each figure's boundary 1.2 / 0.8 times the
# stated limit past / inside, on the optimistic side (the value + 2 ps) and
# the loose one (max(10 ps, 10 %) inside); returns what went wrong
proc seqt::edge_cases {points ds rs} {
    set figs [figures $ds $rs [expr {$points eq "centre"}]]
    set bad {}
    lassign [gate_good $points $figs] n b0
    if {[llength $b0]} { lappend bad "good Liberty flagged: $b0" }
    dict for {key f} $figs {
        lassign $f what lv i1
        foreach {side k want} {late 1.2 "fails at the Liberty's own value" late 0.8 "" loose 1.2 "still passes at" loose 0.8 ""} {
            set b [expr {$side eq "late" ? $lv + $k*[stated_late] : $lv - $k*[stated_inside $lv]}]
            set got [problems $points $figs $key $b $i1]
            if {$want eq "" ? [llength $got] : [llength $got] != 1 || ![string match "lat_we_1 $what *: $want*" [lindex $got 0]]} {
                lappend bad "$what [char::fmt $lv], boundary $side [char::fmt $b] ($k x the limit): {$got}"
            }
        }
    }
    return $bad
}
proc seqt::gate_good {points figs} {
    variable truth [good $figs]
    return [gate $points]
}
test "seqcheck limits (model cell): each setup/hold rise/fall figure and the pulse width, the boundary 2.4 ps beyond the value or 1.2 x max(10 ps, 10 %) inside it, is flagged alone; 1.6 ps and 0.8 x pass (10 % at the centre, 10 ps at driver 0.1225 / related 0.01 ns)" {
    set bad [concat [seqt::edge_cases centre 0.1225 0.1225] [seqt::edge_cases 3,0 0.1225 0.01]]
    expect {![llength $bad]} "[llength $bad] case(s): [join $bad {; }]"
}
test "seqcheck limits (model cell): a driver slew at the pin 1.2 x (8 % + 1 ps) off index_1, faster or slower, is flagged alone on that table; 0.8 x passes" {
    set figs [seqt::figures 0.1225 0.01 0]
    set bad {}
    set n 0
    dict for {key f} $figs {
        lassign $f what lv i1
        if {$i1 eq ""} continue
        incr n
        foreach {k want} {1.2 1 0.8 0} {
            foreach side {1 -1} {
                set sl [expr {$i1 + $side*$k*[seqt::stated_slew $i1]}]
                set got [seqt::problems 3,0 $figs $key [expr {$lv - 0.002}] $sl]
                if {$want ? [llength $got] != 1 || ![string match "lat_we_1 $what *: the driver gives a slew of*" [lindex $got 0]] : [llength $got]} {
                    lappend bad "$what: slew [char::fmt $sl] against index_1 $i1: {$got}"
                }
            }
        }
    }
    expect {$n == 2} "$n tables with a measured index_1 at this point, want 2 (setup rise and fall)"
    expect {![llength $bad]} "[llength $bad] case(s): [join $bad {; }]"
}

# --- the same limits on the real cell (ngspice) ---------------------------------
# lat_we_1 at tt, setup_falling rise_constraint of D at the table's centre.
# The boundary at the pin through the gate's own run_batch: 17 candidates
# 2.5 ps apart bracket it, 17 more across that bracket (0.16 ps apart) find
# the zone where pass and fail mix (ngspice places an edge on its time steps:
# seen 0.18 ps wide, passes and fails interleaved).  The committed Liberty
# with that one value put 1.2 / 0.8 times a stated limit beyond / inside the
# zone, optimistic (2 ps) and loose (max(10 ps, 10 %)); the gate at that
# point (-points 3,3, every other figure as committed) must flag the 1.2
# cases on that figure alone and pass the 0.8 ones.
proc seqt::real_boundary {} {
    set k tt_025C_1v80
    set seqcheck::corner $k
    set S [char::load_spec lat_we_1]
    set q [lindex [lmap x [dict get $S seq] {expr {[dict get $x kind] ne "pulse" ? $x : [continue]}}] 0]
    set make [list char::seq::constraint_make $k $S $q setup rise 0.1225 0.1225]
    set tstop [char::seq::tstop $S $k]
    set dir $::root/build/char/seqt_real
    lassign [dict get [seqt::figures 0.1225 0.1225 0] {setup rise 0.1225 0.1225}] - lv
    lassign [lindex [seqcheck::run_batch lat_we_1 $S [list [list $make $lv]] $tstop $dir/cal] 0] - f0
    set lo [expr {2*$lv - $f0 - 0.02}]; set step 0.0025
    set ks {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    # the bracket: every candidate below it fails, every one above passes
    set xs [lmap i $ks {expr {$lo + $i*$step}}]
    set res [seqcheck::run_batch lat_we_1 $S [lmap x $xs {list $make $x}] $tstop $dir/r1]
    set ps [lmap r $res {lindex $r 0}]
    set i [lsearch -exact $ps 1]
    if {$i < 1 || [lsearch -exact [lrange $ps $i end] 0] >= 0} { error "no bracket: [lmap x $xs r $res {list $x $r}]" }
    # across the bracket: the zone from the lowest passing to the highest failing figure
    set lo [lindex $xs $i-1]
    set xs [lmap i $ks {expr {$lo + $i*$step/16.0}}]
    set res [concat [list [lindex $res $i-1] [lindex $res $i]] [seqcheck::run_batch lat_we_1 $S [lmap x $xs {list $make $x}] $tstop $dir/r2]]
    set pf [lmap r $res {expr {[lindex $r 0] ? [lindex $r 1] : [continue]}}]
    set ff [lmap r $res {expr {[lindex $r 0] ? [continue] : [lindex $r 1]}}]
    return [list [tcl::mathfunc::min {*}$pf] [tcl::mathfunc::max {*}$ff] $lv]
}
test "seqcheck limits (ngspice, lat_we_1 tt centre setup rise): the value 2.4 ps optimistic or 1.2 x max(10 ps, 10 %) loose is flagged alone; 1.6 ps and 0.8 x pass" {
    # b_lo: the lowest figure that passed, b_hi: the highest that failed
    lassign [seqt::real_boundary] b_lo b_hi lv
    expect {$b_hi - $b_lo < 0.0003} "pass and fail mix from [char::fmt $b_lo] to [char::fmt $b_hi] ns, more than 0.3 ps"
    set what {setup_falling rise_constraint of D \(driver ramp 0.1225 ns, related ramp 0.1225 ns\)}
    set bad {}
    foreach {side f want} {late 1.2 "fails at the Liberty's own value" late 0.8 "" loose 1.2 "still passes at" loose 0.8 ""} {
        # the value whose stated limit puts the zone f times it away: a past
        # case beyond the whole zone, an inside one with the zone inside it
        set b [expr {($side eq "late") == ($f > 1) ? $b_lo : $b_hi}]
        set v [expr {$side eq "late" ? $b - $f*0.002 : max($b + $f*0.010, $b/(1.0 - $f*0.10))}]
        seq_damaged_lib lat_we_1 tt_025C_1v80 [list move_point setup_falling rise 0.1225 0.1225 [expr {$v - $lv}] 1.0]
        lassign [run tclsh $::root/char/seqcheck.tcl -lib $::root/build/char/dmg_seqlib/%c_%k.lib -points 3,3 tt_025C_1v80 $::root/build/char/dmg_seqlib/real_$side$f lat_we_1] code out
        set probs [lsearch -all -inline [split $out \n] {lat_we_1 *}]
        if {$want eq "" ? $code != 0 : $code != 1 || [llength $probs] != 1 || ![regexp "^lat_we_1 $what \[^:\]*: $want" [lindex $probs 0]]} {
            lappend bad "$side $f: value [char::fmt $v] (zone [char::fmt $b_lo] .. [char::fmt $b_hi]): $out"
        }
    }
    expect {![llength $bad]} [join $bad {; }]
}
