# Sequential measurements of the characterizer (latches, flip-flops, bit cells):
# setup/hold (and recovery/removal) tables indexed by the constrained pin's slew
# and the related pin's slew, minimum pulse widths.  Sourced by char/char.tcl;
# the spec commands are listed at the top of char/char.tcl.
#
# Every constrained input (data, asynchronous set/clear) is driven by a
# LIBRARY CELL (spec `driver`, default inv_1, extracted netlist), not by an
# ideal source: the cell's input ramp is an ideal ramp, so the slew at the pin
# is the driver's, measured (20-80 %) and used as the table index.  The
# related pin (clock, enable) is an ideal ramp of the table's related slew.
# A minimum pulse is applied through the spec's `clock_driver` (default
# buf_4), the data through `driver`; the width is measured at the cell's pin
# (50 %-50 %).
#
# Each measurement is a monotonic pass/fail search of one parameter (an edge
# offset, a pulse width): every candidate is its own instance in one
# transient.  A table's first check at its centre and every pulse open with 8
# candidates over the whole range, then halve the bracket down to 5 ps
# (char::seq::res); the other table points start from a guess made of the
# points already found, two candidates 20 ps apart, widened when they do not
# bracket the boundary (char::seq::search, char::seq::table_guess).
# The result is the PIN-LEVEL figure (offset between the 50 % points, width
# between the 50 % points) of the smallest passing candidate above which every
# candidate passes.  Pass: the output read at the end shows the state the
# check protects (setup/recovery: the new value stored; hold/removal: the old
# one kept; pulse: both values written), with the output's own Liberty
# function evaluated on that state and the -when pins.
#
# Stimulus (P the spec's phase, char::seq::phase; times from char::t0):
#   constraint, edge rising: related 0101, edge falling: 1010, edges at t0,
#     t0 + P/2 and the tested one at T = t0 + P (the first stores the old
#     value); the constrained pin switches old -> new at T minus (setup) /
#     plus (hold) the offset, searched within P/2.
#   pulse high: related 0-1-0 then the pulse at T; low: 1-0-1 then the low
#     pulse; the data switches to the new value at t0 + 3P/4.
#   pulse on an asynchronous clear / preset (in the ff group): the clock's
#     active edge at t0 stores the opposite state (D held at it), the pulse
#     at T must force the state.

namespace eval char::seq {
    # the search (char::seq::search): a full range opens with `first`
    # candidates, a guessed one with two at -+seed_w (ns) around the guess;
    # then the bracket is halved until it is `res` (ns) wide: below half of
    # char/seqcheck.tcl's tolerance, max(10 ps, 10 %)
    variable first 8
    variable seed_w 0.01
    variable res 0.005
    # table points: indices into char::slews (0.01, 0.1225, 0.6507 ns); the
    # 1.5 ns point is left to extrapolation: its 2.5 ns ramps would lengthen
    # every run by a third (the run is the cost, see pack)
    variable rel_slews {0 3 5}     ;# related pin ramps
    variable drv_slews {0 3 5}     ;# ramps at the driver's input
    variable pullup_r 50k          ;# pull-up of an open-drain output read as the state
    variable tmax 100              ;# largest transient step (ps); the edges add their own points
    variable pack 4                ;# instances per circuit (measured on lat_we_1 extracted, tt: 1.7 / 1.5 / 2.0 / 5 s of CPU an instance for 1 / 4 / 8 / 24)
}

# ------------------------------------------------------------ spec words ---
proc char::seq::spec_defaults {} {
    return [dict create driver inv_1 clock_driver buf_4 ff {} seq {}]
}
proc char::spec::driver {cell} { variable S; dict set S driver $cell }
proc char::spec::clock_driver {cell} { variable S; dict set S clock_driver $cell }
proc char::spec::ff {iq iqn args} {
    variable S
    set o [dict merge {-clocked_on "" -next_state "" -clear "" -preset ""} $args]
    if {[dict get $o -clocked_on] eq "" || [dict get $o -next_state] eq ""} { error "ff $iq: -clocked_on and -next_state needed" }
    dict set S ff [list $iq $iqn [dict get $o -clocked_on] [dict get $o -next_state] [dict get $o -clear] [dict get $o -preset]]
}
proc char::seq::opts {what defaults args} {
    if {[llength $args] % 2} { error "$what: options come in pairs" }
    foreach {k -} $args { if {![dict exists $defaults $k]} { error "$what: unknown option $k (known: [dict keys $defaults])" } }
    return [dict merge $defaults $args]
}
proc char::seq::check_edge {what e} {
    if {$e ni {rising falling}} { error "$what: -edge $e (rising|falling)" }
}
# setup_hold PIN -related CLK -edge rising|falling -out OUT ?-when {..}? ?-pullup PIN?
#   ?-prior {P v ..}?  pin values during the first (settling) edge, which switch
#   to the checked ones half a phase after it: an enable's check needs the
#   state opposite to the data before the tested edge (stored with the
#   enable on), e.g. setup_hold DE ... -when {D 1} -prior {DE 1 D 0}
proc char::spec::setup_hold {pin args} {
    variable S
    set o [char::seq::opts "setup_hold $pin" {-related "" -edge "" -out "" -when {} -pullup "" -prior {}} {*}$args]
    char::seq::check_edge "setup_hold $pin" [dict get $o -edge]
    if {[dict get $o -related] eq "" || [dict get $o -out] eq ""} { error "setup_hold $pin: -related and -out needed" }
    dict lappend S seq [dict create kind constraint checks {setup hold} pin $pin related [dict get $o -related] \
        edge [dict get $o -edge] out [dict get $o -out] when [dict get $o -when] pullup [dict get $o -pullup] active "" state "" \
        prior [dict get $o -prior]]
}
# recovery_removal PIN -related CLK -edge rising|falling -out OUT -active 0|1 -state 0|1
#   PIN asserted (-active level) forces the state to -state; its release is checked
proc char::spec::recovery_removal {pin args} {
    variable S
    set o [char::seq::opts "recovery_removal $pin" {-related "" -edge "" -out "" -when {} -pullup "" -active "" -state ""} {*}$args]
    char::seq::check_edge "recovery_removal $pin" [dict get $o -edge]
    foreach k {-active -state} { if {[dict get $o $k] ni {0 1}} { error "recovery_removal $pin: $k 0|1" } }
    dict lappend S seq [dict create kind constraint checks {recovery removal} pin $pin related [dict get $o -related] \
        edge [dict get $o -edge] out [dict get $o -out] when [dict get $o -when] pullup [dict get $o -pullup] \
        active [dict get $o -active] state [dict get $o -state]]
}
# min_pulse PIN high|low -out OUT ?-when {..}? ?-pullup PIN?
proc char::spec::min_pulse {pin level args} {
    variable S
    if {$level ni {high low}} { error "min_pulse $pin: level $level (high|low)" }
    set o [char::seq::opts "min_pulse $pin" {-out "" -when {} -pullup ""} {*}$args]
    if {[dict get $o -out] eq ""} { error "min_pulse $pin: -out needed" }
    dict lappend S seq [dict create kind pulse pin $pin level $level out [dict get $o -out] \
        when [dict get $o -when] pullup [dict get $o -pullup]]
}

