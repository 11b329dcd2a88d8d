#!/usr/bin/env tclsh
# Verilog model (lib/nodelint.v, iverilog) against the Magic-extracted netlist
# with parasitics (ngspice, one session) with the same input vectors.
#   tclsh char/functest.tcl ?-v VERILOG? ?-spice PATTERN? CORNER OUTDIR CELL...
# Logic cells: each vector is held for one period (4 ns at tt, scaled by the
# corner), inputs switch with 50 ps edges, outputs carry 5 fF x drive; the
# netlist's output is read at the end of the period: 1 above 0.8 VDD, 0 below
# 0.2 VDD, otherwise X (a failure).  Vectors: the spec's, or every input
# combination in counting order.
# A flip-flop with no reset has no state before its first capture: the model's
# x matches either value until that output has once been 0 or 1 in the model
# (an output that never is fails).
# Cells with no logic (stated tests):
#   decap_4 and other decaps: .op current from VPWR below 1 nA at VDD, and the
#     capacitance between VPWR and VGND (charge of a 1 ns ramp of VPWR) above 5 fF;
#   tap: the extracted netlist joins VPB to VPWR and VNB to VGND (Magic merges
#     the ports) and holds no device;
#   fillers: the extracted netlist holds no device and VPWR stays at VDD with
#     1 kohm in series (no path to VGND).
#   antenna diodes: .op current into the pin below 1 nA with the pin at VDD
#     (reverse biased: the net is left alone) and above 1 uA with the pin at
#     -0.7 V (forward: the junction clamps a net charged below VNB).
# Prints one line per cell and a summary; exit 1 on any mismatch.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
source $here/libmodel.tcl
set vfile $char::root/lib/nodelint.v
set libfile ""
# -spice PATTERN: the SPICE side of logic cells read from an earlier run's
# PATTERN/spice_bits.tcl (%c = cell; the gate of make check) instead of
# simulated again: the damage test of the Verilog side
set spicepat ""
while {[lindex $argv 0] in {-v -lib -spice}} {
    switch -- [lindex $argv 0] {
        -v { set vfile [lindex $argv 1] }
        -lib { set libfile [lindex $argv 1] }
        -spice { set spicepat [lindex $argv 1] }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 3} { puts stderr "usage: tclsh char/functest.tcl ?-v VERILOG | -lib LIBERTY? ?-spice PATTERN? CORNER OUTDIR CELL..."; exit 2 }
set argv [lassign $argv corner out]

# The timing checks a flip-flop's Verilog model must hold: one per constraint
# and pulse width of its tt Liberty ($setup/$hold to the clock edge,
# $recovery/$removal, $width per pulse level).  Returns the missing ones.
proc missing_checks {c vtext} {
    set p $char::root/cells/$c/${c}_tt_025C_1v80.lib
    if {![file exists $p]} { return {} }
    if {![regexp "module $c \\(.*?endmodule" $vtext m]} { return [list "no module $c"] }
    regsub -all {//[^\n]*} $m {} m
    set body [lm::cell [char::readfile $p] $c]
    set miss {}
    foreach pg [lm::groups $body pin] {
        set pin [lindex $pg 2 0]; set b [lindex $pg 3]
        foreach t [lm::groups $b timing] {
            set tb [lindex $t 3]
            set rel [lm::attr $tb related_pin]
            if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} [lm::attr $tb timing_type] -> chk edge]} continue
            set e [expr {$edge eq "rising" ? "posedge" : "negedge"}]
            # setup, recovery, removal: (PIN, edge REL); hold: (edge REL, PIN)
            set pat [expr {$chk ne "hold" ? "\\$$chk\\s*\\(\\s*(?:\\w+edge\\s+)?$pin\\s*,\\s*$e\\s+$rel\\s*," : "\\$$chk\\s*\\(\\s*$e\\s+$rel\\s*,\\s*(?:\\w+edge\\s+)?$pin\\s*,"}]
            if {![regexp $pat $m]} { lappend miss "\$$chk $pin to $e $rel" }
        }
        foreach {lvl e} {high posedge low negedge} {
            if {[lm::attr $b min_pulse_width_$lvl] eq ""} continue
            if {![regexp "\\\$width\\s*\\(\\s*$e\\s+$pin\\s*," $m]} { lappend miss "\$width $e $pin" }
        }
    }
    return $miss
}

