# Noise-margin routine (nodelint/noise_margin.tcl): the statement's unit case,
# the unity-gain finder on curves whose VIL/VIH are known in closed form, and
# bad input that must be refused.
source $root/nodelint/noise_margin.tcl
namespace eval nmt {}

proc nm_near {a b tol what} {
    if {abs($a - $b) > $tol} { error "$what: got $a, expected $b (+-$tol)" }
}
# sample f(x) on [x0,x1] with n intervals
proc nm_sample {x0 x1 n f} {
    set xs {}; set ys {}
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$x0 + ($x1 - $x0) * $i / double($n)}]
        lappend xs $x; lappend ys [apply $f $x]
    }
    return [list $xs $ys]
}

test "noise margin: statement case VOL 0 VOH 1 VIL 0.65/0.43 VIH 0.67/0.45 -> NML 0.54 NMH 0.44" {apply {{} {
    global root
    set m [nm::margins [list {vol 0 voh 1 vil 0.65 vih 0.67} {vol 0 voh 1 vil 0.43 vih 0.45}]]
    nm_near [dict get $m NML] 0.54 1e-9 NML
    nm_near [dict get $m NMH] 0.44 1e-9 NMH
    # per case: 0.65 / 0.43 and 0.33 / 0.55
    nm_near [dict get [lindex [dict get $m cases] 0] NMH] 0.33 1e-9 "NMH one input"
    nm_near [dict get [lindex [dict get $m cases] 1] NML] 0.43 1e-9 "NML all inputs"
}}}

test "noise margin: the average uses VOL and VOH (not 0 and 1 implied)" {apply {{} {
    global root
    set m [nm::margins [list {vol 0.1 voh 1.7 vil 0.6 vih 0.8} {vol 0.3 voh 1.5 vil 0.7 vih 0.9}]]
    nm_near [dict get $m NML] 0.45 1e-9 NML
    nm_near [dict get $m NMH] 0.75 1e-9 NMH
}}}

# The finder's cases on curves whose VIL/VIH are known in closed form, each
# held to a tenth of its sample spacing (the routine interpolates the slope
# between segment midpoints: measured 4e-7 on the cubic, 1.2e-6 on the
# logistic) or, on the ramp whose slope jumps at a sample, a fifth (measured
# a tenth); a finder that returns the segment instead of interpolating is
# off by up to a sample and must fail each.  Each returns its problems.
proc nmt::near {a b tol what} { expr {abs($a - $b) > $tol ? "$what: got $a, expected $b (+-$tol)" : ""} }
proc nmt::cubic {} {
    # 0.5-1.5u+2u^3 (u=x-0.5): VIL/VIH = 0.5 -+ sqrt(1/12); 1000 samples on [0,1]
    lassign [nm_sample 0 1 1000 {x { set u [expr {$x-0.5}]; expr {0.5 - 1.5*$u + 2*$u**3} }}] xs ys
    lassign [nm::unity $xs $ys] vil vih
    set d [expr {sqrt(1.0/12)}]
    return [lsearch -all -inline -not -exact [list [near $vil [expr {0.5 - $d}] 1e-4 VIL] [near $vih [expr {0.5 + $d}] 1e-4 VIH]] ""]
}
proc nmt::logistic {} {
    # VDD/(1+exp(k(x-v0))), k=10 v0=0.9 VDD=1.8; 1800 samples on [0,1.8]
    # dy/dx = -k*y*(1-y/VDD) = -1  ->  y = VDD/2*(1 +- sqrt(1-4/(k*VDD)))
    set k 10.0; set v0 0.9; set vdd 1.8
    lassign [nm_sample 0 1.8 1800 [list x "expr {$vdd/(1+exp($k*(\$x-$v0)))}"]] xs ys
    lassign [nm::unity $xs $ys] vil vih
    set r [expr {sqrt(1 - 4/($k*$vdd))}]
    set bad {}
    foreach {nm y} [list VIL [expr {$vdd/2*(1+$r)}] VIH [expr {$vdd/2*(1-$r)}]] {
        set x [expr {$v0 + log(($vdd-$y)/$y)/$k}]
        lappend bad [near [set [string tolower $nm]] $x 1e-4 $nm]
    }
    # and a gain of 2 lies inside the unity points
    lassign [nm::unity $xs $ys 2] vil2 vih2
    if {!($vil2 > $vil && $vih2 < $vih)} { lappend bad "gain-2 points $vil2 $vih2 not inside $vil $vih" }
    return [lsearch -all -inline -not -exact $bad ""]
}
proc nmt::ramp {} {
    # slope -2.5 from 0.3 to 0.7, flat outside; 200 samples on [0,1]
    lassign [nm_sample 0 1 200 {x { expr {$x < 0.3 ? 1.0 : ($x > 0.7 ? 0.0 : 1.0 - 2.5*($x-0.3))} }}] xs ys
    lassign [nm::unity $xs $ys] vil vih
    set c [nm::vtc_case $xs $ys]
    return [lsearch -all -inline -not -exact [list [near $vil 0.3 0.001 VIL] [near $vih 0.7 0.001 VIH] \
        [near [dict get $c voh] 1.0 1e-12 VOH] [near [dict get $c vol] 0.0 1e-12 VOL]] ""]
}
foreach {c what} {cubic "cubic 0.5-1.5u+2u^3 (u=x-0.5): VIL/VIH = 0.5 -+ sqrt(1/12), to 1e-4 (a tenth of a sample)"
                  logistic "logistic VDD/(1+exp(k(x-v0))), k=10 v0=0.9 VDD=1.8, to 1e-4 (a tenth of a sample)"
                  ramp "piecewise-linear ramp of slope -2.5 from 0.3 to 0.7, to 0.001 (a fifth of a sample)"} {
    test "unity-gain finder: $what" [list apply {{c} {
        set p [nmt::$c]
        expect {![llength $p]} [join $p {; }]
    }} $c]
}
test "damage: a unity-gain finder that returns the crossing segment's midpoint (no interpolation) fails the cubic, the logistic and the ramp" {
    rename nm::cross nmt::real_cross
    proc ::nm::cross {x0 s0 x1 s1 t} { return $x1 }
    try {
        set got [lmap c {cubic logistic ramp} { expr {[llength [nmt::$c]] ? [continue] : $c} }]
    } finally {
        rename ::nm::cross ""
        rename nmt::real_cross ::nm::cross
    }
    expect {![llength $got]} "the damaged finder passed: $got"
}

