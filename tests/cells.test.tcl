# Foundation gates: every row cell DRC-clean between taps (Magic drc(full) and
# the KLayout deck), the all-pairs abutment array clean, netgen LVS clean
# against the hand CDL; each gate proven on a damaged input it must flag.

set cells [lsort [lmap d [glob -directory $root/cells -type d *] {
    expr {[file exists $d/[file tail $d].tcl] ? [file tail $d] : [continue]}
}]]

foreach c $cells {
    test "drc $c between taps (magic 0, klayout 0)" [list apply {{c} {
        set l [result_line $::root/build/$c/$c.drc]
        expect {[regexp {magic 0 klayout 0} $l]} $l
    }} $c]
    test "lvs $c against hand CDL" [list apply {{c} {
        set l [result_line $::root/build/$c/$c.lvs]
        expect {[regexp {^LVS \S+ pass} $l]} $l
    }} $c]
}

test "drc abutment array: every ordered pair, left/right mirrored, rows mirrored" {
    set l [result_line $root/build/drc/abut.drc]
    expect {[regexp {magic 0 klayout 0} $l]} $l
}

# --- damaged inputs: each gate must flag its damage -------------------------

# --- the DRC gate at its limit -------------------------------------------------
# The gate passes a cell only at zero errors from each deck.  The kit's met1
# rules are 0.14 um (Magic met1.1 / met1.2, KLayout m1.1 / m1.2); on the
# 0.005 um grid one step below is the closest a layout gets past them.  Each
# damaged copy of inv_1 holds one violation (one rule at one place): a met1
# strip 0.135 above the VGND rail, or a floating met1 strip 0.135 wide (1.0
# tall: above the m1.6 area); the same strips at 0.140 are clean.
test "drc at its limit: one met1 spacing or width of 0.135 (kit 0.14) fails both decks, alone in the batch and as by itself; 0.140 passes" {
    source $root/tech/tech.tcl
    source $root/template/template.tcl
    expect {[rules::kitmin met1 space] == 0.14 && [rules::kitmin met1 width] == 0.14} "Magic's ruleset no longer says 0.14 for met1 width and space"
    set rail [expr {$tpl::rail_w/2.0}]
    set dmg {}
    foreach {tag d} {past 0.135 in 0.140} {
        damaged_copy inv_1 drc_sp_$tag [list mag_add_rect metal1 0.40 [expr {$rail + $d}] 1.00 [expr {$rail + $d + 0.30}]]
        damaged_copy inv_1 drc_w_$tag [list mag_add_rect metal1 0.60 2.00 [expr {0.60 + $d}] 3.00]
        lappend dmg drc_sp_$tag drc_w_$tag
    }
    lassign [run tclsh $root/flow/drc.tcl cells inv_1 {*}$dmg inv_2] code out
    expect {$code != 0} "the batch passed: $out"
    set bad {}
    foreach c {inv_1 inv_2 drc_sp_in drc_w_in} {
        if {![regexp -line "^DRC taps_$c magic 0 klayout 0$" $out]} { lappend bad "$c not clean" }
    }
    foreach {c rule mrule} {drc_sp_past m1.2 met1.2 drc_w_past m1.1 met1.1} {
        if {![regexp -line "^DRC taps_$c magic (\\d+) klayout (\\d+)$" $out -> nm nk] || !($nm > 0 && $nk > 0)} { lappend bad "$c: not failed by both decks"; continue }
        # exactly one rule from each deck: the one violation
        set i [string first "DRC taps_$c " $out]
        set j [string first "\nDRC " $out [expr {$i + 1}]]
        set block [string range $out $i [expr {$j < 0 ? "end" : $j - 1}]]
        set kr [lsort -unique [regexp -all -inline -line {klayout: \S+} $block]]
        set mr [lsort -unique [lmap {- r} [regexp -all -inline -line {magic: .*\((\S+)\) at} $block] {set r}]]
        if {$kr ne [list "klayout: $rule"] || $mr ne [list $mrule]} { lappend bad "$c: KLayout {$kr}, Magic {$mr}, want $rule / $mrule alone" }
    }
    expect {![llength $bad]} "[join $bad {; }]: $out"
    # the gate checks all cells in one composite: a cell's errors are the same
    # as when it is checked by itself
    lassign [run tclsh $root/flow/drc.tcl cell drc_sp_past] code1 out1
    set one [regexp -inline -line {^DRC taps_drc_sp_past .*$} $out1]
    set two [regexp -inline -line {^DRC taps_drc_sp_past .*$} $out]
    expect {$code1 != 0 && $one ne "" && $one eq $two} "alone '$one', in the batch '$two'"
}

