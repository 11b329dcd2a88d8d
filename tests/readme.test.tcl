# The README's own figures (issue 24): it quotes no measured figure (it names
# the report that holds one; tests/reports.test.tcl holds the reports), and
# the figures it does give, the cells' sites, widths and device sizes, are
# held to the LEF and the hand CDLs.

namespace eval rdm {
    variable readme $::root/README.md
    # figures with a unit of measure the README states as limits, stimuli or
    # design values (not measurements): each must keep its words around it
    variable stated {
        "0.1 ps" "0.001 fJ" "0.01 fF" "0.001 nW" "10 ps" "0.1225 ns" "8.66 fF" "2 ns"
        "2 %" "10 %" "5 %" "8 %" "4x"
    }
}
# the figures with a unit of measure in a text: list of {line figure}
proc rdm::measured_figures {text} {
    set out {}
    set n 0
    foreach l [split $text \n] {
        incr n
        foreach {m} [regexp -all -inline {(?:^|[^A-Za-z0-9_.])[0-9]+(?:\.[0-9]+)?(?:\s?(?:ps|ns|us|fF|pF|nW|uW|mW|fJ|pJ|kohm|mV|uV|uA|nA|MHz|GHz|min|%)|x)(?![A-Za-z0-9])} $l] {
            set f [string trimleft $m " (,;:/-|*"]
            if {$f in $rdm::stated} continue
            lappend out [list $n $f]
        }
    }
    return $out
}
test "readme: the README quotes no measured figure (a figure with a unit of measure is a stated limit, stimulus or design value)" {
    set bad [rdm::measured_figures [readfile $rdm::readme]]
    expect {![llength $bad]} "[llength $bad] figure(s): [join [lmap b [lrange $bad 0 9] {string cat "line [lindex $b 0]: [lindex $b 1]"}] {; }]"
}
test "damage: a README line quoting a delay or a ratio is flagged" {
    set bad [rdm::measured_figures "the cell switches in 102.3 ps, 0.55x the kit's\nwithin 10 % of its table"]
    expect {[llength $bad] == 2 && [lindex $bad 0 1] eq "102.3 ps" && [lindex $bad 1 1] eq "0.55x"} "got: $bad"
}

# --- the cell tables: sites and width from the LEF, device sizes from the CDL --
# rows of the README's tables whose first cell is one of our cells: list of
# {cell header cells}
proc rdm::cell_rows {text} {
    set out {}; set header {}
    foreach l [split $text \n] {
        if {![string match {|*} [string trim $l]]} { set header {}; continue }
        set f [lmap x [lrange [split [string trim $l] |] 1 end-1] {string trim $x}]
        if {![llength $header]} { set header $f; continue }
        if {[string match {---*} [lindex $f 0]]} continue
        set c [lindex $f 0]
        if {[file exists $::root/cells/$c/$c.lef]} { lappend out [list $c $header $f] }
    }
    return $out
}
# the problems of one row against its cell's LEF and CDL
proc rdm::row_problems {c header f} {
    set bad {}
    regexp {SIZE\s+([0-9.]+)\s+BY} [readfile $::root/cells/$c/$c.lef] -> w
    set cdl [readfile $::root/cells/$c/$c.cdl]
    set sizes [lsort -unique -real [lmap {- v} [regexp -all -inline -nocase {\s[wl]=([0-9.]+)} $cdl] {set v}]]
    foreach h $header v $f {
        switch -glob -- $h {
            "sites" { if {$v != round($w / 0.46)} { lappend bad "$c: sites $v, LEF [expr {round($w / 0.46)}]" } }
            "width um" { if {abs($v - $w) > 1e-6} { lappend bad "$c: width $v, LEF $w" } }
            "*W*" - "footer" - "precharge" - "keeper" - "inverter n/p" {
                set xs [regexp -all -inline {[0-9]+\.[0-9]+} $v]
                # a diode given as its sides: their product and perimeter are the CDL's
                if {[llength $xs] == 2 && [regexp {area=([0-9.]+)\s+perim=([0-9.]+)} $cdl -> ar pe]} {
                    lassign $xs a b
                    if {abs($a*$b - $ar) < 1e-6 && abs(2*($a+$b) - $pe) < 1e-6} continue
                }
                foreach x $xs {
                    set hit 0
                    foreach y $sizes { if {abs($x - $y) < 1e-6} { set hit 1 } }
                    if {!$hit} { lappend bad "$c: $h $x is no W or L of cells/$c/$c.cdl" }
                }
            }
        }
    }
    return $bad
}
test "readme: every cell row's sites and width are its LEF's, every device size in it a W or L of its hand CDL" {
    set rows [rdm::cell_rows [readfile $rdm::readme]]
    expect {[llength $rows] >= 35} "only [llength $rows] cell rows found"
    set bad {}
    foreach r $rows { lappend bad {*}[rdm::row_problems {*}$r] }
    expect {![llength $bad]} "[llength $bad] problem(s): [join [lrange $bad 0 5] {; }]"
}
test "damage: a README cell row with its width doubled or a pfet width doubled is flagged" {
    set rows [rdm::cell_rows [readfile $rdm::readme]]
    set r [lsearch -index 0 -inline $rows inv_2]
    lassign $r c header f
    set wi [lsearch $header "width um"]; set pi [lsearch -glob $header "pfet W*"]
    set g $f; lset g $wi [format %.2f [expr {2 * [lindex $f $wi]}]]
    expect {[llength [rdm::row_problems $c $header $g]] == 1} "width doubled: [rdm::row_problems $c $header $g]"
    set g $f; lset g $pi "4.00"
    expect {[llength [rdm::row_problems $c $header $g]] == 1} "pfet doubled: [rdm::row_problems $c $header $g]"
}
