# Liberty comparison for the gates.
#   char::lib_diff A B rel abs      token-by-token: every word equal, every
#                                   number within rel*max(|a|,|b|) + abs (rel
#                                   "print": char::same_print);
#                                   returns a list of differences (<= 10)
#   char::lib_parse TEXT            our Liberty -> dict cell -> {leak caps tables}
#   char::lib_drop_seq TEXT S       our Liberty without the groups char/seq.tcl
#                                   writes for spec S (the comparison of make
#                                   check's regeneration, which leaves them out)
#   char::lib_check_points L R rel abs ?prel?
#                                   the table entries (internal energy within
#                                   prel, default 5 %; everything else rel), pin capacitances and
#                                   leakage that a (point-subset) run R measured
#                                   against the committed Liberty text

proc char::lib_tokens {t} {
    regsub -all {/\*.*?\*/} $t {} t
    return [regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_][A-Za-z0-9_.]*|[^\s\w]} $t]
}
proc char::isnum {x} { return [string is double -strict $x] }

proc char::lib_diff {a b rel abs} {
    set ta [lib_tokens $a]; set tb [lib_tokens $b]
    set out {}
    set ctx ""; set grp ""
    set n [expr {max([llength $ta], [llength $tb])}]
    for {set i 0} {$i < $n && [llength $out] < 10} {incr i} {
        set x [lindex $ta $i]; set y [lindex $tb $i]
        if {$x eq "cell" && [lindex $ta $i+1] eq "("} { set ctx [lindex $ta $i+2] }
        if {[lindex $ta $i+1] eq "(" && [regexp {^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|pin|timing|internal_power|leakage_power)$} $x]} { set grp $x }
        if {[isnum $x] && [isnum $y]} {
            if {$rel eq "print" ? ![same_print $x $y] : abs($x - $y) > $rel * max(abs($x), abs($y)) + $abs} {
                lappend out "$ctx $grp: $x vs $y"
            }
        } elseif {$x ne $y} {
            lappend out "$ctx $grp: '$x' vs '$y' (structure)"
            break
        }
    }
    return $out
}

# parse our own Liberty format (as written by char::lib_cell)
proc char::lib_parse {t} {
    set D [dict create]
    set cell ""; set pin ""; set rel ""; set tbl ""; set when ""; set vals {}; set inv 0
    set i1 {}; set i2 {}
    foreach line [split $t \n] {
        set l [string trim $line]
        if {[regexp {^cell \((\S+)\) \{} $l -> cell]} { dict set D $cell [dict create leak {} caps {} tables {}]; continue }
        if {[regexp {^pin \((\S+)\) \{} $l -> pin]} { set rel ""; continue }
        if {[regexp {^when : "(.*)";} $l -> when]} continue
        if {[regexp {^cell_leakage_power : (\S+);} $l -> v]} { dict set D $cell cleak $v; continue }
        if {[regexp {^value : (\S+);} $l -> v]} { dict set D $cell leak [linsert [dict get $D $cell leak] end [list $when $v]]; continue }
        if {[regexp {^(rise|fall)_capacitance : (\S+);} $l -> rf v]} { dict set D $cell caps $pin $rf $v; continue }
        if {[regexp {^related_pin : "(\S+)";} $l -> rel]} continue
        if {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|rise_constraint|fall_constraint) \(} $l -> tbl]} { set vals {}; continue }
        if {[regexp {^index_1 \("(.*)"\);} $l -> x]} { set i1 [split [string map {" " ""} $x] ,]; continue }
        if {[regexp {^index_2 \("(.*)"\);} $l -> x]} { set i2 [split [string map {" " ""} $x] ,]; continue }
        if {[regexp {^values \(} $l]} { set inv 1 }
        if {$inv} {
            foreach {- row} [regexp -all -inline {"([^"]*)"} $l] { lappend vals [split [string map {" " ""} $row] ,] }
            if {[string match {*);*} $l]} {
                set inv 0
                set k [list $pin $rel $tbl]
                set n 0
                while {[dict exists $D $cell tables [linsert $k end $n]]} { incr n }
                dict set D $cell tables [linsert $k end $n] $vals
                dict set D $cell loads [linsert $k end $n] $i2
                dict set D $cell slews [linsert $k end $n] $i1
            }
        }
    }
    return $D
}

