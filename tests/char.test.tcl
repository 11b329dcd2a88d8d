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
test "damage: one leakage value off by 10x in one corner's files is caught (merged file: the merge check; per-cell file: the points gate's results)" {
    # the last corner (never the first, which make check regenerates in full)
    set k [lindex $::CHAR_CORNERS end]
    expect {[llength $::CHAR_CORNERS] > 1} "one corner only: no points gate to damage"
    set bad [leak_times10 [readfile $::root/lib/nodelint_$k.lib] inv_1]
    expect {$bad ne [readfile $::root/lib/nodelint_$k.lib]} "no inv_1 leakage to damage"
    set p [merge_problems $bad $k $::char_cells]
    expect {$p eq [list "inv_1 differs from cells/inv_1/inv_1_$k.lib"]} "merged file: $p"
    # the per-cell file against what the points gate of make check re-simulated
    set d $::root/build/char/gate/$k/inv_1_points
    expect {[file exists $d/results.tcl]} "$d/results.tcl missing: make check did not run the points gate at $k"
    writefile $::root/build/char/dmg_leak/inv_1.lib [leak_times10 [readfile $::root/cells/inv_1/inv_1_$k.lib] inv_1]
    lassign [run tclsh $::root/char/verify.tcl compare $k $d $::root/build/char/dmg_leak/inv_1.lib inv_1] code out
    expect {$code == 1 && [regexp {leakage} $out]} "points comparison missed the 10x leakage: $out"
    lassign [run tclsh $::root/char/verify.tcl compare $k $d $::root/cells/inv_1/inv_1_$k.lib inv_1] code out
    expect {$code == 0} "the undamaged inv_1 at $k fails the same comparison: $out"
}