# the storage element of a spec: {kind iq iqn clock data}
proc char::seq::element {S} {
    if {[llength [dict get $S latch]]} {
        lassign [dict get $S latch] iq iqn en d
        return [list latch $iq $iqn $en $d]
    }
    if {[llength [dict get $S ff]]} {
        lassign [dict get $S ff] iq iqn ck d
        return [list ff $iq $iqn $ck $d]
    }
    return {}
}

# checks a spec's sequential words against its pins (load_spec calls it)
proc char::seq::validate {S} {
    set names [lmap p [dict get $S pins] {lindex $p 0}]
    if {[llength [dict get $S seq]] && ![llength [element $S]]} { error "sequential checks need a latch or ff group" }
    foreach q [dict get $S seq] {
        foreach k {pin related out pullup} {
            if {[dict exists $q $k] && [dict get $q $k] ne "" && [dict get $q $k] ni $names} { error "[dict get $q kind] [dict get $q pin]: $k [dict get $q $k] is not a declared pin" }
        }
        foreach {p v} [dict get $q when] {
            if {$p ni $names || $v ni {0 1}} { error "[dict get $q kind] [dict get $q pin]: -when $p $v" }
        }
    }
}

# the value an output shows for a stored state (its Liberty function, with the
# -when pins and IQ/IQN substituted)
# -- an open-drain output (-three_state true: released) reads 1 through its
# -pullup, else its function
proc char::seq::out_value {S q state} {
    lassign [element $S] - iq iqn
    set vals [dict merge [dict create $iq $state $iqn [expr {!$state}]] [dict get $q when]]
    set z [char::pinopt $S [dict get $q out] -three_state]
    if {$z ne "" && [eval_expr $z $vals]} {
        if {[dict get $q pullup] eq ""} { error "[dict get $q kind] [dict get $q pin]: [dict get $q out] is released in this state and has no -pullup" }
        return 1
    }
    return [eval_expr [char::pinopt $S [dict get $q out] -function] $vals]
}
proc char::seq::eval_expr {f vals} {
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $f {[char::seq::lookup vals &]}]
    return [expr [subst -nobackslashes -novariables $e]]
}
proc char::seq::lookup {dname name} {
    upvar 1 $dname d
    if {![dict exists $d $name]} { error "output function: $name has no value (give it with -when)" }
    return [dict get $d $name]
}

# ------------------------------------------------------------ waveforms ---
# A wave: {v0 {t1 s1} {t2 s2} ...}: initial level 0|1, then toggles whose
# ramps start at t (ns) and last slew/0.6 (20-80 % slew s ns).
proc char::seq::pwl {wave vdd} {
    set v [lindex $wave 0]
    set pts [list 0 [expr {$v ? $vdd : 0}]]
    foreach e [lrange $wave 1 end] {
        lassign $e t s
        set nv [expr {!$v}]
        lappend pts [char::fmt $t]n [expr {$v ? $vdd : 0}] [char::fmt [expr {$t + $s/0.6}]]n [expr {$nv ? $vdd : 0}]
        set v $nv
    }
    return "pwl([join $pts { }])"
}

# does a library driver invert (its spec's first arc)?
proc char::seq::inverts {cell} {
    set D [char::load_spec $cell]
    return [expr {[dict get [lindex [dict get $D arcs] 0] sense] eq "negative_unate"}]
}

