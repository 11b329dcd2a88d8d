# Static master-slave flip-flops on the 16-track template (issue 13), drawn
# with the builder (template/builder.tcl) and the xor/mux helpers (xm::).
#
#   nl::cell_dff NAME SIZING     dfxtp: D flip-flop, positive edge, Q
#   nl::cell_dfr NAME SIZING     dfrtp: with asynchronous active-low reset
#   nl::cell_edf NAME SIZING     edfxtp: with enable (a gated master clock; parked, see below)
#
# Circuit (C2MOS latches; every latch is two clocked inverters on one node):
#   K      CKN = !CK, CKB = !CKN (the clock pair every latch gate sees)
#   master M = !D while CK is low (C0: D, enabled by CKN/CKB), held by
#          C1 (MN -> M) while CK is high; MN = !M (Im)
#   slave  S = !MN while CK is high (C3), held by C2 (SN -> S) while CK is
#          low; SN = !S (Is), Q = !S (Iq: the output never loads the loop)
#
# How a latch (two clocked inverters on one output node) is laid out.  A
# clocked inverter has complementary clocks on its n and p devices; a gate
# stripe that crosses both rows carries one net.  The two inverters of a
# latch have opposite enables, so the n device of one shares a stripe with
# the p device of the other: with the n row shifted one stripe right of the
# p row, every full stripe carries one net (enable E: n gate E, p gate EB):
#   stripes   s0      s1     s2     s3     s4
#   p row  R | EB0 | a | IN | OUT | E1p | c | FB | R
#   n row          R | IN | b | E0n | OUT | FB | d | E1n | R
# (master: IN = D, FB = MN, s0 = s4 = CKB, s2 = CKN; slave: IN = MN, FB = SN,
# s0 = s4 = CKN, s2 = CKB.)  s0 is a p-only stripe, s4 an n-only one.  OUT
# is a different column in each row (p: node 2, n: node 3), joined on met1.
#
# Band rules (the npc band holds every poly contact): a pad is 0.27 wide and
# keeps the drawn poly space (0.25) from any other poly, so two pads are at
# least 0.52 apart and a pad 0.46 from a stripe that crosses the band.  Every
# stripe of a latch needs its own pad, so the nodes between s0..s3 are WIDE
# (two contact columns 0.34 apart, the devices' own, diffusion between): each
# pad sits over the right column of its node (s0's over node 0, s4's over
# node 5), 0.78 from the next.  No node column of a latch crosses the band.
#
# Nets between the groups:
#   CKB  on the li1 bar under the band (y 1.76, xm::ybar lo), CKN on the bar
#        over it (y 3.00): pads reach them by a li1 riser, so no met1 carries
#        a clock.  The bars bound the devices they cross (nfet <= 1.055, pfet
#        <= 1.735, xm::clears) and no column between their ends crosses the
#        band (K's CKB column joins its n and p drains on met1).
#   M, MN, S, SN on met1 (OBS): an mcon on the p column at y 4.59, on the n
#        column at y 0.85, on a pad at y 2.21 / 2.55; horizontal runs at y
#        0.85, 3.23 and 4.59, clear of the pins' access landings.
#   D, CK, Q: li1 pins on the pad (D, CK) or the output column (Q), widened
#        over a vertical track in the band.

namespace eval fl {
    variable h 0.085
}

proc fl::r {v} { return [expr {round($v * 1000) / 1000.0}] }

# a device pair at stripe x: wn or wp 0 leaves that row empty
proc fl::dev {x wn wp} {
    if {$wn > 0} { nl::nfet $x $wn }
    if {$wp > 0} { nl::pfet $x $wp }
}

# Gate stripe at x: full (n and p), n-only (up into the band, to the pad's
# top) or p-only (down into the band, to the pad's bottom).
proc fl::stripe {x wn wp} {
    dev $x $wn $wp
    set py1 [expr {[lindex $tpl::pad_y 0] - $xm::h - 0.08}]
    set py2 [expr {[lindex $tpl::pad_y 1] + $xm::h + 0.08}]
    set y1 [expr {$wn > 0 ? [nl::ntop $wn] : $py1}]
    set y2 [expr {$wp > 0 ? [nl::pbot $wp] : $py2}]
    nl::gate $x $y1 $y2
}

# Poly pad over column xp joined on poly to the stripe at xs (either side).
# Returns the pad's li1 box in the band.
proc fl::pad {xp xs} {
    variable h
    lassign [nl::poly_pad $xp] px1 py1 px2 py2
    nl::rect poly [expr {min($px1, $xs-0.075)}] $py1 [expr {max($px2, $xs+0.075)}] $py2
    return [list [expr {$xp-$h}] $py1 [expr {$xp+$h}] $py2]
}

