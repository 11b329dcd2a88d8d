#!/usr/bin/env tclsh
# One-page datasheet per cell: DIR/<cell>.md + DIR/<cell>.png (KLayout picture)
#   tclsh char/datasheet.tcl ?-nopng? DIR CELL...
# (-nopng: the pages only, no KLayout picture: make check's regeneration,
# which tests/reports.test.tcl compares with the committed pages)
# Reads the spec, the per-cell Liberty at every corner (char::corners; the
# pin and arc tables show tt_025C_1v80 and ss_100C_1v60, the corner table all),
# the LEF size and, where the cell has a kit neighbour, its row of
# reports/compare_hd.md.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/libcmp.tcl
source $here/dont_use.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set png 1
if {[lindex $argv 0] eq "-nopng"} { set png 0; set argv [lrange $argv 1 end] }
if {[llength $argv] < 2} { puts stderr "usage: tclsh char/datasheet.tcl ?-nopng? DIR CELL..."; exit 2 }
set argv [lassign $argv dir]
set corners {tt_025C_1v80 ss_100C_1v60}

# truth table of the outputs over the inputs (functions without state, <= 3 inputs;
# beyond, the function line says it on one page)
proc truth {S} {
    set ins [char::inputs $S]; set outs [char::outputs $S]
    if {[llength $ins] > 3} { return {} }
    foreach o $outs {
        set f [char::pinopt $S $o -function]
        if {[regexp {IQ} $f] || $f eq "none" || [char::pinopt $S $o -three_state] ne ""} { return {} }
        set e [string map {& && | ||} $f]
        foreach p [lsort -decreasing [concat $ins]] { regsub -all "\\m$p\\M" $e "\$v($p)" e }
        dict set ex $o $e
    }
    set t {}
    lappend t "| [join [concat $ins $outs] { | }] |" "|[string repeat ---| [llength [concat $ins $outs]]]"
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set row {}
        set i 0
        foreach p $ins { set v($p) [expr {($k >> ([llength $ins]-1-$i)) & 1}]; lappend row $v($p); incr i }
        foreach o $outs { lappend row [expr [dict get $ex $o] ? 1 : 0] }
        lappend t "| [join $row { | }] |"
    }
    return $t
}

# an output's function as the Liberty and the Verilog model have it
proc function_words {S o} {
    set f [char::pinopt $S $o -function]
    set ts [char::pinopt $S $o -three_state]
    if {[llength [dict get $S domino]] && [lindex [dict get $S domino] 1] eq $o} {
        lassign [dict get $S domino] clk - ev
        return "$o = 0 while $clk is low; while $clk is high $o rises when $ev is 1 and keeps 1 until $clk falls (no Liberty function: inputs may only rise during evaluation)"
    }
    if {$ts eq "1"} { return "$o never driven (released, high-Z)" }
    if {$ts ne ""} { return "$o = $f, released (high-Z) while $ts" }
    return "$o = $f"
}

proc mid {g} { lsearch $g 3 }

# one row per corner: the mean leakage and the first arc's delays at the table
# centre (the slowest corner is read here, not assumed: temperature inversion)
proc corner_table {S T L} {
    set arcs [lmap a [dict get $S arcs] {expr {[dict get $a caponly] || [dict get $a like] ne "" ? [continue] : $a}}]
    set a0 [lindex $arcs 0]
    set g [dict get $S grid]
    set t [list "| corner | leakage nW (mean over the input states, .op) |[expr {[llength $arcs] ? " [dict get $a0 from]->[dict get $a0 to] rise / fall ps (table centre) |" : ""}]" \
               "|---|---|[expr {[llength $arcs] ? "---|" : ""}]"]
    foreach k [dict keys $char::corners] {
        regexp {\n    cell_leakage_power : (\S+);} [dict get $T $k] -> x
        set row "| $k | [format %.3g $x] |"
        if {[llength $arcs]} {
            set d {}
            foreach rf {rise fall} {
                set key [list [dict get $a0 to] [dict get $a0 from] cell_$rf 0]
                lappend d [expr {[dict exists [dict get $L $k] tables $key] ? [format %.1f [expr {[lindex [dict get [dict get $L $k] tables $key] [mid $g] [mid $g]]*1000}]] : "-"}]
            }
            append row " [join $d { / }] |"
        }
        lappend t $row
    }
    return $t
}
set cmp {}
if {[file exists $char::root/reports/compare_hd.md]} {
    foreach l [split [char::readfile $char::root/reports/compare_hd.md] \n] {
        if {[regexp {^\| (\S+) / (\S+) \|} $l -> o k]} { dict set cmp $o [list $k $l] }
    }
    set cmphdr [lindex [regexp -inline -line {^\| ours / kit .*$} [char::readfile $char::root/reports/compare_hd.md]] 0]
}

