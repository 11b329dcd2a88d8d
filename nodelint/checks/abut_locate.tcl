# Name the cell pair and orientation behind each DRC error of a composite
# written by flow/drc_magic.tcl (which leaves <name>.place beside the results).
#   abut::locate OUT NAME   -> list of dicts {deck rule box where cells}
#   abut::describe OUT NAME -> one line per distinct (deck, rule, where)
# An error box is given to the instance holding its centre.  A Magic error that
# the cell also has alone (<name>.cell_drc.txt, written by flow/drc_magic.tcl
# when the composite has errors) is the cell's own; any other error belongs to the pair across the side of
# that instance nearest to it (left/right neighbour in the row, or the mirrored
# row above/below).  KLayout's hierarchical deck reports a cell's own errors in
# the cell itself, and only interactions in the composite.
namespace eval abut {}

proc abut::read_place {path} {
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set scale [lindex [lindex $lines 0] 1]
    set insts [lrange $lines 1 end]
    index $insts
    return [list $scale $insts]
}

# index placed instances {row col cell orient x1 y1 x2 y2 flipv}: per row, the
# instances in column order, their left edges, and the row's y span (rows may
# sit in groups with gaps between them)
proc abut::index {insts} {
    variable rows [dict create]
    variable lefts [dict create]
    variable rowy [dict create]
    variable bottoms {}
    foreach i $insts {
        lassign $i r col c orient x1 y1 x2 y2
        dict lappend rows $r $i
        dict lappend lefts $r $x1
        if {![dict exists $rowy $r]} { dict set rowy $r [list $y1 $y2] }
    }
    # rows by their bottom edge, for the lookup of the row holding a point
    set bottoms [lsort -real -index 0 [lmap r [dict keys $rowy] { list [lindex [dict get $rowy $r] 0] $r }]]
}

# the row holding height y, or "" (a point on a row boundary goes to the row
# above it, as a half-open interval)
proc abut::row_at {y} {
    variable bottoms; variable rowy
    set k [lsearch -sorted -real -bisect -index 0 $bottoms [expr {$y + 1e-6}]]
    if {$k < 0} { return "" }
    set r [lindex $bottoms $k 1]
    lassign [dict get $rowy $r] y1 y2
    if {$y > $y2 + 1e-6} { return "" }
    # a point on the top edge of the last row of a group belongs to that row
    return $r
}

# the instance whose box holds point (x, y), or ""
proc abut::holder {x y} {
    variable rows; variable lefts
    set r [row_at $y]
    if {$r eq ""} { return "" }
    set k [lsearch -sorted -real -bisect [dict get $lefts $r] [expr {$x + 1e-6}]]
    if {$k < 0} { return "" }
    set i [lindex [dict get $rows $r] $k]
    lassign $i - - - - x1 y1 x2 y2
    if {$x > $x2 + 1e-6} { return "" }
    return $i
}

proc abut::orient_name {orient flipv} {
    set h [expr {$orient eq "FN" ? "mirrored left-right" : "normal"}]
    return [expr {$flipv ? "$h, row mirrored top-bottom" : $h}]
}

proc abut::inst_name {i} {
    lassign $i r col c orient
    return "$c $orient"
}

