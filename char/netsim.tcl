#!/usr/bin/env tclsh
# A small gate-level netlist of our cells simulated at transistor level: each
# instance is its cell's Magic-extracted netlist with R and C
# (build/<cell>/<cell>.pex.spice), in one ngspice run at a corner.
#   tclsh char/netsim.tcl CORNER OUTDIR NETLIST.v -pwl {PORT {T V ...} ...}
#         ?-load {NET FF ...}? -at {NET {T ...} ...} ?-tstop NS?
# -pwl: each input port's waveform, times in ns and values as fractions of the
# corner's VDD (0 .. 1); -load: capacitors to ground in fF; -at: the nets and
# times (ns) whose voltage is printed, one line each:
#   NET at T ns: V V (F of VDD)
# Power pins (VPWR/VPB to VDD, VGND/VNB to ground) are tied by name.  Exit 0
# with the voltages, 2 on bad input (one line naming the file or option).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/netlist.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/netsim.tcl CORNER OUTDIR NETLIST.v -pwl {..} ?-load {..}? -at {..} ?-tstop NS?"; exit 2 }
set argv [lassign $argv corner out vfile]
set opt [dict create -pwl {} -load {} -at {} -tstop ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "netsim: unknown option $k"; exit 2 }
    dict set opt $k $v
}

# a net name as a SPICE node
proc node {n} { return [string map {\\ "" [ _ ] _ . _} [string trim $n]] }

if {[catch {
    set C [char::corner $corner]
    set vdd [dict get $C vdd]
    if {![file exists $vfile]} { error "netsim: $vfile: missing" }
    set text [char::readfile $vfile]
    set insts [char::v_instances $text]
    if {![llength $insts]} { error "netsim: $vfile: no cell instance" }
    set ports [char::v_ports $text]
    set cells [lsort -unique [lmap i $insts {lindex $i 0}]]
    set pexes {}
    foreach c $cells {
        if {![char::has_devices $c]} continue
        lappend pexes [char::pex_path $c]
    }
    set net {}
    lappend net "* nodelint gate-level netlist $vfile at $corner (char/netsim.tcl)"
    lappend net {*}[char::model_lines $corner $pexes] ".temp [dict get $C temp]" ".option klu $char::options"
    foreach p $pexes { lappend net ".include $p" }
    lappend net "vdd vdd 0 $vdd"
    set power {VPWR vdd VPB vdd VGND 0 VNB 0}
    foreach i $insts {
        lassign $i cell name conn
        if {![char::has_devices $cell]} continue
        set order [char::subckt_pins [char::pex_path $cell] $cell]
        set nodes {}
        foreach p $order {
            if {[dict exists $conn $p] && ![dict exists $power $p]} { lappend nodes [node [dict get $conn $p]]
            } elseif {[dict exists $power $p]} { lappend nodes [dict get $power $p]
            } else { lappend nodes [node ${name}_$p] }
        }
        lappend net "x[node $name] $nodes $cell"
    }
    dict for {p w} [dict get $opt -pwl] {
        if {![dict exists $ports $p] || [dict get $ports $p] ne "input"} { error "netsim: -pwl $p: not an input port of $vfile" }
        if {[llength $w] % 2 || ![llength $w]} { error "netsim: -pwl $p: want {T V ...}" }
        set pts {}
        foreach {t v} $w { lappend pts [char::fmt $t]n [char::fmt [expr {$v * $vdd}]] }
        lappend net "v_[node $p] [node $p] 0 pwl($pts)"
    }
    dict for {n c} [dict get $opt -load] { lappend net "c_[node $n] [node $n] 0 [char::fmt $c]f" }
    set tstop [dict get $opt -tstop]
    if {$tstop eq ""} {
        set tstop 0
        dict for {n ts} [dict get $opt -at] { foreach t $ts { set tstop [expr {max($tstop, $t)}] } }
        set tstop [expr {$tstop + 1}]
    }
    set saves [lmap n [dict keys [dict get $opt -at]] {string cat v([node $n])}]
    if {![llength $saves]} { error "netsim: -at names no net" }
    file mkdir $out
    char::writefile $out/netsim.cir "[join $net \n]\n.control\nset noaskquit\nsave [join $saves { }]\ntran 2p [char::fmt $tstop]n 0 10p\nset filetype=binary\nwrite netsim.raw\necho NETSIM_DONE\n.endc\n.end\n"
    spiceinit $out
    set cwd [pwd]; cd $out
    catch {exec ngspice -b netsim.cir > netsim.log 2>@1}
    cd $cwd
    if {![regexp NETSIM_DONE [char::readfile $out/netsim.log]]} { error "netsim: $out/netsim.log: ngspice did not finish" }
    set R [char::raw_read $out/netsim.raw]
    file delete $out/netsim.raw
    dict for {n ts} [dict get $opt -at] {
        foreach t $ts {
            set v [char::raw_find $R [string tolower v([node $n])] [expr {$t * 1e-9}]]
            puts [format "%s at %g ns: %.4g V (%.3f of VDD)" $n $t $v [expr {$v / $vdd}]]
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
