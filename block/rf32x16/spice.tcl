#!/usr/bin/env tclsh
# Transistor-level read and write of the extracted macro (ngspice), and the
# macro's Liberty from what it measures.
#   tclsh block/rf32x16/spice.tcl WORDS BITS ?CORNER ...?     (default: tt ss)
# Reads build/macro/rf<W>x<B>/: <top>.pex.spice (Magic, flat, with C; written
# by pex.tcl from the extraction the DRC step left), <top>.def, ext/<top>.ext
# and <top>.ext.spice (to find the nets of named instances: the merged GDS
# keeps positions, not instance names).
# Writes build/macro/<top>/spice/<corner>/{deck.cir,ngspice.log,results.txt}
# and build/macro/<top>/<top>_<lib corner>.lib; prints one line per corner:
#   SPICE <corner> pass|FAIL reads N/N writes N/N tacc <ns> twrite <ns> ...
# exit 0 when every read returned the written word at every corner.
#
# The bench (one transient per corner; CLK low = precharge, high = access;
# inputs change 0.2 phase after CLK falls):
#   cycle 0 idle (RE = WE = 0)        cycle 1 write word a = P
#   cycle 2 write word b = ~P         cycle 3 read a        cycle 4 read b
#   cycle 5 write a = ~P (every bit of a flips: write time)
#   cycle 6 read a while writing b = P       cycle 7 read b
#   cycle 8 write a, D turns from ~P to P 0.3 phase into the high phase
#           (D -> storage delay)      cycle 9 read a
# a = word 0, b = the last word (other segment, far rows); P = 1010...01 from
# bit 0.  Measured: every Q at the end of each read phase; read access CLK
# rise -> Q rise (bits reading 1); Q reset CLK fall -> Q fall; write time CLK
# rise -> latch output of word a (cycle 5); D -> latch output (cycle 8); read
# bit-line precharge CLK fall -> RBL back to 90 % (cycle 3's discharged
# lines); decoder paths (address pin -> predecode line at the word-line
# gate, CLK pin -> the gate's CLK); energy per cycle from the supply charge
# (idle, read, write); leakage from an operating point in the precharge
# state (every latch holding 0); input capacitance from the charge an input source delivers on an edge.
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
source $root/flow/spiceinit.tcl
proc fail {msg {code 2}} { puts stderr "spice: $msg"; exit $code }
proc readf {p} { if {![file exists $p]} { fail "$p: missing" }; set f [open $p]; set t [read $f]; close $f; return $t }
proc writef {p t} { file mkdir [file dirname $p]; set f [open $p.tmp w]; puts -nonewline $f $t; close $f; file rename -force $p.tmp $p }
if {[llength $argv] < 2} { fail "usage: tclsh spice.tcl ?-hd? WORDS BITS ?CORNER ...?" }
# -hd: the sky130_fd_sc_hd comparison array hd<W>x<B> (gen_hd.tcl): the same
# stimulus, measured at its ports only (reads, read access RA -> Q, energy,
# input charge); no internal probes, no Liberty
set hd [expr {[lindex $argv 0] eq "-hd"}]
if {$hd} { set argv [lrange $argv 1 end] }
set argv [lassign $argv W B]
set corners [expr {[llength $argv] ? $argv : {tt ss}}]
set top [expr {$hd ? "hd${W}x${B}" : "rf${W}x${B}"}]
set dir $root/build/macro/$top
# NL_SPICE_PEX: another extracted netlist (tests: a damaged copy); NL_SPICE_OUT:
# where the benches and the Liberty go (default: the macro folder)
set pexf [expr {[info exists env(NL_SPICE_PEX)] ? $env(NL_SPICE_PEX) : "$dir/$top.pex.spice"}]
set sdir [expr {[info exists env(NL_SPICE_OUT)] ? $env(NL_SPICE_OUT) : $dir}]
set NA [expr {int(round(log($W)/log(2)))}]
set cdefs {
    tt {lib tt_025C_1v80 model tt temp 25 vdd 1.80 h 5.0}
    ss {lib ss_100C_1v60 model ss temp 100 vdd 1.60 h 6.0}
}
foreach c $corners { if {![dict exists $cdefs $c]} { fail "unknown corner '$c' (tt ss)" } }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

