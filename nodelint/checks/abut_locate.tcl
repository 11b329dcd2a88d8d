# Name the cell pair and orientation behind each DRC error of a composite
# written by flow/drc_magic.tcl (which leaves <name>.place beside the results).
#   abut::locate OUT NAME   -> list of dicts {deck rule box where cells}
#   abut::describe OUT NAME -> one line per distinct (deck, rule, where)
# An error box is given to the instance holding its centre; if the box lies within
# `near` um of (touching) that instance's side, it belongs to the pair across that side
# (left/right neighbours in the row, or the mirrored row above/below).
namespace eval abut {
    variable near 0.01
}

proc abut::read_place {path} {
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set scale [lindex [lindex $lines 0] 1]
    set insts {}
    foreach l [lrange $lines 1 end] { lappend insts $l }
    return [list $scale $insts]
}

proc abut::orient_name {orient flipv} {
    set h [expr {$orient eq "FN" ? "mirrored left-right" : "normal"}]
    return [expr {$flipv ? "$h, row mirrored top-bottom" : $h}]
}

proc abut::inst_name {i} {
    lassign $i r col c orient
    return "$c $orient"
}

# the instance(s) an error box at (x1 y1 x2 y2) um belongs to
proc abut::where {insts box} {
    variable near
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    set home ""
    foreach i $insts {
        lassign $i r col c orient ix1 iy1 ix2 iy2 fv
        if {$cx >= $ix1 - 1e-6 && $cx <= $ix2 + 1e-6 && $cy >= $iy1 - 1e-6 && $cy <= $iy2 + 1e-6} { set home $i; break }
    }
    if {$home eq ""} { return [list "outside every cell" {}] }
    lassign $home r col c orient ix1 iy1 ix2 iy2 fv
    set rowtxt [expr {$fv ? "row mirrored top-bottom" : "row normal"}]
    # side neighbours
    set left ""; set right ""; set vert {}
    foreach i $insts {
        lassign $i r2 col2 c2 o2 jx1 jy1 jx2 jy2
        if {$r2 == $r && $col2 == $col - 1} { set left $i }
        if {$r2 == $r && $col2 == $col + 1} { set right $i }
        if {abs($r2 - $r) == 1 && $jx1 < $x2 + $near && $jx2 > $x1 - $near} {
            if {($r2 > $r && $y2 > $iy2 - $near) || ($r2 < $r && $y1 < $iy1 + $near)} { lappend vert $i }
        }
    }
    if {$left ne "" && $x1 < $ix1 + $near} {
        return [list "pair [inst_name $left] | [inst_name $home] ($rowtxt)" [list [lindex $left 2] $c]]
    }
    if {$right ne "" && $x2 > $ix2 - $near} {
        return [list "pair [inst_name $home] | [inst_name $right] ($rowtxt)" [list $c [lindex $right 2]]]
    }
    if {[llength $vert]} {
        set v [lindex $vert 0]
        return [list "rows: [inst_name $home] ($rowtxt) against [inst_name $v] in the row [expr {[lindex $v 0] > $r ? "above" : "below"}]" [list $c [lindex $v 2]]]
    }
    return [list "inside [inst_name $home] ($rowtxt)" [list $c]]
}

proc abut::lyrdb_items {path top} {
    set f [open $path]; set x [read $f]; close $f
    set out {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $x] {
        regexp {<category>'?([^<']*)'?</category>} $item -> cat
        regexp {<cell>([^<]*)</cell>} $item -> cell
        set nums {}
        foreach {- v} [regexp -all -inline {<value>([^<]*)</value>} $item] {
            foreach n [regexp -all -inline {[-0-9.eE]+} [regsub {^[a-z-]+:} $v ""]] { lappend nums $n }
        }
        set xs {}; set ys {}
        foreach {a b} $nums { lappend xs $a; lappend ys $b }
        if {![llength $xs]} continue
        set xs [lsort -real $xs]; set ys [lsort -real $ys]
        lappend out [list $cat $cell [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]]
    }
    return $out
}

proc abut::locate {out name} {
    lassign [read_place $out/$name.place] scale insts
    set res {}
    if {[file exists $out/$name.magic_drc.txt]} {
        set f [open $out/$name.magic_drc.txt]
        foreach l [split [string trim [read $f]] \n] {
            if {![regexp {^(.*) :: (\S+) (\S+) (\S+) (\S+)$} $l -> why a b c d]} continue
            set box [lmap v [list $a $b $c $d] { expr {$v * $scale} }]
            lassign [where $insts $box] w cells
            lappend res [dict create deck magic rule $why box $box where $w cells $cells]
        }
        close $f
    }
    if {[file exists $out/$name.lyrdb]} {
        foreach it [lyrdb_items $out/$name.lyrdb $name] {
            lassign $it cat cell box
            if {$cell eq $name} {
                lassign [where $insts $box] w cells
            } else {
                set w "inside $cell (in the cell itself)"; set cells [list $cell]
            }
            lappend res [dict create deck klayout rule $cat box $box where $w cells $cells]
        }
    }
    return $res
}

proc abut::describe {out name} {
    set seen [dict create]
    foreach e [locate $out $name] {
        dict incr seen "[dict get $e deck] [dict get $e rule] at [dict get $e where]"
    }
    set lines {}
    dict for {k n} $seen { lappend lines [expr {$n > 1 ? "$k (x$n)" : $k}] }
    return $lines
}
