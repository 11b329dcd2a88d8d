# Magic batch side of nodelint's abutment composites: drc(full) over a composite,
# or over cells alone (to tell a cell's own errors from those of its neighbours).
#   NL_CMP_MODE  composite | alone
#   NL_CMP_GDS   GDS files read first (cells drawn in GDS; may be empty)
#   NL_CMP_MAG   composite: the composite's .mag (its 'use' lines name the cells:
#                .mag cells by path, GDS cells already in memory)
#   NL_CMP_CELLS alone: {cell mag-or-empty} pairs
#   NL_CMP_OUT   result file: "scale UM-PER-UNIT", then for a composite one line
#                "WHY :: x1 y1 x2 y2" per error tile, alone "CELL {WHY} x1 y1 x2 y2"
set out $env(NL_CMP_OUT)
if {[catch {
    foreach g $env(NL_CMP_GDS) { gds read $g }
    drc style drc(full)
    set lines {}
    if {$env(NL_CMP_MODE) eq "composite"} {
        load $env(NL_CMP_MAG)
        select top cell
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            foreach b $boxes { lappend lines "$why :: $b" }
        }
    } else {
        foreach {c mag} $env(NL_CMP_CELLS) {
            load [expr {$mag ne "" ? $mag : $c}]
            select top cell
            drc check
            drc catchup
            foreach {why boxes} [drc listall why] {
                foreach b $boxes { lappend lines [list $c $why {*}$b] }
            }
        }
    }
    set f [open $out.tmp w]
    puts $f "scale [cif scale out]"
    foreach l $lines { puts $f $l }
    close $f
    file rename -force $out.tmp $out
} err]} {
    puts "COMPOSITE_MAGIC failed: $err"
    quit -noprompt
}
puts "COMPOSITE_MAGIC [llength $lines]"
quit -noprompt
