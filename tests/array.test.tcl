# Array-cell family (issue 5): the 4x4 arrays (DRC both decks, LVS against a
# netlist generated from the hand CDLs), the ROM bits' XOR, the simulations
# after extraction at tt and ss (read-back, search, ROM read, swings) and the
# comparison beside sky130_fd_sc_hd.  Each check also gets a damaged input.
# Reads what `make check` (mk/array.mk: arrays, char-array) left in build/.

set arr_names {arr_lat_4x4 arr_cam_4x4 arr_rom_4x4}

foreach a $arr_names {
    test "array $a: Magic drc(full) 0, KLayout 0, LVS against the hand-CDL netlist" [list apply {{a} {
        set l [result_line $::root/build/$a/$a.result]
        expect {[regexp {magic 0 klayout 0 lvs pass} $l]} $l
    }} $a]
}

# The arrays' DRC gate at its limit: BL0's met2 line in the ROM array has its
# right edge at x 2.63; a met2 strip 0.135 from it (one grid step below the
# kit's m2.2 / met2.2 0.14, y 5-6) and one 0.140 from it (y 12-13) in one
# damaged array: each deck reports the one violation, met2.2, at the first,
# nothing at the second.
test "array damage: a met2 spacing of 0.135 in the ROM array (kit 0.14) is each deck's one violation, there; 0.140 beside it is clean" {
    lassign [run tclsh $root/block/arrays/arrays.tcl --damage "{metal2 2.765 5.0 2.965 6.0} {metal2 2.770 12.0 2.970 13.0}" arr_rom_4x4] code out
    expect {$code == 1} "damaged array not flagged (exit $code): $out"
    expect {[regexp -line {magic ([1-9]\d*) klayout 1 m2\.2 1\s*$} $out]} "not one m2.2 from KLayout and some from Magic: $out"
    set d $root/build/dmg_arr_rom_4x4
    set u [expr {[regexp {magscale 1 2} [readfile $d/arr_rom_4x4.mag]] ? 0.005 : 0.01}]
    foreach l [split [string trim [readfile $d/arr_rom_4x4.magic_drc.txt]] \n] {
        expect {[regexp {\(met2\.2\) :: (\S+) (\S+) (\S+) (\S+)$} $l -> x1 y1 x2 y2]} "Magic: another rule: $l"
        expect {$y1*$u >= 5.0 - 0.14 - 1e-6 && $y2*$u <= 6.0 + 0.14 + 1e-6} "Magic: an error away from the 0.135 strip: $l"
    }
    set items [regexp -all -inline {<value>edge-pair: \(([0-9.]+),([0-9.]+);} [readfile $d/arr_rom_4x4.lyrdb]]
    expect {[llength $items] == 3 && [lindex $items 2] >= 5.0 && [lindex $items 2] <= 6.0} "KLayout: not at the 0.135 strip: $items"
}

test "array damage: one ROM bit flipped in the reference netlist fails LVS" {
    set ref [readfile $root/build/arr_rom_4x4/arr_rom_4x4.ref.cdl]
    expect {[regsub {(\nX\d+ [^\n]*) rom_b0_1\n} $ref "\\1 rom_b1_1\n" bad]} "no rom_b0_1 instance to flip"
    writefile $root/build/dmg_cdl/arr_rom_4x4_flip.cdl $bad
    lassign [run tclsh $root/flow/lvs.tcl arr_rom_4x4 $root/build/dmg_cdl/arr_rom_4x4_flip.cdl] code out
    expect {$code != 0} "LVS passed a flipped bit: $out"
}

# --- ROM bits differ only in the programming contact ---------------------------
# returns the list of problems with the XOR of two ROM bit layouts
proc rom_xor_problems {a b} {
    global root
    lassign [run klayout -b -r $root/block/arrays/rom_xor.py -rd a=$a -rd b=$b] code out
    if {$code} { return [list "rom_xor failed: $out"] }
    set bad {}
    set n 0
    foreach line [split $out \n] {
        if {![regexp {^XOR (\d+)/(\d+) (\d+) (.*)$} $line -> l d cnt boxes]} continue
        incr n
        if {"$l/$d" ne "67/44" || $cnt != 1} { lappend bad "layer $l/$d differs ($cnt shapes)"; continue }
        lassign $boxes x1 y1 x2 y2
        # one mcon (0.17 square) centred on the source column
        source $root/tech/tech.tcl
        source $root/template/template.tcl
        set xs [expr {$tpl::edge_keep + $tpl::sd_half}]
        if {abs(($x2-$x1) - 0.17) > 1e-3 || abs(($y2-$y1) - 0.17) > 1e-3 || abs(($x1+$x2)/2.0 - $xs) > 1e-3} {
            lappend bad "the mcon difference is not one contact on the source column: $boxes"
        }
    }
    if {$n == 0} { lappend bad "the two layouts are identical" }
    return $bad
}
test "rom_b0_1 and rom_b1_1: a KLayout XOR finds only the programming contact" {
    set p [rom_xor_problems $root/build/rom_b0_1/rom_b0_1.gds $root/build/rom_b1_1/rom_b1_1.gds]
    expect {![llength $p]} [join $p {; }]
}
test "rom XOR damage: an extra li1 shape in a rom_b1_1 copy is found" {
    set m [damaged_copy rom_b1_1 dmg_rom_b1_1 [list mag_add_rect locali 0.70 3.00 0.90 3.40]]
    set gds $root/build/dmg_rom_b1_1/dmg_rom_b1_1.gds
    lassign [magic_script $root/nodelint/checks/mag2gds.tcl $root/build/dmg_rom_b1_1/mag2gds.log NL_MAG $m NL_GDS $gds] code out
    expect {$code == 0 && [file exists $gds]} "could not write the damaged copy: $out"
    set p [rom_xor_problems $root/build/rom_b0_1/rom_b0_1.gds $gds]
    expect {[llength $p] && [regexp {67/20} [join $p]]} "XOR did not flag the li1 change: $p"
}

# --- simulations after extraction ----------------------------------------------
proc char_result {corner} {
    global root
    set p $root/build/char/array/result_$corner.txt
    if {![file exists $p]} { error "$p: missing (make char-array did not run or failed)" }
    set d [dict create]
    foreach line [split [readfile $p] \n] { if {[llength $line] == 2} { dict set d {*}$line } }
    return $d
}
# The stated swing requirements (char/reports/array_<corner>.md): a discharging
# read bit line, match line or ROM bit line reaches at least 0.6 VDD within its
# window; one that must hold droops by at most 0.25 VDD; a latched Q moves by
# less than 0.1 VDD.  The gate is char/array/limits.tcl's (the report text
# reads the same figures).
source $root/char/array/limits.tcl
foreach corner {tt ss} {
    test "array sim $corner: words written through lat_we_1 read back through rfrd_1" [list apply {{c} {
        set r [char_result $c]
        expect {[dict get $r lat_readback] eq "pass"} "read-back [dict get $r lat_readback] (see char/reports/array_$c.md)"
    }} $corner]
    test "array sim $corner: CAM search hits the stored word's row only, misses every row" [list apply {{c} {
        set r [char_result $c]
        expect {[dict get $r cam_search] eq "pass"} "search [dict get $r cam_search] (see char/reports/array_$c.md)"
    }} $corner]
    test "array sim $corner: ROM reads both bit values as programmed" [list apply {{c} {
        set r [char_result $c]
        expect {[dict get $r rom_read] eq "pass"} "ROM read [dict get $r rom_read] (see char/reports/array_$c.md)"
    }} $corner]
    test "array sim $corner: read bit line, match line and ROM bit line reach the stated swing" [list apply {{c} {
        set p [arrlim::swing_problems [char_result $c]]
        expect {![llength $p]} [join $p {; }]
    }} $corner]
    test "array sim $corner: comparison beside dlxtp_1 and xnor2_1 measured on both sides" [list apply {{c} {
        set r [char_result $c]
        set miss {}
        foreach k {dq_r dq_f eq_r eq_f setup_ps hold_ps e_dr e_df e_wr e_wf} {
            foreach side {lat hd} {
                if {![string is double -strict [dict get $r ${side}_$k]]} { lappend miss ${side}_$k=[dict get $r ${side}_$k] }
            }
        }
        foreach k {cam_tpd_f hd_tpd_f cam_e hd_xnor_e lat_area hd_dlxtp_area cam_area hd_xnor_area} {
            if {![string is double -strict [dict get $r $k]]} { lappend miss $k=[dict get $r $k] }
        }
        expect {![llength $miss]} "not measured: $miss"
        # while latched (enable low) a D change must not reach Q on either side
        set p [arrlim::opaque_problems $r]
        expect {![llength $p]} [join $p {; }]
    }} $corner]
}
# At the limits, from tt's own results, one figure at a time: a swing 2 % short
# of 0.6 VDD, a droop or a latched Q 2 % over 0.25 / 0.1 VDD is flagged alone;
# 2 % inside passes.  The fractions are of the stated figures, typed here.
test "swing damage at the limits: a swing of 0.588 VDD, a droop of 0.255 VDD, a latched Q at 0.102 VDD is flagged alone; 0.612, 0.245, 0.098 VDD pass" {
    set r [char_result tt]
    set vdd [dict get $r vdd]
    set bad {}
    foreach {keys limit} [list $arrlim::swings 0.6 $arrlim::droops 0.25 {lat_q_opaque hd_q_opaque} 0.1] {
        set over [expr {$limit != 0.6}]
        foreach k $keys {
            foreach {f want} {0.98 1 1.02 0} {
                # past: short of a minimum, over a maximum
                set v [format %.4f [expr {($over ? 2.0 - $f : $f)*$limit*$vdd}]]
                set got [concat [arrlim::swing_problems [dict replace $r $k $v]] [arrlim::opaque_problems [dict replace $r $k $v]]]
                if {[llength $got] != $want || ($want && ![string match "$k *" [lindex $got 0]])} { lappend bad "$k $v V: {$got}" }
            }
        }
    }
    expect {![llength $bad]} [join $bad {; }]
    # the reports state the same figures
    foreach c {tt ss} {
        set md [readfile $root/char/reports/array_$c.md]
        expect {[regexp -all {required: at least 0\.6 VDD} $md] == 3 && [regexp -all {required: at most 0\.25 VDD} $md] == 3} "char/reports/array_$c.md does not state 0.6 / 0.25 VDD for each line"
    }
}
test "sim damage: a ROM bit whose source contact is cut in the extracted netlist reads wrong" {
    set ::array_char_lib 1
    source $root/char/array/array_char.tcl
    set pex $root/build/arr_rom_4x4/arr_rom_4x4.pex.spice
    set txt [readfile $pex]
    # the first device whose source is on VGND (a programmed 0 bit) loses it
    expect {[regsub -line {^(X\d+ \S+ \S+ )VGND\.t\d+ } $txt {\1dmg_src } bad]} "no grounded bit source in $pex"
    set dir $root/build/char/array/dmg
    file mkdir $dir
    writefile $dir/arr_rom_4x4_cut.pex.spice $bad
    spiceinit $dir
    dict set pex_override $pex $dir/arr_rom_4x4_cut.pex.spice
    lassign [run_deck $dir array_rom [deck_rom_array tt]] m dt
    lassign [rom_eval $m 1.80] ok
    expect {!$ok} "the ROM read passed with a cut source contact"
    # the same deck on the real netlist passes (the damage, not the bench, fails it)
    set pex_override [dict create]
    lassign [run_deck $dir array_rom_ok [deck_rom_array tt]] m dt
    lassign [rom_eval $m 1.80] ok
    expect {$ok} "the undamaged ROM read failed"
}

# --- bad input -------------------------------------------------------------------
test "bad input: an unknown array is a one-line error, exit 2" {
    lassign [run tclsh $root/block/arrays/arrays.tcl arr_none_4x4] code out
    expect {$code == 2 && [regexp {^arrays: unknown array 'arr_none_4x4'} $out] && ![regexp {while executing} $out]} "exit $code: $out"
}
test "bad input: an unknown corner for the array simulations is a one-line error, exit 2" {
    lassign [run tclsh $root/char/array/array_char.tcl ff] code out
    expect {$code == 2 && [regexp {unknown corner 'ff'} $out]} "exit $code: $out"
}
