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

# --- Yosys: a plain run maps no dont_use cell; latch RTL is refused ----------
# (lat_we_1 is dont_use since issue 23: its ratioed write needs a D driver as
# strong as buf_4, char/drivers.tcl; Yosys leaves the latch as $_DLATCH_P_)
# cell type -> count after read_liberty -lib, synth, dfflibmap, abc -liberty
# (no -dont_use flags); "" and the log on a Yosys failure
proc vt::yosys_map {lib tag {top views_map}} {
    variable out
    file mkdir $out
    set json $out/map_$tag.json
    file delete $json
    set s "read_liberty -lib $lib; read_verilog $::root/tests/cases/$top.v; synth -top $top -flatten; "
    append s "dfflibmap -liberty $lib; abc -liberty $lib; opt_clean; write_json $json"
    lassign [run yosys -q -p $s] code log
    if {$code || ![file exists $json]} { return [list "" $log] }
    set D [json::json2dict [readfile $json]]
    set types [dict create]
    dict for {n c} [dict get $D modules $top cells] { dict incr types [dict get $c type] }
    return [list $types ""]
}
# problems of a mapping: a dont_use cell, an unmapped internal cell
proc vt::map_problems {types} {
    set bad {}
    dict for {t n} $types {
        if {[dict exists $::char::dont_use $t]} { lappend bad "$n x $t (dont_use: [dict get $::char::dont_use $t])" }
        if {[string match {$*} $t]} { lappend bad "$n x $t left unmapped" }
    }
    return $bad
}
test "views: plain Yosys (dfflibmap + abc -liberty, no -dont_use) maps tests/cases/views_map.v on no dont_use cell" {
    foreach k [dict keys $char::corners] {
        lassign [vt::yosys_map $::root/lib/nodelint_$k.lib $k] types log
        expect {$types ne ""} "$k: yosys failed: [lindex [split [string trim $log] \n] end]"
        set bad [vt::map_problems $types]
        expect {![llength $bad]} "$k: [join $bad {; }]"
    }
}
test "views: plain Yosys refuses latch RTL (tests/cases/views_latch.v): the library offers no latch to a mapper (lat_we_1 is dont_use)" {
    foreach k [dict keys $char::corners] {
        lassign [vt::yosys_map $::root/lib/nodelint_$k.lib latch_$k views_latch] types log
        expect {$types eq "" && [regexp {D latches are not supported} $log]} "$k: the latch was mapped ($types) or Yosys failed otherwise: [lindex [split [string trim $log] \n] end]"
    }
}
test "damage: lat_we_1 without its dont_use is taken by dfflibmap for the latch (the flag is what refuses it)" {
    set t [readfile $vt::tt]
    set a [string first "\n  cell (lat_we_1) \{" $t]
    set c [string range $t $a [string first "\n  cell (" $t [expr {$a + 1}]]]
    set n [regsub {\n    /\*[^\n]*\*/\n    dont_use : true;} $c "" c2]
    expect {$n == 1} "lat_we_1 has no dont_use to remove in $vt::tt"
    writefile $vt::out/latch_free.lib [string map [list $c $c2] $t]
    lassign [vt::yosys_map $vt::out/latch_free.lib latch_free views_latch] types log
    expect {$types ne "" && [dict exists $types lat_we_1]} "dfflibmap did not take lat_we_1 without its flag: $types $log"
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

# --- who drives a latch's D (issue 23) ----------------------------------------
# The case's circuit (tests/fixtures/cases/c-latch-driver/latch_driver.v:
# inv_1 -> lat_we_1.D, buf_4 -> WE) simulated on the extracted cells, and the
# same with buf_4 on D; the driver rule (char/drivers.tcl) must refuse exactly
# the one that does not store a 1.
namespace eval vt {
    variable ld $::root/tests/fixtures/cases/c-latch-driver/latch_driver.v
    # the stimulus of the case's header (ns; values of VDD): D = 0 then 1,
    # writes at 2-4 (0), 12-14 (1, 2 ns) and 20-30 (1, 10 ns)
    variable we {0 0 2 0 2.08 1 4 1 4.08 0 12 0 12.08 1 14 1 14.08 0 20 0 20.08 1 30 1 30.08 0}
}
proc vt::latch_q {corner v nd tag} {
    lassign [run tclsh $::root/char/netsim.tcl $corner $::root/build/views_test/netsim_${tag}_$corner $v \
        -pwl [list ND $nd WE_IN $vt::we] -load {Q 5} -at {Q {8 18 38}}] code out
    if {$code} { error "netsim $tag $corner: $out" }
    return [lmap {- f} [regexp -all -inline {\(([0-9.]+) of VDD\)} $out] {set f}]
}
test "case c-latch-driver: inv_1 on lat_we_1's D stores no 1 at tt and ss (extracted cells), buf_4 does; the driver rule refuses the first and passes the second" {
    set vbuf $::root/build/views_test/latch_driver_buf4.v
    set t [readfile $vt::ld]
    set tb [string map {{inv_1    u_d  (.A(ND),    .Y(d));} {buf_4    u_d  (.A(ND),    .X(d));}} $t]
    expect {$tb ne $t} "the case's D driver line was not found"
    writefile $vbuf $tb
    foreach k {tt_025C_1v80 ss_100C_1v60} {
        lassign [vt::latch_q $k $vt::ld {0 1 10 1 10.08 0} inv1] q8 q18 q38
        expect {$q8 < 0.1 && $q18 < 0.9 && $q38 < 0.9} "$k, inv_1 on D: Q $q8 $q18 $q38 of VDD (the fault the rule is for did not show)"
        lassign [vt::latch_q $k $vbuf {0 0 10 0 10.08 1} buf4] q8 q18 q38
        expect {$q8 < 0.1 && $q18 > 0.9 && $q38 > 0.9} "$k, buf_4 on D: Q $q8 $q18 $q38 of VDD"
    }
    lassign [run tclsh $::root/char/drivers.tcl $vt::ld] code out
    expect {$code == 1 && [regexp {lat_we_1 u_l.D driven by inv_1 u_d} $out]} "the rule passed inv_1 on D: $out"
    lassign [run tclsh $::root/char/drivers.tcl $vbuf] code out
    expect {$code == 0} "the rule refused buf_4 on D: $out"
}
test "views: every latch bit's D in the built macro (rf8x4) is driven as strongly as buf_4; a copy with one column driver made an inv_1 is refused" {
    set v $::root/build/macro/rf8x4/rf8x4.v
    expect {[file exists $v]} "$v missing (make macro-ci)"
    lassign [run tclsh $::root/char/drivers.tcl $v] code out
    expect {$code == 0 && [regexp {drivers: pass \((\d+) data pins} $out -> n] && $n >= 32} "macro: $out"
    set t [readfile $v]
    set bad [regsub {buf_4 (dbuf0 \(\.A\([^)]*\),\s*)\.X\(} $t {inv_1 \1.Y(}]
    expect {$bad ne $t} "no dbuf0 (buf_4) in $v"
    writefile $::root/build/views_test/rf8x4_inv_driver.v $bad
    lassign [run tclsh $::root/char/drivers.tcl $::root/build/views_test/rf8x4_inv_driver.v] code out
    expect {$code == 1 && [regexp {driven by inv_1 dbuf0} $out]} "the rule passed an inv_1 column driver: $out"
}
test "limits: the driver rule passes a D driver whose pull-up (or pull-down) resistance is 0.99 times buf_4's and refuses 1.01 times, on either table" {
    set t [readfile $vt::tt]
    set v $::root/build/views_test/latch_inv4.v
    writefile $v "module latch_inv4 (input ND, input WE_IN, output Q);\n  wire d, we;\n  inv_4    u_d  (.A(ND), .Y(d));\n  buf_4    u_we (.A(WE_IN), .X(we));\n  lat_we_1 u_l  (.D(d), .WE(we), .Q(Q));\nendmodule\n"
    # the resistances the rule reads (its own procs: char/drivers.tcl)
    lassign [run tclsh $::root/char/drivers.tcl $v] code out
    expect {[regexp {inv_4 u_d.Y: pull-up ([0-9.]+) / pull-down ([0-9.]+) kohm against buf_4's ([0-9.]+) / ([0-9.]+)} $out -> u d bu bd]} "no resistances in: $out"
    foreach {tbl r rb} [list cell_rise $u $bu cell_fall $d $bd] {
        foreach {q want} {0.99 0 1.01 1} {
            # inv_4's table scaled so that its slope is q times buf_4's
            set a [string first "\n  cell (inv_4) \{" $t]
            set b [string first "\n  cell (" $t [expr {$a + 1}]]
            set c [string range $t $a $b]
            set s [string first "$tbl (" $c]
            set vs [string first "values (" $c $s]; set ve [string first ");" $c $vs]
            set f [expr {$q * $rb / $r}]
            set nv [regsub -all {([0-9]+\.[0-9]+(?:e-?[0-9]+)?)} [string range $c $vs $ve] {[expr {\1*$f}]}]
            set nv [subst -nobackslashes $nv]
            set lib $::root/build/views_test/drv_${tbl}_$q.lib
            writefile $lib [string replace $t [expr {$a + $vs}] [expr {$a + $ve}] $nv]
            lassign [run tclsh $::root/char/drivers.tcl -lib $lib $v] code out
            expect {$code == $want} "$tbl at $q x buf_4's: exit $code: $out"
        }
    }
}