# node names safe for ngspice expressions
proc safe {n} { return [string tolower [string map {/ _ [ _ ] _ # _ . _ : _} $n]] }
if {!$hd} {
# ------------------------------------------------ instance -> extracted net ---
# cell sizes from the merged LEF
set sizes [dict create]
set m ""
foreach line [split [readf $root/lib/nodelint.lef] \n] {
    if {[regexp {^MACRO (\S+)} $line -> m]} continue
    if {$m ne "" && [regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+)} $line -> w h]} { dict set sizes $m [list $w $h]; set m "" }
}
# DEF: name -> {master x y} (lower-left, um)
set deft [readf $dir/$top.def]
regexp {UNITS DISTANCE MICRONS (\d+)} $deft -> dbu
set defpos [dict create]
foreach {- n m x y} [regexp -all -inline {\-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)} $deft] {
    dict set defpos $n [list $m [expr {$x/double($dbu)}] [expr {$y/double($dbu)}]]
}
# Magic uses: master+lower-left -> use id (ext units: 0.005 um)
set byloc [dict create]
foreach {- m id a b c d e f} [regexp -all -inline -line {^use (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} [readf $dir/ext/$top.ext]] {
    if {![dict exists $sizes $m]} continue
    lassign [dict get $sizes $m] cw ch
    set x [expr {$c * 0.005 - ($a < 0 ? $cw : 0)}]
    set y [expr {$f * 0.005 - ($e < 0 ? $ch : 0)}]
    dict set byloc [format "%s@%.3f,%.3f" $m $x $y] $id
}
# hierarchical LVS netlist: subckt pin orders and instance nets
set hsp [string map {"\n+" " "} [readf $dir/$top.ext.spice]]
set porder [dict create]
foreach {- m pins} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $hsp] { dict set porder $m $pins }
set inets [dict create]
foreach line [split $hsp \n] {
    if {[regexp {^X(\S+) (.*) (\S+)\s*$} $line -> id nets m] && [dict exists $porder $m]} {
        dict set inets $id [dict create {*}[concat {*}[lmap p [dict get $porder $m] n $nets {list $p $n}]]]
    }
}
proc net_of {inst pin} {
    global defpos byloc inets
    if {![dict exists $defpos $inst]} { fail "no instance $inst in the DEF" }
    lassign [dict get $defpos $inst] m x y
    set k [format "%s@%.3f,%.3f" $m $x $y]
    if {![dict exists $byloc $k]} { fail "no extracted $m at ($x, $y) for $inst" }
    set id [dict get $byloc $k]
    if {![dict exists $inets $id $pin]} { fail "extracted $id ($inst) has no pin $pin" }
    return [dict get $inets $id $pin]
}

}
# ------------------------------------------------------------------ netlist ---
set pex [readf $pexf]
if {![regexp -line "^\\.subckt $top (.*)$" [string map {"\n+" " "} $pex] -> ports]} { fail "$pexf: no .subckt $top" }
set body {}
set seen [dict create]
set in 0
foreach line [split [string map {"\n+" " "} $pex] \n] {
    if {[regexp "^\\.subckt $top " $line]} { set in 1; continue }
    if {[regexp {^\.ends} $line]} { set in 0; continue }
    if {!$in || [string trim $line] eq "" || [string index $line 0] eq "*"} continue
    set t [split [regsub -all {\s+} [string trim $line] " "] " "]
    set k [string index [lindex $t 0] 0]
    if {$k eq "C" && [lindex $t 3] in {0 0f}} continue
    if {$k eq "X"} {
        # nodes run up to the device (subcircuit) name: 4 for a fet, 2 for a resistor
        set nn [expr {[lsearch -glob $t sky130_fd_pr__*] - 1}]
        if {$nn < 2} { fail "$pexf: no device name in: $line" }
    } elseif {$k eq "C"} { set nn 2 } else { fail "$pexf: unexpected line: $line" }
    set out [list [lindex $t 0]]
    foreach n [lrange $t 1 $nn] {
        set s [safe $n]
        if {[dict exists $seen $s] && [dict get $seen $s] ne $n} { fail "node names $n and [dict get $seen $s] collide" }
        dict set seen $s $n
        lappend out $s
    }
    lappend body [join [concat $out [lrange $t [expr {$nn+1}] end]] " "]
}
set ndev [llength [lsearch -all -regexp $body {^X}]]
set body [join $body \n]

set a 0; set b [expr {$W - 1}]
set probe [dict create]; set qnets {}
if {!$hd} {
# probes (extracted nets, safe names)
set a 0; set b [expr {$W - 1}]
set probe [dict create]
for {set k 0} {$k < $B} {incr k} {
    dict set probe sa$k [safe [net_of bit${a}_${k}_l Q]]
    dict set probe sb$k [safe [net_of bit${b}_${k}_l Q]]
    dict set probe dpin$k [safe [net_of bit${a}_${k}_l D]]
}
# every latch's nodes for the .nodeset: Q (its output), SN (the gate of the
# output stage, a device with Q on its drain or source), S (the gate of a
# device with SN on its drain or source other than Q's stage)
set devs [lmap l [split $body \n] { expr {[string index $l 0] eq "X" ? [lrange [split $l " "] 1 3] : [continue]} }]
set gates_of [dict create]
foreach dv $devs {
    lassign $dv dd gg ss
    dict lappend gates_of $dd $gg; dict lappend gates_of $ss $gg
}
set qnets {}
for {set w 0} {$w < $W} {incr w} {
    for {set k 0} {$k < $B} {incr k} {
        set q [safe [net_of bit${w}_${k}_l Q]]
        set sn [lsort -unique [dict get $gates_of $q]]
        if {[llength $sn] != 1} { fail "latch bit${w}_${k}_l: output stage gate not unique ($sn)" }
        set dn [safe [net_of bit${w}_${k}_l D]]
        set wn [safe [net_of bit${w}_${k}_l WE]]
        set sl {}
        foreach x [lsort -unique [dict get $gates_of $sn]] { if {$x ni [list $sn $dn $wn vpwr vgnd]} { lappend sl $x } }
        if {[llength $sl] != 1} { fail "latch bit${w}_${k}_l: storage node S not unique ($sl)" }
        lappend qnets [list $q 0] [list $sn 1] [list [lindex $sl 0] 0]
    }
}
set sa [expr {$a / ($W/4)}]
for {set k 0} {$k < $B} {incr k} { dict set probe rbl$k [safe [net_of seg${sa}_${k}_p Z]] }
dict set probe wwl [safe [net_of wr_drv$a X]]
dict set probe rwl [safe [net_of rd_drv$a X]]
dict set probe ckrd [safe [net_of rd_dec$a CLK]]
dict set probe ckwd [safe [net_of wr_dec$a CLK]]
foreach p {A B C D} { dict set probe rdin$p [safe [net_of rd_dec$a $p]]; dict set probe wrin$p [safe [net_of wr_dec$a $p]] }

}
source $here/verdict.tcl
lassign [mverdict::plan $B] P NP expect
set mask [expr {(1 << $B) - 1}]

# per-cycle inputs: cycle -> dict RE WE RA WA D (D2: value after the mid-phase change)
set cyc {
    0 {RE 0 WE 0 RA 0 WA 0 D 0}
}
dict set cyc 1 [list RE 0 WE 1 RA 0 WA $a D $P]
dict set cyc 2 [list RE 0 WE 1 RA 0 WA $b D $NP]
dict set cyc 3 [list RE 1 WE 0 RA $a WA $b D $NP]
dict set cyc 4 [list RE 1 WE 0 RA $b WA $b D $NP]
dict set cyc 5 [list RE 0 WE 1 RA $b WA $a D $NP]
dict set cyc 6 [list RE 1 WE 1 RA $a WA $b D $P]
dict set cyc 7 [list RE 1 WE 0 RA $b WA $b D $P]
dict set cyc 8 [list RE 0 WE 1 RA $b WA $a D $NP D2 $P]
dict set cyc 9 [list RE 1 WE 0 RA $a WA $a D $P]
set NC 10
# expected Q per read cycle: $expect (mverdict::plan)

proc corner_deck {c} {
    global cdefs dir sdir top body ports probe cyc NC expect B NA W a b P NP mask ndev env qnets hd
    set C [dict get $cdefs $c]
    set vdd [dict get $C vdd]; set h [dict get $C h]
    set tr [expr {0.05 * $h / 5.0 + 0.05}]     ;# input edges (0-100 %), ns
    set cd $sdir/spice/$c
    file delete -force $cd
    file mkdir $cd
    spiceinit $cd
    # sources: piecewise-linear per port from the cycle table
    set pw [dict create]
    proc add {pwv port t v} { upvar $pwv pw; dict lappend pw $port $t $v }
    set bits [dict create]
    for {set k 0} {$k < $NC} {incr k} {
        set t0 [expr {2*$h*$k}]
        set ti [expr {$t0 + 0.2*$h}]
        dict with cyc $k {}
        set vals [dict create re $RE we $WE]
        for {set i 0} {$i < $NA} {incr i} { dict set vals ra_${i}_ [expr {($RA >> $i) & 1}]; dict set vals wa_${i}_ [expr {($WA >> $i) & 1}] }
        for {set i 0} {$i < $B} {incr i} { dict set vals d_${i}_ [expr {($D >> $i) & 1}] }
        dict for {p v} $vals { lappend steps($p) [list $ti $v] }
        if {[dict exists $cyc $k D2]} {
            set td [expr {$t0 + 1.3*$h}]
            for {set i 0} {$i < $B} {incr i} { lappend steps(d_${i}_) [list $td [expr {([dict get $cyc $k D2] >> $i) & 1}]] }
        }
        unset -nocomplain D2
        lappend steps(clk) [list [expr {$t0 + $h}] 1] [list [expr {$t0 + 2*$h}] 0]
    }
    set tstop [expr {2*$h*$NC + 0.013}]
    set src ""
    foreach p [lsort [array names steps]] {
        set last 0
        set pts "0 0"
        foreach s $steps($p) {
            lassign $s t v
            if {$v == $last} continue
            append pts [format " %.4fn %.3f %.4fn %.3f" $t [expr {$last*$vdd}] [expr {$t+$tr}] [expr {$v*$vdd}]]
            set last $v
        }
        append src "v$p $p 0 pwl($pts)\n"
    }
    array unset steps
    # ports of the extracted subckt -> our names
    set pl [lmap p $ports { safe $p }]
    # supply nets: VPWR/VGND (ours), VDD/VSS (the hd platform's PDN)
    if {"vpwr" in $pl} { lassign {vpwr vgnd} npwr ngnd } else { lassign {vdd vss} npwr ngnd }
    foreach p $pl { if {$p ni [list $npwr $ngnd] && ![string match q_* $p] && ![regexp -line "^v$p " $src]} { error "port $p has no source" } }
    set d "* $top transistor-level bench, corner $c ($ndev devices, extracted with C)\n"
    append d ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $C model]\n"
    append d ".temp [dict get $C temp]\n.option klu\n"
    append d "vdd $npwr 0 $vdd\nvss $ngnd 0 0\n$src"
    for {set k 0} {$k < $B} {incr k} { append d "cq$k q_${k}_ 0 10f\n" }
    append d "$body\n"
    # measurements
    set m {}
    set vh [expr {$vdd/2.0}]
    set clkr {}; set clkf {}
    for {set k 0} {$k < $NC} {incr k} { lappend clkr [expr {2*$h*$k + $h}]; lappend clkf [expr {2*$h*$k + 2*$h}] }
    # read values and access / reset times
    dict for {k exp} $expect {
        set tr0 [lindex $clkr $k]
        for {set i 0} {$i < $B} {incr i} {
            lappend m "meas tran q${k}_$i find v(q_${i}_) at=[expr {$tr0 + 0.95*$h}]n"
            if {!$hd && (($exp >> $i) & 1)} {
                lappend m "meas tran acc${k}_$i trig v(clk) val=$vh rise=1 td=[expr {$tr0 - 0.1*$h}]n targ v(q_${i}_) val=$vh rise=1 td=[expr {$tr0 - 0.1*$h}]n"
                lappend m "meas tran rst${k}_$i trig v(clk) val=$vh fall=1 td=[expr {$tr0 + 0.5*$h}]n targ v(q_${i}_) val=$vh fall=1 td=[expr {$tr0 + 0.5*$h}]n"
                lappend m "meas tran qtr${k}_$i trig v(q_${i}_) val=[expr {0.2*$vdd}] rise=1 td=[expr {$tr0 - 0.1*$h}]n targ v(q_${i}_) val=[expr {0.8*$vdd}] rise=1 td=[expr {$tr0 - 0.1*$h}]n"
            }
        }
    }
    if {!$hd} {
    # storage of word a after each write of a and word b after each write of b
    foreach {k w val} [list 1 a $P 2 b $NP 5 a $NP 6 b $P 8 a $P] {
        for {set i 0} {$i < $B} {incr i} {
            lappend m "meas tran s${k}_$i find v([dict get $probe s$w$i]) at=[expr {[lindex $clkf $k] - 0.02*$h}]n"
        }
    }
    # write time: cycle 5, every bit of a flips (P -> ~P)
    set t5 [lindex $clkr 5]
    for {set i 0} {$i < $B} {incr i} {
        set ed [expr {($NP >> $i) & 1 ? "rise" : "fall"}]
        lappend m "meas tran wr5_$i trig v(clk) val=$vh rise=1 td=[expr {$t5 - 0.1*$h}]n targ v([dict get $probe sa$i]) val=$vh $ed=1 td=[expr {$t5 - 0.1*$h}]n"
    }
    # D -> storage (cycle 8, D changes 0.3 phase into the high phase; ~P -> P)
    set td8 [expr {[lindex $clkr 8] + 0.3*$h}]
    for {set i 0} {$i < $B} {incr i} {
        set dd [expr {($P >> $i) & 1 ? "rise" : "fall"}]
        lappend m "meas tran dq8_$i trig v(d_${i}_) val=$vh $dd=1 td=[expr {$td8 - 0.01*$h}]n targ v([dict get $probe sa$i]) val=$vh $dd=1 td=[expr {$td8 - 0.01*$h}]n"
        lappend m "meas tran dd8_$i trig v(d_${i}_) val=$vh $dd=1 td=[expr {$td8 - 0.01*$h}]n targ v([dict get $probe dpin$i]) val=$vh $dd=1 td=[expr {$td8 - 0.01*$h}]n"
    }
    # word lines and decoder clocks (cycle 5: write of a; cycle 3: read of a)
    foreach {nm pr k} {wwl wwl 5 rwl rwl 3 ckwd ckwd 5 ckrd ckrd 3} {
        set t [lindex $clkr $k]
        lappend m "meas tran ${nm}_on trig v(clk) val=$vh rise=1 td=[expr {$t - 0.1*$h}]n targ v([dict get $probe $pr]) val=$vh rise=1 td=[expr {$t - 0.1*$h}]n"
        lappend m "meas tran ${nm}_off trig v(clk) val=$vh fall=1 td=[expr {$t + 0.5*$h}]n targ v([dict get $probe $pr]) val=$vh fall=1 td=[expr {$t + 0.5*$h}]n"
    }
    # address -> predecode lines at the word-line gates of word a: cycle 3
    # (RA changes from 0 to a ... a = 0: no change) so use cycle 4 (RA -> b)
    # and cycle 5 (WA b -> a): the latest settling line of the gate's inputs
    set ta4 [expr {2*$h*4 + 0.2*$h}]
    set ta5 [expr {2*$h*5 + 0.2*$h}]
    foreach p {A B C} {
        lappend m "meas tran rdpre[string tolower $p] when v([dict get $probe rdin$p])=$vh cross=1 td=[expr {$ta4 - 0.01*$h}]n"
        lappend m "meas tran wrpre[string tolower $p] when v([dict get $probe wrin$p])=$vh cross=1 td=[expr {$ta5 - 0.01*$h}]n"
    }
    # read bit-line precharge after the read of a (cycle 3): bits of a that read 1
    for {set i 0} {$i < $B} {incr i} {
        if {($P >> $i) & 1} {
            lappend m "meas tran pre3_$i trig v(clk) val=$vh fall=1 td=[expr {[lindex $clkr 3] + 0.5*$h}]n targ v([dict get $probe rbl$i]) val=[expr {0.9*$vdd}] rise=1 td=[expr {[lindex $clkr 3] + 0.5*$h}]n"
            lappend m "meas tran rblmin3_$i min v([dict get $probe rbl$i]) from=[lindex $clkr 3]n to=[lindex $clkf 3]n"
        }
    }
    } else {
        # RA -> Q (cycle 4: RA turns from word a to word b, every bit of Q flips)
        set ta4 [expr {2*$h*4 + 0.2*$h}]
        set ra [expr {$NA-1}]
        for {set i 0} {$i < $B} {incr i} {
            lappend m "meas tran acc4_$i trig v(ra_${ra}_) val=$vh rise=1 td=[expr {$ta4 - 0.01*$h}]n targ v(q_${i}_) val=$vh cross=1 td=[expr {$ta4 - 0.01*$h}]n"
        }
    }
    # energy per cycle (supply charge x VDD): idle 0, write 1, read 3, write 5
    foreach k {0 1 3 5} {
        set t0 [expr {2*$h*$k}]; set t1 [expr {2*$h*($k+1)}]
        lappend m "meas tran q_e$k integ i(vdd) from=${t0}n to=${t1}n"
    }
    # input capacitance: charge delivered on a rising edge (cycle 1: WE, CLK;
    # cycle 4: RA[NA-1] 0 -> 1 (b = last word); cycle 1: D[0])
    set t1i [expr {2*$h + 0.2*$h}]
    foreach {nm src t} [list we vwe $t1i d0 vd_0_ $t1i clk vclk [expr {3*$h}] ra vra_[expr {$NA-1}]_ $ta4] {
        lappend m "meas tran qin_$nm integ i($src) from=${t}n to=[expr {$t + 0.5*$h}]n"
    }
    # leakage: a separate operating point in the precharge state (every input
    # 0, CLK low) with every latch held at 0 by sources on Q, SN and S (a
    # .nodeset alone let the ss op settle on the latches' metastable point);
    # those sources carry only leakage, and the ones at VDD are added back
    if {[llength $qnets]} {
        set l [string map [list "extracted with C)" "extracted with C): leakage op"] [lindex [split $d \n] 0]]\n
        append l [join [lrange [split $d \n] 1 end] \n]
        set k 0; set sum {}
        foreach q $qnets {
            lassign $q n v
            append l "vfrc$k $n 0 [expr {$v*$vdd}]\n"
            if {$v} { lappend sum "i(vfrc$k)" }
            incr k
        }
        append l ".control\nset noaskquit\nop\nlet ifrc = [join $sum +]\nprint i(vdd) ifrc\nquit\n.endc\n.end\n"
        writef $cd/leak.cir $l
    }
    # every latch starts at 0 (a .nodeset on Q, SN and S)
    if {[llength $qnets]} { append d ".nodeset [join [lmap q $qnets {format "v(%s)=%g" [lindex $q 0] [expr {[lindex $q 1]*$vdd}]}] " "]\n" }
    append d ".control\nset noaskquit\ntran 10p ${tstop}n 0 50p\n"
    foreach l $m { append d "$l\n" }
    append d "quit\n.endc\n.end\n"
    writef $cd/deck.cir $d
    return $cd
}
# run the decks of every corner at once (one ngspice each), wait for all
proc run_all {cs} {
    set pipes {}
    foreach c $cs {
        set cd [corner_deck $c]
        set cmd "cd $cd && ngspice -b deck.cir > ngspice.log 2>&1"
        # the leakage op after the transient, not beside it: the full 32x16
        # needs about 6 GB per ngspice process (the kernel's OOM killer ended
        # one of four at once on a 23 GB machine)
        if {[file exists $cd/leak.cir]} { append cmd "; ngspice -b leak.cir > leak.log 2>&1" }
        lappend pipes $c [open "|sh -c {$cmd; echo done}" r] [clock milliseconds]
    }
    set secs [dict create]
    foreach {c p t0} $pipes {
        read $p
        catch {close $p}
        dict set secs $c [expr {([clock milliseconds] - $t0)/1000.0}]
    }
    return $secs
}
proc corner_parse {c secs} {
    global cdefs dir sdir ndev
    set C [dict get $cdefs $c]
    set vdd [dict get $C vdd]; set h [dict get $C h]
    set log [readf $sdir/spice/$c/ngspice.log]
    # parse: "name = value" lines
    set r [dict create corner $c vdd $vdd phase_ns $h seconds $secs devices $ndev]
    foreach {- k v} [regexp -all -inline -line {^(\w+)\s+=\s+(-?[0-9.eE+-]+)} $log] { dict set r $k $v }
    if {[file exists $sdir/spice/$c/leak.log]} {
        set ll [readf $sdir/spice/$c/leak.log]
        if {[regexp -line {^i\(vdd\) = (\S+)} $ll -> il] && [regexp -line {^ifrc = (\S+)} $ll -> ifr]} {
            dict set r ileak [expr {$il + $ifr}]
        }
    }
    return $r
}