# the instance holding an error box at (x1 y1 x2 y2) um, and the pair across the
# side nearest to it: {description cells}.  internal: 1 when the holder's own
# DRC (alone) has this error at this place; then the cell, not a pair, is named.
proc abut::where {insts box {internal 0}} {
    variable rows
    lassign $box x1 y1 x2 y2
    set home [holder [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
    if {$home eq ""} { return [list "outside every cell" {}] }
    lassign $home r col c orient ix1 iy1 ix2 iy2 fv
    set rowtxt [expr {$fv ? "row mirrored top-bottom" : "row normal"}]
    if {$internal} { return [list "inside [inst_name $home] ($rowtxt; the cell alone has it)" [list $c]] }
    # neighbours and the distance from the error to the side shared with each
    set best ""; set bd 1e9
    set row [dict get $rows $r]
    if {$col > 0} {
        set d [expr {max(0, $x1 - $ix1)}]
        if {$d < $bd} { set bd $d; set best [list left [lindex $row $col-1]] }
    }
    if {$col + 1 < [llength $row]} {
        set d [expr {max(0, $ix2 - $x2)}]
        if {$d < $bd} { set bd $d; set best [list right [lindex $row $col+1]] }
    }
    variable rowy
    foreach r2 [list [expr {$r - 1}] [expr {$r + 1}]] {
        if {![dict exists $rows $r2]} continue
        # only a row that touches this one (rows of another group are apart)
        lassign [dict get $rowy $r2] ry1 ry2
        if {abs($ry2 - $iy1) > 1e-6 && abs($ry1 - $iy2) > 1e-6} continue
        foreach i [dict get $rows $r2] {
            lassign $i - - - - jx1 jy1 jx2 jy2
            if {!($jx1 < $x2 && $jx2 > $x1)} continue
            set d [expr {$r2 > $r ? max(0, $iy2 - $y2) : max(0, $y1 - $iy1)}]
            if {$d < $bd} { set bd $d; set best [list [expr {$r2 > $r ? "above" : "below"}] $i] }
        }
    }
    if {$best eq ""} { return [list "inside [inst_name $home] ($rowtxt)" [list $c]] }
    lassign $best kind n
    switch -- $kind {
        left  { return [list "pair [inst_name $n] | [inst_name $home] ($rowtxt)" [list [lindex $n 2] $c]] }
        right { return [list "pair [inst_name $home] | [inst_name $n] ($rowtxt)" [list $c [lindex $n 2]]] }
        default { return [list "rows: [inst_name $home] ($rowtxt) against [inst_name $n] in the row $kind" [list $c [lindex $n 2]]] }
    }
}

# is a composite error box (um) one the holder cell has on its own?  cellerr:
# dict cell -> list of {why x1 y1 x2 y2} (um, cell coordinates)
proc abut::is_internal {insts cellerr why box} {
    lassign $box x1 y1 x2 y2
    set i [holder [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
    if {$i eq ""} { return 0 }
    lassign $i r col c orient ix1 iy1 ix2 iy2 fv
    if {![dict exists $cellerr $c $why]} { return 0 }
    # to the cell's coordinates
    if {$orient eq "FN"} { set lx1 [expr {$ix2 - $x2}]; set lx2 [expr {$ix2 - $x1}] } else { set lx1 [expr {$x1 - $ix1}]; set lx2 [expr {$x2 - $ix1}] }
    if {$fv} { set ly1 [expr {$iy2 - $y2}]; set ly2 [expr {$iy2 - $y1}] } else { set ly1 [expr {$y1 - $iy1}]; set ly2 [expr {$y2 - $iy1}] }
    foreach e [dict get $cellerr $c $why] {
        lassign $e ex1 ey1 ex2 ey2
        if {$ex1 <= $lx2 + 1e-3 && $ex2 >= $lx1 - 1e-3 && $ey1 <= $ly2 + 1e-3 && $ey2 >= $ly1 - 1e-3} { return 1 }
    }
    return 0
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
    set cellerr [dict create]
    if {[file exists $out/$name.cell_drc.txt]} {
        set f [open $out/$name.cell_drc.txt]
        foreach l [split [string trim [read $f]] \n] {
            lassign $l c why a b cc d
            set e [lmap v [list $a $b $cc $d] { expr {$v * $scale} }]
            if {[dict exists $cellerr $c $why]} { dict set cellerr $c $why [linsert [dict get $cellerr $c $why] end $e] } else { dict set cellerr $c $why [list $e] }
        }
        close $f
    }
    if {[file exists $out/$name.magic_drc.txt]} {
        set f [open $out/$name.magic_drc.txt]
        foreach l [split [string trim [read $f]] \n] {
            if {![regexp {^(.*) :: (\S+) (\S+) (\S+) (\S+)$} $l -> why a b c d]} continue
            set box [lmap v [list $a $b $c $d] { expr {$v * $scale} }]
            lassign [where $insts $box [is_internal $insts $cellerr $why $box]] w cells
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
