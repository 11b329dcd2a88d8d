# Reported figures (issue 24): every committed report is in flow/reports.tcl's
# table with what CI re-measures of it; the reports make check writes again
# are compared with the committed ones figure by figure (flow/figures.tcl:
# every word equal, every figure within 1 % plus half a printed digit), each
# difference named by its table, row and column or its sentence; the reports
# CI only partly re-measures, or not, say so in their first lines and in the
# README, whose own figures are held to the reports they quote.
source $root/flow/figures.tcl
source $root/flow/reports.tcl

namespace eval rt {}
# every report file of the tree (relative paths)
proc rt::report_files {} {
    set out {}
    foreach g {reports/*.md char/reports/*.md block/*/*.md datasheets/*.md} {
        foreach p [lsort [glob -nocomplain -directory $::root $g]] { lappend out [string range $p [string length $::root/] end] }
    }
    return $out
}

test "reports: every report of the tree has a row in flow/reports.tcl, and every row a report" {
    set bad {}
    foreach rel [rt::report_files] { if {[reports::row_of $rel] eq ""} { lappend bad "$rel: no row" } }
    foreach r [reports::rows] {
        if {![llength [glob -nocomplain -directory $::root [dict get $r path]]]} { lappend bad "[dict get $r path]: no such report" }
    }
    expect {![llength $bad]} [join $bad {; }]
}
test "reports: a report CI re-measures only in part, or not at all, says so in its first lines" {
    set bad {}
    foreach rel [rt::report_files] {
        set r [reports::row_of $rel]
        set b [reports::banner $r]
        if {$b eq ""} continue
        set head [join [lrange [split [readfile $::root/$rel] \n] 0 8] \n]
        if {[string first $b $head] < 0} { lappend bad "$rel: no '$b' in its first lines" }
    }
    expect {![llength $bad]} [join $bad {; }]
}
test "reports: the README's table of reports is flow/reports.tcl's" {
    set md [readfile $::root/README.md]
    expect {[string first [reports::md] $md] >= 0} "README.md does not hold `tclsh flow/reports.tcl -md` verbatim"
}

# every full row: the committed report against make check's regeneration
foreach r [reports::rows] {
    if {[dict get $r coverage] ne "full"} continue
    test "reports: committed [dict get $r path] equals make check's regeneration, figure by figure" [list apply {{r} {
        set bad {}; set n 0
        foreach p [lsort [glob -nocomplain -directory $::root [dict get $r path]]] {
            set rel [string range $p [string length $::root/] end]
            set b $::root/[reports::build_of $r $rel]
            if {![file exists $b]} { lappend bad "$rel: $b missing (make check did not write it)"; continue }
            incr n [llength [figures::of [readfile $p]]]
            foreach d [figures::diff [readfile $p] [readfile $b]] { lappend bad "$rel $d" }
        }
        expect {![llength $bad]} "[llength $bad] difference(s): [join [lrange $bad 0 4] {; }]"
        expect {$n > 0} "no figure compared"
    }} $r]
}
test "damage (case c-report-figures): the checker's compare_hd.md, dor4_1's rise halved with its ratio, fails naming the figures" {
    # the damaged file in place of the committed one, against make check's regeneration
    # (its other lines are 644b6d7's: the rows of the cells whose arcs now
    # take their slowest state, and a reworded line, differ as well)
    set d [figures::diff [readfile $::root/tests/fixtures/cases/c-report-figures/compare_hd.md] [readfile $::root/build/reports/compare_hd.md]]
    expect {[lsearch -regexp $d {row 'dor4_1 / or4_1', column 'rise ps' \(1 of 2\): committed 51.2, regenerated 102.3}] >= 0 \
            && [lsearch -regexp $d {row 'dor4_1 / or4_1', column 'ratio': committed 0.27, regenerated 0.55}] >= 0} "got: [join $d { / }]"
}
test "limits: a figure 1.25 times the stated tolerance off (1 % + half a printed digit) either way is flagged, 0.75 times passes, a changed word is flagged" {
    set t "| cell | delay ps |\n|---|---|\n| inv_1 | 119.3 |\n"
    set v 119.3
    set tol [expr {0.01 * $v + 0.05}]
    foreach {q want} {1.25 1 -1.25 1 0.75 0 -0.75 0} {
        set x [format %.4f [expr {$v + $q * $tol}]]
        set d [figures::diff $t [string map [list $v $x] $t]]
        expect {([llength $d] > 0) == $want} "119.3 -> $x: [join $d { / }]"
        if {$want} { expect {[regexp {row 'inv_1', column 'delay ps': committed 119.3} [lindex $d 0]]} "not named: $d" }
    }
    set d [figures::diff $t [string map {inv_1 inv_2} $t]]
    expect {[llength $d] == 2 && [string match "a line only in the committed report: '| inv_1 |*" [lindex $d 0]]} "a changed word: $d"
}

# --- reports/blocks.md: the gcd section's nodelint column is make gcd's -------
# the gcd section's table: figure -> nodelint column
proc rt::blocks_column {md design} {
    set a [string first "\n## $design (" $md]
    if {$a < 0} { error "reports/blocks.md: no section $design" }
    set e [string first "\n## " $md [expr {$a + 1}]]
    set t [string range $md $a [expr {$e < 0 ? "end" : $e}]]
    set col [dict create]
    foreach l [split $t \n] {
        set f [lmap x [split [string trim $l |] |] {string trim $x}]
        if {[llength $f] == 4 && [lindex $f 0] ni {figure ---}} { dict set col [lindex $f 0] [lindex $f 1] }
    }
    return $col
}
# the problems of that column against make gcd's result.txt (R)
proc rt::blocks_problems {col R} {
    set bad {}
    set want [dict create \
        "die (um)" "[join [dict get $R die_um] { x }]" \
        "cell area (um2)" [format %.0f [dict get $R cell_area_um2]] \
        "instances" [dict get $R instances] \
        "shortest closing period at tt (ns)" [dict get $R pmin_tt] \
        "shortest closing period at ss (ns)" [dict get $R pmin_ss] \
        "setup slack at [dict get $R period] ns, tt / ss (ns)" "[format %.3f [dict get $R wns_tt]] / [format %.3f [dict get $R wns_ss]]" \
        "leakage, ss (uW)" [format %.3g [expr {1e6 * [dict get $R leakage_w_ss]}]] \
        "route DRC (violations)" [dict get $R route_violations] \
        "merged GDS DRC, Magic drc(full) / KLayout" "[dict get $R drc_magic] / [dict get $R drc_klayout]" \
        "LVS (netgen, hand CDLs)" [dict get $R lvs]]
    dict for {k v} $want {
        if {![dict exists $col $k]} { lappend bad "no row '$k'"; continue }
        set d [figures::diff [dict get $col $k] $v]
        if {[llength $d]} { lappend bad "'$k': report [dict get $col $k], make gcd $v" }
    }
    return $bad
}
proc rt::gcd_result {} {
    set p $::root/build/gcd/nodelint/gcd/result.txt
    if {![file exists $p]} { error "$p missing (make gcd did not finish)" }
    set R [dict create]
    foreach l [split [readfile $p] \n] { if {[regexp {^(\S+) (.*)$} $l -> k v]} { dict set R $k $v } }
    return $R
}
test "reports/blocks.md: the nodelint column of the gcd section is what make gcd (the CI design) measured" {
    set bad [rt::blocks_problems [rt::blocks_column [readfile $::root/reports/blocks.md] gcd] [rt::gcd_result]]
    expect {![llength $bad]} [join $bad {; }]
}
test "damage: reports/blocks.md with our tt period halved, or tt and ss swapped, is flagged" {
    set md [readfile $::root/reports/blocks.md]
    set R [rt::gcd_result]
    set col [rt::blocks_column $md gcd]
    set k "shortest closing period at tt (ns)"
    dict set col $k [format %.2f [expr {[dict get $col $k] / 2.0}]]
    expect {[llength [rt::blocks_problems $col $R]] == 1} "halved tt period: [rt::blocks_problems $col $R]"
    set col [rt::blocks_column $md gcd]
    set t [dict get $col $k]
    dict set col $k [dict get $col "shortest closing period at ss (ns)"]
    dict set col "shortest closing period at ss (ns)" $t
    expect {[llength [rt::blocks_problems $col $R]] == 2} "swapped corners: [rt::blocks_problems $col $R]"
}
