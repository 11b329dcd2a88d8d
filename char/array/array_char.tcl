#!/usr/bin/env tclsh
# Post-extraction simulations of the array cells (issue 5), per corner:
#   array_lat  write 4 words through lat_we_1 (D, WE) and read them back through
#              rfrd_1 on precharged read bit lines (the extracted 4x4 array)
#   array_cam  write 4 words into cam_bit_1, one search that hits one row, one
#              that misses every row (the extracted 4x4 array with cam_ml_2)
#   array_rom  read every row of the mixed 4x4 ROM (both bit values)
#   cmp_lat    lat_we_1 beside sky130_fd_sc_hd dlxtp_1: D->Q, enable->Q,
#              setup, hold, energy (one ngspice session, same slew and load)
#   cmp_cam    cam_bit_1 beside sky130_fd_sc_hd xnor2_1: delay and energy
# All netlists are Magic extractions with R and C (build/<c>/<c>.pex.spice,
# build/<array>/<array>.pex.spice, build/char/array/hd/hd_<c>.pex.spice).
# Models: .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>,
# spinit copied as .spiceinit into the run folder build/char/array/<corner>/.
#   tclsh char/array/array_char.tcl ?tt? ?ss?
# Writes build/char/array/result_<corner>.txt (one "key value" per line, read by
# tests/array.test.tcl) and build/char/array/array_<corner>.md, the report:
# `make` copies it to char/reports/ where it differs, make check leaves the
# tree alone and tests/reports.test.tcl compares every figure of the committed
# report with it (flow/figures.tcl).
set root [file normalize [file dirname [info script]]/../..]
source $root/flow/util.tcl
source $root/block/arrays/spec.tcl
source $root/char/array/limits.tcl

# corner: models, temperature (C), supply (V)
set corners {tt {tt 25 1.80} ss {ss 100 1.60}}
# same input ramp (0 to 100 %) and output load for every comparison
set ramp 0.10     ;# ns
set cload 5       ;# fF
set pdk $env(PDK_ROOT)/sky130A

# words written into the lat and CAM arrays (row r, bit c = column c)
set words {{1 0 1 0} {1 1 0 1} {1 1 0 0} {0 0 1 1}}
# CAM search keys: the first equals row 2 (a hit; row 1 then differs in one
# bit only), the second equals no row (row 3 differs in one bit only)
set keys {{1 1 0 0} {0 1 1 1}}

# --- PWL helpers (times in ns) --------------------------------------------------
# steps: list of {t v}; the source holds v0 until the first step, then ramps
proc pwl {v0 steps} {
    global ramp
    set pts [list 0 $v0]; set v $v0
    foreach s [lsort -real -index 0 $steps] {
        lassign $s t nv
        lappend pts ${t}n $v [format %.4fn [expr {$t + $ramp}]] $nv
        set v $nv
    }
    return "PWL([join $pts { }])"
}
proc vsrc {name node v0 steps} { return "V$name $node 0 [pwl $v0 $steps]\n" }
proc header {corner title incs} {
    global corners pdk
    lassign [dict get $corners $corner] lib temp vdd
    set t "* $title ($corner: $lib models, $temp C, $vdd V)\n"
    append t ".lib $pdk/libs.tech/combined/sky130.lib.spice $lib\n"
    foreach i $incs { append t ".include $i\n" }
    append t ".temp $temp\n"
    return $t
}
# netlist overrides (the damaged inputs of tests/array.test.tcl): path -> path
set pex_override [dict create]
proc need {path} {
    global pex_override
    if {[dict exists $pex_override $path]} { set path [dict get $pex_override $path] }
    if {![file exists $path]} { fail "array_char: $path: missing (run make arrays / make check first)" 2 }
    return $path
}

# --- decks ----------------------------------------------------------------------
# Read timing shared by the lat and ROM arrays: precharge (PRE_N low) until
# t0, word line high from t0+0.1 for 0.5 ns, sense at t0+0.7, precharge again
# at t0+1.0.
proc read_plan {t0} {
    return [list pre_off $t0 wl_on [expr {$t0+0.1}] wl_off [expr {$t0+0.7}] \
                sense [expr {$t0+0.7}] pre_on [expr {$t0+1.0}] before [expr {$t0+0.1}]]
}

