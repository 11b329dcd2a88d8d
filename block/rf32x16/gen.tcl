#!/usr/bin/env tclsh
# Register-file macro generator: a W-word x B-bit latch array with one write
# port and one read port, as a structural Verilog netlist of nodelint cells
# plus a placement plan (floorplan size, tap grid, the regular bit array).
#
#   tclsh block/rf32x16/gen.tcl WORDS BITS OUTDIR
#     OUTDIR/<top>_in.v     structural netlist, top = rf<WORDS>x<BITS>
#     OUTDIR/<top>_plan.tcl placement plan read by pnr.tcl (Tcl: set commands)
#
# Architecture (the same for every size; WORDS = 4 * rows per segment, a power
# of two from 4 to 64; BITS a multiple of 4):
#   storage   lat_we_1 per bit (D from the column's write-data buffer, WE from
#             the row's write word line WWL, Q to the read port)
#   read      rfrd_1 per bit: pulls the segment read bit line RBL low when the
#             row's read word line RWL is high and the bit is 1
#   bit lines four segments of WORDS/4 rows; per segment and column a pch_4
#             header (precharges RBL while CLK is low) and an inv_1 (RBn =
#             !RBL, rises on a read 1: a monotonic domino input)
#   read-out  dor4_1 per column: Q = RBn0|RBn1|RBn2|RBn3 while CLK is high
#             (footed domino, static output inverter); Q is low while CLK is low
#   decoders  per port: inv_2 per address bit, predecode of bit pairs with
#             nor2_1 (one-hot groups of 4), a lone top bit as {!A, A};
#             word line = dand4_1 (AND of one line per group and the port
#             enable, evaluated while CLK is high) -> buf_4 driver
#   clock     CLK -> buf_4 -> buf_8 per segment (pch_4 headers), buf_8 per
#             decoder, buf_4 for the dor4_1 row
# Timing contract (see report.md): RA, RE, WA, WE stable while CLK is high
# (set up before CLK rises); D set up before CLK falls and held after it.
# A write and a read of the same word in one cycle read an undefined value.

proc gen_fail {msg} { puts stderr "gen: $msg"; exit 2 }
if {[llength $argv] != 3} { gen_fail "usage: tclsh gen.tcl WORDS BITS OUTDIR" }
lassign $argv W B out
if {![string is integer -strict $W] || $W < 4 || $W > 64 || ($W & ($W-1))} { gen_fail "WORDS '$W': a power of two from 4 to 64" }
if {![string is integer -strict $B] || $B < 4 || $B % 4} { gen_fail "BITS '$B': a multiple of 4" }
set top rf${W}x${B}
set NA [expr {int(round(log($W)/log(2)))}]
set RS [expr {$W / 4}]          ;# rows per segment

# ---------------------------------------------------------------- netlist ---
set insts {}     ;# lines
set wires {}
proc inst {master name conns} {
    set c [join [lmap {p n} $conns {format ".%s(%s)" $p $n}] ", "]
    lappend ::insts "  $master $name ($c);"
}
proc wire {args} { foreach w $args { lappend ::wires $w } }
proc bus {name i} { return "${name}\[$i\]" }

# clock tree
wire ck0 ck_rd ck_wd ck_q
inst buf_4 ck_root {A CLK X ck0}
inst buf_8 ck_rdec {A ck0 X ck_rd}
inst buf_8 ck_wdec {A ck0 X ck_wd}
inst buf_4 ck_dor  {A ck0 X ck_q}
for {set s 0} {$s < 4} {incr s} {
    wire ck_p$s
    inst buf_8 ck_pch$s [list A ck0 X ck_p$s]
}

