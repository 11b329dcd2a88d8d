# nodelint (issue 3): the clean control over every cell of ours, the proof
# cases (damaged copies made at test time by tests/cases/nodelint_*), bad input,
# and a representative sample of sky130_fd_sc_hd (the full hd run is in
# `make nodelint-hd` / `make bench`, not here).
package require json
source $root/tests/cases/nodelint_mag_damage.tcl
namespace eval nlt {}
source $root/tech/tech.tcl
source $root/template/template.tcl
source $root/nodelint/checks/layers.tcl
source $root/nodelint/checks/abutment.tcl

set nlt::cells [lsort [lmap d [glob -directory $root/cells -type d *] {
    expr {[file exists $d/[file tail $d].tcl] ? [file tail $d] : [continue]}
}]]

proc nlt::lay {name} { return [join [dict get $nlayers::map $name] /] }

# run nodelint; returns {exitcode output}
proc nlt::nodelint {args} {
    lassign [run tclsh $::root/nodelint/nodelint {*}$args] code out
    # Tcl's exec adds this line on a non-zero exit; it is not nodelint's output
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $code $out]
}

# the findings of a report: list of {check rule layer box net message}
proc nlt::findings {json} {
    set d [json::json2dict [readfile $json]]
    set out {}
    dict for {c r} [dict get $d checks] {
        foreach f [dict get $r findings] {
            lappend out [list $c [dict get $f rule] [dict get $f layer] [dict get $f box] [dict get $f net] [dict get $f message]]
        }
    }
    return $out
}
proc nlt::has {fl check rule {net *}} {
    foreach f $fl {
        if {[lindex $f 0] eq $check && [string match $rule [lindex $f 1]] && [string match $net [lindex $f 4]]} { return 1 }
    }
    return 0
}

# a damaged GDS copy via tests/cases/nodelint_damage.py
proc nlt::damage_gds {cell new ops} {
    file delete -force $::root/build/$new
    file mkdir $::root/build/$new
    set dst $::root/build/$new/$new.gds
    lassign [run klayout -b -r $::root/tests/cases/nodelint_damage.py -rd src=$::root/build/$cell/$cell.gds \
                 -rd cell=$cell -rd dst=$dst -rd name=$new -rd ops=$ops] code out
    if {$code || ![file exists $dst]} { error "damage of $cell failed: $out" }
    return $dst
}

# --- clean control --------------------------------------------------------------

test "nodelint clean control: every undamaged cell of ours has zero findings (library run by make)" {
    set bad {}
    foreach c $nlt::cells {
        set j $root/build/$c/$c.nodelint.json
        if {![file exists $j]} { lappend bad "$c (no report: run make)"; continue }
        if {[file mtime $j] < [file mtime $root/build/$c/$c.gds]} { lappend bad "$c (report older than the layout)"; continue }
        set d [json::json2dict [readfile $j]]
        set checks [dict keys [dict get $d checks]]
        foreach want {contacts margins nfet_width abutment pin_access wells lef template} {
            if {$want ni $checks} { lappend bad "$c: no $want check" }
            set st [dict get $d checks $want status]
            if {$st ne "pass"} { lappend bad "$c: $want $st" }
        }
        foreach f [nlt::findings $j] { lappend bad "$c: [lindex $f 5]" }
    }
    expect {![llength $bad]} "[llength $bad] problem(s): [join [lrange $bad 0 4] {; }]"
}

test "nodelint report: JSON read back by tcllib json, summary table lists every cell x every check" {
    set d [json::json2dict [readfile $root/build/inv_1/inv_1.nodelint.json]]
    foreach k {cell layout lef status findings summary checks} {
        expect {[dict exists $d $k]} "inv_1 report has no '$k'"
    }
    expect {[regexp {^nodelint inv_1: } [dict get $d summary]]} "summary line: [dict get $d summary]"
    set t [readfile $root/build/nodelint/summary.md]
    expect {[regexp {\| cell \| contacts \| margins \| nfet_width \| abutment \| pin_access \| wells \| lef \| template \| findings \|} $t]} "summary header"
    foreach c $nlt::cells { expect {[regexp "\n\\| $c \\|" $t]} "summary.md has no row for $c" }
}

# --- proof cases -------------------------------------------------------------------

test "nodelint proof: one of two contacts removed (inv_2 drain column): LVS passes, nodelint flags the node" {
    set new nl_dmg_contact
    damaged_copy inv_2 $new [list nlc_cut_contact [rules::kit licon.size]]
    set r [magic_script $root/flow/extract.tcl $root/build/$new/extract.log NL_CELL $new]
    writefile $root/build/$new/$new.cdl [string map [list inv_2 $new] [readfile $root/cells/inv_2/inv_2.cdl]]
    lassign [run tclsh $root/flow/lvs.tcl $new $root/build/$new/$new.cdl] code out
    expect {$code == 0} "LVS does not pass on the damaged copy (it should: the node stays connected): $out"
    lassign [nlt::nodelint --no-abut build/$new/$new.mag] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [nlt::findings $root/build/$new/$new.nodelint.json]
    expect {[nlt::has $fl contacts NL.contacts.diff Y]} "no contacts finding on node Y: $fl"
    # and the undamaged cell has none (the finding comes from the damage)
    expect {![nlt::has [nlt::findings $root/build/inv_2/inv_2.nodelint.json] contacts *]} "inv_2 itself has a contacts finding"
}

test "nodelint proof: poly spacing below the margin but above the kit rule passes both DRC decks and is flagged" {
    set new nl_dmg_polysp
    set s [expr {([rules::kitmin poly space] + [rules::drawn poly space]) / 2.0}]
    # 0.10 above the n-diffusion (kit poly-diff 0.075), 0.25 x 0.20 (kit width 0.15)
    damaged_copy inv_2 $new [list nlc_poly_near_gate $s 0.10 0.25 0.20]
    lassign [run tclsh $root/flow/drc.tcl cell $new] code out
    expect {$code == 0 && [regexp {magic 0 klayout 0} $out]} "the DRC decks do not both pass it: $out"
    lassign [nlt::nodelint --no-abut build/$new/$new.mag] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [nlt::findings $root/build/$new/$new.nodelint.json]
    expect {[nlt::has $fl margins NL.margin.poly.space]} "no poly spacing finding: $fl"
    set m [lindex [lsearch -inline -index 1 $fl NL.margin.poly.space] 5]
    expect {[string match "poly space [format %.3f $s] < *" $m]} "finding does not state the measured space: $m"
}

test "nodelint proof: a pin moved off the track grid is flagged (pin access)" {
    set new nl_dmg_pin
    set dx [expr {$tpl::grid_px / 2.0}]; set dy [expr {$tpl::grid_py / 2.0}]
    nlt::damage_gds inv_1 $new "shift_label:[nlt::lay li1]:[nlt::lay li1_lbl]:A:$dx:$dy"
    lassign [nlt::nodelint --no-abut build/$new/$new.gds] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [nlt::findings $root/build/$new/$new.nodelint.json]
    expect {[nlt::has $fl pin_access NL.pin.access A]} "pin A not flagged: $fl"
    expect {![nlt::has $fl pin_access NL.pin.access Y]} "pin Y flagged too: $fl"
}

