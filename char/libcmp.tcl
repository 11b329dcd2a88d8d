# Liberty comparison for the gates.
#   char::lib_diff A B              A (committed) against B (a regeneration),
#                                   token by token: every word and every
#                                   number that is no measurement (indices,
#                                   area, limits, conditions) equal; every
#                                   measured number the same figure
#                                   (char::same_value); returns the
#                                   differences (<= 20), each naming its cell,
#                                   pin, related pin, table and [row,column]
#   char::same_value KIND X V       the one tolerance of the gates that hold
#                                   a Liberty to a re-simulation of the same
#                                   points (char::regen_tol)
#   char::lib_parse TEXT            our Liberty -> dict cell -> {leak caps tables}
#   char::lib_drop_seq TEXT S       our Liberty without the groups char/seq.tcl
#                                   writes for spec S (the comparison of make
#                                   check's regeneration, which leaves them out)
#   char::lib_check_points L R ?like_rel? ?like_trel?
#                                   the table entries, pin capacitances and
#                                   leakage that a (point-subset) run R measured
#                                   against the committed Liberty text

# How far a regeneration may stand from the committed figure: REL of the
# larger plus a floor per kind (ns, pJ, pF, nW).  Magic's extraction of one
# layout is repeatable (flow/util.tcl magic_cmd: randomization off) and so is
# ngspice on one deck (one thread: results byte-identical run to run); what is
# left is the simulation's answer to a netlist that differs in its last
# printed digits, as the same layout extracted with randomization on did
# (lat_we_1's C43 0.14011f / 0.14012f).  Measured at tt (reports/char_notes.md,
# "How close a regeneration is"): one capacitor moved by one unit of its fifth
# digit moved a figure by at most 0.33 % (lat_we_1 fall_transition, 0.13 ps;
# 32 cells x 4 such netlists); every capacitor of the cell moved so at once,
# by at most 3.0 % (or2h_1 fall_transition 24.3 / 25.1 ps: the time steps of
# a 100 ps maximum step fall elsewhere on a fast edge).  REL covers the one-
# capacitor spread three times over; the floors are a tenth of a picosecond,
# a thousandth of a femtojoule, ten attofarads, a thousandth of a nanowatt.
namespace eval char {
    variable regen_tol {rel 0.02 time 0.0001 energy 0.000001 cap 0.00001 leak 0.001}
}
proc char::same_value {kind x v} {
    variable regen_tol
    if {$x == $v} { return 1 }
    set floor [dict get $regen_tol $kind]
    return [expr {abs($x - $v) <= [dict get $regen_tol rel] * max(abs($x), abs($v)) + $floor}]
}
# the tolerance in words (the gates' verdict lines)
proc char::tol_words {} {
    variable regen_tol
    dict with regen_tol {
        return "[expr {$rel*100}] % + [expr {$time*1000}] ps / [expr {$energy*1000}] fJ / [expr {$cap*1000}] fF / [expr {$leak}] nW"
    }
}
# the signed difference of a regenerated figure V from X, in per cent of X
proc char::pct {x v} {
    if {$x == 0} { return "" }
    return [format "%+.2f %%" [expr {100.0 * ($v - $x) / abs($x)}]]
}

# a gate's last lines: its ROWS, then FAILLINE and the first MAX problems
# (exit 1), or PASSLINE (exit 0)
proc char::gate_verdict {rows bad failline passline {max 20}} {
    foreach r $rows { puts $r }
    if {[llength $bad]} {
        puts $failline
        foreach x [lrange $bad 0 [expr {$max - 1}]] { puts "  $x" }
        exit 1
    }
    puts $passline
    exit 0
}

proc char::lib_tokens {t} {
    regsub -all {/\*.*?\*/} $t {} t
    return [regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_][A-Za-z0-9_.]*|[^\s\w]} $t]
}
proc char::isnum {x} { return [string is double -strict $x] }

# the kind of figure a table or attribute holds ("" for a number that is no
# measurement and must be equal)
proc char::measured_kind {name} {
    switch -regexp -- $name {
        {^(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint|min_pulse_width_(high|low))$} { return time }
        {^(rise_power|fall_power)$} { return energy }
        {^(capacitance|rise_capacitance|fall_capacitance)$} { return cap }
        {^(value|cell_leakage_power)$} { return leak }
    }
    return ""
}