# Simulate groups of instances: every group is its own circuit (its own time
# steps: a circuit of many instances with edges at different times steps at
# all of them), loaded in turn by `source` into ONE ngspice session, one
# transient each.  groups: list of instance lists; an instance is a dict
#   waves {PIN WAVE ...}   pins with edges (others static from `static`)
#   drivers {PIN CELL ...} pins driven through a library cell (WAVE is the pin's
#                          intended levels; the cell's input gets them inverted
#                          when the cell inverts)
#   static {PIN 0|1 ...}   pullup OUT (or "")   out OUT (saved)
# Returns one raw (char::raw_read) per group; instance k of a group is n<k>_*.
proc char::seq::simulate {cname cell S groups tstop out} {
    variable pullup_r; variable tmax
    set C [char::corner $cname]; set vdd [dict get $C vdd]
    file mkdir $out
    foreach f [glob -nocomplain -directory $out g*.cir g*.raw] { file delete $f }
    set pex [char::pex_path $cell]
    set order [char::subckt_pins $pex $cell]
    set drvcells {}
    foreach g $groups { foreach i $g { lappend drvcells {*}[dict values [dict get $i drivers]] } }
    set drvcells [lsort -unique $drvcells]
    set pexes [list $pex {*}[lmap d $drvcells {char::pex_path $d}]]
    foreach d $drvcells {
        set dorder($d) [char::subckt_pins [char::pex_path $d] $d]
        set dinv($d) [inverts $d]
        set a0 [lindex [dict get [char::load_spec $d] arcs] 0]
        set dpins($d) [list [dict get $a0 from] [dict get $a0 to]]
    }
    set head [list {*}[char::model_lines $cname $pexes] ".temp [dict get $C temp]" ".option klu $char::options"]
    foreach p $pexes { lappend head ".include $p" }
    set deck "* nodelint sequential measurement, $cell at $cname (generated by char/seq.tcl)\n.control\nset noaskquit\nset filetype=binary\n"
    set gi 0
    foreach g $groups {
        incr gi
        set net [list "* $cell at $cname, group $gi" {*}$head "vdd vdd 0 $vdd"]
        set saves {}
        set k 0
        foreach i $g {
            incr k
            set conn [dict create VPWR vdd VPB vdd VGND 0 VNB 0]
            foreach p [char::inputs $S] {
                set n n${k}_$p
                dict set conn $p $n
                if {[dict exists $i waves $p]} {
                    set w [dict get $i waves $p]
                    if {[dict exists $i drivers $p]} {
                        set d [dict get $i drivers $p]
                        if {$dinv($d)} { lset w 0 [expr {![lindex $w 0]}] }
                        set dc [dict create VPWR vdd VPB vdd VGND 0 VNB 0 [lindex $dpins($d) 0] d${k}_$p [lindex $dpins($d) 1] $n]
                        lappend net "vd${k}_$p d${k}_$p 0 [pwl $w $vdd]"
                        lappend net "xd${k}_$p [lmap x $dorder($d) {dict get $dc $x}] $d"
                    } else {
                        lappend net "v${k}_$p $n 0 [pwl $w $vdd]"
                    }
                    lappend saves v($n)
                } else {
                    set v [expr {[dict exists $i static $p] ? [dict get $i static $p] : 0}]
                    lappend net "v${k}_$p $n 0 [expr {$v ? $vdd : 0}]"
                }
            }
            foreach o [char::outputs $S] {
                dict set conn $o n${k}_$o
                lappend net "c${k}_$o n${k}_$o 0 [char::fmt [lindex $char::loadbase 3]]p"
            }
            set pu [dict get $i pullup]
            if {$pu ne ""} { lappend net "r${k}_pu n${k}_$pu vdd $pullup_r" }
            lappend saves v(n${k}_[dict get $i out])
            lappend net "x$k [lmap p $order {dict get $conn $p}] $cell"
        }
        char::writefile $out/g$gi.cir "[join $net \n]\n.end\n"
        append deck "source g$gi.cir\nsave [join [lsort -unique $saves] { }]\ntran [expr {$tmax/5.0}]p [char::fmt $tstop]n 0 ${tmax}p\nwrite g$gi.raw\ndestroy all\nremcirc\n"
    }
    append deck "echo SEQ_DONE\n.endc\n.end\n"
    char::writefile $out/deck.cir $deck
    spiceinit $out
    set here [pwd]; cd $out
    catch {exec ngspice -b deck.cir > ngspice.log 2>@1}
    cd $here
    if {![regexp {SEQ_DONE} [char::readfile $out/ngspice.log]]} { char::cfail "char: $out/ngspice.log: ngspice did not finish ([lindex [regexp -inline -line {.*[Ee]rror.*} [char::readfile $out/ngspice.log]] 0])" }
    set raws {}
    for {set j 1} {$j <= $gi} {incr j} {
        lappend raws [char::raw_read $out/g$j.raw]
        file delete $out/g$j.raw
    }
    return $raws
}

