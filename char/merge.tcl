#!/usr/bin/env tclsh
# Merge per-cell Liberty files (cells/<c>/<c>_<corner>.lib) into one library.
#   tclsh char/merge.tcl CORNER OUT.lib CELL...
# The header is the characterizer's own (char::lib_header); each cell group is
# copied verbatim from its cell's file.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/liberty.tcl
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/merge.tcl CORNER OUT.lib CELL..."; exit 2 }
set argv [lassign $argv corner out]
if {[catch {
    set t [char::lib_header $corner [lmap c $argv {char::load_spec $c}]]
    foreach c $argv {
        set p $char::root/cells/$c/${c}_$corner.lib
        if {![file exists $p]} { error "merge: $p: missing (run make to characterize $c)" }
        set x [char::readfile $p]
        set a [string first "\n  cell ($c) \{" $x]
        set b [string last "\n\}" $x]
        if {$a < 0 || $b < $a} { error "merge: $p: no cell ($c) group" }
        append t \n [string range $x $a $b]
    }
    append t "\}\n"
    char::writefile $out $t
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
