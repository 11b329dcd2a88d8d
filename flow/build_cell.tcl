# Build one cell from its generator: build/<cell>/<cell>.mag, .gds and
# cells/<cell>/<cell>.lef.  Run by make inside Magic:  NL_CELL=<cell> magic ... flow/build_cell.tcl
set root [file normalize [file dirname [info script]]/..]
set cell $env(NL_CELL)
# NL_OUT: output folder (default build/<cell>); NL_GEN: generator (default cells/<cell>/<cell>.tcl)
set out [expr {[info exists env(NL_OUT)] ? $env(NL_OUT) : "$root/build/$cell"}]
set gen [expr {[info exists env(NL_GEN)] ? $env(NL_GEN) : "$root/cells/$cell/$cell.tcl"}]
if {[catch {
    source $root/tech/tech.tcl
    source $root/template/template.tcl
    source $root/template/builder.tcl
    # cell families: every other template/*.tcl holds generator procs
    foreach fam [lsort [glob $root/template/*.tcl]] {
        if {[file tail $fam] ni {template.tcl builder.tcl}} { source $fam }
    }
    if {![file exists $gen]} { error "no generator for cell '$cell'" }
    if {[catch {source $gen} gerr]} { error $gerr }
    nl::power_pins
    nl::finish $out $out/$cell.lef
} err]} {
    puts stderr "build_cell: $gen: $err"
    file delete -force $out/$cell.mag $out/$cell.gds $out/$cell.lef
    exit 1
}
quit -noprompt
