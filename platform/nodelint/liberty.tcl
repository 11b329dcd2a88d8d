# What the platform reads off a Liberty file: per cell its flags (dont_use,
# is_*_cell), area, sequential groups and pins (direction, function, clock,
# three_state, timing arcs with the edges they have tables for).
#   libscan::read FILE   -> dict cell -> {attr {..} seq {ff|latch {attr..} ...} pins {PIN {attr {..} arcs {..}}}}
#   libscan::usable C    -> "" when synthesis may use cell C, else why not
# A line-based reader: one group header or attribute per line, as our
# characterizer (char/liberty.tcl) and the kit's files write them.
namespace eval libscan {}

proc libscan::read {path} {
    if {![file readable $path]} { error "$path: missing" }
    set f [open $path]; set lines [split [::read $f] \n]; close $f
    set cells [dict create]
    set stack {}; set cell ""; set pin ""; set si -1; set arc -1
    foreach l $lines {
        # group headers: NAME (ARGS) and an opening brace
        if {[regexp {^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$} $l -> g arg]} {
            set arg [string trim $arg {" }]
            lappend stack $g
            set d [llength $stack]
            if {$d == 2 && $g eq "cell"} {
                set cell $arg; dict set cells $cell [dict create attr {} seq {} pins {}]
            } elseif {$d == 3 && $g eq "pin"} {
                set pin $arg; dict set cells $cell pins $pin [dict create attr {} arcs {}]
            } elseif {$d == 3 && $g in {ff latch}} {
                set s [dict get $cells $cell seq]
                set si [expr {[llength $s] + 1}]
                dict set cells $cell seq [concat $s [list $g {}]]
            } elseif {$d == 4 && $g eq "timing" && [lindex $stack 2] eq "pin"} {
                set arcs [dict get $cells $cell pins $pin arcs]
                lappend arcs [dict create]
                dict set cells $cell pins $pin arcs $arcs
                set arc [expr {[llength $arcs] - 1}]
            } elseif {$d == 5 && [lindex $stack 3] eq "timing" && $g in {cell_rise cell_fall}} {
                set arcs [dict get $cells $cell pins $pin arcs]
                lset arcs $arc [dict replace [lindex $arcs $arc] $g 1]
                dict set cells $cell pins $pin arcs $arcs
            }
            continue
        }
        if {[regexp {^\s*\}\s*$} $l]} { set stack [lrange $stack 0 end-1]; continue }
        if {![regexp {^\s*(\w+)\s*:\s*(.*?)\s*;\s*$} $l -> k v]} continue
        set v [string trim $v {" }]
        set path [lrange $stack 1 end]
        switch -- $path {
            cell { dict set cells $cell attr $k $v }
            {cell pin} { dict set cells $cell pins $pin attr $k $v }
            {cell ff} - {cell latch} {
                set s [dict get $cells $cell seq]
                lset s $si [dict replace [lindex $s $si] $k $v]
                dict set cells $cell seq $s
            }
            {cell pin timing} {
                set arcs [dict get $cells $cell pins $pin arcs]
                lset arcs $arc [dict replace [lindex $arcs $arc] $k $v]
                dict set cells $cell pins $pin arcs $arcs
            }
        }
    }
    if {[llength $stack]} { error "$path: unbalanced groups (ends inside [join $stack /])" }
    if {![dict size $cells]} { error "$path: no cell groups" }
    return $cells
}

proc libscan::attr {c k {def ""}} {
    return [expr {[dict exists $c attr $k] ? [dict get $c attr $k] : $def}]
}
proc libscan::pins {c dir} {
    set out {}
    dict for {p d} [dict get $c pins] {
        if {[dict exists $d attr direction] && [dict get $d attr direction] eq $dir} { lappend out $p }
    }
    return $out
}
proc libscan::pinattr {c p k {def ""}} {
    set d [dict get $c pins $p attr]
    return [expr {[dict exists $d $k] ? [dict get $d $k] : $def}]
}
# names in a Liberty boolean expression
proc libscan::names {expr} { return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expr] }
proc libscan::constant {f} { return [expr {[string map {( "" ) "" " " ""} $f] in {0 1}}] }

# Why synthesis and the resizer must not use this cell, read off its Liberty
# group alone ("" when they may).  A cell is a static gate, a tie, or a
# flip-flop or latch; anything else is for the macro generators:
#   dont_use          the Liberty says so (tap, fill, decap)
#   three-state       an output with three_state (precharge headers)
#   clocked           a clock pin without an ff or latch group (domino)
#   one-edge          an output arc with a table for one edge only (open-drain
#                     pull-downs on precharged lines, domino)
#   unread input      an input no output function or sequential group reads
#                     (a precharge control, an antenna diode)
#   constant          a constant output in a cell that is not a tie cell
proc libscan::usable {c} {
    if {[attr $c dont_use] eq "true"} { return "dont_use in the Liberty" }
    set outs [pins $c output]
    if {![llength $outs]} { return "no output" }
    set read {}
    foreach {kind s} [dict get $c seq] { dict for {k v} $s { lappend read {*}[names $v] } }
    foreach o $outs {
        if {[pinattr $c $o three_state] ne ""} { return "three-state output $o" }
        set f [pinattr $c $o function]
        if {$f eq ""} { return "output $o has no function" }
        if {[constant $f]} {
            if {[attr $c is_tie_cell] ne "true"} { return "constant output $o, not a tie cell" }
            continue
        }
        lappend read {*}[names $f]
        foreach a [dict get $c pins $o arcs] {
            set t [expr {[dict exists $a timing_type] ? [dict get $a timing_type] : "combinational"}]
            if {$t ni {combinational rising_edge falling_edge}} continue
            if {![dict exists $a cell_rise] || ![dict exists $a cell_fall]} {
                return "output $o drives one edge only (arc from [dict get $a related_pin])"
            }
        }
    }
    foreach i [pins $c input] {
        if {[pinattr $c $i clock] eq "true" && ![llength [dict get $c seq]]} { return "clock pin $i without a flip-flop or latch" }
        if {$i ni $read} { return "input $i read by no output" }
    }
    return ""
}