# Pin access at its limit (two on-grid access points): inv_1's A has two, at
# the track x 0.23 and y 2.21, 2.55 (its LEF); li1 narrowed beside the upper
# one so an mcon no longer fits there leaves exactly one: flagged, with the
# count; the undamaged inv_1 (two) is clean (the library's clean control).
test "nodelint pin access at its limit: inv_1's A with one of its two access points taken away is flagged (1, needs 2); with both it is not" {
    set x [expr {$tpl::grid_x0}]; set y [expr {$tpl::grid_y0 + 7*$tpl::grid_py}]
    set h [expr {[rules::kit mcon.size] / 2.0}]
    set new nl_dmg_pin1
    nlt::damage_gds inv_1 $new "cut:[nlt::lay li1]:0:[expr {$y - $h - 0.01}]:[expr {$x + $h - 0.07}]:[expr {$y + $h + 0.01}]"
    lassign [nlt::nodelint --no-abut build/$new/$new.gds] code out
    set fl [lsearch -all -inline -index 0 [nlt::findings $root/build/$new/$new.nodelint.json] pin_access]
    expect {[llength $fl] == 1 && [lindex $fl 0 4] eq "A" && [string match "signal pin A has 1 on-grid access point (*), needs 2" [lindex $fl 0 5]]} "pin access findings: $fl"
    set d [json::json2dict [readfile $root/build/inv_1/inv_1.nodelint.json]]
    expect {[dict get $d checks pin_access note] eq "access points: A 2, Y 2"} "undamaged inv_1: [dict get $d checks pin_access note]"
}

test "nodelint proof: antenna LEF attributes -- a diode without ANTENNADIFFAREA or CLASS ANTENNACELL, and ANTENNACELL without a diode, are flagged (lef)" {
    # diode_2 clean, then its LEF with ANTENNADIFFAREA removed, then CLASS CORE
    set lef [readfile $root/cells/diode_2/diode_2.lef]
    expect {[regexp {ANTENNADIFFAREA} $lef] && [regexp {CLASS CORE ANTENNACELL} $lef]} "diode_2.lef has no antenna attributes to damage"
    foreach {tag bad rule} [list noarea [regsub -all -line {^.*ANTENNADIFFAREA.*\n} $lef {}] NL.lef.antenna.area \
                                 class [string map {{CLASS CORE ANTENNACELL} {CLASS CORE}} $lef] NL.lef.antenna.class] {
        expect {$bad ne $lef} "damage $tag did not apply"
        set d $root/build/nl_dmg_ant_$tag
        file delete -force $d
        writefile $d/diode_2.lef $bad
        lassign [nlt::nodelint --no-abut --lef $d/diode_2.lef --out $d build/diode_2/diode_2.gds] code out
        expect {$code == 1} "$tag: nodelint exit $code (want 1): $out"
        set fl [nlt::findings $d/diode_2.nodelint.json]
        expect {[nlt::has $fl lef $rule]} "$tag: no $rule finding: $fl"
    }
    # a cell with no diode declared as an antenna cell
    set d $root/build/nl_dmg_ant_inv
    file delete -force $d
    writefile $d/inv_1.lef [string map {{CLASS CORE ;} {CLASS CORE ANTENNACELL ;}} [readfile $root/cells/inv_1/inv_1.lef]]
    lassign [nlt::nodelint --no-abut --lef $d/inv_1.lef --out $d build/inv_1/inv_1.gds] code out
    expect {$code == 1} "inv_1 as ANTENNACELL: nodelint exit $code (want 1): $out"
    expect {[nlt::has [nlt::findings $d/inv_1.nodelint.json] lef NL.lef.antenna.class]} "inv_1 as ANTENNACELL not flagged"
    # the committed diode_2 itself is clean
    expect {![llength [nlt::findings $root/build/diode_2/diode_2.nodelint.json]]} "diode_2 has findings"
}

# The LEF's ANTENNADIFFAREA against the drawn diode diffusion: within
# 0.0005 um2 (half a unit of its fourth decimal); diode_2's 0.728 put 0.0006
# off either way is flagged, 0.0004 off is not
test "nodelint lef: diode_2's ANTENNADIFFAREA 0.0006 um2 off the drawn diode, larger or smaller, is flagged; 0.0004 off is not" {
    set lef [readfile $root/cells/diode_2/diode_2.lef]
    expect {[regexp {ANTENNADIFFAREA ([0-9.]+) ;} $lef -> a] && abs($a - 0.728) < 1e-9} "diode_2.lef: ANTENNADIFFAREA is not 0.728"
    set bad {}
    foreach {dv want} {0.0006 1 -0.0006 1 0.0004 0 -0.0004 0} {
        set d $root/build/nl_dmg_antarea
        file delete -force $d
        writefile $d/diode_2.lef [string map [list "ANTENNADIFFAREA $a ;" "ANTENNADIFFAREA [format %.6f [expr {$a + $dv}]] ;"] $lef]
        lassign [nlt::nodelint --no-abut --lef $d/diode_2.lef --out $d build/diode_2/diode_2.gds] code out
        set fl [lsearch -all -inline -index 1 [nlt::findings $d/diode_2.nodelint.json] NL.lef.antenna.area]
        if {[llength $fl] != $want} { lappend bad "ANTENNADIFFAREA [expr {$a + $dv}]: [llength $fl] finding(s) ($out)" }
    }
    expect {![llength $bad]} [join $bad {; }]
}

test "nodelint proof: a well gap of one grid step (0.005) at the cell edge is flagged (wells; abutment names the pairs)" {
    set new nl_dmg_well
    damaged_copy inv_1 $new [list nlc_well_gap 0.005]
    lassign [nlt::nodelint build/$new/$new.mag] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [nlt::findings $root/build/$new/$new.nodelint.json]
    set m [lindex [lsearch -inline -index 1 $fl NL.wells.nwell] 5]
    expect {[string match "nwell at the left edge covers y none, template *" $m]} "no wells finding at the left edge: $fl"
    # the composite is read from a copy without pin shapes (Magic's GDS reader
    # would paint the nwell pin over the gap): both decks see the gap at the pairs
    set ab [join [lmap f [lsearch -all -inline -index 0 $fl abutment] {lindex $f 5}] \n]
    expect {[regexp {klayout: nwell.2a at pair tap N \| nl_dmg_well N} $ab]} "KLayout nwell.2a not named at tap | cell: $ab"
    expect {[regexp {magic: N-well spacing < 1.27um \(nwell.2a\) at pair nl_dmg_well FN \| nl_dmg_well N} $ab]} "Magic nwell.2a not named at cell FN | cell N: $ab"
}

