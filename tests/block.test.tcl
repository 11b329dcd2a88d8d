package require json
# rowtest block (issue 7): the results of `make block` (a prerequisite of
# `make check`), and each block gate proven on a damaged input.
set blk $root/build/block/rowtest
set blkflow $root/block/rowtest/flow.tcl

proc block_result {} {
    set p $::root/build/block/rowtest/result.txt
    if {![file exists $p]} { error "$p: missing (make block did not finish; see build/block/rowtest/flow.log)" }
    set r [dict create]
    foreach line [split [readfile $p] \n] {
        if {[regexp {^(\S+) (.*)$} $line -> k v] && $k ni {count time}} { dict set r $k $v }
    }
    return $r
}

test "block rowtest: every row cell instantiated, tap and fill placed" {
    set txt [readfile $blk/result.txt]
    foreach c {inv_1 inv_2 inv_4 inv_8 buf_4 buf_8 buf_16 invh_1 invh_4 bufh_4 tiehi tielo tap fill_1 fill_2 fill_4 decap_4
        nand2_1 nor2_1 nand2_2 nor2_2 nand3_1 nand4_1 nor3_1 and2_1 or2_1 aoi21_1 oai21_1 aoi22_1 oai22_1
        buf_1 buf_2 xor2_1 xnor2_1 mux2_1 clkbuf_4 clkbuf_8 clkinv_4 diode_2
        dfxtp_1 dfrtp_1
        invh_2 invh_8 bufh_1 bufh_2 bufh_8 bufh_16 nand2h_1 nor2h_1 nand2h_2 nor2h_2 nand3h_1 nand4h_1 nor3h_1 and2h_1 or2h_1 aoi21h_1 oai21h_1 aoi22h_1 oai22h_1 xor2h_1 xnor2h_1 mux2h_1 clkbufh_4 clkbufh_8} {
        expect {[regexp -line "^count $c (\\d+)$" $txt -> n] && $n > 0} "no $c instance in the routed block"
    }
}

test "block rowtest: 0 detailed-route violations" {
    set r [block_result]
    expect {[dict get $r route_violations] == 0} "router: [dict get $r route_violations] violations"
    expect {[dict get $r route_rpt_violations] == 0} "route_drc.rpt lists [dict get $r route_rpt_violations] violations"
}

test "block rowtest: merged GDS DRC clean (Magic drc(full) 0, KLayout sky130A_mr feol/beol/offgrid 0)" {
    set r [block_result]
    expect {[dict get $r drc_magic] == 0 && [dict get $r drc_klayout] == 0} \
        "magic [dict get $r drc_magic] klayout [dict get $r drc_klayout]"
}

test "block rowtest: netgen LVS of the extracted block matches write_verilog -include_pwr_gnd" {
    set r [block_result]
    expect {[dict get $r lvs] eq "match"} "LVS [dict get $r lvs]"
}

test "block rowtest: OpenSTA reads our Liberty and times the routed block at tt and ss (flip-flops with setup and hold paths)" {
    set r [block_result]
    foreach c {tt ss} {
        expect {[dict get $r sta_${c}_ok] == 1} "sta $c: [dict get $r sta_$c]"
        set log [readfile $blk/sta_$c.log]
        set e ""
        regexp -line {^Error.*$} $log e
        expect {$e eq ""} "sta $c: $e"
        expect {[regexp {paths (\d+) regpaths (\d+) unannotated (\d+)} [dict get $r sta_$c] -> np nr nu] && $np > 0 && $nr > 0 && $nu == 0} \
            "sta $c: [dict get $r sta_$c]"
    }
}

test "block rowtest: deliverables at build/block/rowtest/rowtest.gds and rowtest.v (powered)" {
    expect {[file size $blk/rowtest.gds] > 0} "rowtest.gds empty"
    set v [readfile $blk/rowtest.v]
    expect {[regexp {\.VPWR\(VPWR\)} $v] && [regexp {\.VGND\(VGND\)} $v]} "rowtest.v has no power connections"
}

# --- damaged inputs -------------------------------------------------------------

test "damage: two nets swapped in the block netlist fail block LVS" {
    set d $root/build/block/dmg_lvs
    file mkdir $d
    set v [readfile $blk/rowtest.v]
    # l0_inv_2's input and output exchanged
    set bad [regsub {(inv_2 l0_inv_2 \(\.A\()l0_n0(\),\s*\.Y\()l0_n1\)} $v {\1l0_n1\2l0_n0)}]
    expect {$bad ne $v} "damage did not apply (l0_inv_2 not found)"
    writefile $d/rowtest.v $bad
    lassign [run tclsh $::blkflow lvs $blk/rowtest.ext.spice $d/rowtest.v $d] code out
    expect {$code != 0 && ![regexp {LVS match} $out]} "LVS passed a swapped netlist: $out"
    # and the undamaged netlist still matches through the same entry point
    lassign [run tclsh $::blkflow lvs $blk/rowtest.ext.spice $blk/rowtest.v $d] code out
    expect {$code == 0} "undamaged block LVS failed: $out"
}