# li1 riser from a pad at x to the bar under (lo) or over (hi) the band
proc fl::riser {x which} {
    variable h
    set y [xm::ybar $which]
    set py1 [expr {[lindex $tpl::pad_y 0] - $h - 0.08}]
    set py2 [expr {[lindex $tpl::pad_y 1] + $h + 0.08}]
    if {$which eq "lo"} { nl::li [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] $py1 } \
    else { nl::li [expr {$x-$h}] $py2 [expr {$x+$h}] [expr {$y+$h}] }
}

# A node of one row over columns xa..xb (xa = xb: one column): diffusion
# between the columns of a wide node, li1 over the columns joined, to the
# row's rail when rail is 1.
proc fl::node {row xa xb w rail} {
    variable h
    set ovr 0.02; set rl [expr {$tpl::lirail_w/2.0}]
    if {$row eq "n"} {
        set d1 $tpl::ndiff_bot; set d2 [nl::ntop $w]; set layer ndiffusion
        set y1 [expr {$rail ? -$rl : $d1 - $ovr}]; set y2 [expr {$d2 + $ovr}]
    } else {
        set d1 [nl::pbot $w]; set d2 $tpl::pdiff_top; set layer pdiffusion
        set y1 [expr {$d1 - $ovr}]; set y2 [expr {$rail ? $tpl::height + $rl : $d2 + $ovr}]
    }
    if {$xb - $xa > 0.3} {
        # between the contact columns only: paint over a contact would replace it
        nl::rect $layer [expr {$xa+0.1}] $d1 [expr {$xb-0.1}] $d2
    }
    nl::li [expr {$xa-$h}] $y1 [expr {$xb+$h}] $y2
}

# A column's li1 from its row's diffusion to the bar lo|hi
proc fl::to_bar {x row w which} { xm::col $x $row $w $which }

# --- one latch: two clocked inverters on one output node -------------------------
# x0: node 0 (p row rail column).  Returns a dict of the x positions:
#   s0..s4 stripes, n0 n1a n1b n2a n2b n3a n3b n4 n5 columns, and the pads
#   pad0..pad4 (li1 boxes; pad k drives stripe k).
proc fl::latch {x0 wn wp} {
    set off [nl::sd_off 0.15]
    set wide [expr {[rules::kit licon.size] + [rules::kit licon.space]}]
    set L [dict create n0 $x0]
    set x $x0
    foreach {s nxt wd} {s0 n1 1 s1 n2 1 s2 n3 1 s3 n4 0 s4 n5 0} {
        set sx [r [expr {$x + $off}]]
        dict set L $s $sx
        set x [r [expr {$sx + $off}]]
        if {$wd} {
            dict set L ${nxt}a $x
            set x [r [expr {$x + $wide}]]
            dict set L ${nxt}b $x
        } else {
            dict set L $nxt $x
        }
    }
    dict with L {}
    # devices: p row s0..s3, n row s1..s4
    stripe $s0 0 $wp
    stripe $s1 $wn $wp
    stripe $s2 $wn $wp
    stripe $s3 $wn $wp
    stripe $s4 $wn 0
    # p row: R | a (wide) | OUT (wide) | c (wide) | R
    node p $n0 $n0 $wp 1
    node p $n1a $n1b $wp 0
    node p $n2a $n2b $wp 0
    node p $n3a $n3b $wp 0
    node p $n4 $n4 $wp 1
    # n row: R (n1b) | b (wide) | OUT (wide) | d | R
    node n $n1b $n1b $wn 1
    node n $n2a $n2b $wn 0
    node n $n3a $n3b $wn 0
    node n $n4 $n4 $wn 0
    node n $n5 $n5 $wn 1
    # pads: over node 0 (s0), over the right columns of nodes 1..3, node 5 (s4)
    dict set L pad0 [pad $n0 $s0]
    dict set L pad1 [pad $n1b $s1]
    dict set L pad2 [pad $n2b $s2]
    dict set L pad3 [pad $n3b $s3]
    dict set L pad4 [pad $n5 $s4]
    return $L
}
# the extent of a latch from its node 0 to its node 5
proc fl::latch_len {} {
    set off [nl::sd_off 0.15]
    set wide [expr {[rules::kit licon.size] + [rules::kit licon.space]}]
    return [r [expr {10*$off + 3*$wide}]]
}

# --- an inverter group: rail column xr, stripe, output column (right) -----------
# pad over the rail column; the output column's rows are left to the caller.
proc fl::inv {xr wn wp} {
    set off [nl::sd_off 0.15]
    set g [r [expr {$xr + $off}]]
    set xo [r [expr {$g + $off}]]
    stripe $g $wn $wp
    node n $xr $xr $wn 1
    node p $xr $xr $wp 1
    return [dict create g $g xo $xo pad [pad $xr $g]]
}