# compare the measured points of run R (one cell) with the parsed Liberty L
# (one cell's entry of lib_parse); returns a list of differences
# two values the Liberty prints with %.5g (char::fmt) are the same figure:
# equal, or one unit of the fifth significant digit apart.  ngspice is not
# bit-for-bit repeatable (two CI runs of the same commit on one machine gave
# aoi22_1's A2 capacitance at tt as 0.0047894 and 0.0047893), so a value at a
# rounding boundary prints either side of it (also the point runs at ss:
# aoi22h_1's A2 fall capacitance, 0.0045574 / 0.0045575)
proc char::same_print {x v} {
    if {$x == $v} { return 1 }
    set m [expr {max(abs($x), abs($v))}]
    if {$m == 0} { return 1 }
    set unit [expr {pow(10, floor(log10($m)) - 4)}]
    return [expr {abs($x - $v) <= 1.0001 * $unit}]
}

proc char::lib_check_points {L R rel abs {prel 0.05}} {
    # rel: delays, capacitance, leakage; prel: transitions and internal energy;
    # abs: capacitance and leakage; table values have their own floor (1 ps,
    # 0.1 fJ): a 12 ps delay at the slowest input slew moves by 0.7 ps between
    # two runs whose time steps differ
    set tabs {delay 0.001 trans 0.001 energy 0.0001}
    set S [dict get $R spec]
    set out {}
    set seen [dict create]
    set ai -1
    foreach a [dict get $S arcs] {
        incr ai
        set from [dict get $a from]; set to [dict get $a to]
        set n [expr {[dict exists $seen $from,$to] ? [dict get $seen $from,$to] : 0}]
        dict set seen $from,$to [expr {$n+1}]
        if {![dict exists $R arcs $ai]} continue
        # each table point is its own circuit (char::cell_circuit), so a point
        # re-simulated alone is the characterization's own run: equal to the
        # printed digit (char::same_print: one unit of the fifth significant
        # digit, where two runs round either side).  An arc declared -like
        # another pin's carries that pin's tables: its own simulation is held
        # to them within the tolerance
        set exact [expr {[dict get $a like] eq ""}]
        dict for {oe A} [dict get $R arcs $ai] {
            foreach {q tbl} [list delay cell_$oe trans ${oe}_transition energy ${oe}_power] {
                set k [list $to $from $tbl $n]
                if {![dict exists $L tables $k]} { lappend out "$tbl $from->$to: missing from the Liberty"; continue }
                set M [dict get $L tables $k]
                set g [dict get $S grid]
                dict for {i row} [dict get $A $q] {
                    dict for {j v} $row {
                        set x [lindex $M [lsearch $g $i] [lsearch $g $j]]
                        if {$x eq ""} { lappend out "$tbl $from->$to \[$i,$j\]: not in the Liberty table"; continue }
                        set v [fmt $v]
                        set r [expr {$q in {energy trans} ? $prel : $rel}]
                        if {$exact ? ![same_print $x $v] : abs($x - $v) > $r*max(abs($x),abs($v)) + [dict get $tabs $q]} {
                            lappend out "$tbl $from->$to \[$i,$j\]: Liberty $x, re-simulated $v"
                        }
                    }
                }
            }
        }
    }
    # sequential constraints and pulse widths: char/seqcheck.tcl (a gate of their own)
    # domino windows (char/window.tcl): within one bisection step
    if {[dict exists $R windows]} {
        set clk [lindex [dict get $S domino] 0]
        set step [expr {0.02 * [dict get [corner [dict get $R corner]] pscale]}]
        dict for {pin W} [dict get $R windows] {
            set seen [dict create]
            foreach {chk de} $::char::win_checks {
                set n [expr {[dict exists $seen $de] ? [dict get $seen $de] : 0}]
                dict set seen $de [expr {$n + 1}]
                set k [list $pin $clk ${de}_constraint $n]
                if {![dict exists $L tables $k]} { lappend out "$chk ${de}_constraint of $pin missing"; continue }
                set x [lindex [dict get $L tables $k] 0 0]; set v [dict get $W $chk]
                if {abs($x - $v) > $step + 0.0001} { lappend out "$chk ${de}_constraint $pin: Liberty $x, re-simulated [fmt $v]" }
            }
        }
    }
    foreach pin [inputs $S] {
        set pc [pin_caps $R $pin]
        if {![llength $pc]} continue
        foreach rf {rise fall} v $pc {
            if {![dict exists $L caps $pin $rf]} { lappend out "$pin ${rf}_capacitance missing"; continue }
            set x [dict get $L caps $pin $rf]; set v [fmt $v]
            if {![same_print $x $v]} { lappend out "$pin ${rf}_capacitance: Liberty $x, re-simulated $v" }
        }
    }
    set lk [dict get $L leak]
    if {![llength $lk] && [dict exists $L cleak]} { set lk [list [list "" [dict get $L cleak]]] }
    # a cell without devices: no simulation, the Liberty must say 0
    if {![llength [dict get $R leak]]} {
        if {[dict exists $L cleak] && [dict get $L cleak] != 0} { lappend out "cell_leakage_power [dict get $L cleak] for a cell without devices" }
        set lk {}
    }
    foreach s [dict get $R leak] e $lk {
        if {$s eq "" || $e eq ""} { lappend out "leakage state count differs"; break }
        set x [lindex $e 1]; set v [fmt [lindex $s 1]]
        if {![same_print $x $v]} { lappend out "leakage [lindex $e 0]: Liberty $x, re-simulated $v" }
    }
    # the cell's leakage (what a reader without the states uses) is their mean
    if {[llength [dict get $R leak]] && [dict exists $L cleak]} {
        set v [fmt [expr {[tcl::mathop::+ {*}[lmap s [dict get $R leak] {lindex $s 1}]] / [llength [dict get $R leak]]}]]
        set x [dict get $L cleak]
        if {![same_print $x $v]} { lappend out "cell_leakage_power: Liberty $x, re-simulated mean $v" }
    }
    return $out
}

