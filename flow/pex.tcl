# The one parasitic-extraction recipe (Magic), sourced by every script that
# writes a .pex.spice: ours (flow/extract.tcl, block/arrays/extract_array.tcl)
# and the kit's cells (char/extract_hd.tcl), so both sides of a comparison are
# extracted alike.  The loaded cell must be flat (extresist does not descend
# into subcells) and hold devices (extresist crashes on a cell with none).
#   nl_pex DIR FILE    extract the loaded cell into DIR, write FILE with
#                      resistance and coupling C, no thresholds
#
# Magic's parasitic pass gives the first cell a session extracts no resistors
# on its unlabelled internal nets; every later cell has them (hd buf_16: 340
# resistors first, 462 after any other cell; our buf_4: 43 and 51, the 8 on
# its inter-stage node).  So a session's first call runs the recipe once into
# DIR/warmup and throws it away: every netlist is then the full one, whatever
# the script and the order of its cells.
proc nl_pex {dir file} {
    if {![info exists ::nl_pex_warm]} {
        set ::nl_pex_warm 1
        file mkdir $dir/warmup
        nl_pex_once $dir/warmup $dir/warmup/[file tail $file]
    }
    nl_pex_once $dir $file
}
proc nl_pex_once {dir file} {
    extract path $dir
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    extresist all
    ext2spice extresist on
    ext2spice -p $dir -o $file
    nl_diode_units $file
    nl_canon_netlist $file
}

# Magic's sky130A tech extracts diodes with a=area*1E12 p=perim*1E6 (its note:
# "SkyWater diode models have bizarre units"), meant for areas in m2; this
# Magic gives them in um2, so a diode comes out 1e12 too large (0.728 um2 as
# area=7.28e+11: 0.7 nF in ngspice instead of 0.85 fF).  The sky130 diode
# subcircuits take um2 and um: rewrite area= and perim= of diode instances so
# LVS compares, and ngspice simulates, the drawn diode.
proc nl_diode_units {file} {
    set f [open $file]; set txt [read $f]; close $f
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^[Xx]\S*\s.*\ssky130_fd_pr__diode_\S+\s} $line]} {
            foreach {k s} {area 1e12 perim 1e6} {
                if {[regexp "\\s$k=(\\S+)" $line -> v] && [string is double -strict $v]} {
                    regsub "\\s$k=\\S+" $line " $k=[format %.6g [expr {$v / $s}]]" line
                }
            }
        }
        lappend out $line
    }
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}

# Magic writes the coupling capacitors (and resistors) of a netlist in hash
# order, which changes run to run; the set of elements does not.  ngspice's
# last printed digit follows the element order, so the Liberty moved between
# builds.  Rewrite each subcircuit's R and C cards in one canonical order:
# terminals sorted within a card (C and R are symmetric), cards sorted by
# terminals then value, renumbered R0.. / C0.. in that order.
proc nl_canon_netlist {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out {}; set rc {R {} C {}}
    foreach l $lines {
        if {[regexp {^([RC])\d+\s+(\S+)\s+(\S+)\s+(.*)$} $l -> k a b rest]} {
            if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
            dict lappend rc $k [list $a $b [string trim $rest]]
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} {
            foreach k {R C} {
                set i 0
                foreach e [lsort -dictionary [dict get $rc $k]] {
                    lappend out "$k$i [join $e { }]"; incr i
                }
            }
            set rc {R {} C {}}
        }
        lappend out $l
    }
    set f [open $file.canon w]; puts -nonewline $f [join $out \n]; close $f
    file rename -force $file.canon $file
}