test "nodelint proof: a diffusion 0.10 from the side edge is clean between taps but fails abutment, naming the pair" {
    set new nl_dmg_abut
    # fill_2: a floating n-diffusion 0.30 x 0.30 whose right side is 0.10 from the
    # cell's right edge; mirrored beside itself two such sit 0.20 apart (< difftap.3)
    set w [expr {2 * $tpl::site}]
    damaged_copy fill_2 $new [list mag_add_rect ndiff [expr {$w - 0.40}] 0.60 [expr {$w - 0.10}] 0.90]
    lassign [run tclsh $root/flow/drc.tcl cell $new] code out
    expect {$code == 0 && [regexp {magic 0 klayout 0} $out]} "the damaged cell is not clean between taps: $out"
    lassign [nlt::nodelint build/$new/$new.mag] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [nlt::findings $root/build/$new/$new.nodelint.json]
    set ab [lmap f [lsearch -all -inline -index 0 $fl abutment] {lindex $f 5}]
    expect {[llength $ab]} "abutment not flagged: $fl"
    expect {[regexp {magic: .* at pair nl_dmg_abut N \| nl_dmg_abut FN} [join $ab \n]]} "Magic's error does not name the pair N | FN: $ab"
    expect {[regexp {klayout: difftap.3 at pair nl_dmg_abut N \| nl_dmg_abut FN} [join $ab \n]]} "KLayout's difftap.3 does not name the pair N | FN: $ab"
}

test "nodelint proof: a LEF pin moved off its shape by one grid step (0.005) is flagged (LEF equals layout)" {
    set lef [readfile $root/cells/inv_1/inv_1.lef]
    # shift every RECT of PIN A by 0.005 um (the manufacturing grid) in x
    set i [string first "PIN A\n" $lef]; set j [string first "END A\n" $lef]
    expect {$i > 0 && $j > $i} "no PIN A in inv_1.lef"
    set pin [string range $lef $i $j]
    set moved [regsub -all {RECT ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+) ;} $pin {RECT @\1 \2 @\3 \4 ;}]
    set moved [subst -nobackslashes -novariables [regsub -all {@([0-9.]+)} $moved {[format %.3f [expr {\1 + 0.005}]]}]]
    writefile $root/build/nl_dmg_lef/inv_1.lef [string replace $lef $i $j $moved]
    lassign [nlt::nodelint --no-abut --out build/nl_dmg_lef --lef build/nl_dmg_lef/inv_1.lef build/inv_1/inv_1.gds] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [nlt::findings $root/build/nl_dmg_lef/inv_1.nodelint.json]
    expect {[nlt::has $fl lef NL.lef.xor A]} "pin A not flagged: $fl"
    expect {![nlt::has $fl lef NL.lef.xor Y]} "pin Y flagged too: $fl"
}

# nfets at least 0.42 wide (statement of work), under areaid.standardc too:
# inv_1's nfet narrowed to one grid step below (0.415) is flagged, to 0.42 not
test "nodelint proof: an nfet narrowed to 0.415 under areaid.standardc is flagged; at 0.42 it is not" {
    expect {[rules::kit nfet.wmin] == 0.42} "nfet.wmin [rules::kit nfet.wmin], the statement of work's 0.42"
    foreach {new w want} {nl_dmg_nfet 0.415 1 nl_dmg_nfet_in 0.42 0} {
        set y [expr {$tpl::ndiff_bot + $w}]
        nlt::damage_gds inv_1 $new "cut:[nlt::lay diff]:0:$y:10:$tpl::nwell_y;add:[nlt::lay stdc]:0:0:10:$tpl::height"
        lassign [nlt::nodelint --no-abut build/$new/$new.gds] code out
        set fl [lsearch -all -inline -index 1 [nlt::findings $root/build/$new/$new.nodelint.json] NL.nfet.width]
        if {$want} {
            expect {$code == 1 && [llength $fl] == 1} "W $w: nodelint exit $code, [llength $fl] nfet width finding(s): $out"
            expect {[string match "nfet W 0.415 < 0.420 under areaid.standardc*" [lindex $fl 0 5]]} "W $w: [lindex $fl 0 5]"
        } else {
            expect {![llength $fl]} "W $w flagged: $fl"
        }
    }
}

# The margins check at its limits: the drawn minimum of each row of the rule
# table (kit + margin; the figures as the table's why-column states them,
# typed here) one grid step (0.005) below is flagged, at the minimum is
# clean.  One damaged fill_4 holds, per layer, a strip one step narrower
# than the drawn width, a strip at it, a pair of rectangles one step closer
# than the drawn space and a pair at it (diffusion and li1 share the left
# half, poly and met1 the right): exactly the four "one step below"
# structures' rules are flagged, each once, at that structure.
set nlt::drawn {diff width 0.20 diff space 0.30 poly width 0.15 poly space 0.25 li1 width 0.17 li1 space 0.20 met1 width 0.17 met1 space 0.17}
proc nlt::margin_ops {} {
    set ops {}; set where {}
    foreach {layer what d} $nlt::drawn {
        set x0 [expr {$layer in {diff li1} ? 0.10 : 1.00}]
        set k 0
        foreach {tag v} [list past [expr {$d - 0.005}] in $d] {
            set y0 [expr {0.90 + ($what eq "space" ? 2 : 0) + $k}]
            set y1 [expr {$y0 + 0.60}]
            if {$what eq "width"} {
                set boxes [list [list $x0 $y0 [expr {$x0 + $v}] $y1]]
            } else {
                set boxes [list [list $x0 $y0 [expr {$x0 + 0.25}] $y1] [list [expr {$x0 + 0.25 + $v}] $y0 [expr {$x0 + 0.50 + $v}] $y1]]
            }
            foreach b $boxes { lappend ops "add:[nlt::lay $layer]:[join [lmap c $b {format %.3f $c}] :]" }
            dict set where $layer,$what,$tag [list $x0 $y0 [expr {$x0 + 0.80}] $y1]
            incr k
        }
    }
    return [list [join $ops \;] $where]
}
test "nodelint margins at the limits: per layer (diff, poly, li1, met1) a width and a space one grid step below the drawn minimum are each flagged once, there; at the minimum they are clean" {
    foreach {layer what d} $nlt::drawn {
        expect {abs([rules::drawn $layer $what] - $d) < 1e-9} "rule table: $layer $what drawn [rules::drawn $layer $what], stated $d"
    }
    lassign [nlt::margin_ops] ops where
    set new nl_dmg_margins
    nlt::damage_gds fill_4 $new $ops
    lassign [nlt::nodelint --no-abut build/$new/$new.gds] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [lsearch -all -inline -index 0 [nlt::findings $root/build/$new/$new.nodelint.json] margins]
    set bad {}
    foreach {layer what d} $nlt::drawn {
        set rule NL.margin.$layer.$what
        set hits [lsearch -all -inline -index 1 $fl $rule]
        lassign [dict get $where $layer,$what,past] X1 Y1 X2 Y2
        set at [lmap f $hits { lassign [lindex $f 3] x1 y1 x2 y2; expr {$x1 >= $X1 - 1e-6 && $x2 <= $X2 + 1e-6 && $y1 >= $Y1 - 1e-6 && $y2 <= $Y2 + 1e-6 ? $f : [continue]} }]
        if {[llength $hits] != 1 || [llength $at] != 1} { lappend bad "$layer $what: [llength $hits] finding(s), [llength $at] at the one-step-below structure" }
    }
    expect {[llength $fl] == [llength $nlt::drawn] / 3} "[llength $fl] margins findings, want [expr {[llength $nlt::drawn] / 3}]: $fl"
    expect {![llength $bad]} [join $bad {; }]
}

