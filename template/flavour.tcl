# Flavours: a cell built by another cell's generator with some sizing keys
# changed, e.g. the low-leakage flavour of nand2_1:
#
#   nl::flavour nand2h_1 nand2_1 {hvt 1 wp 1.30}
#
# sources cells/nand2_1/nand2_1.tcl with its family generator (whatever
# nl::cell_* proc it calls) building nand2h_1 instead, the keys merged over the
# base's sizing (the last argument of every nl::cell_* generator).  So a
# flavour is one line, keeps every sizing of its base it does not name, and
# follows the base when the base is re-sized (mk/flavour.mk makes the base's
# generator a prerequisite).  The key hvt 1 (pfet_01v8_hvt and the hvtp band,
# template/static.tcl nl::hvt_of) is honoured by every family that passes
# -hvt [hvt_of $sz] to nl::begin; a family that does not is refused here, so
# a flavour can never come out with the base's devices under the new name.
namespace eval nl {
    variable flavour_base ""
    variable flavour_cells [file normalize [file join [file dirname [info script]] .. cells]]
}

proc nl::flavour {name base keys} {
    variable flavour_base; variable flavour_cells
    set gen [file join $flavour_cells $base $base.tcl]
    if {![file exists $gen]} { error "nl: flavour $name: no base generator cells/$base/$base.tcl" }
    if {$flavour_base ne ""} { error "nl: flavour $name: base $base is itself a flavour of $flavour_base" }
    if {[llength $keys] % 2} { error "nl: flavour $name: keys '$keys' are not key value pairs" }
    set wrapped {}
    foreach p [info procs ::nl::cell_*] {
        rename $p ${p}__base
        proc $p {args} [format {
            set sz [dict merge [lindex $args end] %s]
            return [%s__base %s {*}[lrange $args 1 end-1] $sz]
        } [list $keys] $p [list $name]]
        lappend wrapped $p
    }
    set flavour_base $base
    set err ""
    if {[catch {uplevel #0 [list source $gen]} e]} { set err $e }
    set flavour_base ""
    foreach p $wrapped { rename $p ""; rename ${p}__base $p }
    if {$err ne ""} { error "nl: flavour $name of $base: $err" }
    variable cell
    if {$cell ne $name} { error "nl: flavour $name: $gen built '$cell', not through an nl::cell_* generator" }
    variable hvt
    set want [expr {[dict exists $keys hvt] ? [dict get $keys hvt] : 0}]
    if {$hvt != $want} { error "nl: flavour $name: the family generator of $base ignores the hvt key (nl::begin got -hvt $hvt)" }
}