# --- the clock pair K: CK -> CKN -> CKB ------------------------------------------
# Stage 1 (rail column c0, CK pad over it, pin on track 0) drives CKN on its
# output column c1, which crosses the band: joined there on li1 to the pad of
# stage 2 (rail column c2) and, over the band, to the CKN bar.  Stage 2's
# output column c3 takes its n drain up to the CKB bar; its p drain joins on
# met1 (the CKN bar lies between them).  Returns the CK pin's track.
proc fl::clock_pair {c0 c2 wn wp} {
    variable h
    set off [nl::sd_off 0.15]
    set c1 [r [expr {$c0 + 2*$off}]]; set c3 [r [expr {$c2 + 2*$off}]]
    inv $c0 $wn $wp
    node n $c1 $c1 $wn 0; node p $c1 $c1 $wp 0
    nl::li_col $c1 $tpl::ndiff_bot $tpl::pdiff_top
    inv $c2 $wn $wp
    nl::li [expr {$c1-$h}] $tpl::mid_lo [expr {$c2+$h}] $tpl::mid_hi
    node p $c3 $c3 $wp 0
    to_bar $c3 n $wn lo
    set tCK [tpl::track_x 0]
    nl::li [expr {$tCK-$h}] $tpl::mid_lo [expr {$c0+$h}] $tpl::mid_hi
    xm::via $c3 0.85; xm::via $c3 4.25
    xm::m1path $c3 0.85 $c3 4.25
    return $tCK
}

# --- D flip-flop -------------------------------------------------------------------
# Groups left to right, split by diffusion breaks:
#   K  CK -> CKN (output column through the band, joined on li1 in the band
#      to the pad of the second stage), CKN -> CKB (n drain to the CKB bar,
#      p drain joined on met1)
#   master latch (C0 + C1), Im (M -> MN), slave latch (C3 + C2),
#   Is + Iq (SN | S | R | S | Q: one S pad over the shared rail column)
# SIZING: wn wp (every device), wnq wpq (Is, Iq; one diffusion, one width)
proc nl::cell_dff {name sz} {
    dict with sz {}
    set h $fl::h
    set off [sd_off 0.15]
    set brk [expr {2*$tpl::sd_half + [rules::drawn diff space]}]
    set ll [fl::latch_len]
    lassign $tpl::pad_y ya yb
    xm::clears $name lo $wn; xm::clears $name hi $wp
    # x plan
    set c0 [first_col]
    set c1 [fl::r [expr {$c0 + 2*$off}]]
    set c2 [fl::r [expr {$c1 + $brk}]]
    set c3 [fl::r [expr {$c2 + 2*$off}]]
    set xm0 [fl::r [expr {$c3 + $brk}]]
    set xi [fl::r [expr {$xm0 + $ll + $brk}]]
    set xs0 [fl::r [expr {$xi + 2*$off + $brk}]]
    set xo [fl::r [expr {$xs0 + $ll + $brk}]]
    set cR [fl::r [expr {$xo + 4*$off}]]
    set tQ [tpl::track_right_of $cR]
    begin $name [sites_for [expr {max($cR + $tpl::sd_half, $tQ + $h + [rules::drawn li1 space]/2.0 - $tpl::edge_keep)}]]

    set tCK [fl::clock_pair $c0 $c2 $wn $wp]

    # master latch: s0 s4 CKB, s1 D, s2 CKN, s3 MN; OUT = M
    set m [fl::latch $xm0 $wn $wp]
    fl::riser [dict get $m n0] lo
    fl::riser [dict get $m n2b] hi
    fl::riser [dict get $m n5] lo
    # D pin: the s1 pad widened over the nearest track
    set xd [dict get $m n1b]
    set tD [tpl::near_track_x $xd]
    li [expr {min($tD,$xd)-$h}] $tpl::mid_lo [expr {max($tD,$xd)+$h}] $tpl::mid_hi

    # Im: M -> MN
    set im [fl::inv $xi $wn $wp]
    set xmn [dict get $im xo]
    fl::node n $xmn $xmn $wn 0; fl::node p $xmn $xmn $wp 0

    # slave latch: s0 s4 CKN, s1 MN, s2 CKB, s3 SN; OUT = S
    set s [fl::latch $xs0 $wn $wp]
    fl::riser [dict get $s n0] hi
    fl::riser [dict get $s n2b] lo
    fl::riser [dict get $s n5] hi

    # Is + Iq: SN | S | R | S | Q
    set gL [fl::r [expr {$xo + $off}]]; set cM [fl::r [expr {$xo + 2*$off}]]; set gR [fl::r [expr {$xo + 3*$off}]]
    fl::stripe $gL $wnq $wpq; fl::stripe $gR $wnq $wpq
    fl::node n $cM $cM $wnq 1; fl::node p $cM $cM $wpq 1
    foreach x [list $xo $cR] {
        fl::node n $x $x $wnq 0; fl::node p $x $x $wpq 0
        li_col $x $tpl::ndiff_bot $tpl::pdiff_top
    }
    fl::pad $cM $gL; fl::pad $cM $gR
    li [expr {$cR-$h}] $tpl::mid_lo [expr {$tQ+$h}] $tpl::mid_hi

    # clock bars
    xm::bar lo $c3 [dict get $s n2b]
    xm::bar hi $c1 [dict get $s n5]

    # met1: M, MN, S, SN
    set yn 0.85; set yp 4.59; set yq 3.23
    set xi_pad $xi
    foreach {x y d} [list [dict get $m n2a] $yp h [dict get $m n3a] $yn h $xi_pad $ya v] { xm::via $x $y $d }
    xm::m1path [dict get $m n2a] $yp [dict get $m n2b] $yp [dict get $m n2b] $yn $xi_pad $yn $xi_pad $ya
    foreach {x y} [list [dict get $m n3b] $yb $xmn $yn $xmn 4.25 [dict get $s n1b] $yb] { xm::via $x $y }
    xm::m1path [dict get $m n3b] $yb [dict get $m n3b] $yq [dict get $s n1b] $yq [dict get $s n1b] $yb
    xm::m1path $xmn $yn $xmn 4.25
    foreach {x y d} [list [dict get $s n2a] $yp h [dict get $s n3a] $yn h $cM $ya v] { xm::via $x $y $d }
    xm::m1path [dict get $s n2a] $yp [dict get $s n2b] $yp [dict get $s n2b] $yn $cM $yn $cM $ya
    foreach {x y d} [list [dict get $s n3b] $yb v $xo $yq h] { xm::via $x $y $d }
    xm::m1path [dict get $s n3b] $yb [dict get $s n3b] $yq $xo $yq

    pin_at CK $tCK $ya input
    pin_at D $tD $ya input
    pin_at Q $tQ $ya output
}