proc deck_lat_array {corner} {
    global root words corners
    lassign [dict get $corners $corner] - - vdd
    set pex [need $root/build/arr_lat_4x4/arr_lat_4x4.pex.spice]
    set d [header $corner "arr_lat_4x4: write and read back" [list $pex]]
    append d "Vvdd vdd 0 $vdd\n"
    # writes: word r on D from tw, WE_r high tw+0.3 .. tw+1.3
    set dsteps {{} {} {} {}}
    set meas ""
    for {set r 0} {$r < 4} {incr r} {
        set tw [expr {0.5 + 2*$r}]
        for {set c 0} {$c < 4} {incr c} {
            lset dsteps $c end+1 [list $tw [expr {[lindex $words $r $c] ? $vdd : 0}]]
        }
        append d [vsrc we$r WE$r 0 [list [list [expr {$tw+0.3}] $vdd] [list [expr {$tw+1.3}] 0]]]
    }
    for {set c 0} {$c < 4} {incr c} {
        lset dsteps $c end+1 [list 8.5 0]
        append d [vsrc d$c D$c 0 [lindex $dsteps $c]]
    }
    # reads of row r from t0 = 9 + 2r
    set pre {}
    for {set r 0} {$r < 4} {incr r} {
        set p [read_plan [expr {9.0 + 2*$r}]]
        lappend pre [list [dict get $p pre_off] $vdd] [list [dict get $p pre_on] 0]
        append d [vsrc rwl$r RWL$r 0 [list [list [dict get $p wl_on] $vdd] [list [dict get $p wl_off] 0]]]
        for {set c 0} {$c < 4} {incr c} {
            append meas ".measure tran lat_pre_${r}_$c FIND v(RBL$c) AT=[dict get $p before]n\n"
            append meas ".measure tran lat_rbl_${r}_$c FIND v(RBL$c) AT=[dict get $p sense]n\n"
            if {[lindex $words $r $c]} {
                append meas ".measure tran lat_t_${r}_$c TRIG v(RWL$r) VAL=[expr {$vdd/2.0}] RISE=1 TD=[dict get $p pre_off]n TARG v(RBL$c) VAL=[expr {$vdd/2.0}] FALL=1 TD=[dict get $p pre_off]n\n"
            }
        }
    }
    append d [vsrc pre pre_n 0 $pre]
    # bench precharge pfets (W 2.00), one per read bit line
    for {set c 0} {$c < 4} {incr c} {
        append d "XPC$c RBL$c pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15\n"
    }
    append d "XA D0 D1 D2 D3 RBL0 RBL1 RBL2 RBL3 RWL0 RWL1 RWL2 RWL3 0 vdd WE0 WE1 WE2 WE3 arr_lat_4x4_flat\n"
    append d ".tran 20p 17.5n\n$meas.end\n"
    return $d
}

proc deck_rom_array {corner} {
    global root corners
    lassign [dict get $corners $corner] - - vdd
    set pex [need $root/build/arr_rom_4x4/arr_rom_4x4.pex.spice]
    set d [header $corner "arr_rom_4x4: read every row" [list $pex]]
    append d "Vvdd vdd 0 $vdd\n"
    set pre {}; set meas ""
    for {set r 0} {$r < 4} {incr r} {
        set p [read_plan [expr {1.0 + 2*$r}]]
        lappend pre [list [dict get $p pre_off] $vdd] [list [dict get $p pre_on] 0]
        append d [vsrc wl$r WL$r 0 [list [list [dict get $p wl_on] $vdd] [list [dict get $p wl_off] 0]]]
        for {set c 0} {$c < 4} {incr c} {
            append meas ".measure tran rom_pre_${r}_$c FIND v(BL$c) AT=[dict get $p before]n\n"
            append meas ".measure tran rom_bl_${r}_$c FIND v(BL$c) AT=[dict get $p sense]n\n"
            if {![lindex [dict get [arr::spec arr_rom_4x4] bits] $r $c]} {
                append meas ".measure tran rom_t_${r}_$c TRIG v(WL$r) VAL=[expr {$vdd/2.0}] RISE=1 TD=[dict get $p pre_off]n TARG v(BL$c) VAL=[expr {$vdd/2.0}] FALL=1 TD=[dict get $p pre_off]n\n"
            }
        }
    }
    append d [vsrc pre pre_n 0 $pre]
    for {set c 0} {$c < 4} {incr c} {
        append d "XPC$c BL$c pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15\n"
    }
    append d "XA BL0 BL1 BL2 BL3 0 vdd WL0 WL1 WL2 WL3 arr_rom_4x4_flat\n"
    append d ".tran 20p 9.5n\n$meas.end\n"
    return $d
}