# --------------------------------------------------------------- evaluate ---
proc get {r k} { if {[dict exists $r $k]} { return [dict get $r $k] }; return "" }
proc vmax {r pat} {
    set v {}
    dict for {k x} $r { if {[string match $pat $k] && [string is double -strict $x]} { lappend v $x } }
    if {![llength $v]} { return "" }
    return [tcl::mathfunc::max {*}$v]
}
proc vmin {r pat} {
    set v {}
    dict for {k x} $r { if {[string match $pat $k] && [string is double -strict $x]} { lappend v $x } }
    if {![llength $v]} { return "" }
    return [tcl::mathfunc::min {*}$v]
}
proc ns {s} { if {$s eq ""} { return "" }; return [format %.4f [expr {$s*1e9}]] }

set allok 1
set summary [dict create]
set secs [run_all $corners]
foreach c $corners {
    set r [corner_parse $c [dict get $secs $c]]
    set vdd [dict get $r vdd]
    lassign [mverdict::judge $r $B $vdd $hd] okr nr okw nw first
    set ok [expr {$okr == $nr && $okw == $nw}]
    if {!$ok} { set allok 0 }
    set h [dict get $r phase_ns]
    # derived figures (ns, fJ, uW, fF)
    set s [dict create ok $ok reads "$okr/$nr" writes "$okw/$nw" first $first]
    dict set s tacc [ns [vmax $r acc*]]
    dict set s tacc_min [ns [vmin $r acc*]]
    dict set s treset [ns [vmax $r rst*]]
    dict set s qslew [ns [vmax $r qtr*]]
    dict set s twrite [ns [vmax $r wr5_*]]
    dict set s tdq [ns [vmax $r dq8_*]]
    dict set s tdpin_min [ns [vmin $r dd8_*]]
    foreach k {wwl_on wwl_off rwl_on rwl_off ckwd_on ckwd_off ckrd_on ckrd_off} { dict set s $k [ns [get $r $k]] }
    dict set s tpre [ns [vmax $r pre3_*]]
    dict set s rblmin [expr {[vmin $r rblmin3_*] eq "" ? "" : [format %.3f [vmin $r rblmin3_*]]}]
    # address -> predecode settle, relative to the address edge
    set ta4 [expr {(2*$h*4 + 0.2*$h)*1e-9}]; set ta5 [expr {(2*$h*5 + 0.2*$h)*1e-9}]
    set rd {}; set wr {}
    foreach p {A B C} {
        if {[get $r rdpre[string tolower $p]] ne ""} { lappend rd [expr {[get $r rdpre[string tolower $p]] - $ta4}] }
        if {[get $r wrpre[string tolower $p]] ne ""} { lappend wr [expr {[get $r wrpre[string tolower $p]] - $ta5}] }
    }
    dict set s trdpre [expr {[llength $rd] ? [ns [tcl::mathfunc::max {*}$rd]] : ""}]
    dict set s twrpre [expr {[llength $wr] ? [ns [tcl::mathfunc::max {*}$wr]] : ""}]
    foreach {nm k} {idle 0 write 1 read 3 write_all 5} {
        set q [get $r q_e$k]
        dict set s e_$nm [expr {$q eq "" ? "" : [format %.1f [expr {-$q * $vdd * 1e15}]]}]
    }
    dict set s leak_uw [expr {[get $r ileak] eq "" ? "" : [format %.3f [expr {-[get $r ileak] * $vdd * 1e6}]]}]
    foreach nm {we d0 clk ra} {
        set q [get $r qin_$nm]
        dict set s cin_$nm [expr {$q eq "" ? "" : [format %.2f [expr {-$q / $vdd * 1e15}]]}]
    }
    dict set s seconds [dict get $r seconds]
    dict set s devices [dict get $r devices]
    dict set s phase_ns $h
    dict set summary $c $s
    set f [open $sdir/spice/$c/results.txt w]
    dict for {k v} $s { puts $f "$k $v" }
    close $f
    puts "SPICE $c [expr {$ok ? "pass" : "FAIL"}] reads $okr/$nr writes $okw/$nw tacc [dict get $s tacc] twrite [dict get $s twrite] e_read [dict get $s e_read] e_write [dict get $s e_write_all] leak_uw [dict get $s leak_uw] ($ndev devices, [dict get $s seconds] s)[expr {$ok ? "" : ": $first"}]"
}

