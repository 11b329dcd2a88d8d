#!/usr/bin/env tclsh
# Independent re-simulation of one arc of every cell against its Liberty table.
#   tclsh char/resim.tcl ?-lib PATTERN? CORNER OUTDIR CELL...
# For each cell with an arc: its first arc, both output edges, at an input slew
# and a load between the table's grid points (geometric means of index 3/4 and
# 4/5), one instance per cell in a deck of its own (not the characterization
# deck), 10 ps maximum step, ngspice's default tolerances.  The Liberty value
# is the bilinear interpolation of the table (as OpenSTA does inside the grid).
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
set TOL 0.10

proc bilinear {xs ys M x y} {
    for {set i 0} {$i < [llength $xs]-2 && $x > [lindex $xs $i+1]} {incr i} {}
    for {set j 0} {$j < [llength $ys]-2 && $y > [lindex $ys $j+1]} {incr j} {}
    set x1 [lindex $xs $i]; set x2 [lindex $xs $i+1]; set y1 [lindex $ys $j]; set y2 [lindex $ys $j+1]
    set u [expr {($x-$x1)/($x2-$x1)}]; set w [expr {($y-$y1)/($y2-$y1)}]
    return [expr {(1-$u)*(1-$w)*[lindex $M $i $j] + $u*(1-$w)*[lindex $M $i+1 $j] + (1-$u)*$w*[lindex $M $i $j+1] + $u*$w*[lindex $M $i+1 $j+1]}]
}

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
    set sl [expr {sqrt([lindex $char::slews 3] * [lindex $char::slews 4])}]
    foreach c $argv {
        set S [char::load_spec $c]
        set arcs [lmap a [dict get $S arcs] {expr {[dict get $a caponly] || [dict get $a like] ne "" ? [continue] : $a}}]
        if {![llength $arcs]} continue
        set a [lindex $arcs 0]
        set lp [expr {$pat eq "" ? "$char::root/cells/$c/${c}_$corner.lib" : [string map [list %c $c %k $corner] $pat]}]
        if {![file exists $lp]} { error "resim: $lp: missing" }
        set L [dict get [char::lib_parse [char::readfile $lp]] $c]
        set loads [lmap l $char::loadbase {expr {$l * [dict get $S drive]}}]
        set cl [expr {sqrt([lindex $loads 3] * [lindex $loads 4])}]
        set P [expr {[dict get $S phase] * [dict get $C pscale]}]
        set st [char::arc_stim $S $a]
        set order [char::subckt_pins [char::pex_path $c] $c]
        lappend net ".include [char::pex_path $c]"
        set conn [dict create VPWR vdd VPB vdd VGND 0 VNB 0]
        set from [dict get $a from]; set to [dict get $a to]
        foreach p [char::inputs $S] {
            dict set conn $p ${c}_$p
            set s [expr {$p eq $from ? $sl : $char::side_slew}]
            lappend net "v${c}_$p ${c}_$p 0 [char::pwl [dict get $st $p] $vdd $s $P]"
        }
        foreach o [char::outputs $S] {
            dict set conn $o ${c}_$o
            lappend net "c${c}_$o ${c}_$o 0 [char::fmt [expr {$o eq $to ? $cl : [lindex $loads 0]}]]p"
        }
        foreach {pp pd pst} [dict get $a pull] {
            lappend net "s${c}_$pp ${c}_$pp [expr {$pd eq "up" ? "pu" : 0}] g${c}_$pp 0 nlsw"
            lappend net "vg${c}_$pp g${c}_$pp 0 [char::pwl $pst $vdd $char::side_slew $P]"
            set pulls 1
        }
        lappend net "x$c [lmap p $order {dict get $conn $p}] $c"
        lappend saves v(${c}_$from) v(${c}_$to)
        set tstop [expr {max($tstop, $char::t0 + ([string length [dict get $st $from]]-1)*$P)}]
        lappend plan [list $c $a [char::arc_edges $S $a] $L $cl $P]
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
        lassign $p c a edges L cl P
        set from [dict get $a from]; set to [dict get $a to]
        set vi [string tolower v(${c}_$from)]; set vo [string tolower v(${c}_$to)]
        foreach e $edges {
            lassign $e m ie oe
            set tm [expr {($char::t0 + ($m-1)*$P)*1e-9}]
            set d [char::raw_meas $R [list d delay $vi $h $ie $tm $vo $h $oe $tm]]
            if {$oe eq "rise"} { set t [char::raw_meas $R [list t delay $vo $lo rise $tm $vo $hi rise $tm]] } else { set t [char::raw_meas $R [list t delay $vo $hi fall $tm $vo $lo fall $tm]] }
            if {$d eq "" || $t eq ""} { error "resim: $c $from->$to $oe: no output edge (see $out/resim.log)" }
            dict set measured $c $m$oe [list delay [expr {$d*1e9}] transition [expr {$t*1e9}]]
        }
    }
    char::writefile $out/measured.tcl [list $measured]
    }
    foreach p $plan {
        lassign $p c a edges L cl P
        set from [dict get $a from]; set to [dict get $a to]
        foreach e $edges {
            lassign $e m ie oe
            set V [dict get $measured $c $m$oe]
            foreach {q v tbl} [list delay [dict get $V delay] cell_$oe transition [dict get $V transition] ${oe}_transition] {
                set k [list $to $from $tbl 0]
                if {![dict exists $L tables $k]} { error "resim: $c: no $tbl table for $from->$to" }
                set lib [bilinear [dict get $L slews $k] [dict get $L loads $k] [dict get $L tables $k] $sl $cl]
                set err [expr {($lib - $v) / $v}]
                lappend rows [list $c "$from->$to" $oe $q $v $lib $err]
                if {abs($err) > abs($worst)} { set worst $err; set worstat "$c $from->$to $oe $q" }
            }
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
set nf 0
puts [format "%-9s %-7s %-4s %-10s %9s %9s %7s" cell arc edge quantity "spice ns" "table ns" "error"]
foreach r $rows {
    lassign $r c a oe q v lib err
    set flag [expr {abs($err) > $TOL ? "  FAIL" : ""}]
    if {$flag ne ""} { incr nf }
    puts [format "%-9s %-7s %-4s %-10s %9.4f %9.4f %+6.1f%%%s" $c $a $oe $q $v $lib [expr {$err*100}] $flag]
}
puts [format "resim %s: %d values at slew %.4f ns, load between grid points; worst %+.1f%% (%s); %d beyond 10%%" \
    $corner [llength $rows] $sl [expr {$worst*100}] $worstat $nf]
exit [expr {$nf > 0}]
