# nodelint reports: per cell a JSON file (tcllib json::write) and a one-line
# human summary; per run a summary table (cells x checks) in Markdown.
package require json::write

namespace eval report {
    # the issue's order of the checks
    variable checks {contacts margins nfet_width abutment pin_access wells lef template routing}
}

# a number in um as JSON: up to 4 decimals, no trailing zeros
proc report::num {v} {
    set t [string trimright [string trimright [format %.4f $v] 0] .]
    return [expr {$t in {"" "-"} ? 0 : ($t eq "-0" ? 0 : $t)}]
}

# findings: list of dicts {rule layer box net message}
proc report::finding_json {f} {
    json::write object \
        rule    [json::write string [dict get $f rule]] \
        layer   [json::write string [dict get $f layer]] \
        box     [json::write array {*}[lmap v [dict get $f box] { num $v }]] \
        net     [json::write string [dict get $f net]] \
        message [json::write string [dict get $f message]]
}

# res: dict check -> {status findings note}; meta: dict of strings
proc report::cell_json {cell meta res} {
    variable checks
    set cj {}
    set n 0
    foreach c $checks {
        if {![dict exists $res $c]} continue
        set r [dict get $res $c]
        set fl [dict get $r findings]
        incr n [llength $fl]
        lappend cj $c [json::write object \
            status   [json::write string [dict get $r status]] \
            findings [json::write array {*}[lmap f $fl { finding_json $f }]] \
            note     [json::write string [dict get $r note]]]
    }
    set m {}
    dict for {k v} $meta { lappend m $k [json::write string $v] }
    json::write indented 1
    return [json::write object cell [json::write string $cell] {*}$m \
                status [json::write string [expr {$n ? "findings" : "clean"}]] \
                findings $n \
                summary [json::write string [summary_line $cell $res]] \
                checks [json::write object {*}$cj]]
}

proc report::count {res} {
    set n 0
    dict for {c r} $res { incr n [llength [dict get $r findings]] }
    return $n
}

proc report::summary_line {cell res} {
    variable checks
    set n [count $res]
    set parts {}
    foreach c $checks {
        if {![dict exists $res $c]} continue
        set r [dict get $res $c]
        set k [llength [dict get $r findings]]
        switch -- [dict get $r status] {
            skip  { lappend parts "$c skipped" }
            error { lappend parts "$c ERROR" }
            default { if {$k} { lappend parts "$c $k" } }
        }
    }
    set ok [expr {$n == 0 ? "clean" : "$n finding[expr {$n == 1 ? "" : "s"}]"}]
    return "nodelint $cell: $ok[expr {[llength $parts] ? " ([join $parts {, }])" : ""}]"
}

# write text atomically (no half-written report is left behind)
proc report::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]; puts $f $text; close $f
    file rename -force $tmp $path
}

# Markdown table: one row per cell, one column per check ("ok", a count, "skip",
# "ERROR"), then the total
proc report::table {title cells results} {
    # the columns: the checks any of these cells has
    set checks [lmap c $report::checks { expr {[llength [lmap cell $cells { expr {[dict exists $results $cell $c] ? 1 : [continue]} }]] ? $c : [continue]} }]
    set t "# $title\n\n| cell | [join $checks { | }] | findings |\n|---|[string repeat ---| [llength $checks]]---|\n"
    set tot [dict create]
    foreach cell $cells {
        set res [dict get $results $cell]
        set row [list $cell]
        foreach c $checks {
            if {![dict exists $res $c]} { lappend row "-"; continue }
            set r [dict get $res $c]
            set k [llength [dict get $r findings]]
            dict incr tot $c $k
            lappend row [switch -- [dict get $r status] { skip {expr {"skip"}} error {expr {"ERROR"}} default { expr {$k ? $k : "ok"} } }]
        }
        lappend row [count $res]
        append t "| [join $row { | }] |\n"
    }
    set all 0
    set row [list "**all**"]
    foreach c $checks { set k [expr {[dict exists $tot $c] ? [dict get $tot $c] : 0}]; incr all $k; lappend row $k }
    lappend row $all
    append t "| [join $row { | }] |\n"
    return $t
}

# findings per rule id over all cells: dict rule -> {findings cells}
proc report::per_rule {cells results} {
    set pr [dict create]
    foreach cell $cells {
        set seen {}
        dict for {c r} [dict get $results $cell] {
            foreach f [dict get $r findings] {
                set id [dict get $f rule]
                if {![dict exists $pr $id]} { dict set pr $id {0 0} }
                lassign [dict get $pr $id] nf nc
                incr nf
                if {$id ni $seen} { incr nc; lappend seen $id }
                dict set pr $id [list $nf $nc]
            }
        }
    }
    return $pr
}

# Markdown: findings per rule id over all cells, with the run's description
# (no wall time or host facts: the file may be committed, e.g. reports/hd_findings.md)
proc report::rules_md {title intro cells results} {
    set pr [per_rule $cells $results]
    set md "# $title\n\n$intro\n\n| rule | findings | cells |\n|---|---|---|\n"
    foreach id [lsort [dict keys $pr]] {
        lassign [dict get $pr $id] a b
        append md "| $id | $a | $b |\n"
    }
    if {![dict size $pr]} { append md "| (none) | 0 | 0 |\n" }
    set skipped [dict create]
    foreach cell $cells {
        dict for {c r} [dict get $results $cell] {
            if {[dict get $r status] eq "skip"} { dict lappend skipped $c $cell }
        }
    }
    if {[dict size $skipped]} {
        append md "\nSkipped checks: "
        set parts {}
        dict for {c l} $skipped {
            set notes [lsort -unique [lmap cell $l { dict get $results $cell $c note }]]
            lappend parts "$c on [llength $l] cell[expr {[llength $l] == 1 ? "" : "s"}] ([join $notes {; }])"
        }
        append md "[join $parts {; }].\n"
    }
    return $md
}
