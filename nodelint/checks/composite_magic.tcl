# Magic batch side of nodelint's abutment composites: drc(full) over one part
# of a composite; then, when it has errors, each cell holding one checked alone
# (to tell a cell's own errors from those of its neighbours).
#   NL_CMP_GDS    GDS files read first (cells drawn in GDS; may be empty)
#   NL_CMP_MAG    the part's .mag (its 'use' lines name the cells: .mag cells by
#                 path, GDS cells already in memory)
#   NL_CMP_PLACE  the part's placement (row col cell orient x1 y1 x2 y2 flipv, um)
#   NL_CMP_MAGS   {cell mag-or-empty} pairs: how to load a cell alone
#   NL_CMP_OUT    result file (PART.magic_drc.txt): "scale UM-PER-UNIT", then one
#                 line "WHY :: x1 y1 x2 y2" per error tile; the cells alone go to
#                 PART.alone.txt: "scale S", then "CELL {WHY} x1 y1 x2 y2"
set out $env(NL_CMP_OUT)
set alone [file rootname [file rootname $out]].alone.txt

# the cells whose placed box holds the centre of an error tile
proc holders {place boxes scale} {
    set f [open $place]; set insts [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    set cells {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0 * $scale}]; set y [expr {($y1 + $y2) / 2.0 * $scale}]
        foreach i $insts {
            lassign $i - - c - ix1 iy1 ix2 iy2
            if {$x >= $ix1 - 1e-6 && $x <= $ix2 + 1e-6 && $y >= $iy1 - 1e-6 && $y <= $iy2 + 1e-6} { lappend cells $c; break }
        }
    }
    return [lsort -unique $cells]
}

proc write_lines {path head lines} {
    set f [open $path.tmp w]
    puts $f $head
    foreach l $lines { puts $f $l }
    close $f
    file rename -force $path.tmp $path
}

if {[catch {
    foreach g $env(NL_CMP_GDS) { gds read $g }
    drc style drc(full)
    load $env(NL_CMP_MAG)
    select top cell
    drc check
    drc catchup
    set lines {}; set boxes {}
    foreach {why bl} [drc listall why] {
        foreach b $bl { lappend lines "$why :: $b"; lappend boxes $b }
    }
    set scale [cif scale out]
    set al {}
    if {[llength $boxes]} {
        set mags [dict create {*}$env(NL_CMP_MAGS)]
        foreach c [holders $env(NL_CMP_PLACE) $boxes $scale] {
            set m [dict get $mags $c]
            load [expr {$m ne "" ? $m : $c}]
            select top cell
            drc check
            drc catchup
            foreach {why bl} [drc listall why] {
                foreach b $bl { lappend al [list $c $why {*}$b] }
            }
        }
    }
    write_lines $alone "scale $scale" $al
    write_lines $out "scale $scale" $lines
} err]} {
    puts "COMPOSITE_MAGIC failed: $err"
    quit -noprompt
}
puts "COMPOSITE_MAGIC [llength $lines]"
quit -noprompt