test "nodelint proof: a rail narrowed from the template's by one grid step (0.005) is flagged (template)" {
    set new nl_dmg_rail
    set y [expr {$tpl::height - $tpl::rail_w / 2.0}]
    nlt::damage_gds inv_1 $new "cut:[nlt::lay met1]:0:$y:10:[expr {$y + 0.005}]"
    lassign [nlt::nodelint --no-abut build/$new/$new.gds] code out
    expect {$code == 1} "nodelint exit $code (want 1): $out"
    set fl [nlt::findings $root/build/$new/$new.nodelint.json]
    expect {[nlt::has $fl template NL.template.rail]} "no rail finding: $fl"
}

test "nodelint reads a hierarchical .mag (a parent using inv_1 as a subcell): clean, same checks" {
    set t [readfile $root/build/inv_1/inv_1.mag]
    regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2
    writefile $root/build/nl_hier/nl_hier.mag [join [list magic "tech sky130A" "magscale 1 2" "timestamp 0" \
        "use inv_1 inv_1_0 ../inv_1" "timestamp 0" "transform 1 0 0 0 1 0" "box $x1 $y1 $x2 $y2" \
        "<< properties >>" "string FIXED_BBOX $x1 $y1 $x2 $y2" "<< end >>"] \n]\n
    lassign [nlt::nodelint --no-abut build/nl_hier/nl_hier.mag] code out
    expect {$code == 0} "exit $code: $out"
    expect {[regexp {nodelint nl_hier: clean \(abutment skipped, lef skipped\)} $out]} $out
    set d [json::json2dict [readfile $root/build/nl_hier/nl_hier.nodelint.json]]
    expect {[dict get $d checks pin_access note] eq "access points: A 2, Y 2"} "pins through the hierarchy: [dict get $d checks pin_access note]"
}

# --- bad input ----------------------------------------------------------------------

test "nodelint bad input: missing file, not a GDS, unknown type, unknown cell, bad LEF, bad option: exit 2, one line naming the file" {
    writefile $root/build/nl_bad/junk.gds "not a gds\n"
    writefile $root/build/nl_bad/junk.txt "x\n"
    writefile $root/build/nl_bad/junk.mag "hello\n"
    writefile $root/build/nl_bad/junk.lef "MACRO inv_1\n  SIZE 1.38 BY ;\nEND inv_1\n"
    # a layout whose subcell is nowhere on the search path
    writefile $root/build/nl_bad/orphan.mag [join {magic "tech sky130A" "magscale 1 2" "timestamp 0" \
        "use nl_nfet_01v8_w065_l015 d0" "timestamp 0" "transform 1 0 0 0 1 0" "box -73 -91 73 91" "<< end >>"} \n]\n
    foreach {argv want} [list \
        {build/nl_bad/none.gds} {build/nl_bad/none.gds: no such file} \
        {build/nl_bad/junk.gds} {build/nl_bad/junk.gds: not a GDS file} \
        {build/nl_bad/junk.txt} {build/nl_bad/junk.txt: unknown layout type} \
        {build/nl_bad/junk.mag} {build/nl_bad/junk.mag: not a Magic layout} \
        {build/nl_bad/orphan.mag} {orphan.mag: subcell nl_nfet_01v8_w065_l015 could not be read} \
        {build/inv_1/inv_1.gds no_such_cell} {build/inv_1/inv_1.gds: no cell named no_such_cell} \
        {--lef build/nl_bad/junk.lef build/inv_1/inv_1.gds} {build/nl_bad/junk.lef: malformed SIZE} \
        {--lib no_such_cell} {cells/no_such_cell/no_such_cell.tcl: unknown cell} \
        {--frobnicate x.gds} {unknown option --frobnicate}] {
        lassign [nlt::nodelint --no-abut {*}$argv] code out
        expect {$code == 2} "nodelint $argv: exit $code, not 2: $out"
        expect {[llength [split [string trim $out] \n]] == 1} "nodelint $argv: not one line: $out"
        expect {[string match "*$want*" $out]} "nodelint $argv: '$out' does not say '$want'"
    }
    expect {![file exists $root/build/no_such_cell/no_such_cell.nodelint.json]} "report written for bad input"
}

# --- second input: a representative hd sample (the full run: make nodelint-hd) --------

test "nodelint on a sky130_fd_sc_hd sample (GDS + LEF form, our template, abutment with the hd tap): finishes, no check crashes" {
    set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    set cells {*__inv_1 *__nand2_1 *__o21ai_1 *__mux2_1 *__dfxtp_1 *__sdfbbp_1 *__tapvpwrvgnd_1 *__fill_1 *__decap_4}
    lassign [nlt::nodelint -q --gds $hd/gds/sky130_fd_sc_hd.gds --lef $hd/lef/sky130_fd_sc_hd.lef \
                 --name hd_test --template nodelint --tap sky130_fd_sc_hd__tapvpwrvgnd_1 --cells {*}$cells] code out
    expect {$code == 1} "exit $code (want 1: hd has findings, and no crash): $out"
    expect {[regexp {9 cells, \d+ findings, 0 check errors} $out]} $out
    set md [readfile $root/build/nodelint/hd_test/rules.md]
    expect {[regexp {\| NL.template.height \| 9 \| 9 \|} $md]} "hd cells are 2.72 high: every one must fail the template height: $md"
    foreach c {inv_1 dfxtp_1} {
        set d [json::json2dict [readfile $root/build/nodelint/hd_test/sky130_fd_sc_hd__$c.nodelint.json]]
        expect {[dict get $d checks abutment status] in {pass fail}} "$c: abutment did not run"
    }
}

# --- templates ---------------------------------------------------------------------

test "nodelint --template none: template, wells and pin access are skipped and the report says so" {
    lassign [nlt::nodelint --no-abut --template none --out $root/build/nl_notpl build/inv_1/inv_1.gds] code out
    expect {$code == 0} "exit $code: $out"
    set d [json::json2dict [readfile $root/build/nl_notpl/inv_1.nodelint.json]]
    expect {[dict get $d template] eq "none"} "template [dict get $d template]"
    foreach c {template wells pin_access} {
        expect {[dict get $d checks $c status] eq "skip" && [string match "no template*" [dict get $d checks $c note]]} \
            "$c: [dict get $d checks $c status] [dict get $d checks $c note]"
    }
    foreach c {contacts margins nfet_width lef} {
        expect {[dict get $d checks $c status] eq "pass"} "$c did not run: [dict get $d checks $c status]"
    }
}

