# Run nodelint's composite engine on a test set and write every located error
# ("deck rule @ where box", one a line, sorted) for the equivalence test.
#   tclsh composite_eq.tcl pairs PARTS OUT CELL...        every ordered pair with our tap
#                                                        (cells from build/<c>/<c>.mag/.gds)
#   tclsh composite_eq.tcl self PARTS OUT GDS LEF TAP CELL...  each cell with itself between
#                                                        taps, a group per cell (cells from GDS,
#                                                        sizes from the LEF)
#   tclsh composite_eq.tcl ref OUT CELL...               the pairs through flow/drc.tcl rows
#                                                        (one Magic, one KLayout run: the reference)
set root [file normalize [file dirname [info script]]/../..]
source $root/tech/tech.tcl
source $root/nodelint/checks/layers.tcl
source $root/nodelint/checks/abutment.tcl
package require json::write
source $root/nodelint/composite.tcl

proc mag_w {c} {
    set f [open $::root/build/$c/$c.mag]; set t [read $f]; close $f
    regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> a b x y
    return [expr {($x - $a) * 0.005}]
}
# the findings nodelint reports (cell: message), one a line, sorted
proc write_findings {path fnd} {
    set lines {}
    dict for {c fl} $fnd { foreach f $fl { lappend lines "$c: [dict get $f message]" } }
    set f [open $path w]; puts $f [join [lsort $lines] \n]; close $f
}
proc write_errors {path errors} {
    set lines [lmap e $errors {
        set _ "[dict get $e deck] [dict get $e rule] @ [dict get $e where] [lmap v [dict get $e box] { format %.3f $v }]"
    }]
    set f [open $path w]; puts $f [join [lsort $lines] \n]; close $f
}

lassign $argv mode
switch -- $mode {
    pairs {
        lassign $argv - parts out
        set cells [lrange $argv 3 end]
        set src [dict create]; set w [dict create]
        foreach c [concat $cells tap] {
            dict set src $c [dict create mag $root/build/$c/$c.mag gds $root/build/$c/$c.gds]
            dict set w $c [mag_w $c]
        }
        set r [composite::run eq [list [abutment::pair_rows $cells tap $w [rules::kit lu.tap.reach]]] [file dirname $out]/work_$parts $src $w $tpl::height $parts $parts]
        write_errors $out [dict get $r errors]
        write_findings [file rootname $out].findings [dict get $r findings]
    }
    self {
        lassign $argv - parts out gds lef tap
        set cells [lrange $argv 6 end]
        set src [dict create]; set w [dict create]; set groups {}
        set f [open $lef]; set t [read $f]; close $f
        foreach c [concat $cells $tap] {
            if {![regexp "MACRO $c\n.*?SIZE (\\S+) BY (\\S+) ;" $t -> cw H]} { puts stderr "$lef: no SIZE of $c"; exit 1 }
            dict set w $c $cw
            dict set src $c [dict create mag "" gds $gds]
        }
        foreach c $cells { lappend groups [abutment::self_rows $c $tap] }
        set r [composite::run eq $groups [file dirname $out]/work_$parts $src $w $H $parts $parts]
        write_errors $out [dict get $r errors]
        write_findings [file rootname $out].findings [dict get $r findings]
    }
    ref {
        lassign $argv - out
        set cells [lrange $argv 2 end]
        set dir [file dirname $out]/ref
        file mkdir $dir
        set w [dict create]
        foreach c [concat $cells tap] { dict set w $c [mag_w $c] }
        set f [open $dir/rows w]; puts $f [abutment::pair_rows $cells tap $w [rules::kit lu.tap.reach]]; close $f
        set env(NL_DRC_DIR) $dir
        catch {exec tclsh $root/flow/drc.tcl rows ref $dir/rows 2>@1} log
        if {![regexp {DRC ref magic} $log]} { puts stderr "ref: $log"; exit 1 }
        # Magic's tiles cut and joined as the engine does
        set errs {}; set tiles {}
        foreach e [abut::locate $dir ref] {
            if {[dict get $e deck] eq "magic"} { lappend tiles [list [dict get $e rule] [dict get $e box]] } else { lappend errs $e }
        }
        foreach t [composite::merge_tiles [composite::cut_tiles $tiles]] {
            lappend errs [dict create deck magic rule [lindex $t 0] where - box [lindex $t 1]]
        }
        write_errors $out $errs
    }
}