# ----------------------------------------------------------------- Liberty ---
# Scalar (one-point) timing from the measurements above, at the bench's input
# edge and 10 fF on each Q.  Constraints derived from measured path delays:
#   setup RA/RE (WA/WE) to CLK rise = address -> predecode line settled at the
#       word-line gate  minus  CLK pin -> the gate's CLK  (>= 0)
#   hold  RA/RE (WA/WE) after CLK fall = CLK pin fall -> the gate's CLK fall
#       (the gate stops evaluating then; an address edge reaches it no sooner
#       than through one inverter, counted as 0)
#   setup D to CLK fall = D -> latch output  minus  CLK fall -> WWL fall (>= 0)
#   hold  D after CLK fall = CLK fall -> WWL fall  minus  D pin -> latch D pin
#   min pulse width high = max(read access, write time); low = bit-line precharge
proc lib_write {c s} {
    global dir sdir top NA B cdefs
    set C [dict get $cdefs $c]
    set su_r [format %.4f [expr {max(0.0, [dict get $s trdpre] - [dict get $s ckrd_on])}]]
    set su_w [format %.4f [expr {max(0.0, [dict get $s twrpre] - [dict get $s ckwd_on])}]]
    set ho_r [format %.4f [dict get $s ckrd_off]]
    set ho_w [format %.4f [dict get $s ckwd_off]]
    set su_d [format %.4f [expr {max(0.0, [dict get $s tdq] - [dict get $s wwl_off])}]]
    set ho_d [format %.4f [expr {max(0.0, [dict get $s wwl_off] - [dict get $s tdpin_min])}]]
    set mpwh [format %.4f [expr {max([dict get $s tacc], [dict get $s twrite])}]]
    set mpwl [format %.4f [dict get $s tpre]]
    set cap [dict create]
    foreach {p k} {CLK clk WE we RE we D d0 RA ra WA ra} {
        set v [dict get $s cin_$k]
        dict set cap $p [format %.5f [expr {($v eq "" ? 0.0 : $v) / 1000.0}]]
    }
    set lib "/* $top, corner [dict get $C lib]: measured by block/rf32x16/spice.tcl on the\n"
    append lib "   Magic-extracted macro (C only) with ngspice; scalar values at the bench's\n"
    append lib "   input edge and 10 fF on Q.  Energy per cycle (fJ): idle [dict get $s e_idle],\n"
    append lib "   read [dict get $s e_read], write [dict get $s e_write] (all bits flipping: [dict get $s e_write_all]). */\n"
    append lib "library ($top\_[dict get $C lib]) {\n"
    append lib "  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
    append lib "  capacitive_load_unit (1, pf);\n  leakage_power_unit : \"1nW\";\n  pulling_resistance_unit : \"1kohm\";\n"
    append lib "  nom_process : 1;\n  nom_temperature : [dict get $C temp];\n  nom_voltage : [dict get $C vdd];\n"
    append lib "  operating_conditions ([dict get $C lib]) { process : 1; temperature : [dict get $C temp]; voltage : [dict get $C vdd]; }\n"
    append lib "  default_operating_conditions : [dict get $C lib];\n"
    append lib "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
    append lib "  slew_lower_threshold_pct_rise : 20;\n  slew_upper_threshold_pct_rise : 80;\n  slew_lower_threshold_pct_fall : 20;\n  slew_upper_threshold_pct_fall : 80;\n"
    append lib "  define (max_clock_high_phase, pin, float);\n"
    append lib "  type (addr) { base_type : array; data_type : bit; bit_width : $NA; bit_from : [expr {$NA-1}]; bit_to : 0; downto : true; }\n"
    append lib "  type (data) { base_type : array; data_type : bit; bit_width : $B; bit_from : [expr {$B-1}]; bit_to : 0; downto : true; }\n"
    append lib "  cell ($top) {\n    area : [dict get $s die_area];\n    is_macro_cell : true;\n    dont_touch : true;\n    dont_use : true;\n"
    append lib "    cell_leakage_power : [format %.3f [expr {[dict get $s leak_uw] * 1000.0}]];\n"
    append lib "    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }\n    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }\n"
    append lib "    pin (CLK) {\n      direction : input;\n      clock : true;\n      capacitance : [dict get $cap CLK];\n"
    append lib [max_high_phase]
    append lib "      timing () { related_pin : \"CLK\"; timing_type : min_pulse_width;\n"
    append lib "        rise_constraint (scalar) { values (\"$mpwh\"); }\n        fall_constraint (scalar) { values (\"$mpwl\"); } }\n    }\n"
    foreach {p su ho} [list RE $su_r $ho_r WE $su_w $ho_w] {
        append lib "    pin ($p) {\n      direction : input;\n      capacitance : [dict get $cap $p];\n"
        append lib [constraint setup_rising $su]
        append lib [constraint hold_falling $ho]
        append lib "    }\n"
    }
    foreach {p t su ho} [list RA addr $su_r $ho_r WA addr $su_w $ho_w D data $su_d $ho_d] {
        append lib "    bus ($p) {\n      bus_type : $t;\n      direction : input;\n      capacitance : [dict get $cap $p];\n"
        if {$p eq "D"} {
            append lib [constraint setup_falling $su]
        } else {
            append lib [constraint setup_rising $su]
        }
        append lib [constraint hold_falling $ho]
        append lib "    }\n"
    }
    append lib "    bus (Q) {\n      bus_type : data;\n      direction : output;\n      max_capacitance : 0.05;\n"
    append lib "      timing () { related_pin : \"CLK\"; timing_type : rising_edge;\n"
    append lib "        cell_rise (scalar) { values (\"[dict get $s tacc]\"); }\n        rise_transition (scalar) { values (\"[dict get $s qslew]\"); }\n"
    append lib "        cell_fall (scalar) { values (\"[dict get $s tacc]\"); }\n        fall_transition (scalar) { values (\"[dict get $s qslew]\"); } }\n"
    append lib "      timing () { related_pin : \"CLK\"; timing_type : falling_edge;\n"
    append lib "        cell_fall (scalar) { values (\"[dict get $s treset]\"); }\n        fall_transition (scalar) { values (\"[dict get $s qslew]\"); } }\n"
    append lib "    }\n  }\n}\n"
    writef $sdir/${top}_[dict get $C lib].lib $lib
}
# The longest CLK high phase for which the keeperless read bit lines hold a
# read of 0 (block/rf32x16/bl_hold.md, tclsh block/rf32x16/bl_hold.tcl report):
# a user attribute (OpenSTA reads it and checks no maximum pulse width or
# period), the same in every corner's file: the bound is the worst corner's.
proc max_high_phase {} {
    global root
    set t [readf $root/block/rf32x16/bl_hold.md]
    if {![regexp -line {^max high phase \(ns\): (\S+)$} $t -> b]} { fail "block/rf32x16/bl_hold.md: no 'max high phase (ns):' line" }
    if {$b eq "none"} { return "" }
    set s "      /* the read bit lines have no keeper: a read of 0 holds for a high phase of at most\n"
    append s "         this (ns; worst corner, block/rf32x16/bl_hold.md), so CLK may not stop high */\n"
    append s "      max_clock_high_phase : $b;\n"
    return $s
}
proc constraint {type v} {
    return "      timing () { related_pin : \"CLK\"; timing_type : $type;\n        rise_constraint (scalar) { values (\"$v\"); }\n        fall_constraint (scalar) { values (\"$v\"); } }\n"
}
set die ""
if {[file exists $dir/pnr_metrics.txt] && [regexp -line {^die_area_um2 (\S+)} [readf $dir/pnr_metrics.txt] -> die]} {}
dict for {c s} $summary {
    if {![dict get $s ok] || $hd} continue
    dict set s die_area $die
    if {[catch {lib_write $c $s} err]} { puts stderr "spice: Liberty for $c not written: $err"; set allok 0 }
}
exit [expr {!$allok}]