# 50 % crossing of a pin's n-th edge (its wave's n-th toggle; direction from
# the wave), searched from the toggle's start at the driver's input
proc char::seq::pin_cross {raw k pin wave n vdd} {
    set v0 [lindex $wave 0]
    set dir [expr {($v0 + $n) % 2 == 0 ? "rise" : "fall"}]
    set t [lindex $wave [expr {$n+1}] 0]
    set c [char::raw_cross $raw v(n${k}_[string tolower $pin]) [expr {$vdd/2.0}] $dir [expr {($t - 0.001)*1e-9}]]
    if {$c eq ""} { char::cfail "char: seq: $pin edge $n ($dir) never crossed 50 %" }
    return [expr {$c*1e9}]
}
proc char::seq::pin_slew {raw k pin wave n vdd} {
    set v0 [lindex $wave 0]
    set dir [expr {($v0 + $n) % 2 == 0 ? "rise" : "fall"}]
    set t [expr {([lindex $wave [expr {$n+1}] 0] - 0.001)*1e-9}]
    set node v(n${k}_[string tolower $pin])
    set lo [expr {$char::thr_lo*$vdd}]; set hi [expr {$char::thr_hi*$vdd}]
    set a [char::raw_cross $raw $node [expr {$dir eq "rise" ? $lo : $hi}] $dir $t]
    set b [char::raw_cross $raw $node [expr {$dir eq "rise" ? $hi : $lo}] $dir $t]
    if {$a eq "" || $b eq ""} { char::cfail "char: seq: $pin edge $n: no 20-80 % transition" }
    return [expr {($b - $a)*1e9}]
}

# ------------------------------------------------------------ the search ---
# searches: list of dicts {id lo hi make ?guess TERMS?} where `make X` (a
# command prefix) returns {instances judge}: instances for parameter X and a
# command prefix `judge raw k0` -> {pass figure ...} (k0: the instance number
# before the first).  A search without `guess` spans [lo, hi] with `first`
# candidates (lo and hi included: it must fail at lo and pass at hi), then
# halves the bracket.  One with guess {{COEF ID} ...} waits for those searches
# and starts from g = sum COEF * x(ID) (x: their boundary's parameter) with
# the two candidates g -+ seed_w, widening the step (doubling) on the side
# that did not bracket, down to lo / up to hi, then halves.  Every search
# stops when its bracket is `res` wide.  All the candidates of a round are
# simulated together (one ngspice session, circuits of `pack` instances).
# Returns id -> {x pass figure ...} of the smallest passing candidate above
# which every candidate passes.
proc char::seq::search {cname cell S searches tstop out} {
    variable first; variable res; variable seed_w; variable pack
    set st [dict create]
    foreach s $searches {
        dict set st [dict get $s id] [dict create tested {} step [expr {2*$seed_w}]]
    }
    set found [dict create]
    set r 0
    while {[dict size $found] < [llength $searches]} {
        incr r
        set groups {}; set plan {}; set cur {}
        foreach s $searches {
            set id [dict get $s id]
            if {[dict exists $found $id]} continue
            set xs [next_candidates $cell $cname $s [dict get $st $id] $found]
            if {[llength $xs] && [lindex $xs 0] eq "step"} {
                dict set st $id step [expr {2*[dict get $st $id step]}]
                set xs [lrange $xs 1 end]
            }
            foreach x $xs {
                lassign [{*}[dict get $s make] $x] ii judge
                if {[llength $cur] + [llength $ii] > $pack} { lappend groups $cur; set cur {} }
                lappend plan [list $id $x [llength $groups] [llength $cur] $judge]
                lappend cur {*}$ii
            }
        }
        if {[llength $cur]} { lappend groups $cur }
        if {![llength $plan]} {
            # every search left waits for a guess that no round will give
            set left [lmap s $searches {expr {[dict exists $found [dict get $s id]] ? [continue] : [dict get $s id]}}]
            char::cfail "char: $cell $cname: seq searches wait on each other or on no search: $left"
        }
        set raws [simulate $cname $cell $S $groups $tstop $out/round$r]
        foreach p $plan {
            lassign $p id x gi k0 judge
            dict set st $id tested [linsert [dict get $st $id tested] end [list $x {*}[{*}$judge [lindex $raws $gi] $k0]]]
        }
        # a search whose bracket is narrow enough is done
        foreach s $searches {
            set id [dict get $s id]
            if {[dict exists $found $id]} continue
            lassign [bracket [dict get $st $id tested]] f p
            if {$f ne "" && $p ne "" && [lindex $p 0] - $f <= $res + 1e-9} { dict set found $id $p }
        }
        if {$r > 60} { char::cfail "char: $cell $cname: seq searches did not converge in 60 rounds" }
    }
    return $found
}
# the bracket of a search's results {x pass ...}: the largest failing x ("" if
# none) and the smallest passing result above which every result passes
# ("" if the largest x fails)
proc char::seq::bracket {tested} {
    set best ""; set fail ""
    foreach e [lsort -real -decreasing -index 0 $tested] {
        if {[lindex $e 1]} { set best $e } else { set fail [lindex $e 0]; break }
    }
    return [list $fail $best]
}
# the candidates of a search's next round ({} while its guess waits); a list
# starting with "step" widens the search's step after this round
proc char::seq::next_candidates {cell cname s state found} {
    variable first; variable seed_w
    set lo [dict get $s lo]; set hi [dict get $s hi]; set id [dict get $s id]
    set tested [dict get $state tested]
    if {![llength $tested]} {
        if {![dict exists $s guess]} {
            set xs {}
            for {set m 0} {$m < $first} {incr m} { lappend xs [expr {$lo + ($hi-$lo)*$m/double($first-1)}] }
            return $xs
        }
        set g 0.0
        foreach t [dict get $s guess] {
            lassign $t c dep
            if {![dict exists $found $dep]} { return {} }
            set g [expr {$g + $c*[lindex [dict get $found $dep] 0]}]
        }
        set g [expr {min($hi - $seed_w, max($lo + $seed_w, $g))}]
        return [list [expr {$g - $seed_w}] [expr {$g + $seed_w}]]
    }
    lassign [bracket $tested] f p
    set step [dict get $state step]
    if {$p eq ""} {
        if {$f >= $hi} { char::cfail "char: $cell $cname: seq $id fails even at [char::fmt $hi] (widen the range)" }
        return [list step [expr {min($hi, $f + $step)}]]
    }
    set px [lindex $p 0]
    if {$f eq ""} {
        if {$px <= $lo} { char::cfail "char: $cell $cname: seq $id passes even at [char::fmt $lo] (widen the range)" }
        return [list step [expr {max($lo, $px - $step)}]]
    }
    return [list [expr {($f + $px)/2.0}]]
}

