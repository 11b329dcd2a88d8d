# Check 4, abutment: cells placed side by side in every orientation and in rows
# mirrored top-bottom, checked by Magic drc(full) and the kit's KLayout deck
# (feol, beol, offgrid) through flow/drc.tcl's composite machinery
# (flow/drc_magic.tcl).  Every error is given to the pair and orientation it sits
# at (nodelint/checks/abut_locate.tcl) and becomes a finding of each cell in it.
#   abutment::self_rows CELL ?TAP?   rows for one cell: |T C C T|, |T C C~ T|,
#                                    |T C~ C T|, |T C~ C~ T| (C~ mirrored left-right);
#                                    rows alternate top-bottom, so top meets top
#                                    and bottom meets bottom; a tap on each side
#                                    keeps every diffusion within the latch-up
#                                    distance of a tap
#   abutment::pair_rows CELLS TAP    every ordered pair in all four left/right
#                                    orientation pairs (as flow/drc.tcl abut)
#   abutment::run NAME ROWS DIR ?GDS WIDTHS HEIGHT?  -> dict cell -> findings
source [file dirname [info script]]/abut_locate.tcl
source [file dirname [info script]]/../../flow/util.tcl
namespace eval abutment {}

proc abutment::self_rows {c {tap ""}} {
    set rows {}
    foreach oa {N FN} {
        foreach ob {N FN} {
            set row {}
            if {$tap ne ""} { lappend row [list $tap N] }
            lappend row [list $c $oa] [list $c $ob]
            if {$tap ne ""} { lappend row [list $tap N] }
            lappend rows $row
        }
    }
    return $rows
}

proc abutment::pair_rows {cells tap} {
    set rows {}
    foreach oa {N FN} {
        foreach ob {N FN} {
            foreach a $cells {
                set row [list [list $tap N]]
                foreach b $cells { lappend row [list $a $oa] [list $b $ob] [list $tap N] }
                lappend rows $row
            }
        }
    }
    return $rows
}

# run the composite; returns {line magic klayout seconds findings}, findings a
# dict cell -> list of finding dicts
proc abutment::run {name rows dir {gds {}} {widths {}} {height {}}} {
    global nlroot
    file mkdir $dir
    set rf $dir/$name.rows
    set f [open $rf w]; puts $f $rows; close $f
    set saved [array get ::env NL_DRC_*]
    set ::env(NL_DRC_DIR) $dir
    if {[llength $gds]} {
        set ::env(NL_DRC_GDS) $gds
        set ::env(NL_DRC_WIDTHS) $widths
        set ::env(NL_DRC_HEIGHT) $height
    }
    set t0 [clock milliseconds]
    catch {exec tclsh $nlroot/flow/drc.tcl rows $name $rf 2>@1} out
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach k [array names ::env NL_DRC_*] { unset ::env($k) }
    array set ::env $saved
    set line [lindex [split $out \n] 0]
    if {![regexp {^DRC \S+ magic (\d+) klayout (\d+)} $line -> nm nk]} {
        error "abutment: composite $name did not run: [lindex [split $out \n] end] (see $dir)"
    }
    return [list $line $nm $nk $dt [findings $dir $name $nm $nk]]
}

# results of a composite already checked (by make's flow/drc.tcl abut)
proc abutment::reuse {name dir} {
    set nm [llength [split [string trim [read_all $dir/$name.magic_drc.txt]] \n]]
    if {[string trim [read_all $dir/$name.magic_drc.txt]] eq ""} { set nm 0 }
    lassign [lyrdb_summary $dir/$name.lyrdb] nk
    set line "DRC $name magic $nm klayout $nk (results of make's composite reused)"
    return [list $line $nm $nk 0 [findings $dir $name $nm $nk]]
}

proc abutment::read_all {p} { set f [open $p]; set t [read $f]; close $f; return $t }

proc abutment::findings {dir name nm nk} {
    set fnd [dict create]
    if {$nm || $nk} {
        set groups [dict create]
        foreach e [abut::locate $dir $name] {
            set key [list [dict get $e deck] [dict get $e rule] [dict get $e where]]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create box [dict get $e box] cells [dict get $e cells] n 0]
            }
            dict set groups $key n [expr {[dict get $groups $key n] + 1}]
        }
        dict for {key g} $groups {
            lassign $key deck rule where
            set n [dict get $g n]
            set msg "$deck: $rule at $where[expr {$n > 1 ? " (x$n)" : ""}]"
            set fd [dict create rule NL.abut.$deck layer "" box [dict get $g box] net "" message $msg]
            foreach c [lsort -unique [dict get $g cells]] { dict lappend fnd $c $fd }
        }
    }
    return $fnd
}