# --- LVS property tolerance ----------------------------------------------------
# netgen's sky130A_setup.tcl (the setup flow/lvs.tcl hands netgen) states the
# tolerance of each compared property: W and L of nfet_01v8 / pfet_01v8(_hvt)
# 0.01, area and perim of diode_pw2nd_05v5 0.02.  netgen applies it to the
# mean of the two values, |a - b| <= tol * (a + b) / 2 (measured against an
# extracted W of 1.3: 1.313 and 1.2871 pass, 1.3131 and 1.287 fail).  The
# stated figures are typed here, not read from the setup file, so a flow that
# hands netgen a looser setup fails the "1.2 times" cases.
namespace eval lvst {
    #   cell    device  property  stated tolerance
    variable cases {
        inv_2   XMN0    w         0.01
        inv_2   XMN0    l         0.01
        inv_2   XMP0    w         0.01
        diode_2 XD0     area      0.02
        diode_2 XD0     perim     0.02
    }
}
# a copy of CELL's CDL with property KEY of device DEV multiplied by F (the
# other devices and properties untouched); returns its path
proc lvst::scaled_cdl {cell dev key f tag} {
    set cdl [readfile $::root/cells/$cell/$cell.cdl]
    set re [format {^(%s [^\n]*\m%s=)([0-9.]+)} $dev $key]
    if {![regexp -line $re $cdl -> - v]} { error "cells/$cell/$cell.cdl: no $key= on $dev" }
    set bad [regsub -line $re $cdl "\\1[format %.6g [expr {$v * $f}]]"]
    if {$bad eq $cdl} { error "cells/$cell/$cell.cdl: $dev $key= left unchanged" }
    set p $::root/build/dmg_cdl/${cell}_${dev}_${key}_$tag.cdl
    writefile $p $bad
    return $p
}
test "lvs tolerance: a W or L (netgen 1 %), a diode area or perimeter (2 %) 1.2 times its tolerance off, larger or smaller, fails on property errors; 0.8 times passes" {
    set bad {}
    foreach {cell dev key tol} $lvst::cases {
        foreach {k want} {1.2 fail 0.8 pass} {
            foreach side {1 -1} {
                set f [expr {1 + $side * $k * $tol}]
                set cdl [lvst::scaled_cdl $cell $dev $key $f [expr {$side > 0 ? "up" : "dn"}]$k]
                lassign [run tclsh $root/flow/lvs.tcl $cell $cdl] code out
                set got [expr {$code == 0 ? "pass" : ([regexp {property errors} $out] && ![regexp {do not match} $out] ? "fail" : "other")}]
                if {$got ne $want} { lappend bad "$cell $dev $key x[format %.4f $f]: $got, want $want ($out)" }
            }
        }
    }
    # the undamaged schematics pass (and leave their own reports in build/)
    foreach cell {inv_2 diode_2} {
        lassign [run tclsh $root/flow/lvs.tcl $cell] code out
        if {$code != 0} { lappend bad "undamaged $cell: $out" }
    }
    expect {![llength $bad]} "[llength $bad] case(s): [join $bad {; }]"
}