# --------------------------------------------------------- measurements ---
# Stimulus times (P: char::seq::phase): the related pin's
# preparing edges at t0 and t0 + P/2, the tested edge (or the pulse) at
# T = t0 + P; offsets and widths within P/2 of it; the state read at
# T + 3P/4 (measured at tt: the transient is the cost; 13 ns per instance
# took 1.5 s of CPU with 4 instances a circuit, 5 s with 24).
# The phase of the sequential stimuli: the spec's phase at every corner (not
# stretched at ss like the arcs' phases): offsets and widths up to P/2 = 2 ns
# cover the 1.5 ns ramps at ss as well, and the run is half as long there.
proc char::seq::phase {S} { return [dict get $S phase] }
proc char::seq::tstop {S cname} {
    variable rel_slews; variable drv_slews
    set P [phase $S]
    # and the slowest ramp, which moves the tested edge's 50 % point
    set r [lindex $char::slews [lindex [lsort -integer [concat $rel_slews $drv_slews]] end]]
    return [expr {$char::t0 + 1.75*$P + $r/0.6}]
}
# instances of one constraint candidate: offset x (ns, at the driver's input,
# positive = the constrained edge earlier (setup) / later (hold) than the
# related edge), constrained-pin ramp ds at the driver input, related ramp rs
proc char::seq::constraint_make {cname S q chk de ds rs x} {
    set P [phase $S]
    set t0 $char::t0
    set T [expr {$t0 + $P}]
    set rel [dict get $q related]
    # the preparing edges are sharp (char::side_slew), the tested one has rs
    set sl $char::side_slew
    set rwave [list [expr {[dict get $q edge] eq "rising" ? 0 : 1}] [list $t0 $sl] [list [expr {$t0+$P/2.0}] $sl] [list $T $rs]]
    set r50 [expr {$T + $rs/0.6/2.0}]
    set tc [expr {$chk in {setup recovery} ? $r50 - $x : $r50 + $x}]
    set start [expr {$tc - $ds/0.6/2.0}]
    set pin [dict get $q pin]
    lassign [element $S] kind - - clk dpin
    if {$chk in {setup hold}} {
        set old [expr {$de eq "rise" ? 0 : 1}]
        set new [expr {!$old}]
        set want [expr {$chk eq "setup" ? $new : $old}]
        set static [dict get $q when]
    } else {
        set act [dict get $q active]
        set old $act; set new [expr {!$act}]
        # the data pin holds the value opposite to the forced state
        set dval [expr {![dict get $q state]}]
        set want [expr {$chk eq "recovery" ? $dval : [dict get $q state]}]
        set static [dict merge [dict get $q when] [dict create $dpin $dval]]
    }
    set waves [dict create $rel $rwave $pin [list $old [list $start $ds]]]
    # -prior: those values through the first edge, the checked ones from half
    # a phase after it (the tested toggle stays the pin's last)
    if {[dict exists $q prior]} {
        set tp [expr {$t0 + $P/2.0}]
        dict for {p v} [dict get $q prior] {
            if {$p eq $pin} {
                if {$v != $old} { dict set waves $pin [list $v [list $tp $ds] [list $start $ds]] }
            } else {
                set sv [expr {[dict exists $static $p] ? [dict get $static $p] : 0}]
                if {$v != $sv} { dict set waves $p [list $v [list $tp $char::side_slew]] }
            }
        }
    }
    set inst [dict create waves $waves \
        drivers [dict create $pin [dict get $S driver]] static $static pullup [dict get $q pullup] out [dict get $q out]]
    set expect [out_value $S $q $want]
    return [list [list $inst] [list char::seq::constraint_judge $cname $S $q $chk $expect [dict get $inst waves]]]
}
proc char::seq::constraint_judge {cname S q chk expect waves raw k0} {
    set vdd [dict get [char::corner $cname] vdd]
    set k [expr {$k0 + 1}]
    set rel [dict get $q related]; set pin [dict get $q pin]
    set tr [pin_cross $raw $k $rel [dict get $waves $rel] 2 $vdd]
    # the tested toggle is the pin's last (a -prior toggle may come first)
    set tn [expr {[llength [dict get $waves $pin]] - 2}]
    set td [pin_cross $raw $k $pin [dict get $waves $pin] $tn $vdd]
    set fig [expr {$chk in {setup recovery} ? $tr - $td : $td - $tr}]
    set tend [expr {[lindex [dict get $raw d] [expr {([dict get $raw np]-1)*[dict get $raw n]}]] - 1e-11}]
    set v [char::raw_find $raw v(n${k}_[string tolower [dict get $q out]]) $tend]
    set pass [expr {$expect ? $v > 0.5*$vdd : $v < 0.5*$vdd}]
    # the slew at the pin (the table index) of its tested (last) edge; "" when
    # that edge ends after the run
    if {[catch {pin_slew $raw $k $pin [dict get $waves $pin] $tn $vdd} sl]} { set sl "" }
    return [list $pass $fig $sl]
}