proc deck_cam_array {corner} {
    global root words keys corners
    lassign [dict get $corners $corner] - - vdd
    set pex [need $root/build/arr_cam_4x4/arr_cam_4x4.pex.spice]
    set d [header $corner "arr_cam_4x4: write, one hit, one miss" [list $pex]]
    append d "Vvdd vdd 0 $vdd\n"
    set dsteps {{} {} {} {}}
    for {set r 0} {$r < 4} {incr r} {
        set tw [expr {0.5 + 2*$r}]
        for {set c 0} {$c < 4} {incr c} {
            lset dsteps $c end+1 [list $tw [expr {[lindex $words $r $c] ? $vdd : 0}]]
        }
        append d [vsrc we$r WE$r 0 [list [list [expr {$tw+0.3}] $vdd] [list [expr {$tw+1.3}] 0]]]
    }
    for {set c 0} {$c < 4} {incr c} {
        lset dsteps $c end+1 [list 8.5 0]
        append d [vsrc d$c D$c 0 [lindex $dsteps $c]]
    }
    # searches k = 0, 1 from ts = 9 + 3k: precharge until ts+1.0, key on the
    # search lines at ts+1.1 (both lines low outside the evaluation), sense at
    # ts+2.1, lines low at ts+2.2, precharge again at ts+2.3
    set pch {}; set sl {{} {} {} {}}; set sln {{} {} {} {}}; set meas ""
    foreach key $keys k {0 1} {
        set ts [expr {9.0 + 3*$k}]
        lappend pch [list [expr {$ts+1.0}] $vdd] [list [expr {$ts+2.3}] 0]
        for {set c 0} {$c < 4} {incr c} {
            set b [lindex $key $c]
            set l [expr {$b ? "sl" : "sln"}]
            lset $l $c end+1 [list [expr {$ts+1.1}] $vdd]
            lset $l $c end+1 [list [expr {$ts+2.2}] 0]
        }
        for {set r 0} {$r < 4} {incr r} {
            append meas ".measure tran cam_ml_${k}_$r FIND v(ML$r) AT=[expr {$ts+2.1}]n\n"
            append meas ".measure tran cam_mlpre_${k}_$r FIND v(ML$r) AT=[expr {$ts+1.1}]n\n"
            append meas ".measure tran cam_match_${k}_$r FIND v(MATCH$r) AT=[expr {$ts+2.1}]n\n"
            append meas ".measure tran cam_tml_${k}_$r TRIG AT=[expr {$ts+1.15}]n TARG v(ML$r) VAL=[expr {$vdd/2.0}] FALL=1 TD=[expr {$ts+1.1}]n\n"
            append meas ".measure tran cam_tmatch_${k}_$r TRIG AT=[expr {$ts+1.15}]n TARG v(MATCH$r) VAL=[expr {$vdd/2.0}] FALL=1 TD=[expr {$ts+1.1}]n\n"
        }
    }
    append d [vsrc pch PCH_N 0 $pch]
    for {set c 0} {$c < 4} {incr c} {
        append d [vsrc sl$c SL$c 0 [lindex $sl $c]]
        append d [vsrc sln$c SLN$c 0 [lindex $sln $c]]
    }
    append d "XA D0 D1 D2 D3 MATCH0 MATCH1 MATCH2 MATCH3 ML0 ML1 ML2 ML3 PCH_N SL0 SL1 SL2 SL3 SLN0 SLN1 SLN2 SLN3 0 vdd WE0 WE1 WE2 WE3 arr_cam_4x4_flat\n"
    append d ".tran 20p 15.5n\n$meas.end\n"
    return $d
}

