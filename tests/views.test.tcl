# Views that tell the truth (issue 12): what Yosys, OpenSTA, iverilog and
# Verilator make of lib/nodelint_<corner>.lib and lib/nodelint.v.  Each check
# is shown to fail on a damaged copy (the damage is made at test time).
source $root/char/char.tcl
source $root/char/dont_use.tcl
package require json

namespace eval vt {
    variable out $::root/build/views_test
    variable tt $::root/lib/nodelint_tt_025C_1v80.lib
}

# --- Yosys: a plain run maps no dont_use cell, and the latch onto lat_we_1 ----
# cell type -> count after read_liberty -lib, synth, dfflibmap, abc -liberty
# (no -dont_use flags); "" and the log on a Yosys failure
proc vt::yosys_map {lib tag} {
    variable out
    file mkdir $out
    set json $out/map_$tag.json
    file delete $json
    set s "read_liberty -lib $lib; read_verilog $::root/tests/cases/views_map.v; synth -top views_map -flatten; "
    append s "dfflibmap -liberty $lib; abc -liberty $lib; opt_clean; write_json $json"
    lassign [run yosys -q -p $s] code log
    if {$code || ![file exists $json]} { return [list "" $log] }
    set D [json::json2dict [readfile $json]]
    set types [dict create]
    dict for {n c} [dict get $D modules views_map cells] { dict incr types [dict get $c type] }
    return [list $types ""]
}
# problems of a mapping: a dont_use cell, an unmapped internal cell, no latch
proc vt::map_problems {types} {
    set bad {}
    dict for {t n} $types {
        if {[dict exists $::char::dont_use $t]} { lappend bad "$n x $t (dont_use: [dict get $::char::dont_use $t])" }
        if {[string match {$*} $t]} { lappend bad "$n x $t left unmapped" }
    }
    if {![dict exists $types lat_we_1]} { lappend bad "the latch is not on lat_we_1" }
    return $bad
}
test "views: plain Yosys (dfflibmap + abc -liberty, no -dont_use) maps tests/cases/views_map.v on no dont_use cell, its latch on lat_we_1" {
    foreach k [dict keys $char::corners] {
        lassign [vt::yosys_map $::root/lib/nodelint_$k.lib $k] types log
        expect {$types ne ""} "$k: yosys failed: [lindex [split [string trim $log] \n] end]"
        set bad [vt::map_problems $types]
        expect {![llength $bad]} "$k: [join $bad {; }]"
    }
}
# the issue's finding, made again: dand4_1 with the Boolean it used to carry
# (X = CLK&A&B&C&D) and without dont_use is picked by abc (for clk & (&a));
# with dont_use alone it is not
proc vt::dand4_with_boolean {keep_dont_use} {
    set t [readfile $vt::tt]
    set a [string first "\n  cell (dand4_1) \{" $t]
    set b [string first "\n  cell (" $t [expr {$a + 1}]]
    set c [string range $t $a $b]
    set n [regsub {(pin \(X\) \{\n      direction : output;\n)} $c "\\1      function : \"(CLK\\&A\\&B\\&C\\&D)\";\n" c]
    if {!$keep_dont_use} { incr n [regsub {\n    /\*[^\n]*\*/\n    dont_use : true;} $c "" c] }
    if {$n != ($keep_dont_use ? 1 : 2)} { error "dand4_1 in $vt::tt: nothing to damage" }
    set p $vt::out/dand4_boolean_$keep_dont_use.lib
    writefile $p [string replace $t $a $b $c]
    return $p
}
test "damage: dand4_1 given back its Boolean and its dont_use removed is mapped by abc, and the check flags it" {
    file mkdir $vt::out
    lassign [vt::yosys_map [vt::dand4_with_boolean 0] dmg] types log
    expect {$types ne ""} "yosys failed: [lindex [split [string trim $log] \n] end]"
    set bad [vt::map_problems $types]
    expect {[regexp {dand4_1} $bad]} "abc did not pick dand4_1, or the check missed it: $types"
}
test "views: dand4_1 given back its Boolean but keeping dont_use is not mapped (the flag alone keeps abc off)" {
    file mkdir $vt::out
    lassign [vt::yosys_map [vt::dand4_with_boolean 1] keep] types log
    expect {$types ne ""} "yosys failed: [lindex [split [string trim $log] \n] end]"
    set bad [vt::map_problems $types]
    expect {![llength $bad]} [join $bad {; }]
}

# --- the dont_use flags are exactly char/dont_use.tcl's list -----------------
proc vt::dont_use_cells {text} {
    set r {}
    set i [string first "\n  cell (" $text]
    while {$i >= 0} {
        set j [string first "\n  cell (" $text [expr {$i + 1}]]
        set body [string range $text $i [expr {$j < 0 ? "end" : $j - 1}]]
        regexp {^\n  cell \(([^)]+)\)} $body -> c
        if {[string first "\n    dont_use : true;" $body] >= 0} { lappend r $c }
        set i $j
    }
    return [lsort $r]
}
test "views: every Liberty flags dont_use on exactly the cells of char/dont_use.tcl" {
    set want [lsort [dict keys $char::dont_use]]
    foreach k [dict keys $char::corners] {
        set got [vt::dont_use_cells [readfile $::root/lib/nodelint_$k.lib]]
        expect {$got eq $want} "$k: dont_use on {$got}, char/dont_use.tcl lists {$want}"
    }
}
test "damage: a Liberty with the dont_use of rfrd_1 removed is flagged" {
    set t [readfile $vt::tt]
    set bad [regsub {(\n  cell \(rfrd_1\) \{\n[^\n]*\n[^\n]*\n[^\n]*\n)    dont_use : true;\n} $t {\1} ]
    expect {$bad ne $t} "no rfrd_1 dont_use to remove"
    expect {"rfrd_1" ni [vt::dont_use_cells $bad]} "rfrd_1 still seen as dont_use"
}

# --- a precharged bit line in iverilog: the silicon's values, never x -------
set vt::bitline_want {1 1 1 1 0 0 1 1 1 0 0 1}
proc vt::bitline {models tag} {
    variable out
    lassign [run iverilog -o $out/bitline_$tag.vvp $models $::root/tests/cases/views_bitline_tb.v] code log
    if {$code} { return "iverilog: [lindex [split $log \n] 0]" }
    lassign [run vvp -n $out/bitline_$tag.vvp] code log
    return [lmap {- s v} [regexp -all -inline -line {^BL (\d+) (\S+)$} $log] {set v}]
}
test "views: a precharged bit line (pch_4, rom_b0_1, rom_b1_1, rfrd_1 on one wire) simulates as the silicon in iverilog, never x" {
    file mkdir $vt::out
    set got [vt::bitline $::root/lib/nodelint.v ok]
    expect {$got eq $vt::bitline_want} "BL read {$got}, the silicon {$vt::bitline_want}"
}
test "damage: an rfrd_1 model that drives its line to 1 when not reading makes the bit line x, and the check flags it" {
    set v [readfile $::root/lib/nodelint.v]
    set bad [regsub {(module rfrd_1 .*?assign RBL = )[^;]*;} $v {\1~(RWL\&B);}]
    expect {$bad ne $v} "no rfrd_1 model to damage"
    writefile $vt::out/rfrd_drives1.v $bad
    set got [vt::bitline $vt::out/rfrd_drives1.v dmg]
    expect {$got ne $vt::bitline_want && [lsearch -regexp $got {[xz]}] >= 0} "the damaged model still read {$got}"
}

# --- a domino output keeps its evaluated 1; a falling input is reported ------
set vt::domino_want {0 0 1 1 0 0 1 0 0}
proc vt::domino {models tag} {
    variable out
    lassign [run iverilog -o $out/domino_$tag.vvp $models $::root/tests/cases/views_domino_tb.v] code log
    if {$code} { return [list "iverilog: [lindex [split $log \n] 0]" {}] }
    lassign [run vvp -n $out/domino_$tag.vvp] code log
    set x [lmap {- s v} [regexp -all -inline -line {^X (\d+) (\S+)$} $log] {set v}]
    return [list $x [regexp -all -inline -line {^DOMINO .*$} $log]]
}
test "views: dor4_1's model keeps X at 1 when an input falls during evaluation, and reports that fall only" {
    file mkdir $vt::out
    lassign [vt::domino $::root/lib/nodelint.v ok] x rep
    expect {$x eq $vt::domino_want} "X read {$x}, the silicon {$vt::domino_want}"
    expect {[llength $rep] == 1 && [regexp {B fell while CLK is high} [lindex $rep 0]]} "reports: $rep"
}
test "damage: a dor4_1 model written X = CLK&(A|B|C|D) fails the domino check" {
    set v [readfile $::root/lib/nodelint.v]
    set bad [regsub {(module dor4_1 .*?`endif\n)(.*?)(\n  specify)} $v "\\1  assign X = CLK\\&(A|B|C|D);\\3"]
    expect {$bad ne $v} "no dor4_1 model to damage"
    writefile $vt::out/dor4_boolean.v $bad
    lassign [vt::domino $vt::out/dor4_boolean.v dmg] x rep
    expect {$x ne $vt::domino_want || [llength $rep] != 1} "the Boolean model passed: X {$x}, reports $rep"
}

# --- lib/nodelint.v parses in iverilog, Yosys and Verilator ---------------------
proc vt::parse_problems {v} {
    set bad {}
    foreach d {{} -DUSE_POWER_PINS} {
        lassign [run iverilog -o $vt::out/parse.vvp {*}$d $v] code log
        if {$code} { lappend bad "iverilog $d: [lindex [split $log \n] 0]" }
    }
    foreach f {{} -specify} {
        lassign [run yosys -q -p "read_verilog $f $v"] code log
        if {$code || [regexp -nocase {error} $log]} { lappend bad "yosys read_verilog $f: [lindex [regexp -inline -line -nocase {.*error.*} $log] 0]" }
    }
    lassign [run verilator --lint-only $v] code log
    if {$code} { lappend bad "verilator --lint-only: [lindex [regexp -inline -line {^%.*} $log] 0]" }
    return $bad
}
test "views: lib/nodelint.v is read without error by iverilog, yosys read_verilog (plain and -specify) and verilator --lint-only" {
    file mkdir $vt::out
    set bad [vt::parse_problems $::root/lib/nodelint.v]
    expect {![llength $bad]} [join $bad {; }]
}
test "damage: lib/nodelint.v with a specify path written (A +=> X) fails the yosys check" {
    set v [readfile $::root/lib/nodelint.v]
    set bad [regsub {\(A => X\)} $v {(A +=> X)}]
    expect {$bad ne $v} "no (A => X) path to damage"
    writefile $vt::out/plus_arrow.v $bad
    set p [vt::parse_problems $vt::out/plus_arrow.v]
    expect {[regexp {yosys read_verilog} $p]} "yosys accepted (A +=> X): $p"
}

# --- OpenSTA sees the domino constraints -------------------------------------
# report_checks on a dor4_1 between ports: the setup and hold checks of its
# data inputs to CLK, and the CLK -> X evaluation arc
proc vt::sta_domino {lib tag} {
    variable out
    set s $out/sta_$tag.tcl
    writefile $s [join [list \
        "read_liberty $lib" "read_verilog $::root/tests/cases/views_domino.v" "link_design views_domino" \
        "create_clock -name clk -period 4 \[get_ports clk\]" \
        "set_input_delay 0.5 -clock clk \[get_ports {a b c d}\]" "set_output_delay 0.5 -clock clk \[get_ports x\]" \
        "report_checks -path_delay max -to u/A -format full" "report_checks -path_delay min -to u/A -format full" \
        "report_checks -path_delay max -through u/X -format full" "exit"] \n]
    lassign [run sta -no_splash -exit $s] code log
    return $log
}
test "views: OpenSTA reports dor4_1's data-input setup and hold to CLK and its CLK -> X arc, at every corner" {
    file mkdir $vt::out
    foreach k [dict keys $char::corners] {
        set log [vt::sta_domino $::root/lib/nodelint_$k.lib $k]
        expect {![regexp -nocase {warning|error} $log]} "$k: [lindex [regexp -inline -line -nocase {.*(warning|error).*} $log] 0]"
        expect {[regexp {library setup time} $log] && [regexp {library hold time} $log]} "$k: no setup/hold check at u/A: $log"
        expect {[regexp {u/CLK \(dor4_1\)} $log] && [regexp {u/X \(dor4_1\)} $log]} "$k: no CLK -> X path through u: $log"
    }
}
# a cell group without its setup/hold timing groups (each from its
# "timing () {" line to the "      }" that closes it)
proc vt::drop_constraints {c} {
    while {[regexp -indices {\n      timing \(\) \{\n        related_pin : "CLK";\n        timing_type : (?:setup|hold)_} $c m]} {
        set a [lindex $m 0]
        set b [string first "\n      \}" $c [lindex $m 1]]
        set c [string replace $c $a [expr {$b + 7}]]
    }
    return $c
}
test "damage: a Liberty whose dor4_1 has no constraint groups shows no setup/hold at u/A" {
    set t [readfile $vt::tt]
    set a [string first "\n  cell (dor4_1) \{" $t]
    set b [string first "\n  cell (" $t [expr {$a + 1}]]
    set c [vt::drop_constraints [string range $t $a $b]]
    set bad [string replace $t $a $b $c]
    expect {$bad ne $t} "no dor4_1 constraint to remove"
    writefile $vt::out/no_window.lib $bad
    set log [vt::sta_domino $vt::out/no_window.lib dmg]
    expect {![regexp -nocase {warning|error} $log]} "the damaged Liberty does not read cleanly: [lindex [regexp -inline -line -nocase {.*(warning|error).*} $log] 0]"
    expect {![regexp {library setup time} $log] && ![regexp {library hold time} $log]} "still a check at u/A: $log"
}
