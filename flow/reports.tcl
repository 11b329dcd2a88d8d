# Every committed report, the command that makes it and what CI re-measures of
# it (issue 24): the one table.  tests/reports.test.tcl holds every report
# file of the tree to a row here, compares each report make check regenerates
# with the committed one figure by figure (flow/figures.tcl), and holds the
# README's list of reports to `tclsh flow/reports.tcl -md`.
#
# coverage
#   full     make check writes the report again into build/ (BUILD) and every
#            figure of the committed one must be the same (flow/figures.tcl)
#   partial  CI re-measures the figures WHAT names (the test named there);
#            the others are not re-measured, and the report says so in its
#            first lines
#   none     CI re-measures none (WHAT says why); the report says so in its
#            first lines
#
#   tclsh flow/reports.tcl -md     the README's table
namespace eval reports {
    # path (glob)  made by  coverage  BUILD (full) / what (partial, none)
    variable table {
        reports/compare_hd.md {make views (char/compare.tcl)} full
            build/reports/compare_hd.md
        datasheets/*.md {make datasheets (char/datasheet.tcl)} full
            build/reports/datasheets/%.md
        char/reports/array_tt.md {make char-array (char/array/array_char.tcl)} full
            build/char/array/array_tt.md
        char/reports/array_ss.md {make char-array (char/array/array_char.tcl)} full
            build/char/array/array_ss.md
        char/reports/domino_area.md {make (char/domino/area.tcl)} full
            build/reports/domino_area.md
        char/reports/domino_tt.md {make domino (char/domino/run.tcl bench + report)} partial
            {dor4_1 as built at tt: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner)}
        char/reports/domino_ss.md {make domino (char/domino/run.tcl bench + report)} partial
            {dor4_1 as built at ss: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner)}
        char/reports/domino_ff.md {make domino (char/domino/run.tcl bench + report)} partial
            {dor4_1 as built at ff: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner)}
        char/reports/domino_hold.md {make domino (char/domino/run.tcl bench + report)} partial
            {dor4_1 as built at hold: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner)}
        reports/blocks.md {make gcd gcd-hd gcd-step gcd-step-hd blocks-report (block/gcd/report.tcl)} partial
            {the nodelint column of the gcd section (make gcd, the CI design; tests/reports.test.tcl); the sky130_fd_sc_hd column and the gcd_step section are not re-measured by CI (three more ORFS runs)}
        block/rf32x16/bl_hold.md {tclsh block/rf32x16/bl_hold.tcl (make macro-spice)} partial
            {the bound (max high phase) and its corner, re-simulated at and past it (tests/bl_hold.test.tcl); the per-corner table is not re-measured}
        block/rf32x16/report.md {make macro macro-hd macro-spice} none
            {the full 32x16 macro, its kit-built twin and its transistor-level benches take longer than CI's hour; CI builds the 8x4 (make macro-ci)}
        char/reports/dor4_pareto.md {tclsh char/domino/pareto.tcl dor4_1 or4_1 dor4_pareto.md dor4_variants.tcl} none
            {15 layout variants of dor4_1 built, extracted and simulated: a design study, not a view}
        reports/hd_findings.md {make nodelint-hd} none
            {nodelint on every sky130_fd_sc_hd cell (UNMET hd-lint-speed)}
        reports/latch_write.md {tclsh char/latch_write.tcl (notes of the runs)} none
            {notes of the write bench runs and of schematics that were not drawn; the write fault itself is re-simulated by tests/views.test.tcl (case c-latch-driver)}
        block/rowtest/report.md {notes (make block writes its figures: build/block/rowtest/result.txt)} none
            {a description of the block and its flow, with no figure of a run; make block's figures are gated by tests/block.test.tcl}
        reports/char_notes.md {notes} none
            {how the characterization works; its timings are of single runs on a loaded machine}
    }
}

# the rows as dicts: path made coverage what
proc reports::rows {} {
    variable table
    set out {}
    foreach {p made cov what} $table { lappend out [dict create path $p made $made coverage $cov what $what] }
    return $out
}
# the row of a report file (relative path), "" if none
proc reports::row_of {rel} {
    foreach r [rows] { if {[string match [dict get $r path] $rel]} { return $r } }
    return ""
}
# the build file a full row regenerates for a report file
proc reports::build_of {r rel} {
    set b [dict get $r what]
    if {[string match *%* $b]} { return [string map [list % [file rootname [file tail $rel]]] $b] }
    return $b
}
# the first lines a partial or none report carries, so that a reader sees it
proc reports::banner {r} {
    set c [dict get $r coverage]
    if {$c eq "full"} { return "" }
    return [expr {$c eq "none" ? "> Not re-measured by CI" : "> Partly re-measured by CI"}]
}
# the banner line a generator writes under its report's title ("" for a
# report CI re-measures in full)
proc reports::banner_line {rel} {
    set r [row_of $rel]
    if {$r eq "" || [banner $r] eq ""} { return "" }
    return "[banner $r]: [dict get $r what] (flow/reports.tcl)."
}
# TEXT (a report, its title first) with REL's banner line under the title
proc reports::stamp {text rel} {
    set b [banner_line $rel]
    if {$b eq ""} { return $text }
    set lines [split $text \n]
    return [join [concat [lrange $lines 0 0] [list "" $b] [lrange $lines 1 end]] \n]
}
# the README's table
proc reports::md {} {
    set out [list "| report | made by | CI re-measures |" "|---|---|---|"]
    foreach r [rows] {
        set c [dict get $r coverage]
        set what [expr {$c eq "full" ? "every figure (make check writes it again; tests/reports.test.tcl compares)" : "[expr {$c eq "none" ? "nothing: " : ""}][dict get $r what]"}]
        lappend out "| `[dict get $r path]` | [dict get $r made] | $what |"
    }
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "-md"} { puts [reports::md]; exit 0 }
    # -stamp REL FILE: FILE (written for report REL) with REL's banner, in place
    if {[lindex $argv 0] eq "-stamp" && [llength $argv] == 3} {
        lassign $argv - rel file
        if {[reports::row_of $rel] eq ""} { puts stderr "reports: $rel: no row in flow/reports.tcl"; exit 2 }
        if {![file exists $file]} { puts stderr "reports: $file: missing"; exit 2 }
        set f [open $file]; set t [read $f]; close $f
        set f [open $file.tmp w]; puts -nonewline $f [reports::stamp $t $rel]; close $f
        file rename -force $file.tmp $file
        exit 0
    }
    puts stderr "usage: tclsh flow/reports.tcl -md | -stamp REL FILE"; exit 2
}