test "nodelint --template: hd cells against hd's template have no template or well finding; against ours every one fails the height" {
    set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    set cells {*__inv_1 *__nand2_1 *__o21ai_1 *__mux2_1 *__dfxtp_1 *__sdfbbp_1 *__tapvpwrvgnd_1 *__fill_1 *__decap_4}
    foreach {tname rname} {sky130_fd_sc_hd hd_tpl_hd nodelint hd_tpl_ours} {
        lassign [nlt::nodelint -q --no-abut --gds $hd/gds/sky130_fd_sc_hd.gds --lef $hd/lef/sky130_fd_sc_hd.lef \
                     --template $tname --name $rname --cells {*}$cells] code out
        expect {$code == 1 && [regexp {9 cells, \d+ findings, 0 check errors} $out]} "$tname: exit $code: $out"
    }
    set md [readfile $root/build/nodelint/hd_tpl_hd/rules.md]
    expect {![regexp {\| NL\.(template|wells)\.} $md]} "template or well findings with hd's own template: $md"
    expect {[regexp {\| NL.contacts.diff \| \d+} $md] && [regexp {\| NL.nfet.width \| \d+} $md]} "the real findings are gone too: $md"
    set md [readfile $root/build/nodelint/hd_tpl_ours/rules.md]
    expect {[regexp {\| NL.template.height \| 9 \| 9 \|} $md]} "hd cells against our 5.44 um template must all fail the height: $md"
}

test "nodelint --template FILE with a missing key: exit 2, one line naming the file" {
    writefile $root/build/nl_bad/tpl.tcl [regsub -line {^rail_w .*$} [readfile $root/tech/templates/nodelint.tcl] ""]
    lassign [nlt::nodelint --no-abut --template build/nl_bad/tpl.tcl build/inv_1/inv_1.gds] code out
    expect {$code == 2 && [llength [split [string trim $out] \n]] == 1} "exit $code: $out"
    expect {[string match "*build/nl_bad/tpl.tcl: missing key rail_w*" $out]} $out
}

# --- bad input and where reports go --------------------------------------------------