# --- two NAND2s sharing the reset pad ----------------------------------------------
# NAND_m (M, RB -> MN) and NAND_s (S, RB -> SN) in one group, the RB stripes
# side by side on the shared rail column with one pad, so the reset pin stays
# on li1 and poly (a signal pin's net may not use met1):
#   stripes    M         RB        RB'       S
#   n row  MN | M | x  | RB | R | RB | y | S | SN
#   p row  R  | M | MN | RB | R | RB | SN | S | R
# Pads: M over c0, RB over c2, S over c4 (their columns stay in the rows).
# Returns the columns c0..c4.
proc fl::nand_pair {x0 wn wp} {
    set off [nl::sd_off 0.15]
    set P [dict create]
    for {set k 0} {$k <= 4} {incr k} { dict set P c$k [r [expr {$x0 + 2*$k*$off}]] }
    for {set k 0} {$k < 4} {incr k} { dict set P g$k [r [expr {$x0 + (2*$k+1)*$off}]] }
    dict with P {}
    foreach g [list $g0 $g1 $g2 $g3] { stripe $g $wn $wp }
    foreach x [list $c0 $c1 $c3 $c4] { node n $x $x $wn 0 }
    node n $c2 $c2 $wn 1
    foreach x [list $c0 $c2 $c4] { node p $x $x $wp 1 }
    foreach x [list $c1 $c3] { node p $x $x $wp 0 }
    pad $c0 $g0
    pad $c2 $g1; pad $c2 $g2
    pad $c4 $g3
    return $P
}