# lat_we_1 beside dlxtp_1.  Each DUT has its own supply and its own copies of
# the input sources (so each one's energy is its own), one load of cload fF.
# Timeline (ns): enable high 0.5-4.5 (transparent): D rises 1.5, falls 3.0.
# Latched: D rises 5.5, enable pulse 6.5-7.5 writes 1; D falls 8.0, enable
# pulse 9.0-10.0 writes 0.  Energy: sum over the DUT's supply, D and enable
# sources.
# Setup/hold, in the same ngspice session: one copy of each DUT per (setup or
# hold) x (D rising or falling): enable high 0.3-2.0, D edge p ns before
# (setup) or after (hold) the enable's fall; the value seen at 3.5 ns says
# whether the new D was taken (setup) or the old one kept (hold).  ngspice
# bisects p on [sh_lo, sh_hi] for all eight copies at once (sh_iter runs).
set sh_lo -0.2; set sh_hi 0.4; set sh_iter 8
proc dut_line {kind inst d en q vdd} {
    if {$kind eq "lat"} { return "X$inst $d $en $q 0 $vdd 0 $vdd lat_we_1\n" }
    return "X$inst 0 $vdd $vdd 0 $q $d $en hd_dlxtp_1\n"
}
proc sh_copies {} {
    set l {}
    foreach k {lat hd} { foreach mode {su ho} { foreach tag {r f} { lappend l [list $k $mode $tag] } } }
    return $l
}
proc deck_cmp_lat {corner} {
    global root corners cload sh_lo sh_hi sh_iter ramp
    lassign [dict get $corners $corner] - - vdd
    set incs [list [need $root/build/lat_we_1/lat_we_1.pex.spice] [need $root/build/char/array/hd/hd_dlxtp_1.pex.spice]]
    set d [header $corner "lat_we_1 beside sky130_fd_sc_hd dlxtp_1" $incs]
    set en [list {0.5 1} {4.5 0} {6.5 1} {7.5 0} {9.0 1} {10.0 0}]
    set dd [list {1.5 1} {3.0 0} {5.5 1} {8.0 0}]
    set meas ""
    set h [expr {$vdd/2.0}]
    foreach k {lat hd} {
        append d "Vvdd_$k vdd_$k 0 $vdd\n"
        append d [vsrc en_$k en_$k 0 [lmap s $en {list [lindex $s 0] [expr {[lindex $s 1]*$vdd}]}]]
        append d [vsrc d_$k d_$k 0 [lmap s $dd {list [lindex $s 0] [expr {[lindex $s 1]*$vdd}]}]]
        append d [dut_line $k m_$k d_$k en_$k q_$k vdd_$k]
        append d "Cl_$k q_$k 0 ${cload}f\n"
        append meas "meas tran ${k}_dq_r TRIG v(d_$k) VAL=$h RISE=1 TD=1.0n TARG v(q_$k) VAL=$h RISE=1 TD=1.0n\n"
        append meas "meas tran ${k}_dq_f TRIG v(d_$k) VAL=$h FALL=1 TD=2.5n TARG v(q_$k) VAL=$h FALL=1 TD=2.5n\n"
        append meas "meas tran ${k}_eq_r TRIG v(en_$k) VAL=$h RISE=1 TD=6.0n TARG v(q_$k) VAL=$h RISE=1 TD=6.0n\n"
        append meas "meas tran ${k}_eq_f TRIG v(en_$k) VAL=$h RISE=1 TD=8.5n TARG v(q_$k) VAL=$h FALL=1 TD=8.5n\n"
        append meas "meas tran ${k}_q_opaque FIND v(q_$k) AT=6.4n\n"
        append meas "let pw_$k = -(v(vdd_$k)*i(vvdd_$k) + v(d_$k)*i(vd_$k) + v(en_$k)*i(ven_$k))\n"
        foreach {nm t1 t2} {e_dr 1.4 2.9 e_df 2.9 4.4 e_wr 5.4 7.9 e_wf 7.9 10.4} {
            append meas "meas tran ${k}_$nm INTEG pw_$k FROM=${t1}n TO=${t2}n\n"
        }
    }
    # setup/hold copies, on a supply of their own (not in the energies)
    append d "Vvdd_sh vdd_sh 0 $vdd\n"
    set ctl ""; set upd ""; set fin ""
    set i 0
    foreach cp [sh_copies] {
        lassign $cp k mode tag
        set nm c$i
        set v0 [expr {$tag eq "r" ? 0 : $vdd}]; set v1 [expr {$tag eq "r" ? $vdd : 0}]
        # setup: v0 -> v1 at 2.0n - p (new value v1 wanted at 3.5 ns)
        # hold:  v1 -> v0 at 2.0n + p (old value v1 wanted at 3.5 ns)
        set te [expr {$mode eq "su" ? "2n-p$i" : "2n+p$i"}]
        set a [expr {$mode eq "su" ? $v0 : $v1}]; set b [expr {$mode eq "su" ? $v1 : $v0}]
        append d ".param p$i=0.1n\n"
        append d "Ven_$nm en_$nm 0 PWL(0 0 0.3n 0 [expr {0.3+$ramp}]n $vdd 2n $vdd [expr {2.0+$ramp}]n 0)\n"
        append d "Vd_$nm d_$nm 0 PWL(0 $a {$te} $a {$te+${ramp}n} $b)\n"
        append d [dut_line $k $nm d_$nm en_$nm q_$nm vdd_sh]
        append d "Cl_$nm q_$nm 0 ${cload}f\n"
        append ctl "let lo$i = ${sh_lo}e-9\nlet hi$i = ${sh_hi}e-9\nlet m$i = 0\n"
        append upd "  let m$i = (lo$i+hi$i)/2\n  alterparam p$i = \$&m$i\n"
        set cmp [expr {$tag eq "r" ? "gt" : "lt"}]
        append fin "  meas tran q$i FIND v(q_$nm) AT=3.5n\n  if q$i $cmp $h\n    let hi$i = m$i\n  else\n    let lo$i = m$i\n  end\n"
        append res "echo \"SH $k $mode $tag \$&hi$i \$&lo$i\"\n"
        incr i
    }
    # loop vectors are made before the first analysis: they then live in the
    # const plot and stay visible after every later tran
    append d ".control\n$ctl" "let it = 0\ntran 20p 10.6n\n$meas"
    append d "while it lt $sh_iter\n$upd  reset\n  tran 20p 3.6n\n$fin  let it = it + 1\nend\n$res.endc\n.end\n"
    return $d
}