# instances of one pulse-width candidate x (ns, at the clock driver's input):
# one write of each value
proc char::seq::pulse_make {cname S q x} {
    set P [phase $S]
    set t0 $char::t0
    # sharp edges at the drivers' inputs (the drivers shape them): a pulse
    # down to 20 ps fits between its two ramps
    set s [lindex $char::slews 0]
    set pin [dict get $q pin]
    lassign [element $S] kind - - clk dpin
    set base [expr {[dict get $q level] eq "high" ? 0 : 1}]
    set T [expr {$t0 + $P}]
    set forced [forces $S $pin]
    if {$forced ne ""} {
        # an asynchronous clear / preset: the opposite state stored by a clock
        # edge at t0 (D held at it), then the pulse at T must force the state
        set cpin [string trimleft $clk !]
        set cw [list [string match !* $clk] [list $t0 $s] [list [expr {$t0+$P/2.0}] $s]]
        set w [list $base [list $T $s] [list [expr {$T + $x}] $s]]
        set inst [dict create waves [dict create $pin $w $cpin $cw] drivers [dict create $pin [dict get $S clock_driver]] \
            static [dict merge [dict get $q when] [dict create $dpin [expr {!$forced}]]] pullup [dict get $q pullup] out [dict get $q out]]
        return [list [list $inst] [list char::seq::pulse_judge $cname $q [list [out_value $S $q $forced]] $w 0]]
    }
    set w [list $base [list $t0 $s] [list [expr {$t0+$P/2.0}] $s] [list $T $s] [list [expr {$T + $x}] $s]]
    set insts {}; set exp {}
    foreach old {0 1} {
        set new [expr {!$old}]
        set dw [list $old [list [expr {$t0 + 0.75*$P}] $s]]
        lappend insts [dict create waves [dict create $pin $w $dpin $dw] \
            drivers [dict create $pin [dict get $S clock_driver] $dpin [dict get $S driver]] \
            static [dict get $q when] pullup [dict get $q pullup] out [dict get $q out]]
        lappend exp [out_value $S $q $new]
    }
    return [list $insts [list char::seq::pulse_judge $cname $q $exp $w 2]]
}
# the state an asynchronous pin forces (0: in its ff's clear, 1: in its
# preset), "" for any other pin
proc char::seq::forces {S pin} {
    if {![llength [dict get $S ff]]} { return "" }
    lassign [dict get $S ff] - - - - clr pre
    if {[regexp "\\m$pin\\M" $clr]} { return 0 }
    if {[regexp "\\m$pin\\M" $pre]} { return 1 }
    return ""
}
# pass: every instance ends in its expected state; figure: the pulse's width
# at the pin (the wave's toggles e0 and e0+1)
proc char::seq::pulse_judge {cname q exp w e0 raw k0} {
    set vdd [dict get [char::corner $cname] vdd]
    set pass 1; set fig ""
    set tend [expr {[lindex [dict get $raw d] [expr {([dict get $raw np]-1)*[dict get $raw n]}]] - 1e-11}]
    set n 0
    foreach e $exp {
        set k [expr {$k0 + [incr n]}]
        set v [char::raw_find $raw v(n${k}_[string tolower [dict get $q out]]) $tend]
        if {!($e ? $v > 0.5*$vdd : $v < 0.5*$vdd)} { set pass 0 }
        # a pulse the driver swallowed never reaches 50 % at the pin: a failure
        if {[catch {
            set a [pin_cross $raw $k [dict get $q pin] $w $e0 $vdd]
            set b [pin_cross $raw $k [dict get $q pin] $w [expr {$e0+1}] $vdd]
        }]} { set pass 0; continue }
        set fig [expr {$b - $a}]
    }
    return [list $pass $fig]
}

# where a table point's search starts (char::seq::search's guess, offsets at
# the driver's input): the first check's table centre is searched over the
# full range; a point beside the centre starts at the centre's boundary; a
# corner point at its row's and column's, less the centre's (additive in the
# two ramps); the second check of the pair (hold, removal) at minus the first
# one's at the same point (one instant splits "new value stored" from "old
# value kept": setup x and hold -x meet there).  Returns {} for the full range.
proc char::seq::table_guess {q checks chk de i j} {
    variable drv_slews; variable rel_slews
    set ic [lindex $drv_slews [expr {[llength $drv_slews]/2}]]
    set jc [lindex $rel_slews [expr {[llength $rel_slews]/2}]]
    set c1 [lindex $checks 0]
    if {$chk ne $c1} { return [list [list -1 $q,$c1,$de,$i,$j]] }
    if {$i == $ic && $j == $jc} { return {} }
    if {$i == $ic || $j == $jc} { return [list [list 1 $q,$chk,$de,$ic,$jc]] }
    return [list [list 1 $q,$chk,$de,$i,$jc] [list 1 $q,$chk,$de,$ic,$j] [list -1 $q,$chk,$de,$ic,$jc]]
}