# --- D flip-flop with asynchronous active-low reset ------------------------------
# dfrtp: Q = 0 while RESET_B is low.  The storage inverters become NAND2s
# with RESET_B (MN = !(M & RB), SN = !(S & RB)); the loop polarity then needs
# the data inverted at the input (Id: DN = !D) and Q taken from SN (Iq):
#   D -> DN -> M = D -> MN = !D -> S = D -> SN = !D -> Q = D;
#   RESET_B low: MN = SN = 1, so S = 0 (C3 or C2, whichever is on) and Q = 0,
#   with no device fighting another (the NANDs are never clocked).
# Groups: K | Id | master | NAND pair | slave | Iq.  Nets:
#   CKB, CKN   the bars under and over the band (as dfxtp)
#   DN         met1: Id's drains to the master's s1 pad
#   M          met1: master OUT (p y 4.59, n y 0.85) and along y 1.87 to the M pad
#   MN         li1 line over the CKN bar (y 3.37, fl::yline hi) from the master's
#              s3 pad to the slave's s1 pad; NAND_m's p drain reaches it on li1,
#              its n drain on met1
#   S          met1: slave OUT and along y 1.87 to the S pad
#   SN         li1 line under the CKB bar (y 1.355, fl::yline lo) from NAND_s
#              to Iq's pad; NAND_s's n drain reaches it on li1, its p drain,
#              the slave's s3 pad and Iq's pad on met1
# SIZING: wn wp (every device), wnq wpq (Iq)
proc fl::yline {which} {
    variable h
    set sp [rules::drawn li1 space]
    if {$which eq "lo"} { return [r [expr {[xm::ybar lo] - 2*$h - $sp}]] }
    return [r [expr {[xm::ybar hi] + 2*$h + $sp}]]
}
proc fl::lline {which x1 x2} {
    variable h
    set y [yline $which]
    nl::li [expr {$x1-$h}] [expr {$y-$h}] [expr {$x2+$h}] [expr {$y+$h}]
}
proc nl::cell_dfr {name sz} {
    dict with sz {}
    set h $fl::h
    set off [sd_off 0.15]
    set brk [expr {2*$tpl::sd_half + [rules::drawn diff space]}]
    set ll [fl::latch_len]
    lassign $tpl::pad_y ya yb
    xm::clears $name lo $wn; xm::clears $name hi $wp
    set y1 [fl::yline lo]; set y4 [fl::yline hi]
    # the rows' columns must stay 0.20 clear of the li1 lines
    if {[nl::ntop $wn] + 0.02 + [rules::drawn li1 space] > $y1 - $h + 1e-6} { error "nl: $name: wn $wn reaches the li1 line at y $y1" }
    if {[nl::pbot $wp] - 0.02 - [rules::drawn li1 space] < $y4 + $h - 1e-6} { error "nl: $name: wp $wp reaches the li1 line at y $y4" }
    set c0 [first_col]
    set c2 [fl::r [expr {$c0 + 2*$off + $brk}]]
    set xd [fl::r [expr {$c2 + 2*$off + $brk}]]
    set xdn [fl::r [expr {$xd + 2*$off}]]
    set xm0 [fl::r [expr {$xdn + $brk}]]
    set xn [fl::r [expr {$xm0 + $ll + $brk}]]
    set xs0 [fl::r [expr {$xn + 8*$off + $brk}]]
    set xq [fl::r [expr {$xs0 + $ll + $brk}]]
    set cQ [fl::r [expr {$xq + 2*$off}]]
    set tQ [tpl::track_right_of $cQ]
    begin $name [sites_for [expr {max($cQ + $tpl::sd_half, $tQ + $h + [rules::drawn li1 space]/2.0 - $tpl::edge_keep)}]]

    set tCK [fl::clock_pair $c0 $c2 $wn $wp]
    # Id: D -> DN; D pin on its pad
    fl::inv $xd $wn $wp
    fl::node n $xdn $xdn $wn 0; fl::node p $xdn $xdn $wp 0
    set tD [tpl::near_track_x $xd]
    li [expr {min($tD,$xd)-$h}] $tpl::mid_lo [expr {max($tD,$xd)+$h}] $tpl::mid_hi

    # master: s0 s4 CKB, s1 DN, s2 CKN, s3 MN; OUT = M
    set m [fl::latch $xm0 $wn $wp]
    fl::riser [dict get $m n0] lo
    fl::riser [dict get $m n2b] hi
    fl::riser [dict get $m n5] lo

    # NAND pair; RESET_B pin on the RB pad, widened over the nearest track
    set nn [fl::nand_pair $xn $wn $wp]
    set xrb [dict get $nn c2]
    set tR [tpl::near_track_x $xrb]
    li [expr {min($tR,$xrb)-$h}] $tpl::mid_lo [expr {max($tR,$xrb)+$h}] $tpl::mid_hi
    # the met1 joins beside the pin (MN on c1, SN on c3) keep its landing clear
    set need [expr {2*$h + [rules::kit met1.mcon.enc]*2 + [rules::kitmin met1 space]}]
    foreach c {c1 c3} {
        if {abs($tR - [dict get $nn $c]) < $need - 1e-6} { error "nl: $name: RESET_B track $tR too close to the met1 on [dict get $nn $c]" }
    }

    # slave: s0 s4 CKN, s1 MN, s2 CKB, s3 SN; OUT = S
    set s [fl::latch $xs0 $wn $wp]
    fl::riser [dict get $s n0] hi
    fl::riser [dict get $s n2b] lo
    fl::riser [dict get $s n5] hi

    # Iq: SN -> Q
    fl::inv $xq $wnq $wpq
    fl::node n $cQ $cQ $wnq 0; fl::node p $cQ $cQ $wpq 0
    li_col $cQ $tpl::ndiff_bot $tpl::pdiff_top
    li [expr {$cQ-$h}] $tpl::mid_lo [expr {$tQ+$h}] $tpl::mid_hi

    # clock bars
    xm::bar lo [expr {$c2 + 2*$off}] [dict get $s n2b]
    xm::bar hi [expr {$c0 + 2*$off}] [dict get $s n5]

    set yn 0.85; set yp 4.59; set ym 1.87; set yq 3.23; set ypd 4.25
    # DN: Id's drains joined over the master's node 0 column, to the s1 pad
    set xj [dict get $m n0]
    foreach {x y d} [list $xdn $yn h $xdn $ypd h [dict get $m n1b] $yb v] { xm::via $x $y $d }
    xm::m1path $xdn $yn $xj $yn $xj $ypd $xdn $ypd
    xm::m1path $xj $yq [dict get $m n1b] $yq [dict get $m n1b] $yb
    # M: master OUT, along y 1.87 to NAND_m's pad
    set xmp [dict get $nn c0]
    foreach {x y d} [list [dict get $m n2a] $yp h [dict get $m n3a] $yn h $xmp $ya v] { xm::via $x $y $d }
    xm::m1path [dict get $m n2a] $yp [dict get $m n2b] $yp [dict get $m n2b] $yn [dict get $m n3a] $yn
    xm::m1path [dict get $m n2b] $ym $xmp $ym $xmp $ya
    # MN: the upper li1 line from the master's s3 pad to the slave's s1 pad
    set x1 [dict get $nn c1]
    fl::lline hi [dict get $m n3b] [dict get $s n1b]
    li [expr {$x1-$h}] [expr {$y4-$h}] [expr {$x1+$h}] [nl::pbot $wp]
    foreach x [list [dict get $m n3b] [dict get $s n1b]] {
        xm::via $x $yb v; xm::via $x $y4 v
        xm::m1path $x $yb $x $y4
    }
    xm::via $xmp $yn h; xm::via $x1 $y4 v
    xm::m1path $xmp $yn $x1 $yn $x1 $y4
    # S: slave OUT, along y 1.87 to NAND_s's pad
    set xsp [dict get $nn c4]
    foreach {x y d} [list [dict get $s n2a] $yp h [dict get $s n3a] $yn h $xsp $ya v] { xm::via $x $y $d }
    xm::m1path [dict get $s n2a] $yp [dict get $s n2b] $yp [dict get $s n2b] $yn [dict get $s n3a] $yn
    xm::m1path [dict get $s n2b] $ym $xsp $ym $xsp $ya
    # SN: the lower li1 line from NAND_s to Iq's pad
    set x3 [dict get $nn c3]
    fl::lline lo $x3 $xq
    li [expr {$xsp-$h}] [nl::ntop $wn] [expr {$xsp+$h}] [expr {$y1+$h}]
    xm::via $x3 $ypd v; xm::via $x3 $y1 v
    xm::m1path $x3 $ypd $x3 $y1
    foreach x [list [dict get $s n3b] $xq] {
        xm::via $x $y1 v; xm::via $x $ya v
        xm::m1path $x $y1 $x $ya
    }

    pin_at CK $tCK $ya input
    pin_at D $tD $ya input
    pin_at RESET_B $tR $ya input
    pin_at Q $tQ $ya output
}

