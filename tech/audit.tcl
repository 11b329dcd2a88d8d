#!/usr/bin/env tclsh
# Bare kit and template numbers: decimal literals in code (not in comments)
# equal to a value of the rule table (kit minimum, margin, drawn minimum, kit
# values) or of our template.  Such a number should be read through rules::
# or tpl:: instead.
#   tclsh tech/audit.tcl DIR...        one line per directory: DIR kit N template M
#   tclsh tech/audit.tcl -v DIR...     and every offender: FILE:LINE literal (names)
#   audit::scan DIR  -> list of {file line literal kind names}   (kind kit|template)
source [file join [file dirname [file normalize [info script]]] tech.tcl]
namespace eval audit {
    variable exts {.tcl .py .mk .sdc}
}

proc audit::norm {v} {
    set t [string trimright [string trimright [format %.4f $v] 0] .]
    return [expr {$t eq "-0" ? "0" : $t}]
}
# a number worth flagging: not zero, not a whole number (too common to mean a rule)
proc audit::telling {v} { return [expr {$v != 0 && $v != round($v)}] }

# value -> {kind names}: the rule table first (a kit number wins over a template one)
proc audit::values {} {
    set out [dict create]
    foreach r [rules::rows] {
        lassign $r layer what id kit margin
        foreach {v n} [list $kit "$id $layer $what kit" $margin "$id margin" [rules::drawn $layer $what] "$id drawn"] {
            if {[telling $v]} { dict lappend out [norm $v] kit $n }
        }
    }
    foreach k [rules::kitnames] {
        set v [rules::kit $k]
        if {[telling $v]} { dict lappend out [norm $v] kit $k }
    }
    foreach k [info vars ::tpl::*] {
        set name [namespace tail $k]
        foreach v [set $k] {
            if {[string is double -strict $v] && [telling $v] && ![dict exists $out [norm $v]]} {
                dict lappend out [norm $v] template tpl::$name
            }
        }
    }
    # one kind per value (the first), every name that carries it
    set res [dict create]
    dict for {v l} $out {
        dict set res $v [list [lindex $l 0] [lsort -unique [lmap {kind n} $l { set n }]]]
    }
    return $res
}

# the code of a line: comments dropped (whole-line and trailing '#' comments)
proc audit::code {line ext} {
    set t [string trimleft $line]
    if {[string match "#*" $t]} { return "" }
    if {$ext eq ".tcl"} {
        regsub {;\s*#.*$} $line "" line
        return $line
    }
    regsub {\s#.*$} $line "" line
    return $line
}

proc audit::files {dir} {
    variable exts
    set out {}
    foreach p [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $p]} { lappend out {*}[files $p]; continue }
        if {[file extension $p] in $exts || [file tail $p] eq "Makefile"} { lappend out $p }
    }
    return $out
}

proc audit::scan {dir} {
    set vals [values]
    set out {}
    foreach p [files $dir] {
        set f [open $p]; set lines [split [read $f] \n]; close $f
        set ext [file extension $p]
        set n 0
        foreach l $lines {
            incr n
            set c [code $l $ext]
            foreach {m} [regexp -all -inline -indices {[0-9]*\.[0-9]+} $c] {
                lassign $m a b
                set before [string index $c [expr {$a - 1}]]
                set after [string index $c [expr {$b + 1}]]
                if {[regexp {[A-Za-z0-9_.]} $before] || [regexp {[A-Za-z0-9_.]} $after]} continue
                set lit [string range $c $a $b]
                set v [norm $lit]
                if {[dict exists $vals $v]} {
                    lassign [dict get $vals $v] kind names
                    lappend out [list $p $n $lit $kind $names]
                }
            }
        }
    }
    return $out
}

proc audit::counts {offenders} {
    set k 0; set t 0
    foreach o $offenders { if {[lindex $o 3] eq "kit"} { incr k } else { incr t } }
    return [list $k $t]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set verbose 0
    if {[lindex $argv 0] eq "-v"} { set verbose 1; set argv [lrange $argv 1 end] }
    foreach d $argv {
        if {![file isdirectory $d]} { puts stderr "audit: $d: no such directory"; exit 2 }
        set o [audit::scan $d]
        lassign [audit::counts $o] k t
        puts "$d kit $k template $t"
        if {$verbose} {
            foreach x $o { lassign $x p n lit kind names; puts "  $p:$n $lit ($kind: [join $names {, }])" }
        }
    }
}