# the bounding box (um) of each item of a KLayout report: {category {x1 y1 x2 y2}}
proc lyrdb_items {rdb} {
    set out {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} [readfile $rdb]] {
        regexp {<category>'?([^<']*)'?</category>} $item -> c
        set xs {}; set ys {}
        foreach {- x y} [regexp -all -inline {(-?[0-9.]+),(-?[0-9.]+)} [regexp -inline {<values>.*</values>} $item]] { lappend xs $x; lappend ys $y }
        lappend out [list $c [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
    }
    return $out
}
# is box b within box outer grown by g (um) on every side?
proc box_inside {b outer g} {
    lassign $b x1 y1 x2 y2; lassign $outer X1 Y1 X2 Y2
    return [expr {$x1 >= $X1 - $g - 1e-6 && $y1 >= $Y1 - $g - 1e-6 && $x2 <= $X2 + $g + 1e-6 && $y2 <= $Y2 + $g + 1e-6}]
}
# The block's DRC gate at its limit: the merged GDS with two floating met1
# strips in an empty corner, one 0.135 wide (one step of the 0.005 grid below
# the kit's 0.14, met1.1 / m1.1) and one 0.140 wide, 1.0 long (above the m1.6
# area).  One Magic and one KLayout run (no extraction): each deck reports the
# one violation, met1.1 at the 0.135 strip, and nothing at the 0.140 one.
test "damage: one met1 width of 0.135 in the merged GDS (kit 0.14) is the one error of each deck, at that strip; a 0.140 strip beside it is clean" {
    set d $root/build/block/dmg_drc
    file delete -force $d
    file mkdir $d
    set past {1.000 1.000 1.135 2.000}; set inside {3.000 1.000 3.140 2.000}
    writefile $d/damage.py [string map [list @P@ [join [lmap v $past {expr {round($v*1000)}}] ,] @I@ [join [lmap v $inside {expr {round($v*1000)}}] ,]] {
import pya
l = pya.Layout(); l.read(src)
top = l.cell("rowtest")
li = l.layer(68, 20)
m1 = pya.Region(top.begin_shapes_rec(li))
for b in (pya.Box(@P@), pya.Box(@I@)):
    if not m1.interacting(pya.Region(b.enlarged(500, 500))).is_empty():
        raise SystemExit("damage: met1 within 0.5 um of %s" % b)
    top.shapes(li).insert(b)
l.write(dst)
}]
    lassign [run klayout -zz -rd src=$blk/rowtest.gds -rd dst=$d/rowtest.gds -r $d/damage.py] code out
    expect {$code == 0} "klayout could not damage the GDS: $out"
    set ::env(NL_DRC_ONLY) 1
    lassign [run tclsh $::blkflow drc $d/rowtest.gds $d] code out
    unset ::env(NL_DRC_ONLY)
    expect {$code != 0 && [regexp {DRC magic (\d+) klayout (\d+)} $out -> nm nk] && $nm > 0 && $nk > 0} "a deck passed the 0.135 strip: $out"
    # Magic: one rule, all its boxes at the 0.135 strip (Magic marks the
    # missing width beside the shape: within the rule's 0.14 of it)
    set lines [split [string trim [readfile $d/rowtest.magic_drc.txt]] \n]
    expect {[llength $lines] == 1 && [regexp {^\d+ :: .*\(met1\.1\) :: (.*)$} [lindex $lines 0] -> mb] && [box_inside $mb $past 0.14]} "Magic: [join $lines {; }]"
    # KLayout: one item, m1.1, on the 0.135 strip
    set items [lyrdb_items $d/rowtest.lyrdb]
    expect {[llength $items] == 1 && [lindex $items 0 0] eq "m1.1" && [box_inside [lindex $items 0 1] $past 0]} "KLayout: $items"
}

test "damage: a Liberty without inv_8 makes block STA fail" {
    set d $root/build/block/dmg_sta
    file mkdir $d
    set lib $root/lib/nodelint_tt_025C_1v80.lib
    expect {[file exists $lib]} "$lib: missing"
    set txt [readfile $lib]
    set bad [regsub -all {cell\s*\(\s*"?inv_8"?\s*\)} $txt {cell (gone_8)}]
    expect {$bad ne $txt} "no cell (inv_8) in $lib"
    writefile $d/bad.lib $bad
    foreach f {rowtest_sig.v rowtest.spef} { file copy -force $blk/$f $d/$f }
    lassign [run tclsh $::blkflow sta tt $d/bad.lib $d] code out
    expect {$code != 0} "STA passed without inv_8: $out"
}

test "route report parser counts router violations" {
    set d $root/build/block/dmg_route
    writefile $d/route_drc.rpt "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\nviolation type: Metal Spacing\n\tsrcs: net:a\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2\n"
    lassign [run tclsh $::blkflow routeviol $d/route_drc.rpt] code out
    expect {$out eq "2"} "parser counted '$out' violations in a report with 2"
}

