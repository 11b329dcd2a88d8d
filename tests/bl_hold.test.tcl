# rf32x16 read bit line hold (issue 17): the keeperless segment lines hold a
# read of 0 for the high phase the macro Liberty states (max_clock_high_phase,
# from block/rf32x16/bl_hold.md), at the corner that bounds it, with the worst
# data pattern; the same bench with the phase past the measured failure reads 1.
source $root/block/rf32x16/bl_hold.tcl

namespace eval blt {}
# the bound block/rf32x16/bl_hold.md states (ns) and its corner
proc blt::bound_md {} {
    set t [readfile $::root/block/rf32x16/bl_hold.md]
    if {![regexp -line {^max high phase \(ns\): (\S+)$} $t -> b]} { error "block/rf32x16/bl_hold.md: no 'max high phase (ns):' line" }
    set corner ""
    foreach l [split $t \n] {
        if {[regexp {^\| (\S+) \|.*\| (\S+) \|$} $l -> c bb] && $bb eq $b} { set corner $c }
    }
    if {$corner eq ""} { error "block/rf32x16/bl_hold.md: no corner row with the bound $b" }
    return [list $b $corner]
}
# the check: X of the read-out stays below x_low (10 %) of VDD through the
# phase (the one place it is set)
namespace eval blt { variable x_low 0.1 }
proc blt::holds {r} {
    variable x_low
    set vdd [dict get [dict get $::blh::corners [dict get $r corner]] vdd]
    return [expr {[dict get $r xmax] < $x_low*$vdd}]
}
# the stated bound's margin (bl_hold.md: "bound: half of t_fail"): "" when the
# bound of the corner row is at most half its t_fail, else why not
proc blt::margin_problem {md} {
    if {![regexp -line {^max high phase \(ns\): (\S+)$} $md -> b]} { return "no 'max high phase (ns):' line" }
    foreach l [split $md \n] {
        if {[regexp {^\| (\S+) \|.*\| ([0-9.]+) \| ([0-9.]+) \|$} $l -> c tf bb] && $bb == $b} {
            return [expr {$b <= $tf/2.0 ? "" : "$c: bound $b ns is more than half of t_fail $tf ns"}]
        }
    }
    return "no corner row with the bound $b"
}

# the check on one Liberty text: "" when it states bound b on CLK, else why not
proc blt::lib_states {t b} {
    if {![regexp {define \(max_clock_high_phase, pin, float\);} $t]} { return "no define of max_clock_high_phase" }
    if {![regexp {pin \(CLK\) \{[^\}]*max_clock_high_phase : ([0-9.]+);} $t -> v]} { return "no max_clock_high_phase on CLK" }
    if {$v != $b} { return "CLK max_clock_high_phase $v, bl_hold.md says $b" }
    return ""
}

test "rf32x16 bit line hold: the macro Liberty states the bench's max high phase on CLK; a doubled one is flagged" {
    lassign [blt::bound_md] b corner
    foreach lib [glob $::root/block/rf32x16/views/rf32x16_*.lib] {
        set t [readfile $lib]
        set why [blt::lib_states $t $b]
        expect {$why eq ""} "[file tail $lib]: $why"
        # damaged copy: the phase doubled, past the measured failure
        set bad [string map [list "max_clock_high_phase : $b;" "max_clock_high_phase : [expr {2*$b}];"] $t]
        expect {$bad ne $t} "[file tail $lib]: nothing to damage"
        expect {[blt::lib_states $bad $b] ne ""} "[file tail $lib]: a doubled max_clock_high_phase passed"
    }
}

test "rf32x16 bit line hold: a read of 0 holds for the stated phase (worst pattern, extracted cells); past the failure it reads 1" {
    lassign [blt::bound_md] b corner
    set r [blh::bench $corner 1 $b]
    expect {[blt::holds $r]} "$corner: X rose to [dict get $r xmax] V within the stated $b ns"
    # damaged input: the phase 2.5 times the bound (past the measured failure)
    set d [blh::bench $corner 1 [expr {2.5*$b}]]
    expect {![blt::holds $d]} "$corner: the check passed a [expr {2.5*$b}] ns phase (X max [dict get $d xmax] V)"
}

# The limits without a simulation, at fixed fractions of the stated figures:
# X at 12 % of VDD fails the hold check, 8 % passes; a bound of 0.6 x t_fail
# (1.2 x the stated half) is flagged, 0.4 x passes; a Liberty phase one unit
# of its last printed digit above or below the bench's bound is flagged.
test "rf32x16 bit line hold at the limits: X at 12 % VDD fails the check, 8 % holds; a bound of 0.6 x t_fail is flagged, 0.4 x passes; a Liberty phase one digit off either way is flagged" {
    lassign [blt::bound_md] b corner
    set vdd [dict get [dict get $::blh::corners $corner] vdd]
    expect {![blt::holds [dict create corner $corner xmax [expr {0.12*$vdd}]]]} "X at 12 % VDD held"
    expect {[blt::holds [dict create corner $corner xmax [expr {0.08*$vdd}]]]} "X at 8 % VDD failed"
    set md [readfile $::root/block/rf32x16/bl_hold.md]
    set why [blt::margin_problem $md]
    expect {$why eq ""} "block/rf32x16/bl_hold.md: $why"
    regexp "\\| $corner \\|\[^\n\]*\\| (\[0-9.\]+) \\| $b \\|" $md -> tf
    foreach {f want} {0.6 1 0.4 0} {
        set nb [expr {round($f*$tf)}]
        set bad [string map [list "| $tf | $b |" "| $tf | $nb |" "max high phase (ns): $b" "max high phase (ns): $nb"] $md]
        expect {([blt::margin_problem $bad] ne "") == $want} "bound $nb (t_fail $tf): '[blt::margin_problem $bad]'"
    }
    set lib [lindex [glob $::root/block/rf32x16/views/rf32x16_*.lib] 0]
    set t [readfile $lib]
    foreach d {1 -1} {
        set bad [string map [list "max_clock_high_phase : $b;" "max_clock_high_phase : [expr {$b + $d}];"] $t]
        expect {$bad ne $t && [blt::lib_states $bad $b] ne ""} "[file tail $lib]: a phase of [expr {$b + $d}] passed"
    }
}