# flavours (template/flavour.tcl): built by the base's family generator with
# the keys merged; a family that ignores the hvt key is refused
proc build_flavour {name line} {
    set d $::root/build/$name
    file delete -force $d
    writefile $d/$name.tcl "$line\n"
    magic_script $::root/flow/build_cell.tcl $d/build.log NL_CELL $name NL_OUT $d NL_GEN $d/$name.tcl
}
test "flavour: nand2h_1 is nand2_1's generator with hvt pfets, the hvtp band and its own pfet W" {
    set m [readfile $root/build/nand2h_1/nand2h_1.mag]
    expect {[regexp {<< pmoshvt >>} $m] && ![regexp {<< pmos >>} $m]} "nand2h_1 has svt pfets or no hvt pfets"
    expect {[regexp {MASKHINTS_HVTP} $m]} "nand2h_1 has no hvtp band"
    expect {![regexp {MASKHINTS_HVTP} [readfile $root/build/nand2_1/nand2_1.mag]]} "nand2_1 has an hvtp band"
    expect {[regexp {sky130_fd_pr__pfet_01v8_hvt w=1.50} [readfile $root/cells/nand2h_1/nand2h_1.cdl]]} "nand2h_1.cdl: no hvt pfet of 1.50"
}
# every flavour {name base keys} (cells/<name>/<name>.tcl is one nl::flavour line)
proc flavours {} {
    set fl {}
    foreach c $::cells {
        if {[regexp -line {^nl::flavour (\S+) (\S+) \{(.*)\}} [readfile $::root/cells/$c/$c.tcl] -> n b k]} { lappend fl [list $n $b $k] }
    }
    return $fl
}
# a LEF macro's size and pin names, or a one-line complaint
proc lef_face {lef} {
    if {![regexp {SIZE (\S+) BY (\S+) ;} $lef -> w h]} { return "" }
    return [list $w $h [lsort [regexp -all -inline -line {^  PIN (\S+)$} $lef]]]
}
proc same_face {a b alef blef} {
    set fa [lef_face $alef]; set fb [lef_face $blef]
    return [expr {$fa ne "" && $fa eq $fb ? "" : "$a ([lrange $fa 0 1], [llength [lindex $fa 2]] pins) is not $b's footprint ([lrange $fb 0 1], [llength [lindex $fb 2]] pins)"}]
}
test "flavour: every low-leakage flavour has its base's footprint (LEF size, pins) and Liberty cell_footprint" {
    set fl [flavours]
    expect {[llength $fl] >= 27} "only [llength $fl] flavours"
    foreach f $fl {
        lassign $f n b
        set e [same_face $n $b [readfile $root/cells/$n/$n.lef] [readfile $root/cells/$b/$b.lef]]
        expect {$e eq ""} $e
        set ln [readfile $root/cells/$n/${n}_tt_025C_1v80.lib]; set lb [readfile $root/cells/$b/${b}_tt_025C_1v80.lib]
        regexp {cell_footprint : "?([^";]+)"?;} $ln -> fn; regexp {cell_footprint : "?([^";]+)"?;} $lb -> fb
        expect {[info exists fn] && [info exists fb] && $fn eq $fb} "$n: cell_footprint differs from $b's"
        unset -nocomplain fn fb
    }
}
test "damage: a flavour LEF one grid step (0.005) wider than its base is not its footprint" {
    set lef [readfile $root/cells/nand2h_1/nand2h_1.lef]
    regexp {SIZE (\S+) BY} $lef -> w
    set bad [regsub {SIZE \S+ BY} $lef "SIZE [format %.3f [expr {$w + 0.005}]] BY"]
    expect {[same_face nand2h_1 nand2_1 $bad [readfile $root/cells/nand2_1/nand2_1.lef]] ne ""} "a wider nand2h_1 passed as nand2_1's footprint"
}
test "damage: a flavour whose family ignores the hvt key (tie cells) is refused" {
    lassign [build_flavour fl_dmg_tie "nl::flavour fl_dmg_tie tiehi {hvt 1}"] code out
    expect {$code != 0 || ![file exists $root/build/fl_dmg_tie/fl_dmg_tie.gds]} "a tie flavour with hvt 1 was built"
    expect {[regexp {ignores the hvt key} [readfile $root/build/fl_dmg_tie/build.log]]} "no 'ignores the hvt key' in build/fl_dmg_tie/build.log"
    lassign [build_flavour fl_dmg_base "nl::flavour fl_dmg_base no_such_cell {hvt 1}"] code out
    expect {[regexp {no base generator} [readfile $root/build/fl_dmg_base/build.log]]} "a missing base was not named"
}