# cam_bit_1 beside xnor2_1.  cam_bit_1 stores 0 (written at 0.2-1.2 ns), SL_N
# stays low; its ML is precharged by a bench pfet (W 1.00) while PCH_N is low
# and carries the load.  xnor2_1 has B = 0, A follows SL: Y = !A, so both
# outputs fall when the search/input line rises.  Edges (ns): PCH_N high 2.0,
# SL/A rise 2.5, fall 3.5, PCH_N low 3.6-4.5, SL/A rise 5.0, fall 6.0.
# Energy over 3.5-6.0 (one output fall and one rise each): every source of the
# DUT (supply, inputs, and for the CAM bit the precharge supply).
proc deck_cmp_cam {corner} {
    global root corners cload
    lassign [dict get $corners $corner] - - vdd
    set incs [list [need $root/build/cam_bit_1/cam_bit_1.pex.spice] [need $root/build/char/array/hd/hd_xnor2_1.pex.spice]]
    set d [header $corner "cam_bit_1 beside sky130_fd_sc_hd xnor2_1" $incs]
    set h [expr {$vdd/2.0}]
    set a [list [list 2.5 $vdd] {3.5 0} [list 5.0 $vdd] {6.0 0}]
    append d "Vvdd_cam vdd_cam 0 $vdd\nVvpc vpc 0 $vdd\nVvdd_hd vdd_hd 0 $vdd\n"
    append d [vsrc dcam d_cam 0 {}]
    append d [vsrc we we 0 [list [list 0.2 $vdd] {1.2 0}]]
    append d [vsrc sl sl 0 $a]
    append d [vsrc sln sln 0 {}]
    append d [vsrc pch pch_n 0 [list [list 2.0 $vdd] {3.6 0} [list 4.5 $vdd]]]
    append d "XC d_cam we sl sln ml 0 vdd_cam 0 vdd_cam cam_bit_1\n"
    append d "XPC ml pch_n vpc vpc sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
    append d "Cl_cam ml 0 ${cload}f\n"
    append d [vsrc a a 0 $a]
    append d [vsrc b b 0 {}]
    append d "XX 0 vdd_hd b y a vdd_hd 0 hd_xnor2_1\n"
    append d "Cl_hd y 0 ${cload}f\n"
    append d ".measure tran cam_tpd_f TRIG v(sl) VAL=$h RISE=1 TARG v(ml) VAL=$h FALL=1\n"
    append d ".measure tran hd_tpd_f TRIG v(a) VAL=$h RISE=1 TARG v(y) VAL=$h FALL=1\n"
    append d ".measure tran hd_tpd_r TRIG v(a) VAL=$h FALL=1 TARG v(y) VAL=$h RISE=1\n"
    append d ".measure tran cam_ml_low FIND v(ml) AT=3.4n\n"
    append d ".measure tran cam_e INTEG par('-(v(vdd_cam)*i(vvdd_cam) + v(vpc)*i(vvpc) + v(sl)*i(vsl) + v(pch_n)*i(vpch))') FROM=3.5n TO=6.0n\n"
    append d ".measure tran hd_e INTEG par('-(v(vdd_hd)*i(vvdd_hd) + v(a)*i(va) + v(b)*i(vb))') FROM=3.5n TO=6.0n\n"
    append d ".tran 10p 6.4n\n.end\n"
    return $d
}

# --- run and parse --------------------------------------------------------------
proc run_deck {dir name text} {
    global pdk
    set f [open $dir/$name.sp w]; puts -nonewline $f $text; close $f
    set t0 [clock milliseconds]
    catch {exec ngspice -b $dir/$name.sp > $dir/$name.log 2>@1}
    set dt [expr {([clock milliseconds] - $t0)/1000.0}]
    set f [open $dir/$name.log]; set log [read $f]; close $f
    set m [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)} $log] { dict set m [string tolower $k] $v }
    foreach {- k mo tg hi lo} [regexp -all -inline -line {^SH (\w+) (\w+) (\w) (\S+) (\S+)} $log] { dict set m sh_${k}_${mo}_$tg [list $hi $lo] }
    if {![dict size $m]} { fail "array_char: $dir/$name.sp: ngspice reported nothing (see $dir/$name.log)" }
    return [list $m $dt]
}
proc g {m k} { if {[dict exists $m $k]} { return [dict get $m $k] } ; return "" }
proc ps {v} { return [expr {$v eq "" ? "n/a" : [format %.1f [expr {$v*1e12}]]}] }
proc fj {v} { return [expr {$v eq "" ? "n/a" : [format %.2f [expr {$v*1e15}]]}] }

# ROM read-out from the measurements: {ok swing0 droop1 delay table-rows};
# a bit reads 0 when its BL is below VDD/2 at the sense time
proc rom_eval {m vdd} {
    set bitsall [dict get [arr::spec arr_rom_4x4] bits]
    set ok 1; set sw 1e9; set dr -1e9; set rows ""; set seen {}; set trd 0
    for {set r 0} {$r < 4} {incr r} {
        set got {}
        for {set c 0} {$c < 4} {incr c} {
            set b [lindex $bitsall $r $c]
            set v [g $m rom_bl_${r}_$c]
            if {$v eq ""} { set ok 0; lappend got ?; continue }
            set dv [expr {$vdd - $v}]
            set rd [expr {$v < $vdd/2.0 ? 0 : 1}]
            if {$rd ne $b} { set ok 0 }
            lappend seen $rd
            if {$b == 0} {
                set sw [expr {min($sw,$dv)}]
                set t [g $m rom_t_${r}_$c]
                if {$t eq ""} { set ok 0 } else { set trd [expr {max($trd,$t)}] }
            } else { set dr [expr {max($dr,$dv)}] }
            lappend got $rd
        }
        append rows "| $r | [join [lindex $bitsall $r] {}] | [join $got {}] |\n"
    }
    if {0 ni $seen || 1 ni $seen} { set ok 0 }
    return [list $ok $sw $dr $trd $rows]
}