# address decoder of one port (p: name prefix rd_ | wr_): returns the word-line driver outputs
# groups: bit pairs from the LSB, a lone top bit last
proc decoder {p addr en ck wl} {
    global NA W
    set groups {}
    for {set i 0} {$i < $NA} {incr i 2} {
        lappend groups [expr {$i+1 < $NA ? [list $i [expr {$i+1}]] : [list $i]}]
    }
    if {[llength $groups] > 3} { gen_fail "more than three predecode groups" }
    for {set i 0} {$i < $NA} {incr i} {
        wire ${p}an$i
        inst inv_2 ${p}ainv$i [list A [bus $addr $i] Y ${p}an$i]
    }
    # predecode lines: pl(g,k) = 1 when the group's bits equal k
    set g 0
    foreach grp $groups {
        if {[llength $grp] == 2} {
            lassign $grp i j
            for {set k 0} {$k < 4} {incr k} {
                set a [expr {$k & 1 ? "${p}an$i" : [bus $addr $i]}]
                set b [expr {$k & 2 ? "${p}an$j" : [bus $addr $j]}]
                wire ${p}pd${g}_$k
                inst nor2_1 ${p}pre${g}_$k [list A $a B $b Y ${p}pd${g}_$k]
            }
        } else {
            set i [lindex $grp 0]
            # line 0 is the inverted bit itself, line 1 its inverse
            wire ${p}pd${g}_1
            inst inv_2 ${p}pre${g}_1 [list A ${p}an$i Y ${p}pd${g}_1]
        }
        incr g
    }
    wire ${p}en
    inst buf_4 ${p}enbuf [list A $en X ${p}en]
    set ngr [llength $groups]
    if {$ngr < 3} {
        wire ${p}one
        inst tiehi ${p}tie [list HI ${p}one]
    }
    for {set w 0} {$w < $W} {incr w} {
        set ins {}
        set rest $w
        set g 0
        foreach grp $groups {
            set nb [llength $grp]
            set k [expr {$rest & ((1 << $nb) - 1)}]
            set rest [expr {$rest >> $nb}]
            set n ${p}pd${g}_$k
            if {$nb == 1 && $k == 0} { set n ${p}an[lindex $grp 0] }
            lappend ins $n
            incr g
        }
        while {[llength $ins] < 3} { lappend ins ${p}one }
        lappend ins ${p}en
        wire ${p}wlx$w [lindex $wl $w]
        inst dand4_1 ${p}dec$w [list A [lindex $ins 0] B [lindex $ins 1] C [lindex $ins 2] D [lindex $ins 3] CLK $ck X ${p}wlx$w]
        inst buf_4 ${p}drv$w [list A ${p}wlx$w X [lindex $wl $w]]
    }
}
set rwl {}; set wwl {}
for {set w 0} {$w < $W} {incr w} { lappend rwl rwl$w; lappend wwl wwl$w }
decoder rd_ RA RE ck_rd $rwl
decoder wr_ WA WE ck_wd $wwl

# write-data buffers, bit array, segments, read-out
for {set b 0} {$b < $B} {incr b} {
    wire d$b
    inst buf_4 dbuf$b [list A [bus D $b] X d$b]
}
for {set w 0} {$w < $W} {incr w} {
    set s [expr {$w / $::RS}]
    for {set b 0} {$b < $B} {incr b} {
        wire q${w}_$b
        inst lat_we_1 bit${w}_${b}_l [list D d$b WE wwl$w Q q${w}_$b]
        inst rfrd_1 bit${w}_${b}_r [list B q${w}_$b RWL rwl$w RBL rbl${s}_$b]
    }
}
for {set s 0} {$s < 4} {incr s} {
    for {set b 0} {$b < $B} {incr b} {
        wire rbl${s}_$b rbn${s}_$b
        inst pch_4 seg${s}_${b}_p [list CLK ck_p$s Z rbl${s}_$b]
        inst inv_1 seg${s}_${b}_i [list A rbl${s}_$b Y rbn${s}_$b]
    }
}
for {set b 0} {$b < $B} {incr b} {
    inst dor4_1 dor$b [list A rbn0_$b B rbn1_$b C rbn2_$b D rbn3_$b CLK ck_q X [bus Q $b]]
}