test "damage: an hvt cell's CDL with standard-Vt pfets fails LVS (the device type is checked)" {
    set cdl [readfile $root/cells/invh_1/invh_1.cdl]
    set bad [string map {"pfet_01v8_hvt" "pfet_01v8"} $cdl]
    expect {$bad ne $cdl} "no pfet_01v8_hvt in invh_1.cdl"
    writefile $root/build/dmg_cdl/invh_1_svt.cdl $bad
    lassign [run tclsh $root/flow/lvs.tcl invh_1 $root/build/dmg_cdl/invh_1_svt.cdl] code out
    expect {$code != 0} "LVS passed invh_1 against svt pfets: $out"
}

test "damage: inputs A1 and B1 of aoi21_1 swapped in the CDL fail LVS (the asymmetric AOI is checked)" {
    set cdl [readfile $root/cells/aoi21_1/aoi21_1.cdl]
    # exchange the gate nets of the A1 and B1 devices only (the port list stays)
    set bad [join [lmap l [split $cdl \n] {
        expr {[string match X* $l] ? [string map {" A1 " " B1 " " B1 " " A1 "} $l] : $l}
    }] \n]
    expect {$bad ne $cdl} "no A1/B1 gate in aoi21_1.cdl"
    writefile $root/build/dmg_cdl/aoi21_1_swap.cdl $bad
    lassign [run tclsh $root/flow/lvs.tcl aoi21_1 $root/build/dmg_cdl/aoi21_1_swap.cdl] code out
    expect {$code != 0} "LVS passed aoi21_1 with A1 and B1 swapped: $out"
    lassign [run tclsh $root/flow/lvs.tcl aoi21_1] code out
    expect {$code == 0} "undamaged aoi21_1 failed: $out"
}

test "damage: xor2_1 CDL with input B cut from the AOI's nfet (wired to A) fails LVS" {
    set cdl [readfile $root/cells/xor2_1/xor2_1.cdl]
    set bad [regsub -line {^(XMN2 y1) B } $cdl {\1 A }]
    expect {$bad ne $cdl} "no XMN2 y1 B in xor2_1.cdl"
    writefile $root/build/dmg_cdl/xor2_1_cut.cdl $bad
    lassign [run tclsh $root/flow/lvs.tcl xor2_1 $root/build/dmg_cdl/xor2_1_cut.cdl] code out
    expect {$code != 0} "LVS passed xor2_1 with B cut: $out"
    lassign [run tclsh $root/flow/lvs.tcl xor2_1] code out
    expect {$code == 0} "undamaged xor2_1 failed: $out"
}

foreach c {dfxtp_1 dfrtp_1} {
    test "damage: clock CK and data D swapped in the $c CDL fail LVS (the flip-flop's pins are told apart)" [list apply {{c} {
        global root
        set cdl [readfile $root/cells/$c/$c.cdl]
        # exchange the gate nets CK and D on the device lines only (the port list stays)
        set bad [join [lmap l [split $cdl \n] {
            expr {[string match X* $l] ? [string map {" CK " " D " " D " " CK "} $l] : $l}
        }] \n]
        expect {$bad ne $cdl} "no CK/D gate in $c.cdl"
        writefile $root/build/dmg_cdl/${c}_ckd.cdl $bad
        lassign [run tclsh $root/flow/lvs.tcl $c $root/build/dmg_cdl/${c}_ckd.cdl] code out
        expect {$code != 0} "LVS passed $c with CK and D swapped: $out"
        lassign [run tclsh $root/flow/lvs.tcl $c] code out
        expect {$code == 0} "undamaged $c failed: $out"
    }} $c]
}

test "damage: swapped pins A and X in the buf_4 layout fail LVS" {
    set new dmg_buf_4_swap
    # relabel in three steps so A->X and X->A both happen
    file delete -force $root/build/$new
    set p $root/build/$new/$new.mag
    set t [readfile $root/build/buf_4/buf_4.mag]
    set t [string map {" 0 A\n" " 0 TMP_SWAP\n"} $t]
    set t [string map {" 0 X\n" " 0 A\n"} $t]
    set t [string map {" 0 TMP_SWAP\n" " 0 X\n"} $t]
    writefile $p $t
    magic_script $root/flow/extract.tcl $root/build/$new/extract.log NL_CELL $new
    set cdl [string map {"buf_4" $new} [readfile $root/cells/buf_4/buf_4.cdl]]
    writefile $root/build/$new/$new.cdl $cdl
    lassign [run tclsh $root/flow/lvs.tcl $new $root/build/$new/$new.cdl] code out
    expect {$code != 0} "LVS passed with A and X swapped: $out"
}

