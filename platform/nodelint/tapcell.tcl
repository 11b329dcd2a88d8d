# well taps as every block of ours places them (block/pnr_common.tcl pnr::taps)
source [file join [file dirname [file normalize [info script]]] .. .. block pnr_common.tcl]
pnr::taps $::env(TAP_CELL_NAME)