test "block flow: a missing input gets a one-line error and a non-zero exit" {
    lassign [run tclsh $::blkflow drc $root/build/block/nonexistent.gds $root/build/block/dmg_missing] code out
    expect {$code != 0 && [regexp {nonexistent\.gds: missing} $out]} "missing GDS not reported: $out"
}

test "block rowtest: nodelint --block on the merged GDS: every master, every neighbour pair, the routing: zero findings" {
    set r [block_result]
    expect {[regexp {^nodelint block rowtest: (\d+) cells, 0 findings, 0 check errors} [dict get $r nodelint] -> n] && $n > 10} \
        "nodelint [dict get $r nodelint]"
    set d [json::json2dict [readfile $blk/nodelint/rowtest.nodelint.json]]
    expect {[dict get $d checks routing status] eq "pass" && [regexp {^[1-9]} [dict get $d checks routing note]]} \
        "routing not checked: [dict get $d checks routing]"
    set d [json::json2dict [readfile $blk/nodelint/inv_1.nodelint.json]]
    expect {[regexp {neighbour pair} [dict get $d checks abutment note]]} "abutment of the pairs: [dict get $d checks abutment note]"
}

# The routing check at its limits (met1: kit 0.14 + margin 0.03 = 0.17 drawn,
# width and space): in the merged GDS a wire 0.165 above one routed wire and
# one 0.170 above another (each wire alone within 0.4 um of it), a free met1
# strip 0.165 wide and one 0.170 wide in an empty corner; nodelint --block
# flags exactly the two 0.165 ones, there.
test "damage: met1 routing 0.165 from a routed wire and a met1 strip 0.165 wide (kit-legal, one step below the 0.17 margin) are each flagged once by nodelint --block; at 0.170 they are not" {
    set d $root/build/block/dmg_route_margin
    file delete -force $d
    file mkdir $d
    writefile $d/damage.py {
import pya
l = pya.Layout(); l.read(src)
top = l.cell("rowtest")
li = l.layer(68, 20)
every = pya.Region(top.begin_shapes_rec(li)); every.merge()
wires = sorted((s.bbox() for s in top.shapes(li).each() if s.bbox().height() <= 200 and s.bbox().width() >= 2000),
               key=lambda b: (b.bottom, b.left))
def alone(box, ref):
    # nothing of met1 within 0.4 um of box but (part of) the wire ref
    near = every & pya.Region(box.enlarged(400, 400))
    if ref is not None:
        near = near - pya.Region(ref)
    return near.is_empty()
out = []
for gap in (165, 170):
    for b in wires:
        cx = b.center().x
        nb = pya.Box(cx - 500, b.top + gap, cx + 500, b.top + gap + 320)
        if alone(nb, b) and all(not nb.enlarged(1000, 1000).overlaps(o) for o in out):
            top.shapes(li).insert(nb); out.append(nb); every.insert(nb); break
for x, w in ((1000, 165), (3000, 170)):
    nb = pya.Box(x, 1000, x + w, 2000)
    if not alone(nb, None):
        raise SystemExit("damage: met1 near %s" % nb)
    top.shapes(li).insert(nb); out.append(nb)
with open(dst + ".boxes", "w") as f:
    for b in out:
        f.write("BOX %.3f %.3f %.3f %.3f\n" % (b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0))
l.write(dst)
}
    lassign [run klayout -zz -rd src=$blk/rowtest.gds -rd dst=$d/rowtest.gds -r $d/damage.py] code out
    expect {$code == 0} "klayout could not damage the GDS: $out"
    set boxes [lmap {- b} [regexp -all -inline -line {^BOX (.*)$} [readfile $d/rowtest.gds.boxes]] {set b}]
    expect {[llength $boxes] == 4} "damage placed [llength $boxes] shapes: $out"
    lassign [run tclsh $root/nodelint/nodelint --block $d/rowtest.gds --lef $root/lib/nodelint.lef --out $d/nl --no-abut -q] code out
    expect {$code == 1} "nodelint --block exit $code (want 1): $out"
    set r [json::json2dict [readfile $d/nl/rowtest.nodelint.json]]
    set fl [dict get $r checks routing findings]
    set bad {}
    foreach {rule msg box} [list NL.margin.met1.space "routing: met1 space 0.165 < 0.170 = m1.2*" [lindex $boxes 0] \
                                 NL.margin.met1.width "routing: met1 width 0.165 < 0.170 = m1.1*" [lindex $boxes 2]] {
        lassign $box X1 Y1 X2 Y2
        set hits [lmap f $fl { expr {[dict get $f rule] eq $rule ? $f : [continue]} }]
        lassign [dict get [lindex $hits 0] box] x1 y1 x2 y2
        if {[llength $hits] != 1 || ![string match $msg [dict get [lindex $hits 0] message]] || $x1 < $X1 - 0.2 || $x2 > $X2 + 0.2 || $y1 < $Y1 - 0.2 || $y2 > $Y2 + 0.2} {
            lappend bad "$rule: [lmap f $hits {dict get $f message}]"
        }
    }
    expect {[llength $fl] == 2 && ![llength $bad]} "[llength $fl] routing findings ([lmap f $fl {dict get $f message}]); [join $bad {; }]"
}
