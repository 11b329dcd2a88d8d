# The one list of unmet figures (UNMET.md): every report that says a target
# is "not met" names a row of it, and every row is whole.

# rows of an UNMET.md text: dict id -> list of fields; errors on a bad row
proc unmet_rows {text} {
    set rows [dict create]
    foreach l [split $text \n] {
        if {![string match {|*} $l] || [string match {|---*} $l] || [string match {| id |*} $l]} continue
        set f [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[llength $f] != 7} { error "UNMET.md: row with [llength $f] fields, 7 wanted: $l" }
        foreach x $f n {id figure target measured corner command issue} {
            if {$x eq ""} { error "UNMET.md: row [lindex $f 0]: no $n" }
        }
        dict set rows [lindex $f 0] $f
    }
    return $rows
}
# "not met" claims in the texts {path text ...} whose id is not a row
proc unmet_orphans {rows files} {
    set bad {}
    foreach {p t} $files {
        set n 0
        foreach l [split $t \n] {
            incr n
            foreach m [regexp -all -inline -nocase {not met[^|.;]*} $l] {
                if {![regexp {\[unmet:([^\]]+)\]} $m -> id]} { lappend bad "$p:$n: \"not met\" without \[unmet:ID\]"; continue }
                if {![dict exists $rows $id]} { lappend bad "$p:$n: unmet:$id is not in UNMET.md" }
            }
        }
    }
    return $bad
}
# committed text files that carry figures (reports, READMEs, generators' output)
proc unmet_report_files {} {
    set out {}
    foreach p [split [exec git -C $::root ls-files *.md] \n] {
        if {$p in {UNMET.md}} continue
        lappend out $p [readfile $::root/$p]
    }
    return $out
}

test "unmet: UNMET.md rows are whole and every \"not met\" in a committed report names one" {
    set rows [unmet_rows [readfile $root/UNMET.md]]
    set bad [unmet_orphans $rows [unmet_report_files]]
    expect {![llength $bad]} "[llength $bad] claim(s): [join [lrange $bad 0 4] {; }]"
}
test "damage: a \"not met\" whose row is gone, and a row with no measured value, are flagged" {
    set text [readfile $root/UNMET.md]
    set rows [unmet_rows $text]
    set bad [unmet_orphans [dict remove $rows dor4-ramp200] [list x.md "| 200 | 1 | 2 | 0.5 | not met \[unmet:dor4-ramp200\] |"]]
    expect {[llength $bad] == 1} "a claim of a removed row was not flagged: $bad"
    set bad [unmet_orphans $rows [list y.md "the target is not met here"]]
    expect {[llength $bad] == 1} "a claim without an id was not flagged: $bad"
    set holed [regsub {(\| dor4-area \|[^|]*\|[^|]*\|)[^|]*\|} $text {\1 |}]
    expect {$holed ne $text} "nothing to damage"
    expect {[catch {unmet_rows $holed} err] && [string match *dor4-area*measured* $err]} "a row without its measured value passed: [expr {[info exists err] ? $err : {}}]"
}

# --- the measured column quotes its reports (issue 24) ------------------------
# Every number of a row's measured column must be a figure of a report the row
# names (a path ending .md in its measured or command column; <corner> stands
# for each domino corner), so a quote cannot part from what the report says
# (and the reports themselves are held to their re-measurement,
# tests/reports.test.tcl).  Speed rows quote a benchmark run, not a report:
# `make bench` and .ci/run's stage table measure them (no timed test).
source $root/flow/figures.tcl
set unmet_bench_rows {lint-cell-speed lint-lib-speed hd-lint-speed ci-time}
proc unmet_quote_problems {rows} {
    set bad {}
    dict for {id f} $rows {
        if {$id in $::unmet_bench_rows} continue
        lassign $f - - target measured corner command
        set paths {}
        foreach p [regexp -all -inline {[A-Za-z0-9_./<>-]+\.md} "$measured $command"] {
            if {[string match *<corner>* $p]} {
                foreach c {tt ss ff hold} { lappend paths [string map [list <corner> $c] $p] }
            } else { lappend paths $p }
        }
        set figs {}
        foreach p [lsort -unique $paths] {
            if {![file exists $::root/$p]} { lappend bad "$id: names $p, which is not there"; continue }
            foreach x [figures::of [readfile $::root/$p]] { lappend figs [lindex $x 1] }
        }
        if {![llength $paths]} { lappend bad "$id: names no report"; continue }
        foreach n [lmap {- n} [regexp -all -inline {(?:^|[^A-Za-z0-9_.])([0-9]+\.[0-9]+|[0-9]+)(?=[^0-9]|$)} $measured] {set n}] {
            # the same figure at the quote's printed precision
            set hu [figures::half_unit $n]
            set hit 0
            foreach x $figs { if {[string is double -strict $x] && abs($x - $n) <= $hu + 1e-12} { set hit 1; break } }
            if {!$hit} { lappend bad "$id: $n is in none of [join [lsort -unique $paths] {, }]" }
        }
    }
    return $bad
}
test "unmet: every figure of a row's measured column is a figure of a report the row names (speed rows: benchmark runs)" {
    set bad [unmet_quote_problems [unmet_rows [readfile $root/UNMET.md]]]
    expect {![llength $bad]} "[llength $bad] quote(s): [join [lrange $bad 0 5] {; }]"
}
test "damage: an UNMET row quoting a figure its report does not hold is flagged" {
    set rows [unmet_rows [readfile $root/UNMET.md]]
    set f [dict get $rows dor4-centre]
    lset f 3 "[lindex $f 3] 51.23"
    dict set rows dor4-centre $f
    set bad [unmet_quote_problems $rows]
    expect {[llength $bad] == 1 && [string match "dor4-centre: 51.23 *" [lindex $bad 0]]} "got: $bad"
}
