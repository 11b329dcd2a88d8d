# Noise-margin routine (tclsh or Magic Tcl; no Tk, no packages).
#
#   nm::margins CASES        CASES: list of dicts with keys vol voh vil vih (V),
#                            one per input case (one input active, all inputs
#                            active, ...).  Returns a dict
#                              NML = mean(VIL - VOL)   NMH = mean(VOH - VIH)
#                            and the per-case values (cases).
#   nm::unity VIN VOUT ?G?   VIL and VIH of a sampled inverting VTC: the lowest and
#                            the highest input where dVout/dVin crosses -G (G=1),
#                            linearly interpolated between segment slopes.
#                            Returns {VIL VIH}.
#   nm::vtc_case VIN VOUT    a case dict for nm::margins from one sampled VTC:
#                            VOH = Vout at the lowest Vin, VOL = Vout at the highest.
#   nm::read_xy FILE ?XCOL YCOL?   two columns of numbers (ngspice wrdata) -> {xs ys}
#
# Command line:
#   tclsh nodelint/noise_margin.tcl vtc FILE...   one VTC per file (columns Vin Vout);
#                                                 prints VIL VIH VOL VOH per file and
#                                                 NML NMH averaged over the files.
# Bad input (missing file, fewer than 3 points, Vin not increasing, no slope
# reaching -1) is a one-line error naming the file and exit 2.

namespace eval nm {}

proc nm::mean {xs} {
    if {![llength $xs]} { error "nm: mean of nothing" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}

proc nm::margins {cases} {
    if {![llength $cases]} { error "nm: no cases" }
    set l {}; set h {}; set per {}
    foreach c $cases {
        foreach k {vol voh vil vih} {
            if {![dict exists $c $k] || ![string is double -strict [dict get $c $k]]} {
                error "nm: case '$c' has no number for $k"
            }
        }
        set nml [expr {[dict get $c vil] - [dict get $c vol]}]
        set nmh [expr {[dict get $c voh] - [dict get $c vih]}]
        lappend l $nml; lappend h $nmh
        lappend per [dict create NML $nml NMH $nmh]
    }
    return [dict create NML [mean $l] NMH [mean $h] cases $per]
}

# check a sampled curve: same length, >= 3 points, Vin strictly increasing
proc nm::check_curve {vin vout} {
    if {[llength $vin] != [llength $vout]} { error "nm: Vin has [llength $vin] points, Vout [llength $vout]" }
    if {[llength $vin] < 3} { error "nm: a VTC needs at least 3 points, got [llength $vin]" }
    set p ""
    foreach x $vin y $vout {
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "nm: not a number: '$x' '$y'" }
        if {$p ne "" && $x <= $p} { error "nm: Vin is not strictly increasing at $x" }
        set p $x
    }
}

proc nm::unity {vin vout {g 1.0}} {
    check_curve $vin $vout
    set t [expr {-abs($g)}]
    # slope of each segment, placed at the segment midpoint
    set ms {}; set ss {}
    for {set i 0} {$i < [llength $vin] - 1} {incr i} {
        set x0 [lindex $vin $i]; set x1 [lindex $vin $i+1]
        lappend ms [expr {($x0 + $x1) / 2.0}]
        lappend ss [expr {([lindex $vout $i+1] - [lindex $vout $i]) / ($x1 - $x0)}]
    }
    set n [llength $ss]
    # VIL: first place the slope goes from above -G to at or below it
    set vil ""
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $ss $i] <= $t} {
            if {$i == 0} { error "nm: the slope is already below -$g at the first sample (Vin [lindex $vin 0]): sweep from lower" }
            set vil [cross [lindex $ms $i-1] [lindex $ss $i-1] [lindex $ms $i] [lindex $ss $i] $t]
            break
        }
    }
    if {$vil eq ""} { error "nm: the slope never reaches -$g (no transition in the curve)" }
    # VIH: last place the slope comes back from at or below -G to above it
    set vih ""
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $ss $i] <= $t} {
            if {$i == $n - 1} { error "nm: the slope is still below -$g at the last sample (Vin [lindex $vin end]): sweep higher" }
            set vih [cross [lindex $ms $i] [lindex $ss $i] [lindex $ms $i+1] [lindex $ss $i+1] $t]
            break
        }
    }
    return [list $vil $vih]
}

# x where the slope, linear between (x0,s0) and (x1,s1), equals t
proc nm::cross {x0 s0 x1 s1 t} {
    if {$s1 == $s0} { return $x0 }
    return [expr {$x0 + ($t - $s0) * ($x1 - $x0) / ($s1 - $s0)}]
}

proc nm::vtc_case {vin vout} {
    lassign [unity $vin $vout] vil vih
    return [dict create vol [lindex $vout end] voh [lindex $vout 0] vil $vil vih $vih]
}

proc nm::read_xy {path {xc 0} {yc 1}} {
    if {![file readable $path]} { error "$path: missing or unreadable" }
    set f [open $path]; set txt [read $f]; close $f
    set xs {}; set ys {}
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set x [lindex $w $xc]; set y [lindex $w $yc]
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            if {![llength $xs]} continue   ;# a header line
            error "$path: not a number in line '$line'"
        }
        lappend xs $x; lappend ys $y
    }
    return [list $xs $ys]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cmd
    if {$cmd ne "vtc" || [llength $argv] < 2} {
        puts stderr "usage: noise_margin.tcl vtc FILE..."; exit 2
    }
    set cases {}
    foreach p [lrange $argv 1 end] {
        if {[catch {
            lassign [nm::read_xy $p] xs ys
            set c [nm::vtc_case $xs $ys]
        } err]} {
            if {[string first $p $err] != 0} { set err "$p: $err" }
            puts stderr "noise_margin: $err"; exit 2
        }
        lappend cases $c
        puts [format "%s VIL %.4f VIH %.4f VOL %.4f VOH %.4f" $p \
                  [dict get $c vil] [dict get $c vih] [dict get $c vol] [dict get $c voh]]
    }
    set m [nm::margins $cases]
    puts [format "NML %.4f NMH %.4f" [dict get $m NML] [dict get $m NMH]]
}
