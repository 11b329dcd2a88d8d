# The stated figures of the array simulations (char/reports/array_<corner>.md),
# set once: the report text (char/array/array_char.tcl) and the gate over its
# results (tests/array.test.tcl) read them here.
namespace eval arrlim {
    # a discharging read bit line, match line or ROM bit line swings by at
    # least swing_min x VDD within its window; a line that must hold droops by
    # at most droop_max x VDD; a latched lat_we_1 (enable low) or dlxtp_1 lets
    # Q follow D by less than opaque_max x VDD
    variable swing_min 0.6
    variable droop_max 0.25
    variable opaque_max 0.1
    # result keys: the swings and the droops
    variable swings {lat_rbl_swing1 cam_ml_swing1 rom_bl_swing0}
    variable droops {lat_rbl_droop0 cam_ml_droop_hit rom_bl_droop1}
}
# the swing and droop problems of a result dict (build/char/array/result_<corner>.txt)
proc arrlim::swing_problems {r} {
    variable swing_min; variable droop_max; variable swings; variable droops
    set vdd [dict get $r vdd]; set bad {}
    foreach k $swings {
        set v [dict get $r $k]
        if {![string is double -strict $v] || $v < $swing_min*$vdd} { lappend bad "$k $v < $swing_min VDD" }
    }
    foreach k $droops {
        set v [dict get $r $k]
        if {![string is double -strict $v] || $v > $droop_max*$vdd} { lappend bad "$k $v > $droop_max VDD" }
    }
    return $bad
}
# Q moving while latched, on our latch (lat) and the kit's (hd)
proc arrlim::opaque_problems {r} {
    variable opaque_max
    set bad {}
    foreach side {lat hd} {
        set v [dict get $r ${side}_q_opaque]
        if {![string is double -strict $v] || !($v < $opaque_max*[dict get $r vdd])} { lappend bad "${side}_q_opaque $v V: Q followed D while latched" }
    }
    return $bad
}
