# Energy per clock cycle of flip-flops, with the data still and with the data
# toggling every cycle (char/compare.tcl's flip-flop rows).
#   char::flop_energy CORNER CELLS OUTDIR   -> dict cell -> {still toggle} (J)
# Each cell twice in one ngspice deck, each instance with its own VPWR source:
# the clock (the spec's -clock input) a square wave of period 2P (P: the
# spec's phase x the corner's factor), ideal ramps of 0.1225 ns (20-80 %);
# the other inputs at the values the CK -> Q arc's stimulus holds them (reset
# released, enable on); Q loaded with 8.66 fF x drive.  "still": D low all
# along; "toggle": D changes in the middle of every low clock phase, so Q
# changes on every rising edge.  One settling cycle, then the charge drawn
# from VPWR over 4 cycles x VDD / 4.
namespace eval char::fe {
    variable cycles 4
    variable slew 0.1225
}

# the clock pin, the data pin and the held pins of a flip-flop spec
proc char::fe::pins {S} {
    set ck ""
    foreach p [char::inputs $S] { if {[char::pinopt $S $p -clock]} { set ck $p } }
    if {$ck eq ""} { error "flop_energy: no clock input" }
    set arc ""
    foreach a [dict get $S arcs] { if {[dict get $a from] eq $ck && [dict get $a type] eq "rising_edge"} { set arc $a; break } }
    if {$arc eq ""} { error "flop_energy: no rising_edge arc from $ck" }
    set held [dict create]; set d ""
    foreach {p s} [dict get $arc stim] {
        if {$p eq $ck} continue
        if {[string length $s] == 1} { dict set held $p $s } else { set d $p }
    }
    if {$d eq ""} { error "flop_energy: the $ck arc's stimulus toggles no data pin" }
    return [list $ck $d $held]
}

proc char::fe::run {cname cells out} {
    variable cycles; variable slew
    set C [char::corner $cname]
    set vdd [dict get $C vdd]
    file mkdir $out
    set net [list "* flip-flop energy per clock, $cname"]
    lappend net {*}[char::model_lines $cname [lmap c $cells {char::pex_path $c}]]
    lappend net ".temp [dict get $C temp]" ".option klu"
    foreach c $cells { lappend net ".include [char::pex_path $c]" }
    set saves {}; set tstop 0; set win [dict create]
    foreach c $cells {
        set S [char::load_spec $c]
        lassign [pins $S] ck d held
        set P [expr {[dict get $S phase] * [dict get $C pscale]}]
        # phases: CK 0 1 0 1 ... (cycle k = phases 2k+1, 2k+2); one settling cycle
        set n [expr {2 * ($cycles + 1)}]
        set cks 0[string repeat 01 [expr {$n/2}]]
        set order [char::subckt_pins [char::pex_path $c] $c]
        foreach kind {still toggle} {
            set i ${c}_$kind
            set conn [dict create VPWR p_$i VPB p_$i VGND 0 VNB 0]
            lappend net "vp_$i p_$i 0 $vdd"
            foreach p [char::inputs $S] {
                dict set conn $p ${i}_$p
                if {$p eq $ck} {
                    set w [char::pwl $cks $vdd $slew $P]
                } elseif {$p eq $d} {
                    # D switches half a phase into every low clock phase
                    set pts [list 0 0]; set v 0
                    if {$kind eq "toggle"} {
                        for {set m 1} {$m <= $n} {incr m 2} {
                            set t [expr {$char::t0 + ($m-1)*$P + $P/2.0}]
                            set nv [expr {$v ? 0 : $vdd}]
                            lappend pts [char::fmt $t]n $v [char::fmt [expr {$t + $slew/0.6}]]n $nv
                            set v $nv
                        }
                    }
                    set w "pwl([join $pts { }])"
                } elseif {[dict exists $held $p]} {
                    set w [expr {[dict get $held $p] ? $vdd : 0}]
                } else {
                    set w 0
                }
                lappend net "v${i}_$p ${i}_$p 0 $w"
            }
            foreach o [char::outputs $S] {
                dict set conn $o ${i}_$o
                lappend net "c${i}_$o ${i}_$o 0 [char::fmt [expr {0.00866 * [dict get $S drive]}]]p"
            }
            lappend net "x$i [lmap p $order {dict get $conn $p}] $c"
            lappend saves i(vp_$i)
            # measured: from the start of cycle 2 (phase 3) over `cycles` cycles
            dict set win $i [list [expr {($char::t0 + 2*$P) * 1e-9}] [expr {($char::t0 + (2 + 2*$cycles)*$P) * 1e-9}]]
        }
        set tstop [expr {max($tstop, $char::t0 + $n*$P + 0.5)}]
    }
    lappend net "vdd vdd 0 $vdd"
    set deck "[join $net \n]\n.control\nset noaskquit\nsave [join $saves { }]\ntran 10p [char::fmt $tstop]n 0 20p\nset filetype=binary\nwrite fe.raw\necho FE_DONE\n.endc\n.end\n"
    char::writefile $out/fe.cir $deck
    spiceinit $out
    set here [pwd]; cd $out
    catch {exec ngspice -b fe.cir > fe.log 2>@1}
    cd $here
    if {![regexp FE_DONE [char::readfile $out/fe.log]]} { error "flop_energy: $out/fe.log: ngspice did not finish" }
    set R [char::raw_read $out/fe.raw]
    file delete $out/fe.raw
    set res [dict create]
    foreach c $cells {
        set e {}
        foreach kind {still toggle} {
            set i ${c}_$kind
            lassign [dict get $win $i] ta tb
            # the source's current is negative while it delivers charge
            lappend e [expr {-[char::raw_integ $R [string tolower i(vp_$i)] $ta $tb] * $vdd / $cycles}]
        }
        dict set res $c $e
    }
    return $res
}
proc char::flop_energy {cname cells out} { return [fe::run $cname $cells $out] }