proc pulled_pins {vecs} {
    set r {}
    foreach v $vecs { foreach {p b} $v { if {[string index $p 0] in {@ !}} { lappend r [string range $p 1 end] } } }
    return [lsort -unique $r]
}
proc vectors {S} {
    if {[llength [dict get $S vectors]]} { return [dict get $S vectors] }
    set ins [char::inputs $S]
    set n [llength $ins]
    set vs {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v {}
        for {set i 0} {$i < $n} {incr i} { lappend v [lindex $ins $i] [expr {($k >> ($n-1-$i)) & 1}] }
        lappend vs $v
    }
    if {![llength $vs]} { set vs {{}} }
    return $vs
}

set results {}
if {[catch {
    set C [char::corner $corner]
    set vdd [dict get $C vdd]
    set T [expr {4.0 * [dict get $C pscale]}]
    file mkdir $out
    set logic {}; set nologic {}
    foreach c $argv {
        set S [char::load_spec $c]
        if {[llength [char::outputs $S]]} { lappend logic $c } else { lappend nologic $c }
        dict set specs $c $S
    }
    # ---- Verilog side (-lib: a model read off the Liberty's own logic)
    if {$libfile ne ""} {
        if {![file exists $libfile]} { error "functest: $libfile: missing" }
        set lt [char::readfile $libfile]
        set mv [list "`timescale 1ns/1ps"]
        foreach c $logic {
            if {[catch {lm::cell $lt $c} body]} { error "functest: $libfile: $body" }
            if {[catch {lm::module $c $body} m]} { error "functest: $libfile: $m" }
            lappend mv "" {*}$m
        }
        set vfile $out/libmodel.v
        char::writefile $vfile "[join $mv \n]\n"
    }
    set vtext [char::readfile $vfile]
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module functest;"
    foreach c $logic {
        set S [dict get $specs $c]
        set ins [char::inputs $S]; set outs [char::outputs $S]
        foreach i $ins { lappend tb "  reg ${c}__$i;" }
        foreach o $outs { lappend tb "  wire ${c}__$o;" }
        # lines pulled by the bench: @PIN up, !PIN down (ideal switches in SPICE)
        set pulled [pulled_pins [vectors $S]]
        foreach pp $pulled {
            lappend tb "  reg ${c}__pu_$pp = 0, ${c}__pd_$pp = 0;"
            lappend tb "  assign (strong1, strong0) ${c}__$pp = ${c}__pu_$pp ? 1'b1 : (${c}__pd_$pp ? 1'b0 : 1'bz);"
        }
        set conn [lmap p [concat $ins $outs] {string cat ".$p\(${c}__$p\)"}]
        lappend tb "  $c u_$c ([join $conn {, }]);"
        lappend tb "  initial begin"
        set k 0
        foreach vec [vectors $S] {
            foreach pp $pulled { lappend tb "    ${c}__pu_$pp = 1'b0; ${c}__pd_$pp = 1'b0;" }
            foreach {p b} $vec {
                if {[string index $p 0] eq "@"} { lappend tb "    ${c}__pu_[string range $p 1 end] = 1'b$b;"; continue }
                if {[string index $p 0] eq "!"} { lappend tb "    ${c}__pd_[string range $p 1 end] = 1'b$b;"; continue }
                lappend tb "    ${c}__$p = 1'b$b;"
            }
            set fmt [join [lmap o $outs {string cat %b}] ""]
            lappend tb "    #[expr {$T - 0.1}] \$display(\"V $c $k $fmt\", [join [lmap o $outs {string cat ${c}__$o}] {, }]);"
            lappend tb "    #0.1;"
            incr k
        }
        lappend tb "  end"
    }
    lappend tb "endmodule"
    char::writefile $out/functest_tb.v "[join $tb \n]\n"
    if {[catch {exec iverilog -o $out/functest.vvp $vfile $out/functest_tb.v} err]} { error "functest: iverilog: [lindex [split $err \n] 0]" }
    set vout [exec vvp -n $out/functest.vvp]
    set vres [dict create]
    foreach {- c k bits} [regexp -all -inline -line {^V (\S+) (\d+) (\S+)$} $vout] { dict set vres $c $k $bits }

    # ---- SPICE side: one deck, one session (or the bits of an earlier one)
    if {$spicepat ne ""} {
        if {[llength $nologic]} { error "functest: -spice: $nologic: cells with no logic are always simulated" }
        set sbits [dict create]
        foreach c $logic {
            set p [string map [list %c $c] $spicepat]/spice_bits.tcl
            if {![file exists $p]} { error "functest: $p: missing (run the func gate first)" }
            set b [lindex [char::readfile $p] 0]
            if {![dict exists $b $c]} { error "functest: $p: no bits of $c" }
            dict set sbits $c [dict get $b $c]
        }
    } else {
    set net {}
    lappend net "* nodelint functional test, $corner"
    lappend net {*}[char::model_lines $corner [lmap c [concat $logic $nologic] {expr {[char::has_devices $c] ? [char::pex_path $c] : [continue]}}]]
    lappend net ".temp [dict get $C temp]" ".option klu"
    set saves {}; set tstop 0; set ops {}
    foreach c [concat $logic $nologic] {
        if {[char::has_devices $c]} { lappend net ".include [char::pex_path $c]" }
    }
    foreach c $logic {
        set S [dict get $specs $c]
        set order [char::subckt_pins [char::pex_path $c] $c]
        set vecs [vectors $S]
        set conn [dict create VPWR vdd VPB vdd VGND 0 VNB 0]
        foreach i [char::inputs $S] {
            set s [join [lmap v $vecs {dict get $v $i}] ""]
            dict set conn $i ${c}_$i
            # phase m of char::pwl starts at t0 + (m-1) P: vector k sits in phase k+1
            lappend net "v${c}_$i ${c}_$i 0 [char::pwl "[string index $s 0]$s" $vdd 0.05 $T]"
        }
        foreach o [char::outputs $S] {
            dict set conn $o ${c}_$o
            lappend net "c${c}_$o ${c}_$o 0 [char::fmt [expr {0.005 * [dict get $S drive]}]]p"
            lappend saves v(${c}_$o)
        }
        foreach pp [pulled_pins $vecs] {
            foreach {m rail} {@ pu ! 0} {
                set s [join [lmap v $vecs {expr {[dict exists $v $m$pp] ? [dict get $v $m$pp] : 0}}] ""]
                if {![string match *1* $s]} continue
                set g g${c}_[expr {$m eq "@" ? "u" : "d"}]$pp
                lappend net "s$g ${c}_$pp $rail $g 0 nlsw" "v$g $g 0 [char::pwl "[string index $s 0]$s" $vdd 0.05 $T]"
                set pulls 1
            }
        }
        lappend net "x$c [lmap p $order {dict get $conn $p}] $c"
        set tstop [expr {max($tstop, $char::t0 + [llength $vecs] * $T)}]
    }
    lappend net "vdd vdd 0 $vdd"
    if {[info exists pulls]} { lappend net ".model nlsw sw vt=[char::fmt [expr {$vdd/2.0}]] vh=0 ron=100 roff=1e12" "vpu pu 0 $vdd" }
    # antenna diodes: the pin at VDD (reverse) and at -0.7 V (forward)
    foreach c $nologic {
        set S [dict get $specs $c]
        if {[dict get $S physical] ne "antenna"} continue
        set order [char::subckt_pins [char::pex_path $c] $c]
        foreach {k v} [list r $vdd f -0.7] {
            set conn [dict create VPWR vdd VPB vdd VGND 0 VNB 0]
            foreach i [char::inputs $S] { dict set conn $i a${k}_$c; lappend net "va${k}_${c}_$i a${k}_$c 0 $v" }
            lappend net "xa${k}_$c [lmap p $order {dict get $conn $p}] $c"
            foreach i [char::inputs $S] { lappend ops "print i(va${k}_${c}_$i)" }
        }
    }
    # decaps: own supply for the DC current and a ramped one for the charge
    foreach c $nologic {
        if {![char::has_devices $c] || [dict get $specs $c physical] eq "antenna"} continue
        set order [char::subckt_pins [char::pex_path $c] $c]
        set conn [dict create VPWR dc_$c VPB dc_$c VGND 0 VNB 0]
        lappend net "vdc_$c dc_$c 0 $vdd" "x$c [lmap p $order {dict get $conn $p}] $c"
        set conn [dict create VPWR rp_$c VPB rp_$c VGND 0 VNB 0]
        lappend net "vrp_$c rp_$c 0 pwl(0 0 1n 0 2n $vdd)" "xr$c [lmap p $order {dict get $conn $p}] $c"
        lappend ops "print i(vdc_$c)"
        lappend saves i(vrp_$c)
    }
    set tstop [expr {max($tstop, 4.0) + 0.0013}]
    set deck "[join $net \n]\n.control\nset noaskquit\nop\n[join $ops \n]\n"
    append deck "save [join $saves { }]\ntran 10p [char::fmt $tstop]n 0 50p\nset filetype=binary\nwrite functest.raw\necho FUNCTEST_DONE\n.endc\n.end\n"
    char::writefile $out/functest.cir $deck
    spiceinit $out
    set here [pwd]; cd $out
    catch {exec ngspice -b functest.cir > functest.log 2>@1}
    cd $here
    set log [char::readfile $out/functest.log]
    if {![regexp FUNCTEST_DONE $log]} { error "functest: $out/functest.log: ngspice did not finish" }
    set R [char::raw_read $out/functest.raw]
    file delete $out/functest.raw
    # the netlist's outputs at the end of each vector's period
    set sbits [dict create]
    foreach c $logic {
        set S [dict get $specs $c]
        set k 0; set bad {}
        unset -nocomplain prevb known
        foreach vec [vectors $S] {
            set t [expr {($char::t0 + ($k+1) * $T - 0.1) * 1e-9}]
            set bits ""
            foreach o [char::outputs $S] {
                set x [char::raw_find $R [string tolower v(${c}_$o)] $t]
                append bits [expr {$x > 0.8*$vdd ? 1 : ($x < 0.2*$vdd ? 0 : "x")}]
            }
            dict lappend sbits $c $bits
            incr k
        }
    }
    char::writefile $out/spice_bits.tcl [list $sbits]
    }

    foreach c $logic {
        set S [dict get $specs $c]
        set k 0; set bad {}
        unset -nocomplain prevb
        foreach vec [vectors $S] {
            set bits [lindex [dict get $sbits $c] $k]
            set vb [expr {[dict exists $vres $c $k] ? [dict get $vres $c $k] : "?"}]
            # an undriven (z) Verilog output is a line that keeps its charge
            if {[info exists prevb]} {
                set nb ""
                foreach x [split $vb ""] y [split $prevb ""] { append nb [expr {$x eq "z" ? $y : $x}] }
                set vb $nb
            }
            set prevb $vb
            # a flip-flop without reset has no state before its first capture:
            # the model says x there and the netlist holds whatever its loop
            # settled to; such an x is accepted only until the model's output
            # has been 0 or 1 once (an x after that is a failure)
            set cmp $vb
            if {![info exists known]} { set known [lrepeat [string length $vb] 0] }
            set i 0; set nb ""
            foreach x [split $vb ""] y [split $bits ""] {
                if {$x in {0 1}} { lset known $i 1 }
                append nb [expr {$x eq "x" && ![lindex $known $i] ? $y : $x}]
                incr i
            }
            set cmp $nb
            if {$bits ne $cmp} { lappend bad "vector $k {$vec}: spice $bits, verilog $vb" }
            incr k
        }
        # the model's timing checks: one per Liberty constraint and pulse width
        if {$libfile eq ""} {
            foreach x [missing_checks $c $vtext] { lappend bad "the model has no $x (the Liberty has the constraint)" }
        }
        # ... and a model that never gives a value is a failure
        if {[info exists known] && 0 in $known} { lappend bad "the model's output [join [lmap o [char::outputs $S] b $known {expr {$b ? [continue] : $o}}] ,] is never 0 or 1" }
        lappend results [list $c [expr {[llength $bad] ? "FAIL" : "pass"}] \
            [expr {[llength $bad] ? [lindex $bad 0] : "$k vectors, outputs [join [char::outputs $S] ,] equal"}]]
    }
    foreach c $nologic {
        set S [dict get $specs $c]
        set lvs [char::readfile $char::root/build/$c/$c.spice]
        set pins [char::subckt_pins $char::root/build/$c/$c.spice $c]
        if {[dict get $S physical] eq "antenna"} {
            set ok 1; set msg {}
            foreach i [char::inputs $S] {
                regexp -nocase -line "^i\\(var_${c}_$i\\)\\s+=\\s+(\\S+)" $log -> ir
                regexp -nocase -line "^i\\(vaf_${c}_$i\\)\\s+=\\s+(\\S+)" $log -> iff
                set ok [expr {$ok && abs($ir) < 1e-9 && abs($iff) > 1e-6}]
                lappend msg [format "%s at %.2f V: %.3g A (< 1 nA), at -0.7 V: %.3g A (> 1 uA)" $i $vdd [expr {abs($ir)}] [expr {abs($iff)}]]
            }
            lappend results [list $c [expr {$ok ? "pass" : "FAIL"}] [join $msg {; }]]
        } elseif {[char::has_devices $c]} {
            regexp -line "^i\\(vdc_$c\\)\\s+=\\s+(\\S+)" $log -> idc
            set q [char::raw_integ $R [string tolower i(vrp_$c)] 0 [expr {$tstop*1e-9}]]
            set cap [expr {-$q / $vdd * 1e15}]
            set ok [expr {abs($idc) < 1e-9 && $cap > 5}]
            lappend results [list $c [expr {$ok ? "pass" : "FAIL"}] \
                [format "DC %.3g A from VPWR at %.2f V (< 1 nA), C(VPWR,VGND) %.1f fF (> 5 fF)" [expr {-$idc}] $vdd $cap]]
        } elseif {[dict get $S physical] eq "tap"} {
            # Magic merges a tied well with its rail: two ports, one per rail pair
            set ok [expr {[llength $pins] == 2 && "VPB" in $pins && "VNB" in $pins}]
            lappend results [list $c [expr {$ok ? "pass" : "FAIL"}] "extracted ports {$pins}: VPB tied to VPWR, VNB to VGND; no device"]
        } else {
            set ok [expr {[llength $pins] == 4}]
            lappend results [list $c [expr {$ok ? "pass" : "FAIL"}] "extracted ports {$pins}: rails and wells separate; no device"]
        }
    }
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 2
}
set nf 0
foreach r $results {
    lassign $r c st msg
    puts [format "%-9s %-4s %s" $c $st $msg]
    if {$st ne "pass"} { incr nf }
}
puts "functest $corner: [expr {[llength $results] - $nf}] pass, $nf fail"
exit [expr {$nf > 0}]