# --- D flip-flop with enable ---------------------------------------------------------
# edfxtp: Q takes D on the rising CK edge while DE is high, keeps its value
# while DE is low.  The enable gates the master's clock instead of muxing its
# data: the master is dfxtp's latch clocked by G = CKN & DE (GB = !G), so
# while DE is low it stays closed and keeps the value the slave already
# holds; the slave, Im, Is and Iq are dfxtp's.  This needs no feedback from
# the slave and no mux on D: four stripes fewer than an AOI22 mux with its DE
# inverter (38 sites; two side by side between taps broke LU.2/LU.3).
#   GB = !(CKN & DE) (NAND2), G = !GB.  DE only matters while CK is low (while
#   CK is high CKN = 0 holds GB high).  G falls one stage after CKB rises: the
#   master closes one inverter later than dfxtp's.
# LIMIT (measured, char/seq.tcl at tt on the extracted cell): the master keeps
# what it took while CK was low and DE high, so a DE that falls during the low
# phase still lets Q take D.  This is an enable flip-flop only with DE still
# while CK is low (a setup to the falling edge): parked in
# template/parked/edfxtp_1/, not a library cell (README, Flip-flops).
# Groups:  K1 (CK -> CKN) | K2 + NAND (CKB | CKN | R | CKN | x/GB | DE | GB/R) |
#          Ig (GB -> G) | master | Im | slave | Is + Iq
# K2's CKN stripe and the NAND's face each other over the shared rail column
# under one pad; the DE pad sits over the group's last column.  Nets:
#   CKN   K1's output column through the band, joined in the band to the CKN
#         pad and running on the li1 line over the CKN bar (fl::yline hi) to
#         the slave, where it steps down onto the bar
#   CKB   K2's n drain up to the li1 line under the band (fl::yline lo) to the
#         slave, up onto the CKB bar there; its p drain on met1
#   GB    met1: the NAND's p drain (y 4.25), down Ig's rail column (Ig's pad)
#         to its n drain (y 0.85); from the pad down to the lo bar (master)
#   G     met1 on Ig's output column with an mcon on the hi bar (master)
#   M, MN, S, SN as dfxtp
# SIZING: wn wp (every device), wnq wpq (Is, Iq)
proc nl::cell_edf {name sz} {
    dict with sz {}
    set h $fl::h
    set off [sd_off 0.15]
    set brk [expr {2*$tpl::sd_half + [rules::drawn diff space]}]
    set ll [fl::latch_len]
    lassign $tpl::pad_y ya yb
    xm::clears $name lo $wn; xm::clears $name hi $wp
    set y1 [fl::yline lo]; set y4 [fl::yline hi]
    # the rows' columns must stay 0.20 clear of the li1 lines
    if {[nl::ntop $wn] + 0.02 + [rules::drawn li1 space] > $y1 - $h + 1e-6} { error "nl: $name: wn $wn reaches the li1 line at y $y1" }
    if {[nl::pbot $wp] - 0.02 - [rules::drawn li1 space] < $y4 + $h - 1e-6} { error "nl: $name: wp $wp reaches the li1 line at y $y4" }
    # x plan
    set c0 [first_col]
    set c1 [fl::r [expr {$c0 + 2*$off}]]
    set k0 [fl::r [expr {$c1 + $brk}]]
    foreach k {1 2 3} { set k$k [fl::r [expr {$k0 + 2*$k*$off}]] }
    set xg [fl::r [expr {$k3 + $brk}]]
    set xG [fl::r [expr {$xg + 2*$off}]]
    set xm0 [fl::r [expr {$xG + $brk}]]
    set xi [fl::r [expr {$xm0 + $ll + $brk}]]
    set xmn [fl::r [expr {$xi + 2*$off}]]
    set xs0 [fl::r [expr {$xmn + $brk}]]
    set xo [fl::r [expr {$xs0 + $ll + $brk}]]
    set cR [fl::r [expr {$xo + 4*$off}]]
    set tQ [tpl::track_right_of $cR]
    begin $name [sites_for [expr {max($cR + $tpl::sd_half, $tQ + $h + [rules::drawn li1 space]/2.0 - $tpl::edge_keep)}]]

    # K1: CK -> CKN; CK pin on track 0, CKN's column through the band
    fl::inv $c0 $wn $wp
    fl::node n $c1 $c1 $wn 0; fl::node p $c1 $c1 $wp 0
    li_col $c1 $tpl::ndiff_bot $tpl::pdiff_top
    set tCK [tpl::track_x 0]
    li [expr {$tCK-$h}] $tpl::mid_lo [expr {$c0+$h}] $tpl::mid_hi

    # K2 + NAND: stripes CKN (K2), CKN (NAND), DE over columns k0..k3
    #   n row  CKB | CKN | R | CKN | x  | DE | GB
    #   p row  CKB | CKN | R | CKN | GB | DE | R
    set t0 [fl::r [expr {$k0 + $off}]]; set t1 [fl::r [expr {$k1 + $off}]]; set t2 [fl::r [expr {$k2 + $off}]]
    foreach t [list $t0 $t1 $t2] { fl::stripe $t $wn $wp }
    fl::node n $k0 $k0 $wn 0; fl::node p $k0 $k0 $wp 0
    fl::node n $k1 $k1 $wn 1; fl::node p $k1 $k1 $wp 1
    fl::node n $k2 $k2 $wn 0; fl::node p $k2 $k2 $wp 0
    fl::node n $k3 $k3 $wn 0; fl::node p $k3 $k3 $wp 1
    fl::pad $k1 $t0; fl::pad $k1 $t1
    fl::pad $k3 $t2
    # CKN: K1's column joined in the band to the shared pad
    li [expr {$c1-$h}] $tpl::mid_lo [expr {$k1+$h}] $tpl::mid_hi

    # Ig: GB -> G (pad over its rail column)
    fl::inv $xg $wn $wp
    fl::node n $xG $xG $wn 0; fl::node p $xG $xG $wp 0

    # master: s0 s4 GB, s1 D, s2 G, s3 MN; OUT = M
    set m [fl::latch $xm0 $wn $wp]
    fl::riser [dict get $m n0] lo
    fl::riser [dict get $m n2b] hi
    fl::riser [dict get $m n5] lo
    # D pin: the s1 pad widened over the nearest track
    set xd [dict get $m n1b]
    set tD [tpl::near_track_x $xd]
    li [expr {min($tD,$xd)-$h}] $tpl::mid_lo [expr {max($tD,$xd)+$h}] $tpl::mid_hi

    # Im: M -> MN
    fl::inv $xi $wn $wp
    fl::node n $xmn $xmn $wn 0; fl::node p $xmn $xmn $wp 0

    # slave: s0 s4 CKN, s1 MN, s2 CKB, s3 SN; OUT = S
    set s [fl::latch $xs0 $wn $wp]
    fl::riser [dict get $s n0] hi
    fl::riser [dict get $s n2b] lo
    fl::riser [dict get $s n5] hi

    # Is + Iq: SN | S | R | S | Q
    set gL [fl::r [expr {$xo + $off}]]; set cM [fl::r [expr {$xo + 2*$off}]]; set gR [fl::r [expr {$xo + 3*$off}]]
    fl::stripe $gL $wnq $wpq; fl::stripe $gR $wnq $wpq
    fl::node n $cM $cM $wnq 1; fl::node p $cM $cM $wpq 1
    foreach x [list $xo $cR] {
        fl::node n $x $x $wnq 0; fl::node p $x $x $wpq 0
        li_col $x $tpl::ndiff_bot $tpl::pdiff_top
    }
    fl::pad $cM $gL; fl::pad $cM $gR
    li [expr {$cR-$h}] $tpl::mid_lo [expr {$tQ+$h}] $tpl::mid_hi

    # clocks: the master's G and GB on the bars; CKN and CKB on the li1
    # lines past the master and Im, stepping onto the slave's bars in the
    # break before it
    set yn 0.85; set yp 4.59; set yq 3.23; set ypd 4.25
    set xj [fl::r [expr {$xmn + $brk/2.0}]]
    xm::bar lo $xg [dict get $m n5]
    fl::riser $xg lo
    xm::bar hi $xG [dict get $m n2b]
    fl::lline hi $c1 $xj
    li [expr {$k0-$h}] [nl::ntop $wn] [expr {$k0+$h}] [expr {$y1+$h}]
    fl::lline lo $k0 $xj
    li [expr {$xj-$h}] [expr {[xm::ybar hi]-$h}] [expr {$xj+$h}] [expr {$y4+$h}]
    li [expr {$xj-$h}] [expr {$y1-$h}] [expr {$xj+$h}] [expr {[xm::ybar lo]+$h}]
    xm::bar hi $xj [dict get $s n5]
    xm::bar lo $xj [dict get $s n2b]
    # CKB: K2's p drain down to its n drain on met1
    xm::via $k0 $yn; xm::via $k0 $ypd
    xm::m1path $k0 $yn $k0 $ypd
    # GB: NAND p drain (k2) along y 4.25 to Ig's rail column, down through
    # Ig's pad to the NAND n drain (k3) at y 0.85
    foreach {x y d} [list $k2 $ypd h $xg $ya v $k3 $yn h] { xm::via $x $y $d }
    xm::m1path $k2 $ypd $xg $ypd $xg $yn $k3 $yn
    # G: Ig's drains and the hi bar on one met1 column
    foreach y [list $yn [xm::ybar hi] $ypd] { xm::via $xG $y }
    xm::m1path $xG $yn $xG $ypd

    # DE pin: the pad widened over a track whose landing keeps clear of the
    # met1 columns k0 (CKB) and xg (GB)
    set need [expr {2*$h + [rules::kit met1.mcon.enc]*2 + [rules::kitmin met1 space]}]
    set tDE ""
    foreach t [list [tpl::near_track_x $k3] [tpl::track_right_of $k3] [tpl::track_x [expr {int(floor(($k3 - $tpl::grid_x0)/$tpl::grid_px))}]]] {
        if {abs($t - $k0) >= $need - 1e-6 && abs($t - $xg) >= $need - 1e-6 && abs($t - $k3) <= $tpl::grid_px} { set tDE $t; break }
    }
    if {$tDE eq ""} { error "nl: $name: no track for the DE pin clear of the met1 on k0 and Ig" }
    li [expr {min($tDE,$k3)-$h}] $tpl::mid_lo [expr {max($tDE,$k3)+$h}] $tpl::mid_hi

    # met1: M, MN, S, SN as dfxtp
    foreach {x y d} [list [dict get $m n2a] $yp h [dict get $m n3a] $yn h $xi $ya v] { xm::via $x $y $d }
    xm::m1path [dict get $m n2a] $yp [dict get $m n2b] $yp [dict get $m n2b] $yn $xi $yn $xi $ya
    foreach {x y} [list [dict get $m n3b] $yb $xmn $yn $xmn $ypd [dict get $s n1b] $yb] { xm::via $x $y }
    xm::m1path [dict get $m n3b] $yb [dict get $m n3b] $yq [dict get $s n1b] $yq [dict get $s n1b] $yb
    xm::m1path $xmn $yn $xmn $ypd
    foreach {x y d} [list [dict get $s n2a] $yp h [dict get $s n3a] $yn h $cM $ya v] { xm::via $x $y $d }
    xm::m1path [dict get $s n2a] $yp [dict get $s n2b] $yp [dict get $s n2b] $yn $cM $yn $cM $ya
    foreach {x y d} [list [dict get $s n3b] $yb v $xo $yq h] { xm::via $x $y $d }
    xm::m1path [dict get $s n3b] $yb [dict get $s n3b] $yq $xo $yq

    pin_at CK $tCK $ya input
    pin_at D $tD $ya input
    pin_at DE $tDE $ya input
    pin_at Q $tQ $ya output
}
