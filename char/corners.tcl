# The signoff corners: the one list.  char/char.tcl sources it; mk/char.mk
# and the tests read the names from it:
#   tclsh char/corners.tcl          the names, one line, in this order
#   tclsh char/corners.tcl NAME     one corner's definition (a Tcl dict)
# The first is the corner make check regenerates in full (the others are
# gated by re-simulated points, mk/chargate.mk, char/verify.tcl).
# name -> model section, temperature (C), supply (V), phase-length factor
# (the slow corners' edges need longer phases to settle; char::run_corner
# fails on an output that has not, so a factor too small cannot pass).
#   tt_025C_1v80  typical
#   ss_100C_1v60  slow, hot: the setup corner
#   ff_n40C_1v95  fast, cold: the hold corner
#   ss_n40C_1v60  slow, cold: temperature inversion (at low VDD the higher
#                 threshold in the cold can outweigh the mobility gain; which
#                 ss corner is slower is measured per arc, not assumed)
#   ff_100C_1v95  fast, hot: worst leakage
#   tt_100C_1v80  typical at the hot end (leakage and EM at nominal process)
# Not yet in the list (issue 14; their views were not made yet: on the
# shared machine one corner of the 51 cells took about an hour on 3 jobs).
# Each goes in by moving its line into the list and running `make views`,
# which simulates that corner only (the other corners' corner.def do not
# change), then committing cells/*/*_<corner>.lib and lib/:
#       ss_n40C_1v60 {model ss temp -40 vdd 1.60 pscale 2.0}
#       ff_100C_1v95 {model ff temp 100 vdd 1.95 pscale 1.0}
#       tt_100C_1v80 {model tt temp 100 vdd 1.80 pscale 1.0}
namespace eval char {
    variable corners {
        tt_025C_1v80 {model tt temp 25  vdd 1.80 pscale 1.0}
        ss_100C_1v60 {model ss temp 100 vdd 1.60 pscale 2.0}
        ff_n40C_1v95 {model ff temp -40 vdd 1.95 pscale 1.0}
    }
}

# run as a script: print the names, or one corner's definition, or
#   tclsh char/corners.tcl -write DIR NAME...
# write DIR/NAME/corner.def for each corner, only where it changed (mk/char.mk
# does this when it reads the makefiles: the file's date then moves only when
# the corner's line does, and make -n shows no work that make would not do)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![llength $::argv]} { puts [dict keys $char::corners]; exit 0 }
    set write [expr {[lindex $::argv 0] eq "-write"}]
    if {$write} { set ::argv [lassign $::argv - dir] }
    foreach k $::argv {
        if {![dict exists $char::corners $k]} {
            puts stderr "char/corners.tcl: unknown corner $k (known: [dict keys $char::corners])"; exit 2
        }
        set def [list $k [dict get $char::corners $k]]
        if {!$write} { puts $def; continue }
        set p $dir/$k/corner.def
        if {[file exists $p]} { set f [open $p]; set old [read -nonewline $f]; close $f; if {$old eq $def} continue }
        file mkdir $dir/$k
        set f [open $p.tmp w]; puts $f $def; close $f
        file rename -force $p.tmp $p
    }
}