# every sequential figure of a cell at a corner: dict
#   constraint {PIN,REL,CHK {DE {tbl {i j fig} slews {i s}}}}  pulse {PIN,LEVEL fig}
proc char::seq::measure {cname cell S out} {
    variable rel_slews; variable drv_slews
    set P [phase $S]
    set searches {}
    set qi -1
    foreach q [dict get $S seq] {
        incr qi
        if {[dict get $q kind] eq "pulse"} {
            lappend searches [dict create id p$qi lo 0.02 hi [expr {$P/2.0}] make [list char::seq::pulse_make $cname $S $q]]
            continue
        }
        set edges [expr {[dict get $q active] eq "" ? {rise fall} : [list [expr {[dict get $q active] ? "fall" : "rise"}]]}]
        foreach chk [dict get $q checks] {
            foreach de $edges {
                foreach i $drv_slews {
                    foreach j $rel_slews {
                        set ds [lindex $char::slews $i]; set rs [lindex $char::slews $j]
                        set s [dict create id c$qi,$chk,$de,$i,$j lo [expr {-$P/2.0}] hi [expr {$P/2.0}] \
                            make [list char::seq::constraint_make $cname $S $q $chk $de $ds $rs]]
                        set g [table_guess c$qi [dict get $q checks] $chk $de $i $j]
                        if {[llength $g]} { dict set s guess $g }
                        lappend searches $s
                    }
                }
            }
        }
    }
    set found [search $cname $cell $S $searches [tstop $S $cname] $out]
    set R [dict create]
    set slew [dict create]
    # in the searches' order (the slew index below: the first check at the
    # first related ramp, as listed)
    foreach s $searches {
        set id [dict get $s id]
        set best [dict get $found $id]
        if {[string index $id 0] eq "p"} {
            dict set R pulse [string range $id 1 end] [lindex $best 2]
        } else {
            lassign [split [string range $id 1 end] ,] qi chk de i j
            dict set R constraint $qi $chk $de fig $i $j [lindex $best 2]
            # the constrained pin's slew at the pin (from the driver) per driver
            # ramp and edge, the first measured: one index for both checks
            if {![dict exists $slew $qi $de $i] && [lindex $best 3] ne ""} { dict set slew $qi $de $i [lindex $best 3] }
        }
    }
    dict for {qi C} [expr {[dict exists $R constraint] ? [dict get $R constraint] : {}}] {
        dict for {chk D} $C {
            dict for {de T} $D {
                foreach i $drv_slews {
                    if {![dict exists $slew $qi $de $i]} { char::cfail "char: $cell $cname: seq: no slew measured at the pin for driver ramp [lindex $char::slews $i] ns ($de)" }
                    dict set R constraint $qi $chk $de slew $i [dict get $slew $qi $de $i]
                }
            }
        }
    }
    return $R
}

# ------------------------------------------------------------- Liberty ---
proc char::seq::lib_header_lines {} {
    variable rel_slews; variable drv_slews
    set i1 [join [lmap i $drv_slews {char::fmt [lindex $char::slews $i]}] ", "]
    set i2 [join [lmap j $rel_slews {char::fmt [lindex $char::slews $j]}] ", "]
    set n [llength $drv_slews]; set m [llength $rel_slews]
    return [list "  lu_table_template (constraint_${n}x$m) \{" \
        "    variable_1 : constrained_pin_transition;" "    variable_2 : related_pin_transition;" \
        "    index_1 (\"$i1\");" "    index_2 (\"$i2\");" "  \}"]
}
# does any of the specs have sequential checks (the header then states the drivers)
proc char::seq::any {Ss} {
    foreach S $Ss { if {[llength [dict get $S seq]]} { return 1 } }
    return 0
}
proc char::seq::driver_note {Ss} {
    set d {}; set c {}
    foreach S $Ss { if {[llength [dict get $S seq]]} { lappend d [dict get $S driver]; lappend c [dict get $S clock_driver] } }
    return "   Sequential constraints (setup/hold, recovery/removal) are characterized with the\n   library cell [join [lsort -unique $d] /] (extracted) driving the constrained pin (index_1: the slew it\n   gives at the pin, measured 20-80 %) and an ideal ramp on the related pin (index_2);\n   min_pulse_width with [join [lsort -unique $c] /] driving the pulsed pin and [join [lsort -unique $d] /] the data."
}

# ff / latch group lines of a cell with an ff
proc char::seq::lib_state_lines {S} {
    if {![llength [dict get $S ff]]} { return {} }
    lassign [dict get $S ff] iq iqn ck d clr pre
    set t [list "    ff ($iq, $iqn) \{" "      clocked_on : \"$ck\";" "      next_state : \"$d\";"]
    if {$clr ne ""} { lappend t "      clear : \"$clr\";" }
    if {$pre ne ""} { lappend t "      preset : \"$pre\";" }
    lappend t "    \}"
    return $t
}

