#!/usr/bin/env tclsh
# Merge the per-cell LEFs (cells/<cell>/<cell>.lef) into one library LEF with
# our SITE.   tclsh flow/merge_lef.tcl OUT cell...
set root [file normalize [file dirname [info script]]/..]
source $root/flow/util.tcl
source $root/tech/tech.tcl
set out [lindex $argv 0]
set body ""
foreach c [lrange $argv 1 end] {
    set p $root/cells/$c/$c.lef
    if {![file exists $p]} { fail "merge_lef: $p: missing (build the cell first)" }
    set f [open $p]; set txt [read $f]; close $f
    if {![regexp {(?s)(MACRO \S+.*?END \S+)\s*END LIBRARY} $txt -> macro]} {
        fail "merge_lef: $p: no MACRO ... END LIBRARY"
    }
    append body $macro\n\n
}
set hdr "VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
append hdr [format "SITE %s\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE %.3f BY %.3f ;\nEND %s\n\n" \
                $tpl::sitename $tpl::site $tpl::height $tpl::sitename]
set tmp $out.tmp
set f [open $tmp w]; puts -nonewline $f "$hdr${body}END LIBRARY\n"; close $f
file rename -force $tmp $out
puts "merged [expr {[llength $argv]-1}] cells into $out"
