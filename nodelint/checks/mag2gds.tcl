# Magic batch: write a .mag layout (flat or hierarchical) to GDS for the checks.
#   NL_MAG=cell.mag NL_GDS=out.gds magic -dnull -noconsole -rcfile ... mag2gds.tcl
set mag $env(NL_MAG)
set gds $env(NL_GDS)
if {[catch {
    addpath [file dirname [file normalize $mag]]
    load [file normalize $mag]
    select top cell
    gds write $gds
} err]} {
    puts stderr "nodelint: $mag: Magic could not write it to GDS: $err"
    file delete -force $gds
    quit -noprompt
    exit 2
}
puts "MAG2GDS ok"
quit -noprompt
