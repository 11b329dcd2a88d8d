# Timing windows of a footed domino cell's data inputs to its CLK (spec
# `domino CLK OUT`), measured in the characterization session.
#
# What the silicon needs (one data pin P, measured with its arc's -when):
#   setup_rising  fall_constraint  a falling P must be down before evaluation
#                 begins: P falls o before CLK rises (50 % points); passes when
#                 OUT stays below 50 % VDD through the evaluation and ends
#                 below 20 % (no false evaluation);
#   hold_rising   fall_constraint  a P that is high when evaluation begins must
#                 stay high until the dynamic node has discharged: P falls o
#                 after CLK rises; passes when OUT ends the evaluation above
#                 80 % VDD (a full, kept 1);
#   setup_falling rise_constraint  a P rising during evaluation must rise early
#                 enough for a full OUT pulse: P rises o before CLK falls;
#                 passes when OUT reaches 80 % VDD;
#   hold_falling  rise_constraint  a P rising for the next cycle must wait for
#                 the footer to be off: P rises o after CLK falls; passes when
#                 OUT stays below 50 % VDD (no runt).
# The constraint is the offset from which the check passes, found by
# bisection on a 20 ps grid (40 ps at ss: the corner's phase scale) from
# -400 to +480 ps (twice at ss): both ends are simulated first and the lower
# must fail, the upper pass (one pass/fail boundary assumed in between: an
# earlier fall or a later rise only moves OUT further the same way).  Each
# bisection step is one small ngspice session holding every (pin, check) of
# the cells at their next probe (the main session's instances would make the
# probes take each other's time steps: measured 250 s for the 180 instances of
# one dor4_1 sweep at tt, against seconds per step here).  CLK and P at the
# table-centre slew, OUT at the middle load, phases of 2 ns (times the phase
# scale).
# A P that falls while CLK is high after hold_rising does not lower OUT (the
# dynamic node cannot recharge): not a failure of the cell, but of the domino
# rule that inputs only rise during evaluation; the Verilog model reports it.

namespace eval char {
    variable win_checks {setup_rising fall hold_rising fall setup_falling rise hold_falling rise}
    variable win_range {-20 24}
}

# the data arcs whose windows are measured: {pin when} (the -like arcs take
# their source's windows)
proc char::win_arcs {S} {
    lassign [dict get $S domino] clk out
    set r {}
    foreach a [dict get $S arcs] {
        if {[dict get $a caponly] || [dict get $a like] ne "" || [dict get $a from] eq $clk || [dict get $a to] ne $out} continue
        lappend r [list [dict get $a from] [dict get $a when]]
    }
    return $r
}


# one probe instance: P's edge o ns from CLK's edge; returns {lines saves meas}
proc char::win_instance {S c cname order k pin when chk de o} {
    variable slews; variable loadbase; variable t0
    set C [corner $cname]
    set vdd [dict get $C vdd]
    lassign [dict get $S domino] clk out
    set loads [lmap l $loadbase {expr {$l * [dict get $S drive]}}]
    set ramp [expr {[lindex $slews 3]/0.6}]
    set Pw [expr {2.0 * [dict get $C pscale]}]
    set tr [expr {$t0 + $Pw}]; set tf [expr {$t0 + 2*$Pw}]; set tend [expr {$tf + $Pw/2.0}]
    set ce50 [expr {([string match *_rising $chk] ? $tr : $tf) + $ramp/2.0}]
    set old [expr {$de eq "rise" ? 0 : 1}]; set new [expr {1 - $old}]
    set d50 [expr {[string match setup_* $chk] ? $ce50 - $o : $ce50 + $o}]
    set dstart [expr {$d50 - $ramp/2.0}]
    set net {}
    set conn [dict create VPWR p$k VPB p$k VGND 0 VNB 0]
    foreach p [inputs $S] {
        dict set conn $p n${k}_$p
        if {$p eq $clk} {
            set w "pwl(0 0 [fmt $tr]n 0 [fmt [expr {$tr + $ramp}]]n $vdd [fmt $tf]n $vdd [fmt [expr {$tf + $ramp}]]n 0)"
        } elseif {$p eq $pin} {
            set v0 [expr {$old ? $vdd : 0}]; set v1 [expr {$new ? $vdd : 0}]
            set w "pwl(0 $v0 [fmt $dstart]n $v0 [fmt [expr {$dstart + $ramp}]]n $v1)"
        } else {
            set w [expr {[dict exists $when $p] && [dict get $when $p] ? $vdd : 0}]
        }
        lappend net "v${k}_$p n${k}_$p 0 $w"
    }
    foreach o2 [outputs $S] { dict set conn $o2 n${k}_$o2; lappend net "c${k}_$o2 n${k}_$o2 0 [fmt [lindex $loads 3]]p" }
    lappend net "vp$k p$k 0 $vdd" "x$k [lmap p $order {dict get $conn $p}] $c"
    set vo v(n${k}_[string tolower $out])
    set meas [list [list m${k}_wmax max $vo [expr {$tr*1e-9}] [expr {($chk in {setup_rising hold_rising} ? $tf - 0.05 : $tend - 0.01)*1e-9}]] \
                   [list m${k}_wfin find $vo [expr {($tf - 0.05)*1e-9}]]]
    return [list $net [list v(n${k}_$out)] $meas $tend]
}

# does one probe pass its check (values in V)
proc char::win_pass {chk vmax vfin vdd} {
    switch -- $chk {
        setup_rising  { return [expr {$vmax < 0.5*$vdd && $vfin < 0.2*$vdd}] }
        hold_rising   { return [expr {$vfin > 0.8*$vdd}] }
        setup_falling { return [expr {$vmax > 0.8*$vdd}] }
        hold_falling  { return [expr {$vmax < 0.5*$vdd}] }
    }
}