# --- committed Liberty equals the regenerated one ---------------------------
test "char: committed tt Liberty equals make check's regeneration number for number, to the printed digit (the sequential groups left out)" {
    set d $::root/build/char/check/tt_025C_1v80
    expect {[file exists $d/stamp]} "$d/stamp missing: make check did not characterize tt"
    lassign [run tclsh $::root/char/verify.tcl -noseq full tt_025C_1v80 $d {*}$::char_cells] code out
    expect {$code == 0} $out
}
# a committed tt Liberty of dfxtp_1 with one value changed by `map` (a command
# prefix on the text): verify.tcl -noseq full's verdict {code out}
proc noseq_verdict {tag map} {
    set t [readfile $::root/cells/dfxtp_1/dfxtp_1_tt_025C_1v80.lib]
    set bad [{*}$map $t]
    if {$bad eq $t} { error "damage $tag left dfxtp_1's Liberty unchanged" }
    writefile $::root/build/char/dmg_noseq/$tag/dfxtp_1_tt_025C_1v80.lib $bad
    return [run tclsh $::root/char/verify.tcl -noseq -ref $::root/build/char/dmg_noseq/$tag/%c_%k.lib full tt_025C_1v80 $::root/build/char/check/tt_025C_1v80 dfxtp_1]
}
# the first value after the first occurrence of `key` in t, times f
proc scale_first_value {key f t} {
    set a [string first $key $t]
    if {$a < 0} { return $t }
    set v [string first "values (" $t $a]
    if {![regexp -indices -start $v {[-0-9.]+[eE]?[-+0-9]*} $t r]} { return $t }
    set x [string range $t {*}$r]
    return [string replace $t {*}$r [char::fmt [expr {$x*$f}]]]
}
test "damage: make check's tt comparison flags a flip-flop's clock-to-Q delay changed by 1 %, and leaves its setup table to char/seqcheck.tcl" {
    lassign [noseq_verdict cell_rise {scale_first_value "cell_rise (" 1.01}] code out
    expect {$code == 1 && [regexp {dfxtp_1: .*cell_rise} $out]} "a CK->Q cell_rise 1 % off was not flagged: $out"
    lassign [noseq_verdict setup {scale_first_value "timing_type : setup_rising;" 0.5}] code out
    expect {$code == 0} "the setup_rising group was not left out of the comparison: $out"
}
# the first value after key moved by n units of its fifth significant digit
proc nudge_first_value {key n t} {
    set a [string first $key $t]
    if {$a < 0} { return $t }
    set v [string first "values (" $t $a]
    if {![regexp -indices -start $v {[-0-9.]+[eE]?[-+0-9]*} $t r]} { return $t }
    set x [string range $t {*}$r]
    set unit [expr {pow(10, floor(log10(abs($x))) - 4)}]
    return [string replace $t {*}$r [char::fmt [expr {$x + $n * $unit}]]]
}
test "damage: the tt comparison takes one unit of the fifth significant digit (a rounding boundary) and flags two" {
    lassign [noseq_verdict nudge1 {nudge_first_value "cell_rise (" 1}] code out
    expect {$code == 0} "one unit of the fifth digit was flagged: $out"
    lassign [noseq_verdict nudge2 {nudge_first_value "cell_rise (" 2}] code out
    expect {$code == 1 && [regexp {dfxtp_1: .*cell_rise} $out]} "two units of the fifth digit were not flagged: $out"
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
foreach k [lrange $CHAR_CORNERS 1 end] {
    test "char: committed $k Liberty equals a re-simulation of the centre and its share of the corners of every table, every leakage state and pin capacitance (equal to the printed digit; -like arcs 5 %, transition and energy 8 %)" [list apply {{k} {
        set bad [gate_failures points $k $::char_cells]
        expect {![llength $bad]} "[llength $bad] cell(s): [join [lrange $bad 0 3] {; }]"
    }} $k]
}
test "damage: a tt Liberty with one delay halved fails both comparisons" {
    set d $::root/build/char/tt_025C_1v80
    set t [readfile $::root/cells/inv_1/inv_1_tt_025C_1v80.lib]
    # halve cell_rise[3][3] (the 4th value of the 4th row of the first cell_rise)
    set a [string first "cell_rise (" $t]
    set rows [regexp -all -inline -indices {"[^"]*"} [string range $t $a end]]
    lassign [lindex $rows 5] r0 r1
    set row [string range $t [expr {$a+$r0}] [expr {$a+$r1}]]
    set vals [split [string trim $row \"] ,]
    set v [string trim [lindex $vals 3]]
    lset vals 3 " [char::fmt [expr {$v/2.0}]]"
    set bad [string replace $t [expr {$a+$r0}] [expr {$a+$r1}] "\"[join $vals ,]\""]
    expect {$bad ne $t} "no delay to halve"
    file mkdir $::root/build/char/dmg_half
    writefile $::root/build/char/dmg_half/inv_1_tt_025C_1v80.lib $bad
    lassign [run tclsh $::root/char/verify.tcl -ref $::root/build/char/dmg_half/%c_%k.lib full tt_025C_1v80 $d inv_1] code out
    expect {$code == 1 && [regexp {cell_rise} $out]} "full comparison missed the halved delay: $out"
    lassign [run tclsh $::root/char/verify.tcl compare tt_025C_1v80 $d/inv_1 $::root/build/char/dmg_half/inv_1_tt_025C_1v80.lib inv_1] code out
    expect {$code == 1 && [regexp {cell_rise A->Y \[3,3\]} $out]} "point comparison missed the halved delay: $out"
}

# --- one arc of every cell re-simulated within 10 % -------------------------
foreach k $CHAR_CORNERS {
    test "char: one arc of every cell re-simulated at $k within 10 % of its table" [list apply {{k} {
        set bad [gate_failures resim $k $::char_cells]
        expect {![llength $bad]} "[llength $bad] cell(s): [join [lrange $bad 0 3] {; }]"
    }} $k]
}
test "damage: a Liberty whose inv_2 cell_fall table is halved fails the re-simulation" {
    set t [readfile $::root/cells/inv_2/inv_2_tt_025C_1v80.lib]
    set a [string first "cell_fall (" $t]; set b [string first ");" $t $a]
    set seg [string range $t $a $b]
    # halve every value of the values() block
    set vstart [string first "values" $seg]
    set vals [string range $seg $vstart end]
    set nv [regsub -all -- {(\d+\.\d+(?:e-?\d+)?)} $vals {[expr {\1/2.0}]}]
    set nv [subst -nobackslashes -novariables $nv]
    set bad [string replace $t [expr {$a+$vstart}] $b $nv]
    expect {$bad ne $t} "no table to damage"
    file mkdir $::root/build/char/dmg_resim
    writefile $::root/build/char/dmg_resim/inv_2.lib $bad
    # the SPICE values of the resim gate of make check (the same deck: not simulated twice)
    lassign [run tclsh $::root/char/resim.tcl -lib $::root/build/char/dmg_resim/%c.lib -measured $::root/build/char/gate/tt_025C_1v80/%c_resim tt_025C_1v80 $::root/build/char/dmg_resim inv_2] code out
    expect {$code == 1 && [regexp {FAIL} $out]} "re-simulation passed a halved cell_fall table: $out"
}

# --- clock cells: rise and fall delay balanced at tt -------------------------
test "char: clock cells (spec clock_cell) have rise and fall delay within their -balance at the tt table centre" {
    lassign [run tclsh $::root/char/balance.tcl tt_025C_1v80 {*}$::char_cells] code out
    expect {$code == 0} $out
    expect {[regexp {balance tt_025C_1v80: (\d+) clock cells} $out -> n] && $n > 0} "no clock cell checked: $out"
}
test "damage: a clkinv_4 Liberty whose cell_rise is 10 % slower fails the balance check" {
    set t [readfile $::root/cells/clkinv_4/clkinv_4_tt_025C_1v80.lib]
    # the values block of the first cell_rise table, every number times 1.1
    set a [string first "values (" $t [string first "cell_rise (" $t]]
    set b [string first ");" $t $a]
    set nv [regsub -all -- {(\d+\.\d+(?:e-?\d+)?)} [string range $t $a $b] {[expr {\1*1.1}]}]
    set nv [subst -nobackslashes -novariables $nv]
    set bad [string replace $t $a $b $nv]
    expect {$bad ne $t} "no cell_rise to damage"
    writefile $::root/build/char/dmg_bal/clkinv_4.lib $bad
    lassign [run tclsh $::root/char/balance.tcl -lib $::root/build/char/dmg_bal/%c.lib tt_025C_1v80 clkinv_4] code out
    expect {$code == 1 && [regexp {clkinv_4 .* FAIL} $out]} "balance check passed a 10 % slower rise: $out"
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
