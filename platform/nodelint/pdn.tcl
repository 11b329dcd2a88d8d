# the power grid of every block of ours (block/pnr_common.tcl pnr::pdn_grid:
# VPWR/VGND, met1 followpins on the rails, met4 straps); ORFS runs pdngen
source [file join [file dirname [file normalize [info script]]] .. .. block pnr_common.tcl]
pnr::pdn_grid