# --- deterministic build, committed views, bad input -------------------------

test "build is deterministic: two builds of buf_8 give identical .mag and .gds" {
    foreach k {1 2} {
        file delete -force $root/build/det$k
        lassign [magic_script $root/flow/build_cell.tcl $root/build/det$k.log NL_CELL buf_8 NL_OUT $root/build/det$k] code out
        expect {$code == 0} "build $k failed: [lindex [split $out \n] end]"
    }
    foreach ext {mag gds lef} {
        set a [readfile $root/build/det1/buf_8.$ext]; set b [readfile $root/build/det2/buf_8.$ext]
        expect {$a eq $b} "buf_8.$ext differs between two builds"
        expect {[readfile $root/build/buf_8/buf_8.$ext] eq $a} "buf_8.$ext differs from the make build"
    }
}

test "committed LEF equals the regenerated LEF (cells/*/*.lef, lib/nodelint.lef)" {
    set bad {}
    foreach p [concat [glob $root/cells/*/*.lef] [list $root/lib/nodelint.lef]] {
        set rel [string range $p [string length $root/] end]
        lassign [run git -C $root show HEAD:$rel] code committed
        if {$code != 0} { lappend bad "$rel (not committed)"; continue }
        if {[string trim $committed] ne [string trim [readfile $p]]} { lappend bad $rel }
    }
    expect {![llength $bad]} "regenerated LEF differs from the committed one: [join $bad {, }]"
}

test "bad input: an unknown cell on the make line is a one-line error" {
    lassign [run make -C $root CELLS=no_such_cell cells] code out
    expect {$code != 0} "make accepted an unknown cell"
    expect {[regexp {unknown cell\(s\) on the make line: no_such_cell} $out]} $out
}

test "bad input: a generator that errors exits non-zero, names the file, leaves no output" {
    set gen $root/tests/cases/bad_generator.tcl
    set out $root/build/bad_gen
    file delete -force $out
    file mkdir $out
    writefile $out/bad_gen.gds "stale"
    lassign [magic_script $root/flow/build_cell.tcl $root/build/bad_gen.log NL_CELL bad_gen NL_OUT $out NL_GEN $gen] code txt
    expect {$code != 0} "build of a failing generator exited 0"
    expect {[regexp "build_cell: [string map {. \\.} $gen]: nl: nfet W=0.42 is below 0.63" $txt]} "no one-line error naming the file: [lindex [split $txt \n] end]"
    expect {![file exists $out/bad_gen.gds] && ![file exists $out/bad_gen.mag]} "stale output left behind"
}

test "bad input: a complex gate whose pfets leave no room for the Y bar is refused with one line" {
    set gen $root/tests/cases/bar_too_narrow.tcl
    set out $root/build/bar_gen
    file delete -force $out
    lassign [magic_script $root/flow/build_cell.tcl $root/build/bar_gen.log NL_CELL bar_gen NL_OUT $out NL_GEN $gen] code txt
    expect {$code != 0} "build of nand3 with 1.60 pfets exited 0"
    expect {[regexp "build_cell: [string map {. \\.} $gen]: nl: wp 1.60: no room for a li1 bar under the pfets" $txt]} "no one-line error naming the file: [lindex [split $txt \n] end]"
    expect {![file exists $out/bar_gen.gds]} "output left behind"
}

test "bad input: a missing CDL is a one-line error naming it" {
    lassign [run tclsh $root/flow/lvs.tcl inv_1 $root/build/no/such.cdl] code out
    expect {$code == 2} "exit $code, not 2"
    expect {[regexp {lvs: .*/build/no/such.cdl: missing} $out]} $out
}
