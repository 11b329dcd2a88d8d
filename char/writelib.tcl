#!/usr/bin/env tclsh
# Write the Liberty of characterized cells from their saved results, without
# simulating again (the Liberty writer, char/liberty.tcl, and the dont_use
# table, char/dont_use.tcl, change without touching the measurements).
#   tclsh char/writelib.tcl ?-check? CORNER DIR CELL...
# reads DIR/results.tcl (char/run.tcl) and writes DIR/<cell>.lib.  Results made
# without the sequential searches (char/run.tcl -check, make check) are
# refused unless -check is given: make views never writes them into cells/.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/liberty.tcl
set check [expr {[lindex $argv 0] eq "-check"}]
if {$check} { set argv [lrange $argv 1 end] }
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/writelib.tcl ?-check? CORNER DIR CELL..."; exit 2 }
set argv [lassign $argv corner dir]
if {[catch {
    char::corner $corner
    set p $dir/results.tcl
    if {![file exists $p]} { error "writelib: $p: missing (run char/run.tcl first)" }
    set res [lindex [char::readfile $p] 0]
    foreach c $argv {
        if {![dict exists $res $c]} { error "writelib: $p: no results for $c" }
        if {!$check && [dict exists $res $c seq_left_out]} { error "writelib: $p: $c was characterized without its sequential searches (make check, char/run.tcl -check): not for make views" }
        char::writefile $dir/$c.lib [char::lib_file $corner [list [dict get $res $c]]]
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
