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