proc run_corner {corner} {
    global root corners words keys cload ramp pdk
    lassign [dict get $corners $corner] lib temp vdd
    set dir $root/build/char/array/$corner
    file mkdir $dir
    spiceinit $dir
    set res [dict create corner $corner vdd $vdd temp $temp]
    set md "# Array cells after extraction: $corner\n\n"
    append md "Corner $corner: `.lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $lib`, $temp C, VDD $vdd V.\n"
    append md "Netlists: Magic extraction with R and coupling C (flow/extract.tcl settings).\n"
    append md "Command: `tclsh char/array/array_char.tcl $corner` (decks in build/char/array/$corner/).\n"
    append md "Bench sources ramp 0-100 % in [expr {int($ramp*1000)}] ps.\n\n"
    set rt {}
    # ---- lat + rfrd array
    lassign [run_deck $dir array_lat [deck_lat_array $corner]] m dt; lappend rt array_lat $dt
    set ok 1; set sw1 1e9; set dr0 -1e9; set rows ""; set tl 0
    for {set r 0} {$r < 4} {incr r} {
        set bits {}; set got {}
        for {set c 0} {$c < 4} {incr c} {
            set b [lindex $words $r $c]
            set pre [g $m lat_pre_${r}_$c]; set v [g $m lat_rbl_${r}_$c]
            if {$pre eq "" || $v eq ""} { set ok 0; lappend got ?; continue }
            set dv [expr {$vdd - $v}]
            if {$b} {
                set sw1 [expr {min($sw1,$dv)}]
                set t [g $m lat_t_${r}_$c]
                if {$t eq ""} { set ok 0 } else { set tl [expr {max($tl,$t)}] }
            } else { set dr0 [expr {max($dr0,$dv)}] }
            set rd [expr {$v < $vdd/2.0 ? 1 : 0}]
            if {$rd ne $b} { set ok 0 }
            lappend got $rd; lappend bits $b
        }
        append rows "| $r | [join $bits {}] | [join $got {}] |\n"
    }
    dict set res lat_readback [expr {$ok ? "pass" : "fail"}]
    dict set res lat_rbl_swing1 [format %.3f $sw1]
    dict set res lat_rbl_droop0 [format %.3f $dr0]
    dict set res lat_read_delay_ps [ps $tl]
    append md "## lat_we_1 + rfrd_1 array (arr_lat_4x4)\n\n"
    append md "Each word written through D/WE (1 ns WE pulse), then read back through rfrd_1: RBL\n"
    append md "precharged by a bench pfet (W 2.00), RWL high for 0.5 ns, RBL sensed at RWL's fall;\n"
    append md "a bit reads 1 when RBL is below VDD/2 there (a sense inverter's trip point).\n\n"
    append md "| row | written | read |\n|---|---|---|\n$rows\n"
    append md "Read bit line swing (VDD - RBL) reached by a 1 within the window: **[format %.3f $sw1] V** (worst bit;\n"
    append md "required: at least $arrlim::swing_min VDD = [format %.2f [expr {$arrlim::swing_min*$vdd}]] V); droop under a 0: [format %.3f $dr0] V\n"
    append md "(required: at most $arrlim::droop_max VDD = [format %.2f [expr {$arrlim::droop_max*$vdd}]] V). RWL to RBL at VDD/2 (worst bit): [ps $tl] ps.\n"
    append md "Read-back: [dict get $res lat_readback].\n\n"
    # ---- CAM array
    lassign [run_deck $dir array_cam [deck_cam_array $corner]] m dt; lappend rt array_cam $dt
    set ok 1; set rows ""; set mlsw 1e9; set mldr -1e9; set tmm {}
    foreach key $keys k {0 1} {
        set exp {}; set got {}
        for {set r 0} {$r < 4} {incr r} {
            set hit [expr {[lindex $words $r] eq $key}]
            set nd 0; foreach a [lindex $words $r] b $key { if {$a != $b} { incr nd } }
            set mv [g $m cam_match_${k}_$r]; set ml [g $m cam_ml_${k}_$r]; set mp [g $m cam_mlpre_${k}_$r]
            if {$mv eq "" || $ml eq ""} { set ok 0; lappend got ?; continue }
            set o [expr {$mv > 0.9*$vdd ? 1 : ($mv < 0.1*$vdd ? 0 : "?")}]
            if {$o ne $hit} { set ok 0 }
            lappend exp $hit; lappend got $o
            if {$hit} { set mldr [expr {max($mldr, $vdd - $ml)}] }
            if {$nd == 1} {
                set mlsw [expr {min($mlsw, $vdd - $ml)}]
                lappend tmm [g $m cam_tmatch_${k}_$r]
            }
        }
        append rows "| [join $key {}] | [join $exp {}] | [join $got {}] |\n"
    }
    dict set res cam_search [expr {$ok ? "pass" : "fail"}]
    dict set res cam_ml_swing1 [format %.3f $mlsw]
    dict set res cam_ml_droop_hit [format %.3f $mldr]
    set tw [expr {[llength $tmm] && "" ni $tmm ? [tcl::mathfunc::max {*}$tmm] : ""}]
    dict set res cam_search_delay_ps [ps $tw]
    append md "## cam_bit_1 + cam_ml_2 array (arr_cam_4x4)\n\n"
    append md "Words written: [join [lmap w $words {join $w {}}] {, }] (rows 0-3). Each search: ML precharged\n"
    append md "(PCH_N low) with SL and SL_N low, then the key on SL/SL_N for 1 ns; MATCH sampled at the end.\n\n"
    append md "| key | expected MATCH, rows 0..3 | MATCH, rows 0..3 |\n|---|---|---|\n$rows\n"
    append md "Match line swing (VDD - ML) reached by a row with a single mismatching bit: **[format %.3f $mlsw] V**\n"
    append md "(required: at least $arrlim::swing_min VDD); droop of the hit row: [format %.3f $mldr] V (required: at most $arrlim::droop_max VDD);\n"
    append md "key to MATCH falling (single-bit miss, worst): [ps $tw] ps.\n"
    append md "Search result: [dict get $res cam_search].\n\n"
    # ---- ROM array
    lassign [run_deck $dir array_rom [deck_rom_array $corner]] m dt; lappend rt array_rom $dt
    lassign [rom_eval $m $vdd] ok sw dr trd rows
    dict set res rom_read [expr {$ok ? "pass" : "fail"}]
    dict set res rom_bl_swing0 [format %.3f $sw]
    dict set res rom_bl_droop1 [format %.3f $dr]
    dict set res rom_read_delay_ps [ps $trd]
    append md "## ROM array (arr_rom_4x4, rom_b0_1 and rom_b1_1 mixed)\n\n"
    append md "BL precharged (bench pfet W 2.00), WL high 0.5 ns, BL sensed at WL's fall: a 0 bit must\n"
    append md "pull BL below VDD/2 (a sense inverter's trip point), a 1 bit must leave it above.\n\n"
    append md "| row | programmed | read |\n|---|---|---|\n$rows\n"
    append md "Bit line swing (VDD - BL) reached by a 0 bit: **[format %.3f $sw] V** (required: at least $arrlim::swing_min VDD);\n"
    append md "droop under a 1 bit: [format %.3f $dr] V (required: at most $arrlim::droop_max VDD; the floating source of\n"
    append md "rom_b1_1 starts discharged here, the worst case, and shares its charge with BL).\n"
    append md "WL to BL at VDD/2 (worst 0 bit): [ps $trd] ps. Read: [dict get $res rom_read].\n\n"
    # ---- lat_we_1 beside dlxtp_1
    lassign [run_deck $dir cmp_lat [deck_cmp_lat $corner]] m dt; lappend rt cmp_lat $dt
    append md "## lat_we_1 beside sky130_fd_sc_hd dlxtp_1\n\n"
    append md "Both extracted (Magic, R+C), in one ngspice session, same input ramp, load $cload fF on Q.\n"
    append md "Energy: everything the DUT's own supply, D and enable sources deliver over the event.\n"
    append md "Setup/hold: ngspice bisects the D edge offset from the enable's fall on \[$::sh_lo, $::sh_hi\] ns\n"
    append md "($::sh_iter runs, [format %.1f [expr {($::sh_hi-$::sh_lo)*1000/pow(2,$::sh_iter)}]] ps resolution); the value is taken (setup) or kept (hold) as seen\n"
    append md "1.5 ns after the edge; worst of rising and falling D.\n\n"
    append md "| | lat_we_1 | dlxtp_1 |\n|---|---|---|\n"
    set area [dict create lat [expr {4.14*5.44}] hd [hd_area dlxtp_1]]
    foreach {row key fmt} {
        "D->Q rise (ps)" dq_r ps "D->Q fall (ps)" dq_f ps "enable->Q rise (ps)" eq_r ps "enable->Q fall (ps)" eq_f ps
    } {
        append md "| $row | [ps [g $m lat_$key]] | [ps [g $m hd_$key]] |\n"
        dict set res lat_$key [ps [g $m lat_$key]]; dict set res hd_$key [ps [g $m hd_$key]]
    }
    foreach k {lat hd} {
        set su [sh_boundary $m $k su $vdd]; set ho [sh_boundary $m $k ho $vdd]
        dict set res ${k}_setup_ps $su; dict set res ${k}_hold_ps $ho
        dict set res ${k}_q_opaque [format %.3f [g $m ${k}_q_opaque]]
        foreach e {e_dr e_df e_wr e_wf} { dict set res ${k}_$e [fj [g $m ${k}_$e]] }
    }
    append md "| setup (ps) | [dict get $res lat_setup_ps] | [dict get $res hd_setup_ps] |\n"
    append md "| hold (ps) | [dict get $res lat_hold_ps] | [dict get $res hd_hold_ps] |\n"
    foreach {row e} {"energy, D toggle while transparent, rise (fJ)" e_dr "energy, D toggle while transparent, fall (fJ)" e_df \
                     "energy, write cycle storing 1 (fJ)" e_wr "energy, write cycle storing 0 (fJ)" e_wf} {
        append md "| $row | [dict get $res lat_$e] | [dict get $res hd_$e] |\n"
    }
    append md "| area (um2) | [format %.2f [dict get $area lat]] | [format %.2f [dict get $area hd]] |\n\n"
    dict set res lat_area [format %.2f [dict get $area lat]]; dict set res hd_dlxtp_area [format %.2f [dict get $area hd]]
    # ---- cam_bit_1 beside xnor2_1
    lassign [run_deck $dir cmp_cam [deck_cmp_cam $corner]] m dt; lappend rt cmp_cam $dt
    set acam [expr {5.52*5.44}]; set ax [hd_area xnor2_1]
    foreach k {cam_tpd_f hd_tpd_f hd_tpd_r} { dict set res $k [ps [g $m $k]] }
    dict set res cam_e [fj [g $m cam_e]]; dict set res hd_xnor_e [fj [g $m hd_e]]
    dict set res cam_area [format %.2f $acam]; dict set res hd_xnor_area [format %.2f $ax]
    append md "## cam_bit_1 beside sky130_fd_sc_hd xnor2_1\n\n"
    append md "cam_bit_1 stores 0; its ML (load $cload fF) is precharged by a bench pfet (W 1.00) and falls\n"
    append md "when SL rises (a mismatch). xnor2_1: B = 0, A follows SL, Y (load $cload fF) falls when A rises.\n"
    append md "Energy per compare cycle (one output fall and one rise): every source of the DUT, including\n"
    append md "the precharge supply for the CAM bit. cam_bit_1's area includes its storage; xnor2_1 has none.\n\n"
    append md "| | cam_bit_1 | xnor2_1 |\n|---|---|---|\n"
    append md "| search/input rise to output fall (ps) | [dict get $res cam_tpd_f] | [dict get $res hd_tpd_f] |\n"
    append md "| input fall to output rise (ps) | precharge | [dict get $res hd_tpd_r] |\n"
    append md "| energy per compare cycle (fJ) | [dict get $res cam_e] | [dict get $res hd_xnor_e] |\n"
    append md "| area (um2) | [format %.2f $acam] | [format %.2f $ax] |\n\n"
    # ---- write
    set f [open $root/build/char/array/result_$corner.txt w]
    dict for {k v} $res { puts $f "$k $v" }
    close $f
    set f [open $root/build/char/array/array_$corner.md w]; puts -nonewline $f $md; close $f
    puts "array_char $corner: lat [dict get $res lat_readback], cam [dict get $res cam_search], rom [dict get $res rom_read] (ngspice s: [join [lmap {a b} $rt {format "%s %.0f" $a $b}] {, }])"
}