test "unity-gain finder refuses bad curves" {apply {{} {
    global root
    foreach {xs ys why} {
        {0 0.5 1} {1 0.8 0.6}     "never reaches"
        {0 0.5 0.5 1} {1 1 0 0}   "not strictly increasing"
        {0 1} {1 0}               "at least 3"
        {0 0.5 1} {1 0}           "points"
        {0 0.5 1} {1 0 0}         "first sample"
        {0 0.5 1} {1 1 0}         "last sample"
    } {
        if {![catch {nm::unity $xs $ys} err]} { error "accepted $xs / $ys" }
        expect {[string match "*$why*" $err]} "wrong error for $xs / $ys: $err"
    }
    if {![catch {nm::margins {{vol 0 voh 1 vil 0.5}}} err]} { error "accepted a case without vih" }
}}}

test "noise_margin.tcl vtc FILE: command line on two sampled curves, bad file is exit 2" {apply {{} {
    global root
    set d $root/build/nm_test
    file mkdir $d
    foreach {n v0} {one 0.9 all 0.7} {
        lassign [nm_sample 0 1.8 900 [list x "expr {1.8/(1+exp(12*(\$x-$v0)))}"]] xs ys
        set t ""
        foreach x $xs y $ys { append t "$x $y\n" }
        writefile $d/$n.dat $t
    }
    lassign [run tclsh $root/nodelint/noise_margin.tcl vtc $d/one.dat $d/all.dat] code out
    expect {$code == 0} $out
    expect {[regexp {NML ([0-9.]+) NMH ([0-9.]+)} $out -> nml nmh]} $out
    # symmetric logistic: VIL - v0 = v0 - VIH, so NML + NMH = VDD - (VIH - VIL) averaged
    lassign [nm::unity {*}[nm::read_xy $d/one.dat]] a b
    lassign [nm::unity {*}[nm::read_xy $d/all.dat]] c e
    nm_near $nml [expr {($a + $c)/2}] 1e-3 NML
    writefile $d/bad.dat "0 1\n0.5 x\n"
    lassign [run tclsh $root/nodelint/noise_margin.tcl vtc $d/bad.dat] code out
    expect {$code == 2 && [regexp {^noise_margin: \S*bad.dat: not a number} $out]} "exit $code: $out"
    lassign [run tclsh $root/nodelint/noise_margin.tcl vtc $d/none.dat] code out
    expect {$code == 2 && [regexp {none.dat: missing} $out]} "exit $code: $out"
}}}
