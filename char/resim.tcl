#!/usr/bin/env tclsh
# Independent re-simulation of one arc of every cell against its Liberty table.
#   tclsh char/resim.tcl ?-lib PATTERN? CORNER OUTDIR CELL...
# For each cell with an arc: its first arc, both output edges, at two points
# of the table's grid (POINTS: the centre and the slowest input slew with the
# largest load), one instance per cell, point and state of the other inputs
# the arc's timing group covers (char::arc_states: the table must be the
# slowest) in a deck of its own (not the characterization deck: 10 ps
# maximum step, ngspice's default tolerances), compared with the table's own
# entry there.  (Between grid points the table is interpolated, as OpenSTA
# does; at the point between index 3/4 of both axes that put inv_2's fall
# delay 4.4 % under the simulation with tables right to 0.0 % at the grid, so
# a table scaled by 1.12 passed 10 %: the gate compares the characterization,
# not the grid's density.)
# Fails when a delay or a transition differs by more than 10 %.
# -lib PATTERN: Liberty file per cell (%c cell, %k corner); default the
# committed cells/<c>/<c>_<corner>.lib in the working tree.
# -measured PATTERN: the SPICE values from an earlier run's PATTERN/measured.tcl
# (%c cell; the gate of make check, which writes it) instead of a new
# simulation of the same deck: the damage test of the comparison.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/libcmp.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set pat ""; set mpat ""
if {[lindex $argv 0] eq "-lib"} { set pat [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[lindex $argv 0] eq "-measured"} { set mpat [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/resim.tcl ?-lib PATTERN? ?-measured PATTERN? CORNER OUTDIR CELL..."; exit 2 }
set argv [lassign $argv corner out]
# the statement of work's limit
set TOL 0.10
# {slew-index load-index} of the 7-point axes (every spec grid holds 0, 3, 6)
set POINTS {{3 3} {6 6}}

set rows {}; set worst 0.0; set worstat ""
if {[catch {
    set C [char::corner $corner]
    set vdd [dict get $C vdd]
    file mkdir $out
    set net {}
    lappend net "* nodelint re-simulation, $corner"
    lappend net {*}[char::model_lines $corner [lmap c $argv {expr {[char::has_devices $c] ? [char::pex_path $c] : [continue]}}]]
    lappend net ".temp [dict get $C temp]"
    set plan {}; set saves {}; set tstop 0
    foreach c $argv {
        set S [char::load_spec $c]
        set arcs [lmap a [dict get $S arcs] {expr {[dict get $a caponly] || [dict get $a like] ne "" ? [continue] : $a}}]
        if {![llength $arcs]} continue
        set a [lindex $arcs 0]
        set lp [expr {$pat eq "" ? "$char::root/cells/$c/${c}_$corner.lib" : [string map [list %c $c %k $corner] $pat]}]
        if {![file exists $lp]} { error "resim: $lp: missing" }
        set L [dict get [char::lib_parse [char::readfile $lp]] $c]
        set loads [lmap l $char::loadbase {expr {$l * [dict get $S drive]}}]
        set P [expr {[dict get $S phase] * [dict get $C pscale]}]
        set order [char::subckt_pins [char::pex_path $c] $c]
        lappend net ".include [char::pex_path $c]"
        set from [dict get $a from]; set to [dict get $a to]
        # one instance per point and state of the other inputs the arc's
        # timing group covers (char::arc_states): the table must be the
        # slowest of them
        set states [char::arc_states $S $a]
        foreach pt $POINTS {
            lassign $pt i j
            set sl [lindex $char::slews $i]; set cl [lindex $loads $j]
            for {set si 0} {$si < [llength $states]} {incr si} {
                set x ${c}_${i}${j}_s$si
                set st [char::arc_stim $S $a [lindex $states $si]]
                set conn [dict create VPWR vdd VPB vdd VGND 0 VNB 0]
                foreach p [char::inputs $S] {
                    dict set conn $p ${x}_$p
                    set s [expr {$p eq $from ? $sl : $char::side_slew}]
                    lappend net "v${x}_$p ${x}_$p 0 [char::pwl [dict get $st $p] $vdd $s $P]"
                }
                foreach o [char::outputs $S] {
                    dict set conn $o ${x}_$o
                    lappend net "c${x}_$o ${x}_$o 0 [char::fmt [expr {$o eq $to ? $cl : [lindex $loads 0]}]]p"
                }
                foreach {pp pd pst} [dict get $a pull] {
                    lappend net "s${x}_$pp ${x}_$pp [expr {$pd eq "up" ? "pu" : 0}] g${x}_$pp 0 nlsw"
                    lappend net "vg${x}_$pp g${x}_$pp 0 [char::pwl $pst $vdd $char::side_slew $P]"
                    set pulls 1
                }
                lappend net "x$x [lmap p $order {dict get $conn $p}] $c"
                lappend saves v(${x}_$from) v(${x}_$to)
                set tstop [expr {max($tstop, $char::t0 + ([string length [dict get $st $from]]-1)*$P)}]
            }
        }
        lappend plan [list $c $a [char::arc_edges $S $a] $L $P [llength $states] [dict get $S grid]]
    }
    lappend net "vdd vdd 0 $vdd"
    if {[info exists pulls]} { lappend net ".model nlsw sw vt=[char::fmt [expr {$vdd/2.0}]] vh=0 ron=100 roff=1e12" "vpu pu 0 $vdd" }
    set tstop [expr {$tstop + 0.0013}]
    set deck "[join $net \n]\n.control\nset noaskquit\nsave [join $saves { }]\ntran 2p [char::fmt $tstop]n 0 10p\nset filetype=binary\nwrite resim.raw\necho RESIM_DONE\n.endc\n.end\n"
    set measured [dict create]   ;# cell -> {oe -> {delay ns transition ns}}
    if {$mpat ne ""} {
        foreach p $plan {
            set c [lindex $p 0]
            set f [string map [list %c $c] $mpat]/measured.tcl
            if {![file exists $f]} { error "resim: $f: missing (run the resim gate first)" }
            set M [lindex [char::readfile $f] 0]
            if {![dict exists $M $c]} { error "resim: $f: no values of $c" }
            dict set measured $c [dict get $M $c]
        }
    } else {
    char::writefile $out/resim.cir $deck
    spiceinit $out
    set here [pwd]; cd $out
    catch {exec ngspice -b resim.cir > resim.log 2>@1}
    cd $here
    if {![regexp RESIM_DONE [char::readfile $out/resim.log]]} { error "resim: $out/resim.log: ngspice did not finish" }
    set R [char::raw_read $out/resim.raw]
    file delete $out/resim.raw
    set h [expr {$vdd/2.0}]; set lo [expr {$char::thr_lo*$vdd}]; set hi [expr {$char::thr_hi*$vdd}]
    foreach p $plan {
        lassign $p c a edges L P ns
        set from [dict get $a from]; set to [dict get $a to]
        foreach e $edges {
            lassign $e m ie oe
            set tm [expr {($char::t0 + ($m-1)*$P)*1e-9}]
            foreach pt $POINTS {
                lassign $pt i j
                # the slowest state's delay and transition (each on its own, as the table)
                set dmax ""; set tmax ""
                for {set si 0} {$si < $ns} {incr si} {
                    set x ${c}_${i}${j}_s$si
                    set vi [string tolower v(${x}_$from)]; set vo [string tolower v(${x}_$to)]
                    set d [char::raw_meas $R [list d delay $vi $h $ie $tm $vo $h $oe $tm]]
                    if {$oe eq "rise"} { set t [char::raw_meas $R [list t delay $vo $lo rise $tm $vo $hi rise $tm]] } else { set t [char::raw_meas $R [list t delay $vo $hi fall $tm $vo $lo fall $tm]] }
                    if {$d eq "" || $t eq ""} { error "resim: $c $from->$to $oe \[$i,$j\] state $si: no output edge (see $out/resim.log)" }
                    if {$dmax eq "" || $d > $dmax} { set dmax $d }
                    if {$tmax eq "" || $t > $tmax} { set tmax $t }
                }
                dict set measured $c $m$oe $i,$j [list delay [expr {$dmax*1e9}] transition [expr {$tmax*1e9}]]
            }
        }
    }
    char::writefile $out/measured.tcl [list $measured]
    }
    foreach p $plan {
        lassign $p c a edges L P ns g
        set from [dict get $a from]; set to [dict get $a to]
        foreach e $edges {
            lassign $e m ie oe
            foreach pt $POINTS {
                lassign $pt i j
                if {![dict exists $measured $c $m$oe $i,$j]} { error "resim: $c: no measured value at \[$i,$j\] (an older gate run: run it again)" }
                set V [dict get $measured $c $m$oe $i,$j]
                foreach {q v tbl} [list delay [dict get $V delay] cell_$oe transition [dict get $V transition] ${oe}_transition] {
                    set k [list $to $from $tbl 0]
                    if {![dict exists $L tables $k]} { error "resim: $c: no $tbl table for $from->$to" }
                    set lib [lindex [dict get $L tables $k] [lsearch $g $i] [lsearch $g $j]]
                    if {$lib eq ""} { error "resim: $c: $tbl $from->$to has no entry \[$i,$j\]" }
                    set err [expr {($lib - $v) / $v}]
                    lappend rows [list $c "$from->$to" $oe "$i,$j" $q $v $lib $err]
                    if {abs($err) > abs($worst)} { set worst $err; set worstat "$c $from->$to $oe \[$i,$j\] $q" }
                }
            }
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
set nf 0
puts [format "%-9s %-7s %-4s %-5s %-10s %9s %9s %7s" cell arc edge point quantity "spice ns" "table ns" "error"]
foreach r $rows {
    lassign $r c a oe pt q v lib err
    set flag [expr {abs($err) > $TOL ? "  FAIL" : ""}]
    if {$flag ne ""} { incr nf }
    puts [format "%-9s %-7s %-4s %-5s %-10s %9.4f %9.4f %+6.1f%%%s" $c $a $oe $pt $q $v $lib [expr {$err*100}] $flag]
}
puts [format "resim %s: %d values at table points %s; worst %+.1f%% (%s); %d beyond %g%%" \
    $corner [llength $rows] [join [lmap pt $POINTS {string cat \[ [join $pt ,] \]}] { }] [expr {$worst*100}] $worstat $nf [expr {$TOL*100}]]
exit [expr {$nf > 0}]
