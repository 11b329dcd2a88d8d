# routing tracks on the cells' pin grid (tech/templates/nodelint.tcl route_tracks)
source [file join [file dirname [file normalize [info script]]] .. .. tech route.tcl]
route::make_tracks
