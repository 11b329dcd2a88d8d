# Build one cell from its generator: build/<cell>/<cell>.mag, .gds and
# cells/<cell>/<cell>.lef.  Run by make inside Magic:  NL_CELL=<cell> magic ... flow/build_cell.tcl
set root [file normalize [file dirname [info script]]/..]
set cell $env(NL_CELL)
if {[catch {
    source $root/nodelint/rules.tcl
    source $root/template/template.tcl
    source $root/template/builder.tcl
    source $root/template/static.tcl
    set gen $root/cells/$cell/$cell.tcl
    if {![file exists $gen]} { error "$gen: no generator for cell '$cell'" }
    source $gen
    nl::power_pins
    nl::finish $root/build/$cell $root/build/$cell/$cell.lef
} err]} {
    puts stderr "build_cell: $cell: $err"
    file delete -force $root/build/$cell/$cell.mag $root/build/$cell/$cell.gds $root/build/$cell/$cell.lef
    quit -noprompt
    exit 1
}
quit -noprompt