if {[catch {
    file mkdir $dir
    foreach c $argv {
        set S [char::load_spec $c]
        lassign [char::lef_size $c] w h
        array unset L; array unset T
        foreach k [dict keys $char::corners] {
            set p $char::root/cells/$c/${c}_$k.lib
            if {![file exists $p]} { error "datasheet: $p: missing" }
            set T($k) [char::readfile $p]
            set L($k) [dict get [char::lib_parse $T($k)] $c]
        }
        set md {}
        lappend md "# $c" "" "[dict get $S describe]" ""
        lappend md "!\[$c layout\]($c.png)" ""
        lappend md "Size [format %.2f $w] x [format %.2f $h] um, area [format %.2f [expr {$w*$h}]] um2 ([expr {round($w/0.46)}] sites of 0.46 um, 16 tracks)."
        if {[dict get $S physical] eq "antenna"} {
            lappend md "Physical cell (antenna): LEF CLASS CORE ANTENNACELL with ANTENNADIFFAREA on [join [char::inputs $S] {, }]; in the Liberty an input pin with its capacitance, no function (as the kit's diode_2)."
        } elseif {[dict get $S physical] ne ""} { lappend md "Physical cell ([dict get $S physical]): dont_touch in the Liberty." }
        if {[dict exists $char::dont_use $c]} { lappend md "dont_use in the Liberty: [dict get $char::dont_use $c] (char/dont_use.tcl)." }
        lappend md ""
        set outs [char::outputs $S]
        if {[llength $outs]} {
            lappend md "Function: [join [lmap o $outs {function_words $S $o}] {; }]."
            if {[llength [dict get $S latch]]} { lappend md "State IQ: a latch, enable [lindex [dict get $S latch] 2], data [lindex [dict get $S latch] 3]." }
            set tt [truth $S]
            if {[llength $tt]} { lappend md "" {*}$tt }
            lappend md ""
        }
        # pins
        set ins [char::inputs $S]
        if {[llength $ins]} {
            lappend md "| input | C tt fF (rise/fall) | C ss fF |" "|---|---|---|"
            foreach p $ins {
                set r {}
                foreach k $corners {
                    set cr [expr {[dict exists $L($k) caps $p rise] ? [dict get $L($k) caps $p rise]*1000 : 0}]
                    set cf [expr {[dict exists $L($k) caps $p fall] ? [dict get $L($k) caps $p fall]*1000 : 0}]
                    lappend r [format "%.2f / %.2f" $cr $cf]
                }
                lappend md "| $p[expr {[char::pinopt $S $p -clock] ? { (clock)} : {}}] | [join $r { | }] |"
            }
            lappend md ""
        }
        # key delays and energies at the table centre
        set g [dict get $S grid]
        set arcs [lmap a [dict get $S arcs] {expr {[dict get $a caponly] || [dict get $a like] ne "" ? [continue] : $a}}]
        if {[llength $arcs]} {
            set sl [lindex $char::slews 3]; set ld [expr {[lindex $char::loadbase 3]*[dict get $S drive]}]
            lappend md "Table centre: input slew $sl ns, load [char::fmt [expr {$ld*1000}]] fF (tables: 7 slews 0.01-1.5 ns x 7 loads [char::fmt [expr {[lindex $char::loadbase 0]*[dict get $S drive]*1000}]]-[char::fmt [expr {[lindex $char::loadbase end]*[dict get $S drive]*1000}]] fF[expr {[llength $g] < 7 ? ", 5 x 5 of them" : ""}])." ""
            lappend md "| arc | edge | delay tt ps | delay ss ps | transition tt ps | internal energy tt fJ | internal energy ss fJ |" "|---|---|---|---|---|---|---|"
            set seen [dict create]
            foreach a [lrange $arcs 0 3] {
                set from [dict get $a from]; set to [dict get $a to]
                # the n-th arc between the same pins is the n-th timing group
                set n [expr {[dict exists $seen $from,$to] ? [dict get $seen $from,$to] : 0}]
                dict set seen $from,$to [expr {$n + 1}]
                set cond [join [lmap {p v} [dict get $a when] {string cat $p=$v}] ,]
                # the condition only tells apart arcs between the same pins (xor, a mux's select)
                set same [llength [lmap b $arcs {expr {[dict get $b from] eq $from && [dict get $b to] eq $to ? 1 : [continue]}}]]
                set lbl [expr {$cond eq "" || $same < 2 ? "$from->$to" : "$from->$to ($cond)"}]
                foreach oe {rise fall} {
                    set k [list $to $from cell_$oe $n]
                    if {![dict exists $L(tt_025C_1v80) tables $k]} continue
                    set m [mid $g]
                    set v {}
                    foreach q [list "tt_025C_1v80 cell_$oe" "ss_100C_1v60 cell_$oe" "tt_025C_1v80 ${oe}_transition" "tt_025C_1v80 ${oe}_power" "ss_100C_1v60 ${oe}_power"] {
                        lassign $q kk tbl
                        lappend v [format %.1f [expr {[lindex [dict get $L($kk) tables [list $to $from $tbl $n]] $m $m]*1000}]]
                    }
                    set ty [dict get $a type]
                    if {[llength [dict get $S domino]] && $from eq [lindex [dict get $S domino] 0]} { set ty [expr {$oe eq "rise" ? "rising_edge" : "falling_edge"}] }
                    lappend md "| $lbl $ty | $oe | [join $v { | }] |"
                }
            }
            if {[llength [dict get $S arcs]] > [llength [lrange $arcs 0 3]]} { lappend md "" "(first arcs shown; every arc is in cells/$c/${c}_<corner>.lib)" }
            lappend md ""
        }
        if {[llength [dict get $S latch]]} {
            lassign [dict get $S latch] - - en d
            set cl {}
            foreach k $corners {
                set x {}
                foreach n {0 1} {
                    foreach de {rise fall} {
                        set key [list $d $en ${de}_constraint $n]
                        if {[dict exists $L($k) tables $key]} {
                            set tb [dict get $L($k) tables $key]
                            set m [expr {[llength $tb]/2}]
                            lappend x [format %.0f [expr {[lindex $tb $m [expr {[llength [lindex $tb $m]]/2}]]*1000}]]
                        }
                    }
                }
                if {[llength $x] == 4} { lappend cl "[lindex [split $k _] 0]: setup [lindex $x 0] / [lindex $x 1] ps, hold [lindex $x 2] / [lindex $x 3] ps" }
            }
            if {[llength $cl]} { lappend md "Setup and hold of $d to the falling $en (data rise / fall, table centre: $d through [dict get $S driver], $en ramp 0.1225 ns; char/seq.tcl): [join $cl {; }]." "" }
            set pw {}
            foreach k $corners {
                if {[regexp {min_pulse_width_high : ([0-9.eE+-]+);} [char::readfile $char::root/cells/$c/${c}_$k.lib] -> w]} { lappend pw "[lindex [split $k _] 0] [format %.1f [expr {$w*1000}]] ps" }
            }
            if {[llength $pw]} { lappend md "Minimum $en pulse (high, at the pin; $en through [dict get $S clock_driver], $d through [dict get $S driver]): [join $pw {; }]." "" }
        }
        if {[llength [dict get $S domino]]} {
            set clk [lindex [dict get $S domino] 0]
            set wl {}
            foreach pw [char::win_arcs $S] {
                set p [lindex $pw 0]
                foreach k $corners {
                    set x {}
                    foreach de {fall fall rise rise} n {0 1 0 1} {
                        set key [list $p $clk ${de}_constraint $n]
                        if {[dict exists $L($k) tables $key]} { lappend x [format %.0f [expr {[lindex [dict get $L($k) tables $key] 0 0]*1000}]] }
                    }
                    if {[llength $x] == 4} { lappend wl "$p [lindex [split $k _] 0]: [join $x { / }]" }
                }
            }
            if {[llength $wl]} { lappend md "Input windows to $clk in ps (setup_rising / hold_rising of a falling input, setup_falling / hold_falling of a rising input; char/window.tcl): [join $wl {; }]." "" }
        }
        if {[dict exists $S ff] && [llength [dict get $S ff]]} {
            # flip-flop constraints at the table centre (constrained pin's and
            # related pin's slew), rise / fall constraint; pulse widths
            set seen [dict create]
            foreach q [dict get $S seq] {
                if {[dict get $q kind] ne "constraint"} continue
                set pin [dict get $q pin]; set rel [dict get $q related]
                foreach chk [dict get $q checks] {
                    set n [expr {[dict exists $seen $pin] ? [dict get $seen $pin] : 0}]
                    dict set seen $pin [expr {$n + 1}]
                    set cl {}
                    foreach k $corners {
                        set x {}
                        foreach de {rise fall} {
                            set key [list $pin $rel ${de}_constraint $n]
                            if {[dict exists $L($k) tables $key]} {
                                set tb [dict get $L($k) tables $key]
                                set mi [expr {[llength $tb] / 2}]
                                lappend x [format %.1f [expr {[lindex $tb $mi $mi]*1000}]]
                            }
                        }
                        if {[llength $x]} { lappend cl "[lindex [split $k _] 0] [join $x { / }] ps" }
                    }
                    if {[llength $cl]} { lappend md "- $chk of $pin to the [dict get $q edge] $rel (rise / fall constraint, table centre): [join $cl {; }]" }
                }
            }
            foreach q [dict get $S seq] {
                if {[dict get $q kind] ne "pulse"} continue
                set pin [dict get $q pin]; set lvl [dict get $q level]
                set cl {}
                foreach k $corners {
                    set b [string first "\n    pin ($pin) \{" $T($k)]
                    if {$b >= 0 && [regexp "min_pulse_width_$lvl : (\\S+);" [string range $T($k) $b end] -> w]} { lappend cl "[lindex [split $k _] 0] [format %.1f [expr {$w*1000}]] ps" }
                }
                if {[llength $cl]} { lappend md "- shortest $lvl pulse on $pin that writes both values: [join $cl {; }]" }
            }
            if {[llength [dict get $S seq]]} { lappend md "" }
        }
        if {[llength [dict get $S clock]]} {
            set a0 [lindex [dict get $S arcs] 0]
            set bal {}
            foreach k $corners {
                set x {}
                foreach rf {rise fall} { lappend x [expr {[lindex [dict get $L($k) tables [list [dict get $a0 to] [dict get $a0 from] cell_$rf 0]] [mid $g] [mid $g]]*1000}] }
                lappend bal [format "%s %.1f / %.1f ps (%.3f)" [lindex [split $k _] 0] {*}$x [expr {[lindex $x 0]/[lindex $x 1]}]]
            }
            lappend md "Clock cell: pfets sized for equal rise and fall delay at tt (limit 1 +- [dict get $S clock balance], char/balance.tcl); [dict get $a0 from]->[dict get $a0 to] rise / fall at the table centre: [join $bal {; }]." ""
        }
        lappend md {*}[corner_table $S [array get T] [array get L]] ""
        if {[dict exists $cmp $c]} {
            lassign [dict get $cmp $c] k row
            lappend md "Beside sky130_fd_sc_hd__$k (both extracted, same slew and load, one ngspice session; reports/compare_hd.md):" ""
            lappend md $cmphdr "|---|---|---|---|---|---|---|---|---|---|---|---|---|" $row ""
        } elseif {[dict get $S nearest_hd] ne ""} {
            lappend md "Nearest kit cell: [dict get $S nearest_hd] (no side-by-side measurement)." ""
        }
        lappend md "Views: cells/$c/$c.lef, cells/$c/${c}_{[join [dict keys $char::corners] ,]}.lib, lib/nodelint.v. Generated by \`make\` (char/datasheet.tcl)."
        char::writefile $dir/$c.md "[join $md \n]\n"
        set gds $char::root/build/$c/$c.gds
        if {$png && [catch {exec klayout -zz -r $char::root/char/render.py -rd gds=$gds -rd out=$dir/$c.png -rd width=[expr {max(160, min(480, round($w*60)))}]} err]} {
            error "datasheet: $c: KLayout render failed: [lindex [split $err \n] 0]"
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
puts "datasheet: [llength $argv] pages in $dir"