# TEXT (our Liberty, one cell) less what char/seq.tcl writes for spec S: the
# timing groups of its setup_hold / recovery_removal words (pin, related pin,
# timing_type) and its min_pulse_width lines.  Everything else stays, the
# domino windows' constraints (char/window.tcl) included.
proc char::lib_drop_seq {t S} {
    set drop {}; set pulses {}
    foreach q [dict get $S seq] {
        if {[dict get $q kind] eq "pulse"} { lappend pulses [dict get $q pin],[dict get $q level]; continue }
        foreach chk [dict get $q checks] { lappend drop [dict get $q pin],[dict get $q related],${chk}_[dict get $q edge] }
    }
    set out {}; set pin ""; set grp ""
    foreach line [split $t \n] {
        if {[regexp {^    pin \((\S+)\) \{} $line -> pin]} { lappend out $line; continue }
        if {$grp ne ""} {
            # inside a timing group of the pin: kept or dropped whole
            lappend grp $line
            if {$line eq "      \}"} {
                set keep 1
                if {[regexp {related_pin : "([^"]*)";} [join $grp \n] -> rel] && [regexp {timing_type : (\S+);} [join $grp \n] -> ty]} {
                    if {"$pin,$rel,$ty" in $drop} { set keep 0 }
                }
                if {$keep} { lappend out {*}$grp }
                set grp ""
            }
            continue
        }
        if {$line eq "      timing () \{"} { set grp [list $line]; continue }
        if {[regexp {^      min_pulse_width_(high|low) : } $line -> lvl] && "$pin,$lvl" in $pulses} continue
        lappend out $line
    }
    return [join $out \n]
}
