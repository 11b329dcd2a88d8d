# Views gates (issue 6, corners issue 14): Liberty, Verilog, XOR against the kit.
# `make check` regenerates the first corner of char/corners.tcl (tt)
# (build/char/check/tt_025C_1v80/) with the sequential searches left out (their
# groups are re-simulated at every point by char/seqcheck.tcl, tests/seq.test.tcl;
# mk/char.mk); the other corners are re-simulated at selected points by
# mk/chargate.mk's jobs (char/verify.tcl points), whose verdicts are read here.
# Each gate is shown to fail on a damaged input.
source $root/char/char.tcl
source $root/char/libcmp.tcl

set CHAR_CORNERS [dict keys $char::corners]
set char_cells [lsort [lmap sf [glob -nocomplain $root/char/specs/*.tcl] {file rootname [file tail $sf]}]]
set char_cells [lmap c $char_cells {expr {[file exists $root/cells/$c/$c.tcl] ? $c : [continue]}}]
# the cells whose spec has a state group (ff or latch): mk/chargate.mk's SEQ_CELLS
set seq_cells [lmap c $char_cells {expr {[regexp -line {^(ff|latch) } [readfile $root/char/specs/$c.tcl]] ? $c : [continue]}}]
set char_all [lsort [lmap d [glob -directory $root/cells -type d *] {
    expr {[file exists $d/[file tail $d].tcl] ? [file tail $d] : [continue]}
}]]

test "char: every cell in cells/ has a characterization spec" {
    set miss [lmap c $char_all {expr {[file exists $root/char/specs/$c.tcl] ? [continue] : $c}}]
    expect {![llength $miss]} "no char/specs/<cell>.tcl for: $miss"
}

# --- every corner's merged Liberty (issue 14): sta reads it with no warning,
# it holds every characterized cell and nothing else, its operating conditions
# are the corner's definition (char/corners.tcl), and each cell has as many
# leakage_power (one per input state), timing and internal_power groups as at
# tt (so no corner lost a state or an arc) ------------------------------------
proc sta_read {lib} {
    set s $::root/build/char/sta_read.tcl
    writefile $s "read_liberty $lib\nforeach c \[get_lib_cells */*\] { puts \"STA_CELL \[get_name \$c\]\" }\nexit\n"
    lassign [run sta -no_splash -exit $s] code out
    return $out
}
# cell -> {leakage_power timing internal_power} group counts of a Liberty text
proc lib_group_counts {text} {
    set n [dict create]
    foreach part [lrange [split [string map [list "\n  cell (" \x01] $text] \x01] 1 end] {
        regexp {^(\S+)\)} $part -> c
        dict set n $c [lmap g {leakage_power timing internal_power} {regexp -all "\n\\s+$g \\(" $part}]
    }
    return $n
}
proc corner_lib_problems {lib corner cells} {
    set bad {}
    set out [sta_read $lib]
    if {[regexp -nocase -line {^.*(warning|error).*$} $out l]} { lappend bad "sta: $l" }
    set seen [lsort [lmap {- c} [regexp -all -inline -line {^STA_CELL (\S+)$} $out] {set c}]]
    foreach c $cells { if {$c ni $seen} { lappend bad "cell $c missing" } }
    foreach c $seen { if {$c ni $cells} { lappend bad "cell $c has no spec" } }
    set text [readfile $lib]
    set C [char::corner $corner]
    foreach {attr key} {nom_temperature temp nom_voltage vdd} {
        if {![regexp "\n  $attr : (\\S+);" $text -> v] || $v != [dict get $C $key]} {
            lappend bad "$attr [expr {[info exists v] ? $v : {-}}], corner $corner says [dict get $C $key]"
        }
    }
    set ref [lib_group_counts [readfile $::root/lib/nodelint_tt_025C_1v80.lib]]
    dict for {c n} [lib_group_counts $text] {
        if {[dict exists $ref $c] && $n ne [dict get $ref $c]} {
            lappend bad "$c: leakage_power/timing/internal_power groups $n, at tt [dict get $ref $c]"
        }
    }
    return $bad
}
foreach k $CHAR_CORNERS {
    test "char: lib/nodelint_$k.lib: sta reads it with no warning, every characterized cell, corner's conditions, leakage per state and internal power per arc as at tt" [list apply {{k cells} {
        set bad [corner_lib_problems $::root/lib/nodelint_$k.lib $k $cells]
        expect {![llength $bad]} "[llength $bad] problem(s): [join [lrange $bad 0 3] {; }]"
    }} $k $char_cells]
}
# one cell group cut out of a Liberty text
proc lib_without_cell {text c} {
    set a [string first "\n  cell ($c) \{" $text]
    set b [string first "\n  \}\n" $text $a]
    return [string replace $text $a [expr {$b + 4}]]
}
test "damage: a corner's Liberty without one cell, or with another corner's conditions, or a lost leakage state is flagged" {
    set k [lindex $::CHAR_CORNERS end]
    set t [readfile $::root/lib/nodelint_$k.lib]
    set bad [lib_without_cell $t nand2_1]
    expect {[string length $bad] < [string length $t]} "no nand2_1 to cut"
    writefile $::root/build/char/dmg_corner/miss.lib $bad
    set p [corner_lib_problems $::root/build/char/dmg_corner/miss.lib $k $::char_cells]
    expect {$p eq {{cell nand2_1 missing}}} "cut nand2_1: $p"
    # the same file read as another corner's (one of another temperature and
    # supply): both conditions flagged
    set C [char::corner $k]
    foreach o $::CHAR_CORNERS {
        set O [char::corner $o]
        if {[dict get $O temp] != [dict get $C temp] && [dict get $O vdd] != [dict get $C vdd]} break
    }
    set p [corner_lib_problems $::root/lib/nodelint_$k.lib $o $::char_cells]
    expect {[llength $p] == 2 && [string match nom_temperature* [lindex $p 0]]} "$k's file read as $o: $p"
    # one leakage_power group of inv_1 dropped
    set bad [regsub {(\n  cell \(inv_1\) \{.*?)\n    leakage_power \(\) \{\n[^\}]*\}} $t {\1}]
    expect {$bad ne $t} "no inv_1 leakage state to drop"
    writefile $::root/build/char/dmg_corner/leak.lib $bad
    set p [corner_lib_problems $::root/build/char/dmg_corner/leak.lib $k $::char_cells]
    expect {[llength $p] == 1 && [string match {inv_1: leakage_power*} [lindex $p 0]]} "dropped leakage state: $p"
}
test "damage: sta's complaint about a broken Liberty is seen (misspelt timing_sense)" {
    set t [readfile $root/lib/nodelint_tt_025C_1v80.lib]
    set bad [regsub {timing_sense : negative_unate;} $t {timing_sense : negative_unat;}]
    expect {$bad ne $t} "nothing to damage"
    writefile $root/build/char/dmg_sense.lib $bad
    set out [sta_read $root/build/char/dmg_sense.lib]
    expect {[regexp -nocase {warning|error} $out]} "sta said nothing about timing_sense negative_unat: $out"
}

# --- Liberty content: pg_pins, area from the LEF, footprint, physical cells --
# the text of cell C's group in a merged Liberty ("" if none): from its
# header to the first closing brace at the cell's own indentation (a
# non-greedy regexp over the whole file took minutes per corner)
proc lib_cell_body {text c} {
    set a [string first "\n  cell ($c) \{" $text]
    if {$a < 0} { return "" }
    set e [string first "\n  \}" $text $a+1]
    if {$e < 0} { return "" }
    return [string range $text $a $e]
}
proc lib_attr_problems {text cells} {
    set bad {}
    foreach c $cells {
        set body [lib_cell_body $text $c]
        if {$body eq ""} { lappend bad "$c: no cell group"; continue }
        lassign [char::lef_size $c] w h
        if {![regexp {area : (\S+);} $body -> a] || abs($a - $w*$h) > 1e-3} { lappend bad "$c: area [expr {[info exists a] ? $a : {-}}] vs LEF $w x $h" }
        foreach {p t} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
            if {![regexp "pg_pin \\($p\\) \\x7b\\s*pg_type : $t;" $body]} { lappend bad "$c: pg_pin $p ($t) missing" }
        }
        if {![regexp {cell_footprint : "\S+";} $body]} { lappend bad "$c: no cell_footprint" }
        set S [char::load_spec $c]
        switch -- [dict get $S physical] {
            tap - filler - decap {
                if {![regexp {dont_use : true;} $body] || ![regexp {dont_touch : true;} $body]} { lappend bad "$c: physical cell without dont_use/dont_touch" }
            }
            tie { if {![regexp {dont_touch : true;} $body]} { lappend bad "$c: tie cell without dont_touch" } }
        }
    }
    return $bad
}
test "char: merged Liberty has pg_pins, LEF area, footprint, dont_use/dont_touch on tap/fill/decap/tie" {
    foreach k $::CHAR_CORNERS {
        set bad [lib_attr_problems [readfile $::root/lib/nodelint_$k.lib] $::char_cells]
        expect {![llength $bad]} "$k: [join [lrange $bad 0 4] {; }]"
    }
}
test "damage: a Liberty area off the LEF size and a missing dont_use are flagged" {
    set t [readfile $root/lib/nodelint_tt_025C_1v80.lib]
    set bad [regsub {(cell \(inv_1\) \{\n    area : )\S+;} $t {\1 8.1;}]
    set bad [regsub {(cell \(tap\) \{\n    area : \S+;\n    cell_footprint : "tap";\n(?:    /\*[^\n]*\*/\n)?)    dont_use : true;\n} $bad {\1}]
    set p [lib_attr_problems $bad {inv_1 tap}]
    expect {[llength $p] == 2} "expected 2 problems (inv_1 area, tap dont_use), got: $p"
}

# the cells whose group in a merged Liberty text differs from the merge of the
# committed per-cell files (char/merge.tcl)
proc merge_problems {text k cells} {
    set m $::root/build/char/merge_$k.lib
    lassign [run tclsh $::root/char/merge.tcl $k $m {*}$cells] code out
    if {$code != 0} { return [list "merge $k: $out"] }
    set want [readfile $m]
    if {[string trim $want] eq [string trim $text]} { return {} }
    set bad {}
    foreach c $cells {
        set a [string first "\n  cell ($c) \{" $want]; set b [string first "\n  \}\n" $want $a]
        set x [string first "\n  cell ($c) \{" $text]; set y [string first "\n  \}\n" $text $x]
        if {$x < 0 || [string range $want $a $b] ne [string range $text $x $y]} { lappend bad "$c differs from cells/$c/${c}_$k.lib" }
    }
    if {![llength $bad]} { lappend bad "header differs from char::lib_header" }
    return $bad
}
foreach k $CHAR_CORNERS {
    test "char: committed lib/nodelint_$k.lib is the merge of the committed per-cell Liberty files" [list apply {{k} {
        lassign [run git -C $::root show HEAD:lib/nodelint_$k.lib] code committed
        expect {$code == 0} "lib/nodelint_$k.lib not committed"
        set bad [merge_problems $committed $k $::char_cells]
        expect {![llength $bad]} [join [lrange $bad 0 3] {; }]
    }} $k]
}
# one leakage value (the first state of CELL) times 10
proc leak_times10 {text c} {
    set a [string first "\n  cell ($c) \{" $text]
    set v [string first "      value : " $text $a]
    set e [string first ";" $text $v]
    set x [string range $text [expr {$v + 14}] [expr {$e - 1}]]
    return [string replace $text [expr {$v + 14}] [expr {$e - 1}] [char::fmt [expr {$x * 10}]]]
}

# --- editing one Liberty text (one cell's file) for the damage tests ---------
# the character range of the values block of table TBL in the timing (or
# internal_power) group of output PIN related to REL (the N-th such group)
proc lib_values_range {text pin rel tbl {n 0}} {
    set a [string first "\n    pin ($pin) \{" $text]
    if {$a < 0} { error "no pin $pin" }
    set end [string first "\n    pin (" $text [expr {$a + 1}]]
    if {$end < 0} { set end [string length $text] }
    # the groups of the pin related to REL that hold TBL, in order
    set k 0; set at $a
    while {[set at [string first "related_pin : \"$rel\";" $text $at]] >= 0 && $at < $end} {
        set next [string first "related_pin : \"" $text [expr {$at + 1}]]
        if {$next < 0 || $next > $end} { set next $end }
        set t [string first "\n        $tbl (" $text $at]
        if {$t >= 0 && $t < $next} {
            if {$k == $n} {
                set v [string first "values (" $text $t]
                return [list $v [string first ");" $text $v]]
            }
            incr k
        }
        set at [expr {$at + 1}]
    }
    error "no $tbl in group $n of $pin related to $rel"
}
# the table as a list of rows
proc lib_table {text pin rel tbl {n 0}} {
    lassign [lib_values_range $text $pin $rel $tbl $n] v e
    return [lmap {- row} [regexp -all -inline {"([^"]*)"} [string range $text $v $e]] { split [string map {" " ""} $row] , }]
}
# the text with entry [r,c] of the table (r, c: rows and columns of the file)
# set by `cmd` (a command prefix on the old value), or every entry (r = *)
proc lib_map_entry {text pin rel tbl r c cmd {n 0}} {
    lassign [lib_values_range $text $pin $rel $tbl $n] v e
    set rows [lib_table $text $pin $rel $tbl $n]
    set out {}
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set row [lindex $rows $i]
        for {set j 0} {$j < [llength $row]} {incr j} {
            if {$r eq "*" || ($i == $r && $j == $c)} { lset row $j [char::fmt [{*}$cmd [lindex $row $j]]] }
        }
        lappend out "\"[join $row {, }]\""
    }
    return [string replace $text $v $e "values ( \\\n            [join $out ", \\\n            "] )"]
}
proc times {f x} { expr {$x * $f} }
proc setto {y x} { return $y }
# a named attribute (capacitance, cell_leakage_power, ...) of PIN ("" for the
# cell's own) set by `cmd`
proc lib_map_attr {text pin attr cmd} {
    set a [expr {$pin eq "" ? 0 : [string first "\n    pin ($pin) \{" $text]}]
    if {$a < 0} { error "no pin $pin" }
    if {![regexp -indices -start $a "\n\\s+$attr : (\[^;\]+);" $text -> r]} { error "no $attr" }
    set x [string range $text {*}$r]
    return [string replace $text {*}$r [char::fmt [{*}$cmd $x]]]
}

# The stated tolerance of the regeneration gates (README, "Characterization
# gates"; char/libcmp.tcl char::regen_tol): 2 % of the larger figure plus a
# floor per kind.  The limit tests below build their damaged figures from
# these stated numbers, not from the variable, so a loosened gate fails them.
set STATED_TOL {rel 0.02 time 0.0001 energy 0.000001 cap 0.00001 leak 0.001}
# factors that put V just past (q = 1.25) or just inside (q = 0.75) a limit
# of rel * max(|x|,|v|) + floor, upward (up 1) or downward (up 0)
proc limit_factor {v rel floor q up} {
    set v [expr {abs($v)}]
    if {$up} { return [expr {1 + $q * ((1 + $floor/$v)/(1 - $rel) - 1)}] }
    return [expr {1 - $q * ($rel + $floor/$v)}]
}

# --- the Liberty of every corner equals make check's regeneration ----------
# (issue 20: make check regenerates every corner; the ss and ff files were
# held to three re-simulated points of each table only)
# verify.tcl -noseq full at corner k on a copy of cell c's file made by cmd
# from the file of make check's own regeneration (so that a figure just inside
# the limit stays inside: the damage is the only difference)
proc regen_verdict {k c tag cmd} {
    set d $::root/build/char/check/$k
    set t [readfile $d/$c.lib]
    set bad [{*}$cmd $t]
    if {$bad eq $t} { error "damage $tag left $c's Liberty unchanged" }
    writefile $::root/build/char/dmg_regen/$tag/${c}_$k.lib $bad
    return [run tclsh $::root/char/verify.tcl -noseq -ref $::root/build/char/dmg_regen/$tag/%c_%k.lib full $k $d $c]
}
foreach k $CHAR_CORNERS {
    test "char: committed $k Liberty equals make check's regeneration of every cell (every word; every figure within 2 % + floors: char::same_value; sequential groups left out)" [list apply {{k} {
        set d $::root/build/char/check/$k
        expect {[file exists $d/stamp]} "$d/stamp missing: make check did not characterize $k"
        lassign [run tclsh $::root/char/verify.tcl -noseq full $k $d {*}$::char_cells] code out
        expect {$code == 0} $out
    }} $k]
}
test "damage (case c-corner-liberty): the checker's ss files, nand2_1 cell_fall \[2,4\] halved and and2_1 timing_sense flipped, each fail the ss comparison naming the cell and the entry" {
    set k ss_100C_1v60
    set f $::root/tests/fixtures/cases/c-corner-liberty
    foreach {c want} {
        nand2_1 {nand2_1 pin Y timing A->Y cell_fall \[2,4\]: committed 0.10369}
        and2_1  {and2_1 pin X timing A->X timing_sense: committed 'negative_unate'}
    } {
        lassign [run tclsh $::root/char/verify.tcl -noseq -ref $f/%c_%k.lib full $k $::root/build/char/check/$k $c] code out
        expect {$code == 1 && [regexp $want $out]} "$c: exit $code, wanted '$want': $out"
    }
}
test "damage: at every corner one entry of each kind of table, a function, a sense and a limit of inv_1 changed are each named by the comparison" {
    foreach k $::CHAR_CORNERS {
        foreach {tag cmd want} {
            fall66 {lib_map_entry_ Y A cell_fall 6 6 {times 0.5}} {cell_fall \[6,6\]}
            rtr00  {lib_map_entry_ Y A rise_transition 0 0 {times 1.5}} {rise_transition \[0,0\]}
            pow33  {lib_map_entry_ Y A rise_power 3 3 {times 2}} {rise_power \[3,3\]}
            func   {string_map_ {function : "(!A)";} {function : "(A)";}} {function: committed}
            sense  {string_map_ {timing_sense : negative_unate;} {timing_sense : positive_unate;}} {timing_sense: committed}
            maxcap {regsub_ {max_capacitance : [0-9.]+;} {max_capacitance : 0.3;}} {max_capacitance: committed}
        } {
            lassign [regen_verdict $k inv_1 $k$tag $cmd] code out
            expect {$code == 1 && [regexp "inv_1 .*$want" $out]} "$k $tag: exit $code: $out"
        }
    }
}
proc lib_map_entry_ {pin rel tbl r c cmd t} { lib_map_entry $t $pin $rel $tbl $r $c $cmd }
proc string_map_ {a b t} { string map [list $a $b] $t }
proc regsub_ {re sub t} { regsub $re $t $sub }
test "limits: the regeneration comparison fails a delay, a transition, an energy, a capacitance and a leakage just past the stated 2 % + floor on either side, and passes them just inside" {
    set k tt_025C_1v80
    set t [readfile $::root/build/char/check/$k/inv_1.lib]
    set cases {}
    foreach {what kind get put} {
        cell_rise       time   {lib_table_at Y A cell_rise 3 3}        {lib_map_entry_ Y A cell_rise 3 3}
        fall_transition time   {lib_table_at Y A fall_transition 3 3}  {lib_map_entry_ Y A fall_transition 3 3}
        rise_power      energy {lib_table_at Y A rise_power 3 3}       {lib_map_entry_ Y A rise_power 3 3}
        capacitance     cap    {lib_attr_at A rise_capacitance}        {lib_map_attr_ A rise_capacitance}
        leakage         leak   {lib_attr_at "" cell_leakage_power}     {lib_map_attr_ "" cell_leakage_power}
    } {
        set v [{*}$get $t]
        set rel [dict get $::STATED_TOL rel]; set fl [dict get $::STATED_TOL $kind]
        foreach {up q want} {1 1.25 1 0 1.25 1 1 0.75 0 0 0.75 0} {
            set f [limit_factor $v $rel $fl $q $up]
            lassign [regen_verdict $k inv_1 lim_${what}_${up}_$q [concat $put [list [list times $f]]]] code out
            expect {$code == $want} "$what x[format %.5f $f] ([expr {$want ? "past" : "inside"}] the limit): exit $code: $out"
            if {$want} { expect {[regexp "inv_1 .*(${what}|$kind|capacitance|leakage)" $out]} "$what: the failure does not name it: $out" }
        }
    }
}
proc lib_table_at {pin rel tbl r c t} { lindex [lib_table $t $pin $rel $tbl] $r $c }
proc lib_attr_at {pin attr t} {
    set a [expr {$pin eq "" ? 0 : [string first "\n    pin ($pin) \{" $t]}]
    regexp -start $a "\n\\s+$attr : (\[^;\]+);" $t -> x
    return $x
}
proc lib_map_attr_ {pin attr cmd t} { lib_map_attr $t $pin $attr $cmd }
test "limits: a run over three cells with one figure of one cell past the limit names that cell alone" {
    set k tt_025C_1v80
    set d $::root/build/char/check/$k
    set dd $::root/build/char/dmg_regen/one_of_three
    foreach c {inv_1 inv_2 nand2_1} { writefile $dd/${c}_$k.lib [readfile $d/$c.lib] }
    writefile $dd/inv_2_$k.lib [lib_map_entry [readfile $d/inv_2.lib] Y A cell_fall 3 3 {times 1.04}]
    lassign [run tclsh $::root/char/verify.tcl -noseq -ref $dd/%c_%k.lib full $k $d inv_1 inv_2 nand2_1] code out
    set lines [lmap l [split $out \n] {expr {[regexp {^  } $l] ? $l : [continue]}}]
    expect {$code == 1 && [llength $lines] == 1 && [regexp {inv_2 pin Y timing A->Y cell_fall \[3,3\]} [lindex $lines 0]]} "exit $code: $out"
}
test "damage: one leakage value off by 10x in one corner's files is caught (merged file: the merge check; per-cell file: the corner's regeneration)" {
    set k [lindex $::CHAR_CORNERS end]
    set bad [leak_times10 [readfile $::root/lib/nodelint_$k.lib] inv_1]
    expect {$bad ne [readfile $::root/lib/nodelint_$k.lib]} "no inv_1 leakage to damage"
    set p [merge_problems $bad $k $::char_cells]
    expect {$p eq [list "inv_1 differs from cells/inv_1/inv_1_$k.lib"]} "merged file: $p"
    lassign [regen_verdict $k inv_1 leak10 {apply {t { leak_times10 $t inv_1 }}}] code out
    expect {$code == 1 && [regexp {inv_1 leakage_power value: committed} $out]} "regeneration comparison missed the 10x leakage: $out"
}
# a dfxtp_1 Liberty of make check's tt regeneration with one value changed by
# `map` (a command prefix on the text): verify.tcl -noseq full's verdict
proc noseq_verdict {tag map} { regen_verdict tt_025C_1v80 dfxtp_1 noseq_$tag $map }
# the first value after the first occurrence of `key` in t, times f
proc scale_first_value {key f t} {
    set a [string first $key $t]
    if {$a < 0} { return $t }
    set v [string first "values (" $t $a]
    if {![regexp -indices -start $v {[-0-9.]+[eE]?[-+0-9]*} $t r]} { return $t }
    set x [string range $t {*}$r]
    return [string replace $t {*}$r [char::fmt [expr {$x*$f}]]]
}
test "damage: make check's comparison flags a flip-flop's clock-to-Q delay changed by 2.5 %, and leaves its setup table to char/seqcheck.tcl" {
    lassign [noseq_verdict cell_rise {scale_first_value "cell_rise (" 1.025}] code out
    expect {$code == 1 && [regexp {dfxtp_1 pin Q timing CK->Q cell_rise} $out]} "a CK->Q cell_rise 2.5 % off was not flagged: $out"
    set t [readfile $::root/cells/dfxtp_1/dfxtp_1_tt_025C_1v80.lib]
    set bad [scale_first_value "timing_type : setup_rising;" 0.5 $t]
    expect {$bad ne $t} "no setup_rising table in the committed dfxtp_1"
    writefile $::root/build/char/dmg_regen/setup/dfxtp_1_tt_025C_1v80.lib $bad
    lassign [run tclsh $::root/char/verify.tcl -noseq -ref $::root/build/char/dmg_regen/setup/%c_%k.lib full tt_025C_1v80 $::root/build/char/check/tt_025C_1v80 dfxtp_1] code out
    expect {$code == 0} "the setup_rising group was not left out of the comparison: $out"
}
test "damage: make views refuses make check's results (char/writelib.tcl, char/run.tcl -results without -check write nothing)" {
    set d $::root/build/char/dmg_views/dfxtp_1
    file delete -force $d
    file mkdir $d
    file copy $::root/build/char/check/tt_025C_1v80/dfxtp_1/results.tcl $d/results.tcl
    lassign [run tclsh $::root/char/writelib.tcl tt_025C_1v80 $d dfxtp_1] code out
    expect {$code == 1 && [regexp {without its sequential searches} $out] && ![file exists $d/dfxtp_1.lib]} "writelib took check-mode results: $out"
    lassign [run tclsh $::root/char/run.tcl -results tt_025C_1v80 $d dfxtp_1] code out
    expect {$code == 1 && [regexp {without its sequential searches} $out] && ![file exists $d/dfxtp_1.lib]} "run.tcl -results took check-mode results: $out"
    lassign [run tclsh $::root/char/writelib.tcl -check tt_025C_1v80 $d dfxtp_1] code out
    expect {$code == 0 && [file exists $d/dfxtp_1.lib]} "writelib -check: $out"
}
# the verdicts of mk/chargate.mk's jobs (build/char/gate/<corner>/<cell>.<kind>):
# every cell has one, and each ends "exit 0"; returns the failures' lines
proc gate_failures {kind corner cells} {
    set bad {}
    foreach c $cells {
        set p $::root/build/char/gate/$corner/$c.$kind
        if {![file exists $p]} { lappend bad "$c: $p missing (make check did not run the gate)"; continue }
        set t [string trim [readfile $p]]
        if {[lindex [split $t \n] end] ne "exit 0"} {
            lappend bad "$c: [join [lrange [lmap l [split $t \n] {expr {[regexp {FAIL|differ|error|:\s} $l] ? [string trim $l] : [continue]}}] 0 2] { / }]"
        }
    }
    return $bad
}
# the cells with -like arcs (their own simulation against the copied tables,
# char/verify.tcl points) and with arcs of more than one state (char/states.tcl)
set like_cells [lmap c $char_cells {expr {[regexp -- {-like } [readfile $root/char/specs/$c.tcl]] ? $c : [continue]}}]
set states_cells [lindex [run tclsh $root/char/states.tcl -list {*}$char_cells] 1]
foreach k $CHAR_CORNERS {
    test "char: -like arcs at $k re-simulated on their own within 5 % (delay) / 8 % (transition, energy) of the tables they copy" [list apply {{k} {
        expect {[llength $::like_cells]} "no cell with -like arcs: the gate has nothing to check"
        set bad [gate_failures points $k $::like_cells]
        expect {![llength $bad]} "[llength $bad] cell(s): [join [lrange $bad 0 3] {; }]"
    }} $k]
}
test "limits: a -like arc's delay and transition just past 5 % / 8 % of its own simulation fail, just inside pass (dmux4_2 D1->X at the table centre)" {
    set k tt_025C_1v80
    set d $::root/build/char/gate/$k/dmux4_2_points
    expect {[file exists $d/results.tcl]} "$d/results.tcl missing: make check did not run the points gate"
    set R [dict get [lindex [readfile $d/results.tcl] 0] dmux4_2]
    set S [dict get $R spec]
    # the first -like arc and its measured values at the centre
    set ai -1
    foreach a [dict get $S arcs] { incr ai; if {[dict get $a like] ne ""} break }
    set from [dict get $a from]; set to [dict get $a to]
    set g [dict get $S grid]
    set t [readfile $::root/cells/dmux4_2/dmux4_2_$k.lib]
    set n [llength [lmap b [lrange [dict get $S arcs] 0 $ai-1] {expr {[dict get $b from] eq $from && [dict get $b to] eq $to ? 1 : [continue]}}]]
    foreach {q tbl rel fl} {delay cell_rise 0.05 0.001 trans rise_transition 0.08 0.001} {
        set v [dict get $R arcs $ai rise $q 3 3]
        set r [lsearch $g 3]
        foreach {up qq want} {1 1.25 1 0 1.25 1 1 0.75 0 0 0.75 0} {
            set f [limit_factor $v $rel $fl $qq $up]
            set bad [lib_map_entry $t $to $from $tbl $r $r [list setto [expr {$v * $f}]] $n]
            writefile $::root/build/char/dmg_like/dmux4_2.lib $bad
            lassign [run tclsh $::root/char/verify.tcl compare $k $d $::root/build/char/dmg_like/dmux4_2.lib dmux4_2] code out
            expect {$code == $want} "$tbl $from->$to x[format %.4f $f] of its own simulation ([expr {$want ? "past" : "inside"}]): exit $code: $out"
        }
    }
}

# --- timing groups without `when` bound every state they cover (issue 22) ---
foreach k $CHAR_CORNERS {
    test "char: at $k every timing group without `when` is the slowest of the states it covers (every state simulated at three table points, char/states.tcl)" [list apply {{k} {
        expect {[llength $::states_cells] >= 3} "char/states.tcl -list found [llength $::states_cells] cells with arcs of several states"
        set bad [gate_failures states $k $::states_cells]
        expect {![llength $bad]} "[llength $bad] cell(s): [join [lrange $bad 0 3] {; }]"
    }} $k]
}
test "damage (case c-default-arcs): the tt tables of oai21_1, aoi21_1 and mux2_1 as committed at 644b6d7 (one state each) fail the states check, naming the faster entries" {
    set f $::root/tests/fixtures/cases/c-default-arcs
    foreach {c want} {
        oai21_1 {oai21_1 cell_fall B1->Y \[3,3\]: table 0.11241 is faster than the state !A1&A2}
        aoi21_1 {aoi21_1 cell_fall B1->Y \[3,3\]: table 0.0995 is faster than the state !A1&!A2}
        mux2_1  {mux2_1 cell_fall A1->X \[3,3\]: table 0.15582 is faster than the state A0&S}
    } {
        set d $::root/build/char/gate/tt_025C_1v80/${c}_states
        lassign [run tclsh $::root/char/states.tcl -results $d -lib $f/%c_%k.lib tt_025C_1v80 $::root/build/char/dmg_states/$c $c] code out
        expect {$code == 1 && [regexp $want $out]} "$c: exit $code, wanted '$want': [string range $out end-600 end]"
    }
}
test "limits: a table entry 1.25x the stated tolerance under the slowest state, or over it, fails the states check; 0.75x passes; one cell of three damaged is the only one named" {
    set k tt_025C_1v80
    set d $::root/build/char/gate/$k/oai21_1_states
    set R [dict get [lindex [readfile $d/results.tcl] 0] oai21_1]
    set S [dict get $R spec]
    set ai [lsearch -index 0 [lmap a [dict get $S arcs] {list [dict get $a from]}] B1]
    set g [dict get $S grid]
    set t [readfile $::root/cells/oai21_1/oai21_1_$k.lib]
    foreach {q tbl oe} {delay cell_fall fall trans rise_transition rise} {
        set vs {}
        dict for {si V} [dict get $R arcs $ai $oe bystate] { lappend vs [dict get $V $q 3 3] }
        set v [tcl::mathfunc::max {*}$vs]
        foreach {up qq want} {1 1.25 1 0 1.25 1 1 0.75 0 0 0.75 0} {
            set f [limit_factor $v [dict get $::STATED_TOL rel] [dict get $::STATED_TOL time] $qq $up]
            writefile $::root/build/char/dmg_states/lim/oai21_1_$k.lib [lib_map_entry $t Y B1 $tbl [lsearch $g 3] [lsearch $g 3] [list setto [expr {$v*$f}]]]
            lassign [run tclsh $::root/char/states.tcl -results $d -lib $::root/build/char/dmg_states/lim/%c_%k.lib $k $::root/build/char/dmg_states/lim oai21_1] code out
            expect {$code == $want} "$tbl B1->Y x[format %.5f $f] of the slowest state: exit $code: [string range $out end-400 end]"
        }
    }
    # three cells, one damaged: the verdict names it alone
    set dd $::root/build/char/dmg_states/three
    file mkdir $dd
    foreach c {aoi21_1 mux2_1} {
        file copy -force $::root/build/char/gate/$k/${c}_states/results.tcl $dd/$c.results.tcl
        writefile $dd/${c}_$k.lib [readfile $::root/cells/$c/${c}_$k.lib]
    }
    writefile $dd/oai21_1_$k.lib [lib_map_entry $t Y B1 cell_fall * * {times 0.9}]
    set named {}
    foreach c {aoi21_1 mux2_1 oai21_1} {
        lassign [run tclsh $::root/char/states.tcl -results $::root/build/char/gate/$k/${c}_states -lib $dd/%c_%k.lib $k $dd/x $c] code o
        if {$code} { lappend named $c }
    }
    expect {$named eq {oai21_1}} "cells named: $named"
}

# --- one arc of every cell re-simulated within 10 % --------------------------
foreach k $CHAR_CORNERS {
    test "char: one arc of every cell re-simulated at $k within 10 % of its table (at the table's centre and far corner, the slowest state)" [list apply {{k} {
        set bad [gate_failures resim $k $::char_cells]
        expect {![llength $bad]} "[llength $bad] cell(s): [join [lrange $bad 0 3] {; }]"
    }} $k]
}
# the resim verdict of one cell's Liberty file with the SPICE values of make
# check's gate (the same deck, not simulated twice)
proc resim_verdict {lib c {corner tt_025C_1v80}} {
    set d $::root/build/char/dmg_resim/[file rootname [file tail $lib]]
    file mkdir $d
    file copy -force $lib $d/$c.lib
    return [run tclsh $::root/char/resim.tcl -lib $d/%c.lib -measured $::root/build/char/gate/$corner/%c_resim $corner $d $c]
}
test "limits (case c-gate-limits): inv_2's cell_fall table x1.12 and x0.88 fail the re-simulation gate, x1.07 and x0.93 pass" {
    set f $::root/tests/fixtures/cases/c-gate-limits
    foreach {x want} {1.12 1 0.88 1 1.07 0 0.93 0} {
        lassign [resim_verdict $f/inv_2_tt_025C_1v80.cell_fall_x$x.lib inv_2] code out
        expect {$code == $want} "x$x: exit $code (want $want): $out"
        if {$want} { expect {[regexp {inv_2\s+A->Y\s+fall\s+\S+\s+delay.*FAIL} $out]} "x$x: fall delay not the failing row: $out" }
    }
}
test "limits: the re-simulation gate fails each of delay and transition, rise and fall, 12 % off either way from its own simulation and passes 7 %, at the table centre" {
    set M [lindex [readfile $::root/build/char/gate/tt_025C_1v80/inv_2_resim/measured.tcl] 0]
    set t [readfile $::root/cells/inv_2/inv_2_tt_025C_1v80.lib]
    foreach {tbl oe q} {cell_rise rise delay cell_fall fall delay rise_transition rise transition fall_transition fall transition} {
        set m [lsearch -inline -glob [dict keys [dict get $M inv_2]] *$oe]
        set v [dict get $M inv_2 $m 3,3 $q]
        set x [lindex [lib_table $t Y A $tbl] 3 3]
        foreach {f want} {1.12 1 0.88 1 1.07 0 0.93 0} {
            # the whole table scaled so that its centre is f times the simulation
            set bad [lib_map_entry $t Y A $tbl * * [list times [expr {$f * $v / $x}]]]
            writefile $::root/build/char/dmg_resim/kinds/${tbl}_$f/inv_2.lib $bad
            lassign [resim_verdict $::root/build/char/dmg_resim/kinds/${tbl}_$f/inv_2.lib inv_2] code out
            expect {$code == $want} "$tbl x$f of the simulation: exit $code: $out"
        }
    }
}
test "limits: a re-simulation run over inv_2 and clkinv_4 with inv_2's table 12 % slow flags inv_2 alone" {
    set t [readfile $::root/cells/inv_2/inv_2_tt_025C_1v80.lib]
    set d $::root/build/char/dmg_resim/two
    writefile $d/inv_2.lib [lib_map_entry $t Y A cell_rise * * {times 1.12}]
    writefile $d/clkinv_4.lib [readfile $::root/cells/clkinv_4/clkinv_4_tt_025C_1v80.lib]
    lassign [run tclsh $::root/char/resim.tcl -lib $d/%c.lib -measured $::root/build/char/gate/tt_025C_1v80/%c_resim tt_025C_1v80 $d inv_2 clkinv_4] code out
    set fails [lmap l [split $out \n] {expr {[regexp {FAIL$} $l] ? [lindex $l 0] : [continue]}}]
    expect {$code == 1 && [lsort -unique $fails] eq {inv_2}} "failing rows: $fails: $out"
}

# --- clock cells: rise and fall delay balanced at tt -------------------------
test "char: clock cells (spec clock_cell) have rise and fall delay within their -balance at the tt table centre" {
    lassign [run tclsh $::root/char/balance.tcl tt_025C_1v80 {*}$::char_cells] code out
    expect {$code == 0} $out
    expect {[regexp {balance tt_025C_1v80: (\d+) clock cells} $out -> n] && $n > 0} "no clock cell checked: $out"
}
test "limits (case c-gate-limits): clkinv_4's cell_rise x1.03 and x0.97 fail the balance check (spec -balance 0.02), x1.01 and x0.99 pass" {
    set f $::root/tests/fixtures/cases/c-gate-limits
    foreach {x want} {1.03 1 0.97 1 1.01 0 0.99 0} {
        lassign [run tclsh $::root/char/balance.tcl -lib $f/%c_tt_025C_1v80.cell_rise_x$x.lib tt_025C_1v80 clkinv_4] code out
        expect {$code == $want && ($want == 0 || [regexp {clkinv_4 .* FAIL} $out])} "x$x: exit $code: $out"
    }
}
test "limits: the balance check holds the stated 0.02 on the fall side too, and in a run over the three clock cells names the one damaged" {
    set t [readfile $::root/cells/clkinv_4/clkinv_4_tt_025C_1v80.lib]
    set r0 [expr {[lindex [lib_table $t Y A cell_rise] 3 3] / [lindex [lib_table $t Y A cell_fall] 3 3]}]
    # fall scaled so that rise/fall lands 1.25x / 0.75x the stated limit from 1
    foreach {ratio want} {1.025 1 0.975 1 1.015 0 0.985 0} {
        set bad [lib_map_entry $t Y A cell_fall * * [list times [expr {$r0 / $ratio}]]]
        writefile $::root/build/char/dmg_bal/fall_$ratio/clkinv_4.lib $bad
        lassign [run tclsh $::root/char/balance.tcl -lib $::root/build/char/dmg_bal/fall_$ratio/%c.lib tt_025C_1v80 clkinv_4] code out
        expect {$code == $want} "rise/fall $ratio by the fall table: exit $code: $out"
    }
    set d $::root/build/char/dmg_bal/three
    foreach c {clkinv_4 clkbuf_4 clkbuf_8} { writefile $d/$c.lib [readfile $::root/cells/$c/${c}_tt_025C_1v80.lib] }
    writefile $d/clkbuf_4.lib [lib_map_entry [readfile $d/clkbuf_4.lib] X A cell_rise * * {times 1.04}]
    lassign [run tclsh $::root/char/balance.tcl -lib $d/%c.lib tt_025C_1v80 clkinv_4 clkbuf_4 clkbuf_8] code out
    set fails [lmap l [split $out \n] {expr {[regexp {FAIL$} $l] ? [lindex $l 1] : [continue]}}]
    expect {$code == 1 && $fails eq {clkbuf_4}} "failing: $fails: $out"
}

# --- a regeneration is repeatable (issue 21) ---------------------------------
test "char: Magic extracts lat_we_1 and aoi22_1 again, from another folder with another environment, byte for byte as the build did (flow/extract_run.tcl)" {
    foreach c {lat_we_1 aoi22_1} {
        set d $::root/build/char/repeat/extract/a/much/deeper/folder/than/the/build/$c
        file delete -force $d
        file mkdir $d
        file copy $::root/build/$c/$c.mag $d/$c.mag
        # another caller: its folder, a larger environment
        lassign [run env NL_REPEAT_TEST=[string repeat x 4000] sh -c "cd $d && tclsh $::root/flow/extract_run.tcl $c ."] code log
        expect {[file exists $d/$c.pex.spice]} "$c: no netlist: [lindex [split [string trim $log] \n] end]"
        expect {[readfile $d/$c.pex.spice] eq [readfile $::root/build/$c/$c.pex.spice]} "$c: the second extraction differs from the build's"
    }
}
# the two netlists of the case: from shared/ when it is there, else rebuilt
# (run1 is our extraction, checked by its sha256; run2 is run1 with the diff)
proc repeat_netlists {} {
    set f $::root/tests/fixtures/cases/c-repeatable
    set sh [file normalize $::root/../shared/cases/c-repeatable]
    if {[file exists $sh/lat_we_1.pex.run1.spice] && [file exists $sh/lat_we_1.pex.run2.spice]} {
        return [list $sh/lat_we_1.pex.run1.spice $sh/lat_we_1.pex.run2.spice]
    }
    set src [readfile $f/SOURCE.md]
    regexp {([0-9a-f]{64})  lat_we_1.pex.run1.spice} $src -> sha1
    set mine [lindex [exec sha256sum $::root/build/lat_we_1/lat_we_1.pex.spice] 0]
    if {$mine ne $sha1} { error "our extraction of lat_we_1 is not the case's run1 (sha256 $mine) and ../shared is not here" }
    set d $::root/build/char/repeat/case
    file mkdir $d
    set t [readfile $::root/build/lat_we_1/lat_we_1.pex.spice]
    regexp {\n< ([^\n]+)\n---\n> ([^\n]+)} [readfile $f/run1-to-run2.diff] -> old new
    set t2 [string map [list $old $new] $t]
    if {$t2 eq $t} { error "run1-to-run2.diff does not apply" }
    writefile $d/run1.spice $t; writefile $d/run2.spice $t2
    return [list $d/run1.spice $d/run2.spice]
}
test "case c-repeatable: lat_we_1 characterized at tt from either of two extractions of one layout gets the same verdict against the committed Liberty (pass)" {
    set v {}
    foreach n [repeat_netlists] tag {run1 run2} {
        set d $::root/build/char/repeat/$tag
        file delete -force $d
        lassign [run tclsh $::root/char/run.tcl -check -pex $n tt_025C_1v80 $d lat_we_1] code out
        expect {$code == 0} "$tag: characterization failed: $out"
        lassign [run tclsh $::root/char/verify.tcl -noseq full tt_025C_1v80 $d lat_we_1] code out
        lappend v $code
        if {$code} { lappend why "$tag: $out" }
    }
    expect {$v eq {0 0}} "verdicts $v: [join [expr {[info exists why] ? $why : {}}] { / }]"
}
# --- Verilog -----------------------------------------------------------------
test "char: lib/nodelint.v compiles with iverilog (with and without power pins) and equals its regeneration" {
    lassign [run tclsh $::root/char/verilog.tcl $::root/build/char/nodelint.v {*}$::char_cells] code out
    expect {$code == 0} $out
    expect {[readfile $::root/build/char/nodelint.v] eq [readfile $::root/lib/nodelint.v]} "lib/nodelint.v differs from char/verilog.tcl's output"
    foreach d {{} {-DUSE_POWER_PINS}} {
        lassign [run iverilog -gspecify {*}$d -o $::root/build/char/nodelint.vvp $::root/lib/nodelint.v] code out
        expect {$code == 0} "iverilog $d: $out"
    }
}
foreach k {tt_025C_1v80 ss_100C_1v60} {
    test "char: Verilog model vs extracted netlist (ngspice) with the same vectors at $k" [list apply {{k} {
        set bad [gate_failures func $k $::char_cells]
        expect {![llength $bad]} "[llength $bad] cell(s): [join [lrange $bad 0 3] {; }]"
    }} $k]
}
test "damage: a gate verdict that failed, or is missing, is reported" {
    set d $::root/build/char/gate/dmg_corner
    file delete -force $d
    writefile $d/inv_1.func "inv_1  FAIL vector 3: Y 1 vs 0\nexit 1\n"
    set bad [gate_failures func dmg_corner {inv_1 inv_2}]
    expect {[llength $bad] == 2 && [string match {inv_1: *FAIL*} [lindex $bad 0]] && [string match {inv_2: *missing*} [lindex $bad 1]]} "got: $bad"
}
test "damage: a Verilog model with buf_4 written as an inverter fails the functional test" {
    set v [readfile $::root/lib/nodelint.v]
    set bad [regsub {(module buf_4 .*?assign X = )A;} $v {\1~A;}]
    expect {$bad ne $v} "no buf_4 model to damage"
    writefile $::root/build/char/dmg_func/nodelint.v $bad
    # the SPICE side of the func gates of make check (not simulated twice)
    lassign [run tclsh $::root/char/functest.tcl -v $::root/build/char/dmg_func/nodelint.v -spice $::root/build/char/gate/tt_025C_1v80/%c_func tt_025C_1v80 $::root/build/char/dmg_func buf_4 inv_1] code out
    expect {$code == 1 && [regexp {buf_4\s+FAIL} $out] && [regexp {inv_1\s+pass} $out]} "functional test did not single out buf_4: $out"
}

# --- flip-flops (issue 13): Verilog readers, the Liberty's logic, Yosys -------
test "char: lib/nodelint.v parses in yosys read_verilog and verilator --lint-only (a broken copy does not)" {
    set v $::root/lib/nodelint.v
    set bad [regsub {endspecify\s*\nendmodule} [readfile $v] "endspecify\n  assign = ;\nendmodule"]
    expect {$bad ne [readfile $v]} "no module to break in $v"
    writefile $::root/build/char/dmg_parse/nodelint.v $bad
    foreach {f want} [list $v 0 $::root/build/char/dmg_parse/nodelint.v 1] {
        lassign [run yosys -q -p "read_verilog $f"] code out
        expect {($code != 0) == $want} "yosys read_verilog $f: exit $code: [string range $out 0 300]"
        # warnings (specify blocks ignored, several top modules) are not failures
        lassign [run verilator --lint-only -Wno-fatal $f] code out
        expect {($code != 0 || [regexp {%Error} $out]) == $want} "verilator --lint-only $f: exit $code: [string range $out 0 300]"
    }
}
test "char: every sequential cell's Liberty logic (ff or latch group, clock arcs) matches its extracted netlist at tt" {
    set bad [gate_failures libfunc tt_025C_1v80 $::seq_cells]
    expect {![llength $bad]} "[llength $bad] cell(s): [join [lrange $bad 0 3] {; }]"
}
test "damage: a dfxtp_1 Liberty clocked on the falling edge fails the Liberty-logic test; a falling_edge CK arc beside clocked_on CK is refused" {
    set lib [readfile $::root/cells/dfxtp_1/dfxtp_1_tt_025C_1v80.lib]
    set d $::root/build/char/dmg_edge
    set neg [string map {{clocked_on : "CK";} {clocked_on : "!CK";} {timing_type : rising_edge;} {timing_type : falling_edge;}} $lib]
    expect {$neg ne $lib} "no clocked_on \"CK\" in the dfxtp_1 Liberty"
    writefile $d/neg.lib $neg
    lassign [run tclsh $::root/char/functest.tcl -lib $d/neg.lib tt_025C_1v80 $d/neg dfxtp_1] code out
    expect {$code == 1 && [regexp {dfxtp_1\s+FAIL} $out]} "a falling-edge Liberty passed: $out"
    set arc [string map {{timing_type : rising_edge;} {timing_type : falling_edge;}} $lib]
    writefile $d/arc.lib $arc
    lassign [run tclsh $::root/char/functest.tcl -lib $d/arc.lib tt_025C_1v80 $d/arc dfxtp_1] code out
    expect {$code != 0 && [regexp {falling_edge but the ff is clocked_on} $out]} "a falling_edge arc passed: $out"
    lassign [run tclsh $::root/char/functest.tcl -lib $::root/cells/dfxtp_1/dfxtp_1_tt_025C_1v80.lib tt_025C_1v80 $d/ok dfxtp_1] code out
    expect {$code == 0} "the committed dfxtp_1 Liberty failed: $out"
}
test "damage: a dfxtp_1 Verilog model with its \$setup check removed fails the functional test" {
    set v [readfile $::root/lib/nodelint.v]
    # (the whole expression is non-greedy after .*?, so the check is cut at its ';')
    set bad [regsub {(module dfxtp_1 .*?)\n\s*\$setup\([^;]*;} $v {\1}]
    expect {$bad ne $v} "no \$setup in the dfxtp_1 model"
    writefile $::root/build/char/dmg_setup/nodelint.v $bad
    lassign [run tclsh $::root/char/functest.tcl -v $::root/build/char/dmg_setup/nodelint.v tt_025C_1v80 $::root/build/char/dmg_setup dfxtp_1] code out
    expect {$code == 1 && [regexp {dfxtp_1\s+FAIL.*no \$setup D} $out]} "a model without \$setup passed: $out"
}
# Yosys's synth leaves $_DFF_P_ and $_DFF_PN0_ (tests/cases/ffmap.v): dfflibmap
# must map each onto our flip-flop with that function (no enable flip-flop in
# the library yet: $_DFFE_PP_ becomes dfxtp_1 and a mux)
proc yosys_ffmap {lib dir} {
    file mkdir $dir
    lassign [run yosys -q -p "read_verilog $::root/tests/cases/ffmap.v; synth -top ffmap; dfflibmap -liberty $lib; tee -o $dir/stat.txt stat"] code out
    if {$code} { return [list $code $out {}] }
    set st [readfile $dir/stat.txt]
    set n [dict create]
    foreach c {dfxtp_1 dfrtp_1} { dict set n $c [expr {[regexp -line "^\\s+(\\d+)\\s+$c\$" $st -> k] ? $k : 0}] }
    dict set n unmapped [regexp -all {\$_[A-Z]*DFF[A-Z0-9_]*_} $st]
    return [list 0 $st $n]
}
test "char: yosys dfflibmap maps \$_DFF_P_ and \$_DFF_PN0_ onto dfxtp_1 and dfrtp_1 (and not a dfrtp_1 without its clear)" {
    set lib $::root/lib/nodelint_tt_025C_1v80.lib
    lassign [yosys_ffmap $lib $::root/build/char/ffmap] code out n
    expect {$code == 0} "yosys: $out"
    expect {[dict get $n dfxtp_1] >= 1 && [dict get $n dfrtp_1] == 1 && [dict get $n unmapped] == 0} "mapped: $n\n$out"
    set t [readfile $lib]
    set bad [regsub {(cell \(dfrtp_1\).*?)\n\s*clear : "!RESET_B";} $t {\1}]
    expect {$bad ne $t} "no clear in dfrtp_1 of $lib"
    writefile $::root/build/char/ffmap_dmg/nodelint.lib $bad
    lassign [yosys_ffmap $::root/build/char/ffmap_dmg/nodelint.lib $::root/build/char/ffmap_dmg] code out n
    expect {$code != 0 || [dict get $n dfrtp_1] == 0} "a dfrtp_1 without its clear still took \$_DFF_PN0_: $n"
}

# --- no cell equal to a kit cell ----------------------------------------------
test "char: KLayout XOR of diff, poly, met1: no cell equal to a sky130_fd_sc_hd cell" {
    set gds [lmap c $::char_all {string cat $::root/build/$c/$c.gds}]
    lassign [run klayout -b -r $::root/char/xor_hd.py -rd cells=[join $gds { }] -rd report=$::root/build/char/xor_hd.txt] code out
    expect {$code == 0} "[lindex [split $out \n] end] (see build/char/xor_hd.txt)"
    expect {[regexp "xor_hd: [llength $gds] cells, (\\d+) kit cells, 0 equal" $out -> nk] && $nk > 400} $out
}
test "damage: a mirrored copy of the kit's inv_1 under our name is found by the XOR" {
    set d $::root/build/char/xor_dmg
    file mkdir $d
    lassign [run klayout -b -r $::root/char/xor_damage.py -rd kit=sky130_fd_sc_hd__inv_1 -rd name=inv_1 -rd out=$d/inv_1.gds] code out
    expect {$code == 0} $out
    lassign [run klayout -b -r $::root/char/xor_hd.py -rd cells=$d/inv_1.gds -rd report=$d/xor.txt] code out
    expect {$code == 1 && [regexp {EQUAL to sky130_fd_sc_hd__inv_1} [readfile $d/xor.txt]]} "copy not found: $out"
}

# --- bad input ------------------------------------------------------------------
test "char: an unknown cell or corner is a one-line error with no output left behind" {
    set d $::root/build/char/badinput
    file delete -force $d
    lassign [run tclsh $::root/char/run.tcl tt_025C_1v80 $d no_such_cell] code out
    # (exec appends its own "child process exited abnormally" line)
    set lines [lmap l [split [string trim $out] \n] {expr {[regexp {child process exited} $l] ? [continue] : $l}}]
    expect {$code != 0 && [llength $lines] == 1 && [regexp {no_such_cell} $out]} "unknown cell: $out"
    expect {![file exists $d/no_such_cell.lib]} "a Liberty was written for an unknown cell"
    lassign [run tclsh $::root/char/run.tcl tt_99C inv_1 $d inv_1] code out
    expect {$code != 0 && [regexp {unknown corner} $out]} "unknown corner: $out"
}