# ------------------------------------------------------------------ plan ---
# sites: tap 3, lat_we_1 9, rfrd_1 4 -> a bit is 13 sites; a tap every four
# bits (tap pitch P = 55 sites = 25.3 um: every diffusion within 12.7 um of a
# tap, LU.2/LU.3 ask < 15).  The same tap grid runs through every row of the
# core.  Rows from the bottom: NB periphery rows, then per segment one local
# row (pch_4 + inv_1 under each column) and RS word rows.  The periphery
# region left of the array is M tap pitches wide.
set P 55
set NG [expr {$B / 4}]
set aw [expr {$NG * $P + 3}]
set NB 2
set nrows [expr {$NB + 4 * ($RS + 1)}]
# periphery cell widths (sites) from the netlist: left region sized for about
# 50 % row use together with the bottom rows
set sites {inv_1 3 inv_2 3 buf_4 6 buf_8 8 nor2_1 4 tiehi 3 dand4_1 17 dor4_1 16}
set need 0
foreach l $insts {
    set m [lindex $l 0]
    if {[dict exists $sites $m]} { incr need [dict get $sites $m] }
}
set M 1
while {1} {
    set free [expr {(4*($RS+1)) * ($M*$P - 3*$M) + $NB * (($M + $NG) * ($P - 3))}]
    if {$need <= 0.5 * $free} break
    incr M
}
set ax0 [expr {$M * $P}]
set cw [expr {$ax0 + $aw}]
set place {}
set tapn 0
for {set r 0} {$r < $nrows} {incr r} {
    for {set x 0} {$x <= $cw - 3} {incr x $P} {
        lappend insts "  tap tap_${r}_$x ();"
        lappend place [list tap_${r}_$x $r $x]
    }
}
for {set s 0} {$s < 4} {incr s} {
    set r0 [expr {$NB + $s * ($RS + 1)}]
    for {set b 0} {$b < $B} {incr b} {
        set x [expr {$ax0 + 3 + ($b / 4) * $P + ($b % 4) * 13}]
        lappend place [list seg${s}_${b}_p $r0 $x] [list seg${s}_${b}_i $r0 [expr {$x + 4}]]
        for {set j 0} {$j < $RS} {incr j} {
            set w [expr {$s * $RS + $j}]
            set r [expr {$r0 + 1 + $j}]
            lappend place [list bit${w}_${b}_l $r $x] [list bit${w}_${b}_r $r [expr {$x + 9}]]
        }
    }
}

# ----------------------------------------------------------------- write ---
file mkdir $out
set v "// $top: generated by block/rf32x16/gen.tcl ($W words x $B bits); do not edit.\n"
append v "module $top (CLK, RE, WE, RA, WA, D, Q);\n"
append v "  input CLK, RE, WE;\n  input \[[expr {$NA-1}]:0\] RA, WA;\n"
append v "  input \[[expr {$B-1}]:0\] D;\n  output \[[expr {$B-1}]:0\] Q;\n"
foreach w [lsort -unique $wires] { append v "  wire $w;\n" }
append v [join $insts \n] "\nendmodule\n"
set f [open $out/${top}_in.v.tmp w]; puts -nonewline $f $v; close $f
file rename -force $out/${top}_in.v.tmp $out/${top}_in.v
set p "# placement plan of $top (block/rf32x16/gen.tcl)\n"
append p "set plan_top $top\nset plan_words $W\nset plan_bits $B\n"
append p "set plan_core_sites $cw\nset plan_rows $nrows\nset plan_array_x $ax0\nset plan_array_sites $aw\n"
append p "set plan_bottom_rows $NB\n"
append p "set plan_fixed {\n"
foreach e $place { append p "  {$e}\n" }
append p "}\n"
set f [open $out/${top}_plan.tcl.tmp w]; puts -nonewline $f $p; close $f
file rename -force $out/${top}_plan.tcl.tmp $out/${top}_plan.tcl
puts "gen $top: [llength $insts] instances, core $cw sites x $nrows rows, periphery $M tap pitches"
