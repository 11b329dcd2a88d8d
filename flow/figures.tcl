# The figures of a Markdown report, each named by where it stands, and the
# comparison of a committed report with its regeneration (issue 24: a figure
# doubled by hand landed green).
#   figures::of TEXT            -> list of {name value}: every number of the
#                                  text in reading order; a table cell's name
#                                  is its heading, row label and column head
#                                  (and "k of n" where a cell holds several
#                                  figures, as "102.3 / 186.7"); prose: its
#                                  heading and the line with its numbers
#                                  marked #
#   figures::diff A B           -> the differences of B (regenerated) from A
#                                  (committed): lines paired by their words, a
#                                  line of one side only named, each figure of
#                                  a pair the same within figures::same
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

# the words of a text with its numbers marked # (the shape that must match);
# a number inside a name (inv_1, sky130_fd_sc_hd) is part of the name
proc figures::words {text} {
    variable num
    regsub -all -- "(^|\[^A-Za-z0-9_.\])${num}" $text "\\1#" t
    return [regexp -all -inline {\S+} $t]
}
# the numbers of a piece of text that words marks
proc figures::numbers {text} {
    variable num
    return [lmap {- n} [regexp -all -inline -- "(?:^|\[^A-Za-z0-9_.\])(${num})" $text] {set n}]
}

# the text's lines with their context: {kind heading header cells line index}
proc figures::lines {text} {
    set out {}
    set heading ""; set header {}; set inTable 0; set i -1
    foreach l [split $text \n] {
        incr i
        if {[regexp {^#+\s+(.*)$} $l -> h]} {
            set heading [join [words [string trim $h]] " "]
            set inTable 0
            lappend out [list text $heading {} {} $h $i]
            continue
        }
        if {[regexp {^\s*\|} $l]} {
            set cells [lmap c [lrange [split [string trim $l] |] 1 end-1] {string trim $c}]
            if {!$inTable} { set header $cells; set inTable 1; lappend out [list head $heading $header "" $l $i]; continue }
            if {[regexp {^\s*\|[-:| ]+\|\s*$} $l]} continue
            lappend out [list row $heading $header $cells $l $i]
            continue
        }
        set inTable 0
        lappend out [list text $heading {} {} $l $i]
    }
    return $out
}

# the named figures of one line of figures::lines
proc figures::of_line {L} {
    lassign $L kind heading header cells line
    set out {}
    if {$kind eq "row"} {
        set label [join [words [lindex $cells 0]] " "]
        for {set i 0} {$i < [llength $cells]} {incr i} {
            set ns [numbers [lindex $cells $i]]
            set col [expr {$i < [llength $header] ? [join [words [lindex $header $i]] " "] : "column [expr {$i+1}]"}]
            set k 0
            foreach n $ns {
                incr k
                set name "\[$heading\] row '$label', column '$col'"
                if {[llength $ns] > 1} { append name " ($k of [llength $ns])" }
                lappend out [list $name $n]
            }
        }
        return $out
    }
    set s [join [words $line] " "]
    if {[string length $s] > 90} { set s "[string range $s 0 86]..." }
    set k 0
    foreach n [numbers $line] {
        incr k
        lappend out [list "\[$heading\] '$s' ([expr {$kind eq "head" ? "table head, " : ""}]figure $k)" $n]
    }
    return $out
}
proc figures::of {text} {
    set out {}
    foreach L [lines $text] { lappend out {*}[of_line $L] }
    return $out
}
# line index -> its named figures
proc figures::by_line {text} {
    set by [dict create]
    foreach L [lines $text] { dict set by [lindex $L 5] [of_line $L] }
    return $by
}

# the lines of two texts paired by their words (a longest common subsequence,
# so that a line added or reworded on one side leaves the rest paired)
# -> list of {i j}, -1 for a line of one side only
proc figures::pair_lines {la lb} {
    set ka [lmap l $la {words $l}]; set kb [lmap l $lb {words $l}]
    set n [llength $ka]; set m [llength $kb]
    for {set i $n} {$i >= 0} {incr i -1} {
        for {set j $m} {$j >= 0} {incr j -1} {
            if {$i == $n || $j == $m} {
                set L($i,$j) 0
            } elseif {[lindex $ka $i] eq [lindex $kb $j]} {
                set L($i,$j) [expr {$L([expr {$i+1}],[expr {$j+1}]) + 1}]
            } else {
                set L($i,$j) [expr {max($L([expr {$i+1}],$j), $L($i,[expr {$j+1}]))}]
            }
        }
    }
    set out {}; set i 0; set j 0
    while {$i < $n || $j < $m} {
        if {$i < $n && $j < $m && [lindex $ka $i] eq [lindex $kb $j]} {
            lappend out [list $i $j]; incr i; incr j
        } elseif {$j == $m || ($i < $n && $L([expr {$i+1}],$j) >= $L($i,[expr {$j+1}]))} {
            lappend out [list $i -1]; incr i
        } else {
            lappend out [list -1 $j]; incr j
        }
    }
    return $out
}

proc figures::diff {a b} {
    set out {}
    set la [split $a \n]; set lb [split $b \n]
    set na [by_line $a]; set nb [by_line $b]
    foreach p [pair_lines $la $lb] {
        lassign $p i j
        if {$i < 0} { lappend out "a line only in the regeneration: '[string trim [string range [lindex $lb $j] 0 100]]'"; continue }
        if {$j < 0} { lappend out "a line only in the committed report: '[string trim [string range [lindex $la $i] 0 100]]'"; continue }
        if {![dict exists $na $i] || ![dict exists $nb $j]} continue
        foreach x [dict get $na $i] y [dict get $nb $j] {
            lassign $x name va; lassign $y - vb
            if {![same $va $vb]} {
                set pc [expr {$va != 0 ? [format " (%+.1f %%)" [expr {100.0 * ($vb - $va) / abs($va)}]] : ""}]
                lappend out "$name: committed $va, regenerated $vb$pc"
            }
        }
        if {[llength $out] >= 40} break
    }
    return $out
}
