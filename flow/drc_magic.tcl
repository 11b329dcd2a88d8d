# Magic DRC, drc(full) style, on a composite of placed cells; writes the
# composite's GDS for the KLayout deck.  Used for "each cell between two taps"
# and for the all-pairs abutment array.
#   NL_DRC_NAME   composite name
#   NL_DRC_ROWS   Tcl list of rows; a row is a list of {cell orient}, orient one of
#                 N (normal), FN (mirrored left-right); odd rows are mirrored top-bottom
#   NL_DRC_OUT    output folder
set root [file normalize [file dirname [info script]]/..]
source $root/tech/tech.tcl
set name $env(NL_DRC_NAME)
if {[info exists env(NL_DRC_ROWS_FILE)]} {
    set f [open $env(NL_DRC_ROWS_FILE)]; set rows [read $f]; close $f
} else {
    set rows $env(NL_DRC_ROWS)
}
set out $env(NL_DRC_OUT)
file mkdir $out
# cell width in um from the FIXED_BBOX written in the .mag
proc mag_width {path} {
    set f [open $path]; set txt [read $f]; close $f
    set unit [expr {[regexp {magscale 1 2} $txt] ? 0.005 : 0.01}]
    if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $txt -> x1 y1 x2 y2]} {
        error "$path: no FIXED_BBOX"
    }
    return [expr {($x2 - $x1) * $unit}]
}
set cells {}
foreach row $rows { foreach p $row { lappend cells [lindex $p 0] } }
# NL_DRC_GDS (optional): read the cells from these GDS files instead of
# build/<cell>/<cell>.mag; NL_DRC_WIDTHS gives each cell's width (um) and
# NL_DRC_HEIGHT the row height (used by nodelint for any layout, e.g. sky130_fd_sc_hd)
if {[info exists env(NL_DRC_GDS)]} {
    foreach g $env(NL_DRC_GDS) { gds read $g }
    set widths $env(NL_DRC_WIDTHS)
    proc mag_width {path} { return [dict get $::widths [file rootname [file tail $path]]] }
    if {[info exists env(NL_DRC_HEIGHT)]} { set tpl::height $env(NL_DRC_HEIGHT) }
} else {
foreach c [lsort -unique $cells] {
    set m $root/build/$c/$c.mag
    if {![file exists $m]} { puts stderr "drc_magic: $m: missing (build the cell first)"; quit -noprompt; exit 2 }
    load $m
}
}
cellname create $name
load $name
edit
set H $tpl::height
set y 0.0
set r 0
# placement map for naming a failing pair: "scale <um per Magic unit>", then
# one line per instance: row col cell orient x1 y1 x2 y2 (um) mirrored-row flag
set placef [open $out/$name.place w]
puts $placef "scale [cif scale out]"
foreach row $rows {
    set col 0
    set x 0.0
    foreach p $row {
        lassign $p c orient
        set w [mag_width $root/build/$c/$c.mag]
        set flipv [expr {$r % 2}]
        set flipf [expr {$orient eq "FN"}]
        set o [expr {$flipv ? ($flipf ? "180" : "v") : ($flipf ? "h" : "0")}]
        set px [expr {$flipf ? $x + $w : $x}]
        set py [expr {$flipv ? $y + $H : $y}]
        box values 0 0 0 0
        getcell $c $o child 0 0 parent [format %.3fum $px] [format %.3fum $py]
        puts $placef [list $r $col $c $orient $x $y [expr {$x + $w}] [expr {$y + $H}] $flipv]
        incr col
        set x [expr {$x + $w}]
    }
    set y [expr {$y + $H}]
    incr r
}
close $placef
gds write $out/$name.gds
drc style drc(full)
select top cell
drc check
drc catchup
set n 0
set f [open $out/$name.magic_drc.txt w]
foreach {why boxes} [drc listall why] {
    incr n [llength $boxes]
    foreach b $boxes { puts $f "$why :: $b" }
}
close $f
# On errors: each cell's own errors, alone, in its own
# coordinates, so an error of the composite can be told from one of the cell
if {$n} {
    set f [open $out/$name.cell_drc.txt w]
    foreach c [lsort -unique $cells] {
        load $c
        select top cell
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            foreach b $boxes { puts $f [list $c $why {*}$b] }
        }
    }
    close $f
}
puts "MAGIC_DRC $name $n"
quit -noprompt