# one session of probes: probes is a list of {cell pin when chk de off};
# returns the list of pass flags in the same order
proc char::win_session {cname specs probes out n} {
    variable tmax; variable options
    set C [corner $cname]
    set step [expr {0.02 * [dict get $C pscale]}]
    set bycell [dict create]
    set i -1
    foreach pr $probes { incr i; dict lappend bycell [lindex $pr 0] [list $i {*}$pr] }
    set deck "* nodelint domino windows, corner $cname, bisection step $n (generated by char/window.tcl)\n.control\nset noaskquit\nset filetype=binary\n"
    set k 0
    set allmeas {}
    dict for {c L} $bycell {
        set S [dict get $specs $c]
        set pex [pex_path $c]
        set order [subckt_pins $pex $c]
        set net [list "* $c windows at $cname" {*}[model_lines $cname [list $pex]] ".temp [dict get $C temp]" ".option klu $options" ".include $pex"]
        set saves {}; set meas {}; set tstop 0
        foreach pr $L {
            lassign $pr idx - pin when chk de off
            incr k
            lassign [win_instance $S $c $cname $order $k $pin $when $chk $de [expr {$off * $step}]] l sv ms tstop
            lappend net {*}$l; lappend saves {*}$sv; lappend meas {*}$ms
            lappend allmeas [list $idx $chk $k $c]
        }
        writefile $out/win_${c}_$n.cir "[join $net \n]\n.end\n"
        set tm [expr {[dict get $S tmax] ne "" ? [dict get $S tmax] : $tmax}]
        append deck "source win_${c}_$n.cir\nsave [join $saves { }]\ntran [expr {$tm/5.0}]p [fmt [expr {$tstop + 0.0013}]]n 0 ${tm}p\nwrite win_${c}_$n.raw\ndestroy all\nremcirc\n"
        dict set M $c $meas
    }
    append deck "echo WIN_DONE\n.endc\n.end\n"
    writefile $out/win_$n.cir $deck
    set here [pwd]; cd $out
    catch {exec ngspice -b win_$n.cir > win_$n.log 2>@1}
    cd $here
    if {![regexp {WIN_DONE} [readfile $out/win_$n.log]]} { cfail "char: $out/win_$n.log: ngspice did not finish" }
    set vals [dict create]
    dict for {c meas} $M {
        set raw [raw_read $out/win_${c}_$n.raw]
        foreach m $meas { dict set vals [lindex $m 0] [raw_meas $raw $m] }
        file delete $out/win_${c}_$n.raw
    }
    set vdd [dict get $C vdd]
    set res [lrepeat [llength $probes] 0]
    foreach a $allmeas {
        lassign $a idx chk k c
        foreach m {wmax wfin} { if {[dict get $vals m${k}_$m] eq ""} { cfail "char: $c $cname: $chk window: no output value (see $out/win_$n.log)" } }
        lset res $idx [win_pass $chk [dict get $vals m${k}_wmax] [dict get $vals m${k}_wfin] $vdd]
    }
    return $res
}

# every domino cell's windows: cell -> pin -> check -> constraint (ns);
# the -like pins take their source pin's
proc char::win_measure {cname cells specs out} {
    variable win_checks; variable win_range
    set step [expr {0.02 * [dict get [corner $cname] pscale]}]
    lassign $win_range lo0 hi0
    # the searches: {cell pin when chk de} -> {lo hi} (lo fails, hi passes)
    set keys {}
    foreach c $cells {
        set S [dict get $specs $c]
        foreach pw [win_arcs $S] {
            lassign $pw pin when
            foreach {chk de} $win_checks { lappend keys [list $c $pin $when $chk $de] }
        }
    }
    set probes {}
    foreach key $keys { lappend probes [concat $key $lo0] [concat $key $hi0] }
    set r [win_session $cname $specs $probes $out 0]
    set B [dict create]
    set i 0
    foreach key $keys {
        set pl [lindex $r $i]; set ph [lindex $r $i+1]; incr i 2
        lassign $key c pin - chk
        if {$pl} { cfail "char: $c $cname: $chk of $pin passes even at [fmt [expr {$lo0*$step}]] ns (widen char::win_range)" }
        if {!$ph} { cfail "char: $c $cname: $chk of $pin fails even at [fmt [expr {$hi0*$step}]] ns (widen char::win_range)" }
        dict set B $key [list $lo0 $hi0]
    }
    set n 0
    while 1 {
        set open [lmap key $keys {lassign [dict get $B $key] lo hi; expr {$hi - $lo > 1 ? $key : [continue]}}]
        if {![llength $open]} break
        incr n
        set probes [lmap key $open {lassign [dict get $B $key] lo hi; concat $key [expr {($lo + $hi) / 2}]}]
        set r [win_session $cname $specs $probes $out $n]
        foreach key $open pr $probes pass $r {
            lassign [dict get $B $key] lo hi
            set m [lindex $pr end]
            dict set B $key [expr {$pass ? [list $lo $m] : [list $m $hi]}]
        }
    }
    set W [dict create]
    foreach key $keys {
        lassign $key c pin - chk
        dict set W $c $pin $chk [expr {[lindex [dict get $B $key] 1] * $step}]
    }
    foreach c $cells {
        set S [dict get $specs $c]
        set out2 [lindex [dict get $S domino] 1]
        foreach a [dict get $S arcs] {
            if {[dict get $a like] ne "" && [dict get $a to] eq $out2 && [dict exists $W $c [dict get $a like]]} {
                dict set W $c [dict get $a from] [dict get $W $c [dict get $a like]]
            }
        }
    }
    return $W
}
