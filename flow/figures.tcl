# The figures of a Markdown report, each named by where it stands, and the
# comparison of a committed report with its regeneration (issue 24: a figure
# doubled by hand landed green).
#   figures::of TEXT            -> list of {name value}: every number of the
#                                  text in reading order; a table cell's name
#                                  is its table's heading, row label and
#                                  column head (and "k of n" where a cell
#                                  holds several figures, as "102.3 / 186.7");
#                                  prose: its heading and the sentence with
#                                  the number marked
#   figures::diff A B           -> the differences of B (regenerated) from A
#                                  (committed): the words must be equal, each
#                                  figure the same within figures::tol
#   figures::same A B           the one tolerance: 1 % of the larger plus half
#                                  a unit of the last digit either prints (a
#                                  ratio printed 0.55 may be 0.54 or 0.56 after
#                                  a regeneration that moved it 0.5 %)
namespace eval figures {
    variable rel 0.01
    variable num {[-+]?(?:\d+\.\d+|\d+|\.\d+)(?:[eE][-+]?\d+)?}
}

# half a unit of the last printed digit of a number as written
proc figures::half_unit {s} {
    set m [string tolower $s]
    set e 0
    if {[regexp {^(.*)e([-+]?\d+)$} $m -> m e]} {}
    set d [expr {[regexp {\.(\d+)$} $m -> f] ? [string length $f] : 0}]
    return [expr {0.5 * pow(10, $e - $d)}]
}
proc figures::same {a b} {
    variable rel
    if {$a eq $b} { return 1 }
    set tol [expr {$rel * max(abs($a), abs($b)) + max([half_unit $a], [half_unit $b])}]
    return [expr {abs($a - $b) <= $tol}]
}

# the text's lines with their context: {kind heading tableid header rowlabel line}
proc figures::lines {text} {
    set out {}
    set heading ""; set header {}; set inTable 0
    foreach l [split $text \n] {
        if {[regexp {^#+\s+(.*)$} $l -> h]} {
            set heading [join [words [string trim $h]] " "]
            set inTable 0
            lappend out [list text $heading {} {} $h]
            continue
        }
        if {[regexp {^\s*\|} $l]} {
            set cells [lmap c [lrange [split [string trim $l] |] 1 end-1] {string trim $c}]
            if {!$inTable} { set header $cells; set inTable 1; lappend out [list head $heading $header "" $l]; continue }
            if {[regexp {^\s*\|[-:| ]+\|\s*$} $l]} continue
            lappend out [list row $heading $header $cells $l]
            continue
        }
        set inTable 0
        lappend out [list text $heading {} {} $l]
    }
    return $out
}

proc figures::of {text} {
    variable num
    set out {}
    foreach L [lines $text] {
        lassign $L kind heading header cells line
        switch -- $kind {
            row {
                set label [join [words [lindex $cells 0]] " "]
                for {set i 0} {$i < [llength $cells]} {incr i} {
                    set c [lindex $cells $i]
                    # numbers inside a name (inv_1, sky130_fd_sc_hd) are part of it
                    set ns [lmap {-> n} [regexp -all -inline -- "(?:^|\[^A-Za-z0-9_.\])(${num})" $c] {set n}]
                    set k 0
                    foreach n $ns {
                        incr k
                        set col [expr {$i < [llength $header] ? [join [words [lindex $header $i]] " "] : "column [expr {$i+1}]"}]
                        set name "\[$heading\] row '$label', column '$col'"
                        if {[llength $ns] > 1} { append name " ($k of [llength $ns])" }
                        lappend out [list $name $n]
                    }
                }
            }
            text - head {
                set ns [lmap {-> n} [regexp -all -inline -- "(?:^|\[^A-Za-z0-9_.\])(${num})" $line] {set n}]
                set k 0
                set s [join [words $line] " "]
                if {[string length $s] > 90} { set s "[string range $s 0 86]..." }
                foreach n $ns {
                    incr k
                    lappend out [list "\[$heading\] '$s' ([expr {$kind eq "head" ? "table head, " : ""}]figure $k)" $n]
                }
            }
        }
    }
    return $out
}

# the words of a text with its numbers taken out (the structure that must match)
proc figures::words {text} {
    variable num
    regsub -all -- "(^|\[^A-Za-z0-9_.\])${num}" $text "\\1#" t
    return [regexp -all -inline {\S+} $t]
}

proc figures::diff {a b} {
    set out {}
    # the words first: a line added, lost or reworded
    set la [split $a \n]; set lb [split $b \n]
    foreach x $la y $lb {
        if {[words $x] ne [words $y]} {
            lappend out "the words differ: committed '[string trim [string range $x 0 100]]', regenerated '[string trim [string range $y 0 100]]'"
            break
        }
    }
    set fa [of $a]; set fb [of $b]
    if {[llength $fa] != [llength $fb]} {
        lappend out "[llength $fa] figures committed, [llength $fb] regenerated (rows or sentences differ)"
    }
    foreach x $fa y $fb {
        if {$x eq "" || $y eq ""} break
        lassign $x na va; lassign $y nb vb
        if {$na ne $nb} { lappend out "$na: not where the regeneration has it ($nb)"; break }
        if {![same $va $vb]} {
            set p [expr {$va != 0 ? [format " (%+.1f %%)" [expr {100.0 * ($vb - $va) / abs($va)}]] : ""}]
            lappend out "$na: committed $va, regenerated $vb$p"
        }
        if {[llength $out] >= 20} break
    }
    return $out
}