proc char::lib_diff {a b} {
    set ta [lib_tokens $a]; set tb [lib_tokens $b]
    set out {}
    set cell ""; set pin ""; set rel ""; set grp ""; set tbl ""; set attr ""
    set ncol 0; set nidx ""; set vi -1; set inval 0; set when ""
    set n [expr {max([llength $ta], [llength $tb])}]
    for {set i 0} {$i < $n && [llength $out] < 20} {incr i} {
        set x [lindex $ta $i]; set y [lindex $tb $i]
        set nx [lindex $ta $i+1]
        # where we are
        if {$nx eq "(" && $x in {cell pin}} { set $x [lindex $ta $i+2]; set rel ""; set grp ""; set tbl ""; set when "" }
        if {$nx eq "(" && $x in {timing internal_power leakage_power}} { set grp $x; set rel ""; set tbl ""; set when "" }
        if {$nx eq "(" && [measured_kind $x] ne ""} { set tbl $x; set vi -1; set inval 0 }
        if {$nx eq ":"} { set attr $x }
        if {$x eq "related_pin" && $nx eq ":"} { set rel [lindex $ta $i+3] }
        if {$x eq "index_2" && $nx eq "("} {
            set ncol 0
            for {set j [expr {$i+2}]} {[lindex $ta $j] ne ")"} {incr j} { if {[isnum [lindex $ta $j]]} { incr ncol } }
        }
        if {$x eq "values" && $nx eq "("} { set inval 1; set vi -1 }
        if {$inval && $x eq ")"} { set inval 0 }
        set where [string trim "$cell[expr {$pin ne "" ? " pin $pin" : ""}][expr {$grp ne "" ? " $grp" : ""}][expr {$rel ne "" ? " $rel->$pin" : ""}]"]
        if {[isnum $x] && [isnum $y]} {
            if {$inval} {
                incr vi
                set at [expr {$ncol ? "\[[expr {$vi / $ncol}],[expr {$vi % $ncol}]\]" : ""}]
                set what "$tbl $at"
                set kind [measured_kind $tbl]
            } else {
                set what $attr
                set kind [measured_kind $attr]
            }
            if {$kind eq "" ? $x != $y : ![same_value $kind $x $y]} {
                lappend out "$where [string trim $what]: committed $x, regenerated $y[expr {[pct $x $y] ne "" ? " ([pct $x $y])" : ""}]"
            }
        } elseif {$x ne $y} {
            lappend out "$where [expr {$inval ? $tbl : $attr}]: committed '$x', regenerated '$y' (structure)"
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
# (one cell's entry of lib_parse); returns a list of differences.  Each table
# point is a circuit of its own (char::cell_circuit), so a point re-simulated
# alone is the characterization's own run: held to char::same_value.  An arc
# declared -like another pin's carries that pin's tables: its own simulation
# is held to them within LIKE_REL (delay) and LIKE_TREL (transition and
# internal energy), plus 1 ps / 0.1 fJ.
proc char::lib_check_points {L R {like_rel 0.05} {like_trel 0.08}} {
    set floors {delay 0.001 trans 0.001 energy 0.0001}
    set kinds {delay time trans time energy energy}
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
                        set r [expr {$q in {energy trans} ? $like_trel : $like_rel}]
                        if {$exact ? ![same_value [dict get $kinds $q] $x $v] : abs($x - $v) > $r*max(abs($x),abs($v)) + [dict get $floors $q]} {
                            lappend out "$tbl $from->$to \[$i,$j\]: Liberty $x, re-simulated $v[expr {[pct $x $v] ne "" ? " ([pct $x $v])" : ""}]"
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
            if {![same_value cap $x $v]} { lappend out "$pin ${rf}_capacitance: Liberty $x, re-simulated $v" }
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
        if {![same_value leak $x $v]} { lappend out "leakage [lindex $e 0]: Liberty $x, re-simulated $v" }
    }
    # the cell's leakage (what a reader without the states uses) is their mean
    if {[llength [dict get $R leak]] && [dict exists $L cleak]} {
        set v [fmt [expr {[tcl::mathop::+ {*}[lmap s [dict get $R leak] {lindex $s 1}]] / [llength [dict get $R leak]]}]]
        set x [dict get $L cleak]
        if {![same_value leak $x $v]} { lappend out "cell_leakage_power: Liberty $x, re-simulated mean $v" }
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