test "nodelint bad input: a .mag with an unknown layer section or a bad rect line, a GDS and LEF whose cells disagree: exit 2, one line, nothing written" {
    set t [readfile $root/build/inv_1/inv_1.mag]
    writefile $root/build/nl_badmag/unknown.mag [regsub {<< pdiff >>} $t {<< pdifx >>}]
    writefile $root/build/nl_badmag/rect.mag [regsub {rect 36 80 94 92} $t {rect 36 80 94}]
    writefile $root/build/nl_badmag/rect2.mag [regsub {rect 36 80 94 92} $t {rect 36 80 9.4 92}]
    foreach {argv want} [list \
        {build/nl_badmag/unknown.mag} {build/nl_badmag/unknown.mag:*: unknown layer section '<< pdifx >>'} \
        {build/nl_badmag/rect.mag} {build/nl_badmag/rect.mag:*: bad rect line 'rect 36 80 94'} \
        {build/nl_badmag/rect2.mag} {build/nl_badmag/rect2.mag:*: bad rect line} \
        {--gds build/inv_1/inv_1.gds --lef cells/inv_2/inv_2.lef --name nl_mismatch} {cells/inv_2/inv_2.lef: 1 LEF macro(s) with no cell in build/inv_1/inv_1.gds (inv_2)} \
        {--gds build/inv_1/inv_1.gds --lef cells/inv_1/inv_1.lef --lef cells/inv_2/inv_2.lef --name nl_mismatch} {*LEF macro(s) with no cell in*} \
        {--gds build/nl_gds2/two.gds --lef cells/inv_1/inv_1.lef --name nl_mismatch} {build/nl_gds2/two.gds: 1 cell(s) with no LEF macro in cells/inv_1/inv_1.lef (tap)}] {
        if {[string match *two.gds* $argv]} {
            # a GDS of two cells (inv_1 and tap) against the LEF of one
            file mkdir $root/build/nl_gds2
            writefile $root/build/nl_gds2/two.py "try:\n    import pya\nexcept ImportError:\n    import klayout.db as pya\nimport sys\nly = pya.Layout()\nly.read(sys.argv\[1\]); ly.read(sys.argv\[2\]); ly.write(sys.argv\[3\])\n"
            lassign [run $env(PYTHON_EXE) $root/build/nl_gds2/two.py $root/build/inv_1/inv_1.gds $root/build/tap/tap.gds $root/build/nl_gds2/two.gds] c o
            expect {$c == 0} "could not write two.gds: $o"
        }
        file delete -force $root/build/nodelint/nl_mismatch
        lassign [nlt::nodelint --no-abut {*}$argv] code out
        expect {$code == 2} "nodelint $argv: exit $code, not 2: $out"
        expect {[llength [split [string trim $out] \n]] == 1} "nodelint $argv: not one line: $out"
        expect {[string match "nodelint: $want*" $out]} "nodelint $argv: '$out' does not say '$want'"
    }
    foreach c {unknown rect rect2} {
        expect {![llength [glob -nocomplain $root/build/nl_badmag/$c.nodelint.json $root/build/nodelint/in/$c.mag/*]]} "report written for $c.mag"
    }
    expect {![file exists $root/build/nodelint/nl_mismatch/summary.md]} "report written for the mismatch"
}

test "nodelint on an outside file named like one of our cells: the report goes to a folder named after the input, never over the cell's own" {
    set own $root/build/inv_1/inv_1.nodelint.json
    expect {[file exists $own]} "$own: missing (run make)"
    set before [readfile $own]; set mt [file mtime $own]
    set ext $root/build/nl_outside/elsewhere/inv_1.gds
    # the outside file is inv_1 with a pin moved off the grid: its report differs
    nlt::damage_gds inv_1 nl_outside_src "shift_label:[nlt::lay li1]:[nlt::lay li1_lbl]:A:[expr {$tpl::grid_px / 2.0}]:[expr {$tpl::grid_py / 2.0}]"
    file mkdir [file dirname $ext]
    exec $env(PYTHON_EXE) -c "import klayout.db as db; ly = db.Layout(); ly.read('$root/build/nl_outside_src/nl_outside_src.gds'); ly.cell('nl_outside_src').name = 'inv_1'; ly.write('$ext')"
    lassign [nlt::nodelint --no-abut $ext] code out
    expect {$code == 1} "exit $code: $out"
    expect {[regexp {build/nodelint/in/inv_1\.gds/inv_1\.nodelint\.json} $out]} "report not in the input's folder: $out"
    expect {[file mtime $own] == $mt && [readfile $own] eq $before} "the library's own report of inv_1 was touched"
}

# --- no tap built (issue 26, tests/fixtures/cases/c-lint-no-tap) -----------------------
# A tree of the kit's sources with no build/ (a fresh clone where make has not
# run): nodelint there must not report the kit's tap rules (a composite with no
# tap: LU.2, LU.3, nwell.4) as the cell's findings.

# a copy of the sources nodelint needs, without build/; -> its root
proc nlt::no_build_tree {name} {
    set t $::root/build/$name/tree
    file delete -force [file dirname $t]
    file mkdir $t
    foreach d {nodelint tech template flow cells lib} { file copy $::root/$d $t/$d }
    expect {![file exists $t/build]} "$t/build exists"
    return $t
}
proc nlt::nodelint_in {tree args} {
    lassign [run tclsh $tree/nodelint/nodelint {*}$args] code out
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $code $out]
}
proc nlt::abut_note {json} { return [dict get [json::json2dict [readfile $json]] checks abutment note] }
# an exit-2 answer: one line, naming WANT
proc nlt::refused {code out want what} {
    expect {$code == 2} "$what: exit $code, not 2: $out"
    expect {[llength [split [string trim $out] \n]] == 1} "$what: not one line: $out"
    expect {[string match "nodelint: $want" $out]} "$what: '$out' does not say '$want'"
}

test "nodelint no tap built (issue 26): a clean inv_1 (.gds, as the case runs it, and .mag with --tap tap) is clean between the library's tap built for the run; the tap alone is clean; make's build/tap is not written" {
    set t [nlt::no_build_tree nl_notap_clean]
    # the case's command on the .gds; the .mag with --tap naming the library's
    # tap, which is not built either
    set gds $root/build/inv_1/inv_1.gds; set mag $root/build/inv_1/inv_1.mag
    foreach {layout argv json} [list $gds [list $gds inv_1] $t/build/nodelint/in/inv_1.gds/inv_1.nodelint.json \
                                     $mag [list --tap tap $mag] $t/build/nodelint/in/inv_1.mag/inv_1.nodelint.json] {
        lassign [nlt::nodelint_in $t {*}$argv] code out
        expect {$code == 0 && [regexp {nodelint inv_1: clean} $out]} "[file tail $layout]: exit $code (want 0, clean): $out"
        expect {[regexp {tap cell tap built from cells/tap/tap\.tcl for this run} $out]} "[file tail $layout]: the output does not say where the tap came from: $out"
        set note [nlt::abut_note $json]
        expect {[string match "*between tap cells (built from cells/tap/tap.tcl for this run*magic 0 klayout 0" $note]} "[file tail $layout]: abutment note: $note"
    }
    # the tap cell alone needs no other tap
    lassign [nlt::nodelint_in $t $root/build/tap/tap.gds] code out
    expect {$code == 0 && [regexp {nodelint tap: clean} $out]} "tap.gds: exit $code (want 0): $out"
    expect {[string match "*the cell is the tap: no other tap*" [nlt::abut_note $t/build/nodelint/in/tap.gds/tap.nodelint.json]]} "tap.gds: abutment note"
    expect {![file exists $t/build/tap]} "build/tap was written in the tree: [glob -nocomplain $t/build/tap/*]"
    expect {![llength [glob -nocomplain $t/build/nodelint/work/*]]} "work folders left: [glob -nocomplain $t/build/nodelint/work/*]"
}

test "nodelint no tap built (issue 26): damaged inv_1 (a well gap) and fill_2 (a diffusion near the side edge, clean alone) are still flagged, the pairs named with the tap" {
    set t [nlt::no_build_tree nl_notap_dmg]
    damaged_copy inv_1 nl_notap_well [list nlc_well_gap 0.10]
    set w [expr {2 * $tpl::site}]
    damaged_copy fill_2 nl_notap_abut [list mag_add_rect ndiff [expr {$w - 0.40}] 0.60 [expr {$w - 0.10}] 0.90]
    lassign [nlt::nodelint_in $t --out $t/well $root/build/nl_notap_well/nl_notap_well.gds] code out
    expect {$code == 1} "well gap: exit $code (want 1): $out"
    set fl [nlt::findings $t/well/nl_notap_well.nodelint.json]
    expect {[nlt::has $fl wells NL.wells.nwell]} "well gap: no wells finding: $fl"
    set ab [join [lmap f [lsearch -all -inline -index 0 $fl abutment] {lindex $f 5}] \n]
    expect {[regexp {klayout: nwell.2a at pair tap N \| nl_notap_well N} $ab]} "well gap: KLayout nwell.2a not named at tap | cell: $ab"
    lassign [nlt::nodelint_in $t --out $t/abut $root/build/nl_notap_abut/nl_notap_abut.mag] code out
    expect {$code == 1} "edge diffusion: exit $code (want 1): $out"
    set ab [join [lmap f [lsearch -all -inline -index 0 [nlt::findings $t/abut/nl_notap_abut.nodelint.json] abutment] {lindex $f 5}] \n]
    expect {[regexp {klayout: difftap.3 at pair nl_notap_abut N \| nl_notap_abut FN} $ab]} "edge diffusion: difftap.3 not named at the pair: $ab"
    # and none of the kit's tap rules (the composite had its taps)
    expect {![regexp {LU\.|nwell\.4} $ab]} "tap rules reported as the cell's: $ab"
}

test "nodelint no tap that fits (issue 26): exit 2, one line naming it, nothing written -- template none, --tap naming no cell, an hd cell (2.72 um) on hd's template with or without --tap tap, --gds without --tap or with a tap of another height; on our template the hd cell is a height finding" {
    set t [nlt::no_build_tree nl_notap_bad]
    set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    # hd's inv_1 alone in a GDS of its own
    exec $py -c "import klayout.db as db; ly = db.Layout(); ly.read('$hd/gds/sky130_fd_sc_hd.gds'); k = ly.cell('sky130_fd_sc_hd__inv_1').cell_index()\nfor c in list(ly.top_cells()):\n    c.cell_index() != k and c.prune_cell()\nly.write('$t/hdinv.gds')"
    # and beside our tap (5.44 um) in one GDS
    exec $py -c "import klayout.db as db; ly = db.Layout(); ly.read('$t/hdinv.gds'); ly.read('$root/build/tap/tap.gds'); ly.write('$t/hdmix.gds')"
    set inv $root/build/inv_1/inv_1.gds
    set hdl [list --lef $hd/lef/sky130_fd_sc_hd.lef $t/hdinv.gds sky130_fd_sc_hd__inv_1]
    foreach {argv want} [list \
        [list --template none $inv] "$inv: no tap cell for the abutment composite of a 5.440 um high cell on template none *: give --tap CELL*--no-abut*" \
        [list --tap nosuch $inv] "build/nosuch/nosuch.gds: missing, and no generator cells/nosuch/nosuch.tcl to build it (--tap nosuch)*" \
        [concat --template sky130_fd_sc_hd $hdl] "$t/hdinv.gds: no tap cell for the abutment composite of a 2.720 um high cell on template sky130_fd_sc_hd *" \
        [concat --tap tap --template sky130_fd_sc_hd $hdl] "$t/hdinv.gds (2.720 um high): tap cell tap (built from cells/tap/tap.tcl *) is 5.440 um high, the rows 2.720 um*" \
        [list --gds $inv --lef $t/cells/inv_1/inv_1.lef --name nl_notap] "$inv: no tap cell for the abutment composite: give --tap CELL*or --no-abut" \
        [list --gds $t/hdmix.gds --lef $hd/lef/sky130_fd_sc_hd.lef --lef $t/cells/tap/tap.lef --cells sky130_fd_sc_hd__inv_1 --tap tap --name nl_notap] \
            "$t/hdmix.gds (2.720 um rows): tap cell tap (a cell of $t/hdmix.gds) is 5.440 um high, the rows 2.720 um*"] {
        lassign [nlt::nodelint_in $t {*}$argv] code out
        nlt::refused $code $out $want "nodelint $argv"
    }
    expect {![llength [glob -nocomplain $t/build/nodelint/in/*/* $t/build/nodelint/nl_notap/*.json]]} "reports written: [glob -nocomplain $t/build/nodelint/in/*/* $t/build/nodelint/nl_notap/*]"
    expect {![llength [glob -nocomplain $t/build/nodelint/work/*]]} "work folders left: [glob -nocomplain $t/build/nodelint/work/*]"
    # with --no-abut the same hd cell is linted (the refusal is the tap's, not the input's)
    lassign [nlt::nodelint_in $t --no-abut --template sky130_fd_sc_hd {*}$hdl] code out
    expect {$code != 2} "--no-abut: exit $code: $out"
    # a cell that is not one row of the template is not abutted, so needs no tap:
    # hd's inv_1 on our template is a height finding (as in --gds), not the tap rules
    lassign [nlt::nodelint_in $t --out $t/hd_ours {*}$hdl] code out
    expect {$code == 1} "hd inv_1 on our template: exit $code (want 1): $out"
    set fl [nlt::findings $t/hd_ours/sky130_fd_sc_hd__inv_1.nodelint.json]
    expect {[nlt::has $fl abutment NL.abut.height] && [nlt::has $fl template NL.template.height]} "hd inv_1 on our template: no height findings: $fl"
    expect {![nlt::has $fl abutment NL.abut.magic] && ![nlt::has $fl abutment NL.abut.klayout]} "hd inv_1 on our template was abutted: $fl"
}

test "nodelint --block with no tap master and no tap built (issue 26): the library's tap built for the run, a block of two clean cells is clean; on hd's template: exit 2, one line, no report" {
    set t [nlt::no_build_tree nl_notap_block]
    set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    regexp {MACRO inv_1\s.*?SIZE (\S+) BY} [readfile $root/lib/nodelint.lef] -> w
    exec $py -c "import klayout.db as db; ly = db.Layout(); ly.read('$root/build/inv_1/inv_1.gds'); ly.read('$root/build/nand2_1/nand2_1.gds'); top = ly.create_cell('nl_tb')\ntop.insert(db.DCellInstArray(ly.cell('inv_1').cell_index(), db.DTrans(0, 0)))\ntop.insert(db.DCellInstArray(ly.cell('nand2_1').cell_index(), db.DTrans($w, 0)))\nly.write('$t/tb.gds')"
    lassign [nlt::nodelint_in $t -q --block $t/tb.gds --lef $t/lib/nodelint.lef --out $t/block] code out
    expect {$code == 0 && [regexp {3 cells, 0 findings} $out]} "exit $code (want 0): $out"
    set note [nlt::abut_note $t/block/inv_1.nodelint.json]
    expect {[string match "*between tap cells (built from cells/tap/tap.tcl for this run*magic 0 klayout 0" $note]} "abutment note: $note"
    expect {![file exists $t/build/tap]} "build/tap was written in the tree"
    # our library's tap does not fit another template's rows
    lassign [nlt::nodelint_in $t -q --block $t/tb.gds --lef $t/lib/nodelint.lef --template sky130_fd_sc_hd --out $t/block_hd] code out
    nlt::refused $code $out "$t/tb.gds: no tap cell for the abutment composite on template sky130_fd_sc_hd *--tap CELL or --no-abut" "--block on hd's template"
    expect {![llength [glob -nocomplain $t/block_hd/*.json $t/block_hd/*.md]]} "reports written: [glob -nocomplain $t/block_hd/*]"
}

# --- the composite engine: parts give the findings of one whole run ---------------------

test "abutment chain: every ordered pair in all four orientations (or its mirror image) and every tap seam, taps within the latch-up distance; a lost cell or tap is caught" {
    set w [dict create]
    foreach c [concat $nlt::cells] {
        regexp {string FIXED_BBOX (\S+) \S+ (\S+)} [readfile $root/build/$c/$c.mag] -> x1 x2
        dict set w $c [expr {($x2 - $x1) * 0.005}]
    }
    set cells [lsearch -all -inline -not -exact $nlt::cells tap]
    set reach [rules::kit lu.tap.reach]
    set limit [expr {2.0 * ($reach - [dict get $w tap])}]
    set g [abutment::chain_groups $cells tap $w $reach]
    set miss [abutment::missing_seams $cells tap $g]
    expect {![llength $miss]} "the chain lacks [llength $miss] seams: [lrange $miss 0 4]"
    set long [abutment::overlong_runs $g tap $w $limit]
    expect {![llength $long]} "runs between taps longer than [format %.2f $limit] um: [lrange $long 0 1]"
    # the chain is smaller than the pair rows it replaces
    set len {apply {{g w} { set s 0.0; foreach grp $g { foreach r $grp { foreach p $r { set s [expr {$s + [dict get $w [lindex $p 0]]}] } } }; return $s }}}
    set old [list [abutment::pair_rows $cells tap]]
    expect {![llength [abutment::missing_seams $cells tap $old]]} "pair_rows lacks seams"
    expect {[{*}$len $g $w] < 0.5 * [{*}$len $old $w]} "the chain is not half the size: [{*}$len $g $w] against [{*}$len $old $w] um"
    # damaged: one cell dropped from the middle of a chain row; two rows
    # joined without their taps (the second row's repeated first cell dropped)
    set rows [lindex $g 0]
    set r [lindex $rows 3]
    set k [expr {[llength $r] / 2}]
    expect {[lindex $r $k 0] ne "tap"} "row 3 holds no cell in its middle: $r"
    set bad [list [lreplace $rows 3 3 [lreplace $r $k $k]] {*}[lrange $g 1 end]]
    expect {[llength [abutment::missing_seams $cells tap $bad]]} "a dropped cell was not missed"
    set joined [concat [lrange $r 0 end-1] [lrange [lindex $rows 4] 2 end]]
    set bad [list [lreplace $rows 3 4 $joined] {*}[lrange $g 1 end]]
    expect {![llength [abutment::missing_seams $cells tap $bad]]} "joining two rows lost a seam"
    expect {[llength [abutment::overlong_runs $bad tap $w $limit]]} "two rows joined without their taps were not caught"
}

test "abutment mirror twins: on a damaged test set each pair |A oA B oB| and its mirror image |B oB' A oA'| give the same rules, KLayout's boxes mirrored exactly" {
    set d $root/build/nl_mir
    file delete -force $d
    file mkdir $d
    set w [expr {2 * $tpl::site}]
    damaged_copy fill_2 nl_eqc_abut [list mag_add_rect ndiff [expr {$w - 0.40}] 0.60 [expr {$w - 0.10}] 0.90]
    damaged_copy inv_1 nl_eqc_well [list nlc_well_gap 0.10]
    foreach c {nl_eqc_abut nl_eqc_well} {
        lassign [magic_script $root/nodelint/checks/mag2gds.tcl $d/$c.log NL_MAG $root/build/$c/$c.mag NL_GDS $root/build/$c/$c.gds] code out
        expect {[file exists $root/build/$c/$c.gds]} "$c: no GDS: $out"
    }
    lassign [run tclsh $root/tests/cases/composite_eq.tcl mirror $d/m.txt inv_1 nl_eqc_abut nl_eqc_well fill_2 nand2_1] code out
    expect {$code == 0} "mirror: $out"
    set a [split [string trim [readfile $d/m.txt]] \n]
    set b [split [string trim [readfile $d/m.txt.twin]] \n]
    expect {[llength $a] > 100} "the test set has too few errors to prove anything: [llength $a]"
    # KLayout: the same errors at the same (mirrored) places
    set ka [lsearch -all -inline $a {*: klayout *}]
    expect {[llength $ka] > 20 && $ka eq [lsearch -all -inline $b {*: klayout *}]} "KLayout's errors of the pairs and of their mirror images differ"
    # Magic marks a spacing error on one side of the gap, so a twin's box sits
    # on the other side (and may be cut in other pieces); the rules do not move
    set ra [lsort -unique [lmap l $a { regsub { @ .*} $l {} }]]
    set rb [lsort -unique [lmap l $b { regsub { @ .*} $l {} }]]
    expect {$ra eq $rb} "rules at a pair and at its mirror image differ: [lrange [lmap x $ra { expr {$x ni $rb ? $x : [continue]} }] 0 3] / [lrange [lmap x $rb { expr {$x ni $ra ? $x : [continue]} }] 0 3]"
}

test "abutment chain: on a damaged test set the same cells are flagged by the same decks as in the pair rows, each damaged pair named with its rule" {
    set d $root/build/nl_eqc
    file delete -force $d
    file mkdir $d
    set w [expr {2 * $tpl::site}]
    damaged_copy fill_2 nl_eqc_abut [list mag_add_rect ndiff [expr {$w - 0.40}] 0.60 [expr {$w - 0.10}] 0.90]
    damaged_copy inv_1 nl_eqc_well [list nlc_well_gap 0.10]
    foreach c {nl_eqc_abut nl_eqc_well} {
        lassign [magic_script $root/nodelint/checks/mag2gds.tcl $d/$c.log NL_MAG $root/build/$c/$c.mag NL_GDS $root/build/$c/$c.gds] code out
        expect {[file exists $root/build/$c/$c.gds]} "$c: no GDS: $out"
    }
    set cells {inv_1 nl_eqc_abut nl_eqc_well fill_2 nand2_1}
    foreach m {pairs chain} {
        lassign [run tclsh $root/tests/cases/composite_eq.tcl $m 2 $d/$m.txt {*}$cells] code out
        expect {$code == 0} "$m: $out"
    }
    # which of a cell's rules fire also depends on the cells that happen to
    # sit beyond a narrow neighbour or in the row above (corners, islands
    # between two damaged cells): those differ between any two arrangements;
    # the cells flagged, by which deck, and the damaged seams do not
    set pf [readfile $d/pairs.findings]; set cf [readfile $d/chain.findings]
    set a [lsort -unique [lmap x [nlt::cell_rules $pf] { lrange $x 0 1 }]]
    set b [lsort -unique [lmap x [nlt::cell_rules $cf] { lrange $x 0 1 }]]
    expect {[llength $a] >= 8} "the test set flags too few cells to prove anything: $a"
    expect {$a eq $b} "other cells or decks flagged: pair rows $a, chain $b"
    foreach t [list $pf $cf] {
        foreach deck {magic klayout} {
            expect {[regexp "nl_eqc_abut: $deck: \[^\n\]* at pair nl_eqc_abut N \\| nl_eqc_abut FN" $t]} "$deck does not name the pair nl_eqc_abut N | FN"
        }
        expect {[regexp {nl_eqc_abut: klayout: difftap.3 at pair nl_eqc_abut N \| nl_eqc_abut FN} $t]} "difftap.3 not at nl_eqc_abut N | FN"
        expect {[regexp {nl_eqc_well: klayout: nwell.2a at pair tap N \| nl_eqc_well N} $t]} "KLayout nwell.2a not at tap N | nl_eqc_well N"
        expect {[regexp {nl_eqc_well: magic: N-well spacing [^\n]* at pair nl_eqc_well FN \| nl_eqc_well N} $t]} "Magic nwell.2a not at nl_eqc_well FN | nl_eqc_well N"
    }
}

# findings "cell: deck: rule at WHERE (xN)" -> sorted unique {cell deck rule}
proc nlt::cell_rules {text} {
    set out {}
    foreach l [split [string trim $text] \n] {
        if {[regexp {^(\S+): (\S+): (.*?) at } $l -> c deck rule]} { lappend out [list $c $deck $rule] }
    }
    return [lsort -unique $out]
}

test "nodelint composite: parts (rows owned by part, context rows around) give the located errors of one whole run and of flow/drc.tcl's reference" {
    set d $root/build/nl_eq
    file delete -force $d
    file mkdir $d
    # a test set with errors: two damaged cells among clean ones
    set w [expr {2 * $tpl::site}]
    damaged_copy fill_2 nl_eq_abut [list mag_add_rect ndiff [expr {$w - 0.40}] 0.60 [expr {$w - 0.10}] 0.90]
    damaged_copy inv_1 nl_eq_well [list nlc_well_gap 0.10]
    foreach c {nl_eq_abut nl_eq_well} {
        lassign [magic_script $root/nodelint/checks/mag2gds.tcl $d/$c.log NL_MAG $root/build/$c/$c.mag NL_GDS $root/build/$c/$c.gds] code out
        expect {[file exists $root/build/$c/$c.gds]} "$c: no GDS: $out"
    }
    set cells {inv_1 nl_eq_abut nl_eq_well fill_2 nand2_1}
    foreach k {1 3} {
        lassign [run tclsh $root/tests/cases/composite_eq.tcl pairs $k $d/pairs_$k.txt {*}$cells] code out
        expect {$code == 0} "pairs in $k parts: $out"
    }
    set one [readfile $d/pairs_1.txt]
    expect {[llength [split [string trim $one] \n]] > 100} "the test set has too few errors to prove anything: [string range $one 0 200]"
    expect {$one eq [readfile $d/pairs_3.txt]} "3 parts differ from one run"
    expect {[readfile $d/pairs_1.findings] eq [readfile $d/pairs_3.findings]} "3 parts give other findings than one run"
    # against the reference: the same errors (deck, rule, box)
    lassign [run tclsh $root/tests/cases/composite_eq.tcl ref $d/ref.txt {*}$cells] code out
    expect {$code == 0} "reference: $out"
    proc nlt::errs {t} { lsort [lmap l [split [string trim $t] \n] { regsub { @ .* (\S+ \S+ \S+ \S+)$} $l { \1} }] }
    expect {[nlt::errs $one] eq [nlt::errs [readfile $d/ref.txt]]} "errors differ from flow/drc.tcl's single run"
    # groups of GDS cells (hd, one with errors of its own) split over parts
    set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    set hdlef $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    set hcells {sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1}
    foreach k {1 2} {
        lassign [run tclsh $root/tests/cases/composite_eq.tcl self $k $d/self_$k.txt $hd $hdlef sky130_fd_sc_hd__tapvpwrvgnd_1 {*}$hcells] code out
        expect {$code == 0} "hd groups in $k parts: $out"
    }
    # Magic's hierarchical-overlap check draws an error's extent a little
    # differently with other groups in the composite (seen: 7.120 against
    # 7.140 um), so on groups the findings, not the boxes, are compared
    set one [readfile $d/self_1.findings]
    expect {[llength [split [string trim $one] \n]] > 20} "the hd set has too few findings to prove anything"
    expect {$one eq [readfile $d/self_2.findings]} "2 parts give other findings than one run on the hd groups"
}
