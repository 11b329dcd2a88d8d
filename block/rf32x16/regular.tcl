#!/usr/bin/env tclsh
# Is the bit array of a routed register-file macro a regular array?
#   tclsh block/rf32x16/regular.tcl DEF
# Reads the COMPONENTS of the DEF: every bit<w>_<b>_l (lat_we_1) and
# bit<w>_<b>_r (rfrd_1).  Regular means: one x per column b for all words,
# one y per word w for all columns, the read port abutting its latch on the
# right, words on distinct rows, and the row orientation alternating (N / FS)
# with the row index as in mirrored rows.
# Prints "REGULAR ok words W bits B" or "REGULAR FAIL <first reason>"; exit 0/1,
# 2 on bad input.
proc fail {msg {code 2}} { puts stderr "regular: $msg"; exit $code }
if {[llength $argv] != 1} { fail "usage: tclsh regular.tcl DEF" }
set def [lindex $argv 0]
if {![file exists $def]} { fail "$def: missing" }
set f [open $def]; set t [read $f]; close $f
if {![regexp {UNITS DISTANCE MICRONS (\d+)} $t -> dbu]} { fail "$def: no UNITS DISTANCE MICRONS" }
set comp [dict create]
foreach {- name master st x y o} [regexp -all -inline {\-\s+(bit\d+_\d+_[lr])\s+(\S+)\s+\+\s+(PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} $t] {
    dict set comp $name [list $master $x $y $o]
}
if {[dict size $comp] == 0} { fail "$def: no bit<w>_<b>_l/_r components" }
set ws {}; set bs {}
dict for {n v} $comp {
    regexp {bit(\d+)_(\d+)_} $n -> w b
    lappend ws $w; lappend bs $b
}
set W [expr {[tcl::mathfunc::max {*}$ws] + 1}]
set B [expr {[tcl::mathfunc::max {*}$bs] + 1}]
proc bad {msg} { puts "REGULAR FAIL $msg"; exit 1 }
set colx [dict create]; set rowy [dict create]; set rowo [dict create]
for {set w 0} {$w < $W} {incr w} {
    for {set b 0} {$b < $B} {incr b} {
        foreach k {l r} m {lat_we_1 rfrd_1} {
            if {![dict exists $comp bit${w}_${b}_$k]} { bad "bit${w}_${b}_$k missing" }
            lassign [dict get $comp bit${w}_${b}_$k] master x y o
            if {$master ne $m} { bad "bit${w}_${b}_$k is a $master, not $m" }
            set $k [list $x $y $o]
        }
        lassign $l lx ly lo; lassign $r rx ry ro
        if {$ry != $ly || $ro ne $lo} { bad "bit${w}_${b}: read port not in its latch's row" }
        if {$rx != $lx + round(4.14 * $dbu)} { bad "bit${w}_${b}: read port at x [expr {$rx/double($dbu)}], not abutting its latch at [expr {$lx/double($dbu)}]" }
        if {[dict exists $colx $b] && [dict get $colx $b] != $lx} { bad "column $b: bit${w}_${b} at x [expr {$lx/double($dbu)}], the column is at [expr {[dict get $colx $b]/double($dbu)}]" }
        dict set colx $b $lx
        if {[dict exists $rowy $w] && [dict get $rowy $w] != $ly} { bad "word $w: bit${w}_${b} at y [expr {$ly/double($dbu)}], the word is at [expr {[dict get $rowy $w]/double($dbu)}]" }
        dict set rowy $w $ly
        dict set rowo $w $lo
    }
}
# distinct rows, orientation alternating with the row index
set rowh [expr {round(5.44 * $dbu)}]
set seen {}
dict for {w y} $rowy {
    if {$y in $seen} { bad "two words on the row at y [expr {$y/double($dbu)}]" }
    lappend seen $y
}
set y0 [tcl::mathfunc::min {*}$seen]
set o0 ""
dict for {w y} $rowy {
    if {($y - $y0) % $rowh} { bad "word $w off the row grid" }
    set k [expr {($y - $y0) / $rowh}]
    set o [dict get $rowo $w]
    if {$o ni {N FS}} { bad "word $w orientation $o (expected N or FS)" }
    set par [expr {($k % 2) ^ ($o eq "FS")}]
    if {$o0 eq ""} { set o0 $par } elseif {$par != $o0} { bad "word $w: orientation $o does not alternate with the rows" }
}
puts "REGULAR ok words $W bits $B"
