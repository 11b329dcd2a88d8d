#!/usr/bin/env tclsh
# Write bench of a storage cell: the shortest WE pulse that writes both values,
# D driven by the library's inv_1 and WE by buf_4 (extracted netlists of all
# three), per corner; or one write at a given width.
#   tclsh char/latch_write.tcl CELL OUTDIR CORNER...          minimum pulse per corner
#   tclsh char/latch_write.tcl -width NS CELL OUTDIR CORNER   one write of each value
# The search and the stimulus are char/seq.tcl's (min_pulse of the cell's spec:
# WE 0-1-0 storing the old value, D switched in mid phase 2, the pulse at phase
# 3 through buf_4); the width is read at the cell's WE pin, 50 %-50 %.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set width ""
if {[lindex $argv 0] eq "-width"} { set width [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/latch_write.tcl ?-width NS? CELL OUTDIR CORNER..."; exit 2 }
set argv [lassign $argv cell out]
if {[catch {
    set S [char::load_spec $cell]
    set q ""
    foreach x [dict get $S seq] { if {[dict get $x kind] eq "pulse"} { set q $x; break } }
    if {$q eq ""} { error "latch_write: [char::spec_path $cell]: no min_pulse in the spec" }
    foreach corner $argv {
        char::corner $corner
        if {$width eq ""} {
            set P [char::seq::phase $S]
            set hi [expr {$P/2.0}]
            if {[catch {char::seq::search $corner $cell $S [list [dict create id w lo 0.02 hi $hi \
                    make [list char::seq::pulse_make $corner $S $q]]] [char::seq::tstop $S $corner] $out/$corner} r]} {
                if {![regexp {fails even at} $r]} { error $r }
                # no width in the range writes both: show the longest one
                lassign [char::seq::write_at $corner $cell $S $q $hi $out/$corner/max] ok pin vals
                puts [format "%s %s no WE pulse up to %.1f ps at the pin writes both values (Q after writing 1 / 0: %s), D via %s, WE via %s" \
                    $cell $corner [expr {$pin*1000}] $vals [dict get $S driver] [dict get $S clock_driver]]
                set failed 1
                continue
            }
            puts [format "%s %s min WE pulse at the pin %.1f ps (buf_4 input %.1f ps), D via %s, WE via %s" \
                $cell $corner [expr {[lindex [dict get $r w] 2]*1000}] [expr {[lindex [dict get $r w] 0]*1000}] \
                [dict get $S driver] [dict get $S clock_driver]]
        } else {
            lassign [char::seq::write_at $corner $cell $S $q $width $out/$corner] ok pin vals
            # a pulse too short for the WE driver never reaches the pin (no width there)
            set at [expr {$pin eq "" ? "no pulse at the pin ([format %.1f [expr {$width*1000}]] ps at the driver's input)" : [format "%.1f ps at the pin" [expr {$pin*1000}]]}]
            if {$pin eq ""} { set ok 0 }
            puts [format "%s %s WE pulse %s: %s (Q after writing 1 / 0: %s)" $cell $corner \
                $at [expr {$ok ? "writes both values" : "FAILS"}] $vals]
            if {!$ok} { set failed 1 }
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
exit [info exists failed]
