#!/usr/bin/env tclsh
# Verilog models read off a Liberty file, not off the specs: each cell's own
# Liberty logic (pin functions, its ff or latch group), so that
# char/functest.tcl -v can hold the Liberty's logic against the extracted
# netlist (a Liberty that says the wrong clock edge or the wrong reset level
# fails there, though lib/nodelint.v, written from the specs, is right).
#   tclsh char/libmodel.tcl LIB OUT.v CELL...
# Also refused (one line, exit 1): a clock arc whose timing_type does not
# match the ff's clocked_on edge (rising_edge with "CK", falling_edge with
# "!CK"), a clocked_on, clear or preset that is not a pin or its inverse.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl

namespace eval lm {}

# Liberty text -> nested list of {name args body} groups and {name value} attributes
proc lm::tokens {t} {
    regsub -all {/\*.*?\*/} $t {} t
    return [regexp -all -inline {"[^"]*"|[A-Za-z_0-9.!&|^~'+-]+|[(){};:,]} $t]
}
proc lm::parse {toks iv} {
    upvar 1 $iv i
    set items {}
    while {$i < [llength $toks]} {
        set w [lindex $toks $i]
        if {$w eq "\}"} { incr i; return $items }
        set nx [lindex $toks $i+1]
        if {$nx eq ":"} {
            set v [string trim [lindex $toks $i+2] \"]
            lappend items [list attr $w $v]
            incr i 3
            if {[lindex $toks $i] eq ";"} { incr i }
        } elseif {$nx eq "("} {
            set args {}; set i [expr {$i + 2}]
            while {[lindex $toks $i] ne ")"} {
                if {[lindex $toks $i] ne ","} { lappend args [string trim [lindex $toks $i] \"] }
                incr i
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                lappend items [list group $w $args [parse $toks i]]
            } else {
                if {[lindex $toks $i] eq ";"} { incr i }
                lappend items [list attr $w $args]
            }
        } else {
            incr i
        }
    }
    return $items
}
proc lm::groups {body name} { return [lmap it $body { expr {[lindex $it 0] eq "group" && [lindex $it 1] eq $name ? $it : [continue]} }] }
proc lm::attr {body name {def ""}} {
    foreach it $body { if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} { return [lindex $it 2] } }
    return $def
}

# the cell group of CELL in the Liberty text
proc lm::cell {text cell} {
    set toks [tokens $text]
    set i 0
    set top [parse $toks i]
    foreach lib [groups $top library] {
        foreach c [groups [lindex $lib 3] cell] {
            if {[lindex $c 2 0] eq $cell} { return [lindex $c 3] }
        }
    }
    error "no cell $cell"
}

# "CK" -> {posedge CK}, "!CK" -> {negedge CK}
proc lm::edge {what e pins} {
    set e [string trim $e]
    if {[regexp {^!\s*([A-Za-z_]\w*)$} $e -> p]} { set r [list negedge $p] } \
    elseif {[regexp {^([A-Za-z_]\w*)$} $e -> p]} { set r [list posedge $p] } \
    else { error "$what \"$e\" is not a pin or its inverse" }
    if {[lindex $r 1] ni $pins} { error "$what \"$e\": no input pin [lindex $r 1]" }
    return $r
}

proc lm::vexpr {e} {
    set e [string map {! ~} $e]
    regsub -all {(^|[^A-Za-z0-9_'])1(?![A-Za-z0-9_])} $e {\11'b1} e
    regsub -all {(^|[^A-Za-z0-9_'])0(?![A-Za-z0-9_])} $e {\11'b0} e
    return $e
}

# one module from a cell group
proc lm::module {cell body} {
    set ins {}; set outs {}; set funcs [dict create]; set tris [dict create]; set arcs {}
    foreach p [groups $body pin] {
        set n [lindex $p 2 0]; set b [lindex $p 3]
        switch -- [attr $b direction] {
            input { lappend ins $n }
            output {
                lappend outs $n
                dict set funcs $n [attr $b function]
                dict set tris $n [attr $b three_state]
                foreach t [groups $b timing] {
                    lappend arcs [list $n [attr [lindex $t 3] related_pin] [attr [lindex $t 3] timing_type combinational]]
                }
            }
        }
    }
    set v {}
    lappend v "module $cell ([join [concat $outs $ins] {, }]);"
    foreach o $outs { lappend v "  output $o;" }
    foreach i $ins { lappend v "  input $i;" }
    foreach ff [groups $body ff] {
        lassign [lindex $ff 2] iq iqn
        set b [lindex $ff 3]
        lassign [edge "$cell: ff clocked_on" [attr $b clocked_on] $ins] ed ck
        set want [expr {$ed eq "posedge" ? "rising_edge" : "falling_edge"}]
        foreach a $arcs {
            lassign $a o rel tt
            if {$rel eq $ck && $tt in {rising_edge falling_edge} && $tt ne $want} {
                error "$cell: the $rel -> $o arc is $tt but the ff is clocked_on \"[attr $b clocked_on]\""
            }
        }
        set sens [list "$ed $ck"]
        set body "$iq <= [vexpr [attr $b next_state]];"
        foreach {k val} {preset 1 clear 0} {
            if {[attr $b $k] eq ""} continue
            lassign [edge "$cell: ff $k" [attr $b $k] $ins] ae ap
            lappend sens "$ae $ap"
            set body "if ([expr {$ae eq "negedge" ? "~$ap" : $ap}]) $iq <= 1'b$val; else $body"
        }
        lappend v "  reg $iq;" "  wire $iqn = ~$iq;"
        lappend v "  always @([join $sens { or }]) $body"
    }
    foreach la [groups $body latch] {
        lassign [lindex $la 2] iq iqn
        set b [lindex $la 3]
        lappend v "  reg $iq;" "  wire $iqn = ~$iq;"
        lappend v "  always @* if ([vexpr [attr $b enable]]) $iq = [vexpr [attr $b data_in]];"
    }
    # a three_state output is released (z) while its three_state is true
    foreach o $outs {
        if {[dict get $funcs $o] eq ""} continue
        if {[dict get $tris $o] ne ""} {
            lappend v "  assign $o = ([vexpr [dict get $tris $o]]) ? 1'bz : [vexpr [dict get $funcs $o]];"
        } else {
            lappend v "  assign $o = [vexpr [dict get $funcs $o]];"
        }
    }
    lappend v "endmodule"
    return $v
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} { puts stderr "usage: tclsh char/libmodel.tcl LIB OUT.v CELL..."; exit 2 }
    set argv [lassign $argv lib out]
    if {[catch {
        if {![file exists $lib]} { error "$lib: missing" }
        set text [char::readfile $lib]
        set v [list "// Verilog read off $lib by char/libmodel.tcl (the Liberty's logic)." "`timescale 1ns/1ps"]
        foreach c $argv {
            if {[catch {lm::cell $text $c} body]} { error "$lib: $body" }
            if {[catch {lm::module $c $body} m]} { error "$lib: $m" }
            lappend v "" {*}$m
        }
        char::writefile $out "[join $v \n]\n"
    } err]} {
        puts stderr "libmodel: [lindex [split $err \n] 0]"
        file delete -force $out
        exit 1
    }
}