# setup or hold from the bisection: the smallest offset that worked (worst of
# rising and falling D), in ps; ">hi" when even sh_hi failed, "<=lo" when
# even sh_lo worked
proc sh_boundary {m k mode vdd} {
    global sh_lo sh_hi
    set worst ""
    foreach tag {r f} {
        if {![dict exists $m sh_${k}_${mode}_$tag]} { return "n/a" }
        lassign [dict get $m sh_${k}_${mode}_$tag] hi lo
        if {abs($hi - $sh_hi*1e-9) < 1e-15} { return ">[expr {int($sh_hi*1000)}]" }
        if {abs($lo - $sh_lo*1e-9) < 1e-15} { set hi $lo }
        if {$worst eq "" || $hi > $worst} { set worst $hi }
    }
    return [format %.0f [expr {$worst*1e12}]]
}
proc hd_area {cell} {
    global pdk
    set lef $pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    set f [open $lef]; set t [read $f]; close $f
    if {![regexp "MACRO sky130_fd_sc_hd__$cell\n\[^M\]*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $t -> w h]} { fail "array_char: $lef: no SIZE for $cell" }
    return [expr {$w*$h}]
}

# sourced by the tests for its procs: stop here
if {[info exists ::array_char_lib]} { return }
set sel [expr {[llength $argv] ? $argv : {tt ss}}]
foreach c $sel { if {![dict exists $corners $c]} { fail "array_char: unknown corner '$c' (tt ss)" 2 } }
# the kit cells, extracted into build/ (never into the repository)
set hd $root/build/char/array/hd
if {![file exists $hd/hd_dlxtp_1.pex.spice] || ![file exists $hd/hd_xnor2_1.pex.spice]} {
    foreach k {dlxtp_1 xnor2_1} {
        catch {exec tclsh $root/flow/extract_run.tcl -hd $k $hd > $root/build/char/array/extract_hd_$k.log 2>@1}
    }
}
foreach c $sel { run_corner $c }