# lines inside the pin group of PIN: its constraint timing groups and pulse widths
proc char::seq::lib_pin_lines {R pin} {
    set S [dict get $R spec]
    if {![dict exists $R seq]} { return {} }
    set Q [dict get $R seq]
    set t {}
    set qi -1
    foreach q [dict get $S seq] {
        incr qi
        if {[dict get $q pin] ne $pin} continue
        if {[dict get $q kind] eq "pulse"} {
            if {![dict exists $Q pulse $qi]} continue
            set f [forces $S $pin]
            if {$f ne ""} {
                lappend t "      /* shortest [dict get $q level] pulse at the pin (50 %-50 %) that forces a stored [expr {!$f}] to $f, through [dict get $S clock_driver] */"
            } else {
                lappend t "      /* shortest [dict get $q level] pulse at the pin (50 %-50 %) that writes both values, through [dict get $S clock_driver], data through [dict get $S driver] */"
            }
            lappend t "      min_pulse_width_[dict get $q level] : [char::fmt [dict get $Q pulse $qi]];"
            continue
        }
        if {![dict exists $Q constraint $qi]} continue
        set edge [expr {[dict get $q edge] eq "rising" ? "rising" : "falling"}]
        foreach chk [dict get $q checks] {
            lappend t "      timing () \{" "        related_pin : \"[dict get $q related]\";" "        timing_type : ${chk}_$edge;"
            lappend t "        /* $pin driven by [dict get $S driver] (index_1: its slew at the pin), [dict get $q related] an ideal ramp (index_2); capture read at the end */"
            dict for {de D} [dict get $Q constraint $qi $chk] {
                set n [dict size [dict get $D slew]]
                set m [llength $char::seq::rel_slews]
                lappend t "        ${de}_constraint (constraint_${n}x$m) \{"
                # rows in the order of the slew measured at the pin: a buffer
                # driver gives nearly the same edge for every input ramp, so the
                # driver-ramp order need not be the slew order
                set order [lsort -real -stride 2 -index 1 [dict get $D slew]]
                set sl [lmap {i s} $order {char::fmt $s}]
                if {[llength [lsort -unique -real $sl]] < [llength $sl]} { char::cfail "char: [dict get $S cell]: $pin ${chk} ${de}: two driver ramps give the same slew at the pin ([join $sl {, }] ns)" }
                # which driver ramp each row is (char/seqcheck.tcl re-simulates each row with its own)
                lappend t "          /* rows: driver input ramps [join [lmap {i s} $order {char::fmt [lindex $char::slews $i]}] {, }] ns */"
                lappend t "          index_1 (\"[join $sl {, }]\");"
                lappend t "          index_2 (\"[join [lmap j $char::seq::rel_slews {char::fmt [lindex $char::slews $j]}] {, }]\");"
                set rows {}
                foreach {i s} $order {
                    lappend rows "\"[join [lmap j $char::seq::rel_slews {char::fmt [dict get $D fig $i $j]}] {, }]\""
                }
                lappend t "          values ( \\\n            [join $rows ", \\\n            "] );"
                lappend t "        \}"
            }
            lappend t "      \}"
        }
    }
    return $t
}

# one write of each value with a pulse of WIDTH ns at the pin (the clock
# driver's input width is corrected by the driver's own width change, measured
# first on a long pulse); returns {ok pin_width {Q-after-write-1 Q-after-write-0}}
proc char::seq::write_at {cname cell S q width out} {
    set P [phase $S]
    set tstop [tstop $S $cname]
    set vdd [dict get [char::corner $cname] vdd]
    set long [expr {$P/4.0}]
    lassign [pulse_make $cname $S $q $long] ii judge
    set raw [lindex [simulate $cname $cell $S [list $ii] $tstop $out/cal] 0]
    lassign [{*}$judge $raw 0] - wl
    set x0 [expr {$width - ($wl - $long)}]
    # the driver narrows or widens a short pulse (not a constant shift): a row
    # of inputs around x0, the width interpolated between the two that bracket it
    set xs {}; set insts {}; set judges {}
    for {set k -4} {$k <= 4} {incr k} {
        set xk [expr {max(0.005, $x0 + 0.01*$k)}]
        lappend xs $xk
        lassign [pulse_make $cname $S $q $xk] ii judge
        lappend judges [list [llength $insts] $judge]
        lappend insts {*}$ii
    }
    set raw [lindex [simulate $cname $cell $S [list $insts] $tstop $out/row] 0]
    set figs [lmap j $judges {lassign $j k0 judge; lindex [{*}$judge $raw $k0] 1}]
    set x ""
    for {set i 0} {$i < [llength $xs]-1} {incr i} {
        set f1 [lindex $figs $i]; set f2 [lindex $figs $i+1]
        if {$f1 eq "" || $f2 eq "" || $f1 == $f2} continue
        if {($width - $f1)*($width - $f2) <= 0} {
            set x [expr {[lindex $xs $i] + ([lindex $xs $i+1]-[lindex $xs $i])*($width-$f1)/($f2-$f1)}]
            break
        }
    }
    # out of reach: the nearest width above the target the driver gives
    if {$x eq ""} {
        foreach xx $xs f $figs { if {$f ne "" && $f >= $width} { set x $xx; break } }
    }
    if {$x eq ""} { set x $x0 }
    lassign [pulse_make $cname $S $q $x] ii judge
    set raw [lindex [simulate $cname $cell $S [list $ii] $tstop $out/at] 0]
    lassign [{*}$judge $raw 0] ok wp
    set tend [expr {[lindex [dict get $raw d] [expr {([dict get $raw np]-1)*[dict get $raw n]}]] - 1e-11}]
    set vals {}
    foreach k {1 2} { lappend vals [format %.3f [char::raw_find $raw v(n${k}_[string tolower [dict get $q out]]) $tend]] }
    return [list $ok $wp $vals]
}
