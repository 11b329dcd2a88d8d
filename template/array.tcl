# Array-cell families drawn on the 16-track template with the builder
# (template/builder.tcl): latch bit with write enable, read port, CAM compare
# bit, match-line sense, contact-programmed ROM bits.
#
# Geometry conventions (all from tpl:: and rules::, nothing new):
#   nfets bottom-aligned at tpl::ndiff_bot, pfets top-aligned at tpl::pdiff_top,
#   S/D columns 2*sd_off apart, poly pads (two stacked licons) in the mid zone.
# Helpers below are small wrappers; every cell proc states its own plan.

namespace eval nl {}

# li1 rectangle, an mcon (li1-met1) centred at x y, met1 rectangle
proc nl::li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc nl::m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc nl::mcon {x y} {
    set h [expr {[rules::kit mcon.size]/2.0}]
    rect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# vertical gate stripe of length l at x from y1 to y2
proc nl::gate {x y1 y2 {l 0.15}} {
    set hl [expr {$l/2.0}]
    rect poly [expr {$x-$hl}] $y1 [expr {$x+$hl}] $y2
}
proc nl::ntop {w} { return [expr {$tpl::ndiff_bot + $w}] }
proc nl::pbot {w} { return [expr {$tpl::pdiff_top - $w}] }
# li1 box of a pin label on track crossing (x,y): the label is an mcon-sized box
proc nl::pin_at {name x y dir} {
    pin $name locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] $dir signal
}

# --- ROM bit ----------------------------------------------------------------
# One nfet: gate WL, drain BL (the drain column is the BL pin), source on its
# own li1 column, kept 0.21 clear of the VGND rail's li1.  The programming
# contact is an mcon on that source column under a met1 tongue of the VGND
# rail: with it (rom_b0_1) the source is grounded and WL high pulls a
# precharged BL low: the bit reads 0; without it (rom_b1_1) the source floats
# and BL stays high: the bit reads 1.  The two layouts differ only in that
# one mcon, and every signal pin stays on li1.
proc nl::cell_rom {name bit sz} {
    set wn [dict get $sz wn]
    set xs [first_col]; set off [sd_off 0.15]
    set g [expr {$xs + $off}]; set xd [expr {$xs + 2*$off}]
    set xbl [tpl::track_x 2]
    begin $name 3
    nfet $g $wn
    set nt [ntop $wn]
    lassign [poly_pad $xs] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$g+0.075}] $py2
    gate $g $nt $py2
    set h 0.085; set e1 0.06; set e2 0.03
    # WL pad li1 widened over vertical track 0 (crossings y 2.21 and 2.55)
    li [expr {[tpl::track_x 0]-$h}] $tpl::mid_lo [expr {$xs+$h}] $tpl::mid_hi
    # BL: drain column widened right over track 2, up to track y 1.19
    # (crossings y 0.85 and 1.19; y 0.51 sits under the rail's met1)
    li [expr {$xd-$h}] $tpl::ndiff_bot [expr {$xbl+$h}] [expr {[tpl::track_y 3]+$h}]
    # source column: li1 over the diffusion only; met1 tongue of the rail
    li_col $xs $tpl::ndiff_bot $nt
    set yc [expr {$tpl::ndiff_bot + $h + 0.02}]
    m1 [expr {$xs-$h-$e1}] 0 [expr {$xs+$h+$e1}] [expr {$yc+$h+$e2}]
    if {$bit == 0} { mcon $xs $yc }
    pin_at WL [tpl::track_x 0] [lindex $tpl::pad_y 0] input
    pin_at BL $xbl [tpl::track_y 2] inout
}

# --- read port ----------------------------------------------------------------
# Two nfets in series from RBL to VGND: the bit gate B next to VGND, the read
# word line RWL next to RBL (the stack's shared node stays off RBL, so an
# unselected row with B=1 adds no internal-node charge sharing to RBL).
# Columns: VGND | B | mid | RWL | RBL.  B pad in the mid zone over the VGND
# column, RWL pad in the mid zone over the RBL column (both columns stop at
# their diffusion, so the zone is free there).
proc nl::cell_rfrd {name sz} {
    set wn [dict get $sz wn]
    set xs [first_col]; set off [sd_off 0.15]
    set g1 [expr {$xs + $off}]; set xm [expr {$xs + 2*$off}]
    set g2 [expr {$xs + 3*$off}]; set xr [expr {$xs + 4*$off}]
    begin $name [sites_for [expr {$xr + $tpl::sd_half}]]
    nfet $g1 $wn; nfet $g2 $wn
    set nt [ntop $wn]
    set h 0.085; set rl [expr {$tpl::lirail_w/2.0}]
    lassign [poly_pad $xs] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$g1+0.075}] $py2
    gate $g1 $nt $py2
    lassign [poly_pad $xr] qx1 qy1 qx2 qy2
    rect poly [expr {$g2-0.075}] $qy1 $qx1 $qy2
    gate $g2 $nt $qy2
    li_col $xs [expr {-$rl}] $nt
    li_col $xm $tpl::ndiff_bot $nt
    # RBL: the drain column, widened left over track 2 and up to track y 1.19
    # (crossings y 0.85 and 1.19; y 0.51 sits under the rail's met1)
    set t2 [tpl::track_x 2]
    li [expr {$t2-$h}] $tpl::ndiff_bot [expr {$xr+$h}] [expr {[tpl::track_y 3]+$h}]
    # B pad over track 0, RWL pad over track 2
    li [expr {[tpl::track_x 0]-$h}] $tpl::mid_lo [expr {$xs+$h}] $tpl::mid_hi
    li [expr {$t2-$h}] $tpl::mid_lo [expr {$xr+$h}] $tpl::mid_hi
    pin_at B [tpl::track_x 0] [lindex $tpl::pad_y 0] input
    pin_at RWL $t2 [lindex $tpl::pad_y 0] input
    pin_at RBL $t2 [tpl::track_y 2] inout
}

# licons of a poly pad of two stacked licons centred at x, lower licon centre y
# (poly encloses by 0.05 across, 0.08 along; li1 by 0.08 along: licon.8a, li.5)
proc nl::pad_at {x y {l 0.15}} {
    set h [expr {[rules::kit licon.size]/2.0}]
    set y2 [expr {$y + 2*[rules::kit licon.size]}]
    set pw [expr {max($h + 0.05, $l/2.0)}]
    rect poly [expr {$x-$pw}] [expr {$y-$h-0.08}] [expr {$x+$pw}] [expr {$y2+$h+0.08}]
    rect polycont [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y2+$h}]
    rect locali [expr {$x-$h}] [expr {$y-$h-0.08}] [expr {$x+$h}] [expr {$y2+$h+0.08}]
    return [list [expr {$x-$pw}] [expr {$y-$h-0.08}] [expr {$x+$pw}] [expr {$y2+$h+0.08}]]
}

# --- match-line sense ---------------------------------------------------------
# ML is precharged by pfet P0 (gate PCH_N) and held by a weak long-channel
# keeper P1 (gate MLN); I1 senses ML (MLN = !ML), I2 drives MATCH = !MLN
# (high when ML stayed precharged: a hit).
# P row: VPWR | P0 | ML | P1 (long L) | VPWR | I1 | MLN  || VPWR | I2 | MATCH
# N row:                               VGND | I1 | MLN  || VGND | I2 | MATCH
# Pads: PCH_N over the first VPWR column (mid zone; no nfet below), ML pad
# over the shared VPWR/VGND column of I1, MLN pad over I2's source column (as
# in a buffer), keeper pad on its own long gate above the mid zone, with
# Magic's NPC around it (0.28 clear of the band).
proc nl::cell_camml {name sz} {
    dict with sz {}
    set off [sd_off 0.15]; set offk [sd_off $lk]
    set c0 [first_col]
    set gp [expr {$c0 + $off}]; set c1 [expr {$c0 + 2*$off}]
    set gk [expr {$c1 + $offk}]; set c2 [expr {$c1 + 2*$offk}]
    set g1 [expr {$c2 + $off}];  set c3 [expr {$c2 + 2*$off}]
    set c4 [snap [expr {$c3 + 2*$tpl::sd_half + [rules::drawn diff space]}]]
    set g2 [expr {$c4 + $off}];  set c5 [expr {$c4 + 2*$off}]
    begin $name [sites_for [expr {$c5 + $tpl::sd_half}]]
    pfet $gp $wpch; pfet $gk $wk $lk; pfet $g1 $wp1; pfet $g2 $wp2
    nfet $g1 $wn1; nfet $g2 $wn2
    set h 0.085; set rl [expr {$tpl::lirail_w/2.0}]; set H $tpl::height
    lassign $tpl::pad_y ya yb
    # PCH_N: pad over c0, gate stripe up to P0
    lassign [poly_pad $c0] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$gp+0.075}] $py2
    gate $gp $py2 [pbot $wpch]
    li [expr {[tpl::track_x 0]-$h}] $tpl::mid_lo [expr {$c0+$h}] $tpl::mid_hi
    # I1 gate (ML): pad over c2
    lassign [poly_pad $c2] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$g1+0.075}] $py2
    gate $g1 [ntop $wn1] [pbot $wp1]
    # I2 gate (MLN): pad over c4
    lassign [poly_pad $c4] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$g2+0.075}] $py2
    gate $g2 [ntop $wn2] [pbot $wp2]
    # keeper pad on its own gate, above the band
    set ky [expr {[lindex $tpl::npc_band 1] + 0.28 + 0.10 + $h}]
    lassign [pad_at $gk $ky $lk] kx1 ky1 kx2 ky2
    gate $gk $ky1 [pbot $wk] $lk
    # supply columns
    li_col $c0 [pbot $wpch] [expr {$H+$rl}]
    li_col $c2 [pbot $wp1] [expr {$H+$rl}]
    li_col $c4 [pbot $wp2] [expr {$H+$rl}]
    li_col $c2 [expr {-$rl}] [ntop $wn1]
    li_col $c4 [expr {-$rl}] [ntop $wn2]
    # ML: c1 P column down into the band, across to the I1 pad
    li_col $c1 $tpl::mid_lo [pbot $wpch]
    li [expr {$c1-$h}] $tpl::mid_lo [expr {$c2+$h}] $tpl::mid_hi
    # MLN: c3 through the band, bar to the I2 pad; keeper pad joined at its level
    li_col $c3 $tpl::ndiff_bot $tpl::pdiff_top
    li [expr {$c3-$h}] $tpl::mid_lo [expr {$c4+$h}] $tpl::mid_hi
    li [expr {$gk-$h}] [expr {$ky-$h}] [expr {$c3+$h}] [expr {$ky+2*0.17+$h}]
    # MATCH: c5 through the band, widened left over a track
    li_col $c5 $tpl::ndiff_bot $tpl::pdiff_top
    set tm [tpl::near_track_x $c5]
    li [expr {min($tm,$c5)-$h}] $tpl::mid_lo [expr {max($tm,$c5)+$h}] $tpl::mid_hi
    pin_at PCH_N [tpl::track_x 0] $ya input
    pin_at ML [tpl::near_track_x [expr {($c1+$c2)/2.0}]] $ya inout
    pin_at MATCH $tm $ya output
}

# --- write-enabled latch bit and CAM bit ----------------------------------------
# Static storage S/SN (cross-coupled A: S->SN, B: SN->S).  Write:
#   a1 (gate WE) passes D onto S: a 0 is written by pulling S down;
#   nw (gate WE) in series with nd (gate D) pulls SN down: a 1 is written.
# No inverted enable and no inverted data are needed, so every gate but the
# cross pair (and the latch's output stage) is an nfet-only gate.
# N row: VGND|A|SN|nd|x|nw|VGND  ||  D|a1|S|B|VGND|<tail>
# P row: VPWR|A|SN               ||      S|B|VPWR|<tail>
# Pads in the mid zone: A over the first VGND column, nd over x, WE on a poly
# bar that joins nw and a1 above the nfets (crossing the nfet-only VGND and D
# columns), SN over the VGND/VPWR column shared by B and the tail's first gate.
# SN joins its N and P columns and that pad on met1 (mcons at y 0.85, 4.60,
# 2.55; met1 at y 3.57 across); S runs on li1 at y 3.23 from the A pad to the
# S column; D on li1 from the nd pad round the WE pad.
# Tails:
#   lat: Qi (gate SN, n and p) | Q              -> lat_we_1, Q = !SN = S
#   cam: cS(SN) | y1 | cL(SL) | ML | cLN(SL_N) | y2 | cT(S) | VGND (nfets only)
#        ML is pulled low through cL+cS when SL=1 and S=0, through cLN+cT when
#        SL_N=1 and S=1: a NOR match line discharged on a mismatch.
proc nl::cell_storage {name kind sz} {
    dict with sz {}
    set off [sd_off 0.15]; set h 0.085; set rl [expr {$tpl::lirail_w/2.0}]; set H $tpl::height
    set c0 [first_col]
    for {set k 1} {$k <= 3} {incr k} { set c$k [expr {$c0 + 2*$k*$off}] }
    set c4 [snap [expr {$c3 + 2*$tpl::sd_half + [rules::drawn diff space]}]]
    set ncol [expr {$kind eq "lat" ? 7 : 10}]
    for {set k 5} {$k <= $ncol} {incr k} { set c$k [expr {$c4 + 2*($k-4)*$off}] }
    set gA [expr {$c0+$off}]; set gd [expr {$c1+$off}]; set gw [expr {$c2+$off}]
    set g1 [expr {$c4+$off}]; set gB [expr {$c5+$off}]; set gT [expr {$c6+$off}]
    begin $name [sites_for [expr {[set c$ncol] + $tpl::sd_half}]]
    foreach g [list $gA $gd $gw $g1 $gB $gT] { nfet $g $wn }
    pfet $gA $wpa; pfet $gB $wp
    if {$kind eq "lat"} { pfet $gT $wp }
    set nt [ntop $wn]
    lassign $tpl::pad_y ya yb
    # A: pad over c0
    lassign [poly_pad $c0] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$gA+0.075}] $py2
    gate $gA $nt [pbot $wpa]
    # nd: pad over c2
    lassign [poly_pad $c2] px1 py1 px2 py2
    rect poly [expr {$gd-0.075}] $py1 $px1 $py2
    gate $gd $nt $py2
    # WE: bar over the nfets from nw to a1, pad in the gap between the chains
    set by1 [expr {$nt + 0.10}]; set by2 [expr {$by1 + 0.15}]
    gate $gw $nt $by2; gate $g1 $nt $by2
    rect poly [expr {$gw-0.075}] $by1 [expr {$g1+0.075}] $by2
    set xwe [snap [expr {($c3+$c4)/2.0}]]
    lassign [poly_pad $xwe] wx1 wy1 wx2 wy2
    gate $xwe $by1 $wy1
    # SN: pad over c6 joining B and the tail's first gate
    lassign [poly_pad $c6] px1 py1 px2 py2
    rect poly [expr {$gB-0.075}] $py1 [expr {$gT+0.075}] $py2
    gate $gB $nt [pbot $wp]
    gate $gT $nt [expr {$kind eq "lat" ? [pbot $wp] : $py2}]
    # supply columns
    li_col $c0 [expr {-$rl}] $nt
    li_col $c0 [pbot $wpa] [expr {$H+$rl}]
    li_col $c3 [expr {-$rl}] $nt
    li_col $c6 [expr {-$rl}] $nt
    li_col $c6 [pbot $wp] [expr {$H+$rl}]
    # S: c5 through the band; li1 from the A pad up and across at y 3.23
    li_col $c5 $tpl::ndiff_bot $tpl::pdiff_top
    set ys [tpl::track_y 9]
    set sx2 [expr {$kind eq "lat" ? $c5 : $c10}]
    li [expr {$c0-$h}] $tpl::mid_lo [expr {$c0+$h}] [expr {$ys+$h}]
    li [expr {$c0-$h}] [expr {$ys-$h}] [expr {$sx2+$h}] [expr {$ys+$h}]
    # WE pin: pad li widened right over a track
    set tw [tpl::track_right_of $xwe]
    li [expr {$xwe-$h}] $tpl::mid_lo [expr {$tw+$h}] $tpl::mid_hi
    # D: c4 widened left over a track (pin), joined to the nd pad on li1:
    # along the band to the left of the WE pad, down, across above the c3 column
    set td [tpl::track_x [expr {int(floor(($c4 - $tpl::grid_x0)/$tpl::grid_px))}]]
    li [expr {$td-$h}] $tpl::ndiff_bot [expr {$c4+$h}] $nt
    set dx2 [expr {$xwe - $h - [rules::drawn li1 space]}]
    set dx1 [expr {$dx2 - 0.17}]
    set dy1 [expr {$nt + 0.02 + [rules::drawn li1 space]}]
    li [expr {$c2-$h}] [expr {$tpl::mid_lo-0.08}] $dx2 [expr {$tpl::mid_lo+0.17}]
    li $dx1 $dy1 $dx2 [expr {$tpl::mid_lo+0.17}]
    li $dx1 $dy1 [expr {$c4+$h}] [expr {$dy1+0.17}]
    li [expr {$c4-$h}] $nt [expr {$c4+$h}] [expr {$dy1+0.17}]
    # SN on met1: c1 N column (y 0.85) up to c1 P column (y 4.60), across at
    # y 3.57 to above c6, down to the SN pad (y 2.55)
    set e1 0.06; set e2 0.03
    set yn [tpl::track_y 2]; set yp 4.60; set yx [tpl::track_y 10]
    mcon $c1 $yn; mcon $c1 $yp; mcon $c6 $yb
    m1 [expr {$c1-$h-$e2}] [expr {$yn-$h-$e1}] [expr {$c1+$h+$e2}] [expr {$yp+$h+$e1}]
    m1 [expr {$c1-$h-$e2}] [expr {$yx-$h-$e2}] [expr {$c6+$h+$e2}] [expr {$yx+$h+$e2}]
    m1 [expr {$c6-$h-$e2}] [expr {$yb-$h-$e1}] [expr {$c6+$h+$e2}] [expr {$yx+$h+$e2}]
    li [expr {$c1-$h}] $yp [expr {$c1+$h}] [expr {$yp+$h}]
    pin_at D $td [tpl::track_y 2] input
    pin_at WE $tw $ya input
    if {$kind eq "lat"} {
        # Q: c7 through the band, widened right over a track
        li_col $c7 $tpl::ndiff_bot $tpl::pdiff_top
        set tq [tpl::track_right_of [expr {$c7+0.2}]]
        li [expr {$c7-$h}] $tpl::mid_lo [expr {$tq+$h}] $tpl::mid_hi
        pin_at Q $tq $ya output
        return
    }
    # --- CAM compare tail: gates cL (SL), cLN (SL_N), cT (S)
    set gL [expr {$c7+$off}]; set gLN [expr {$c8+$off}]; set gS [expr {$c9+$off}]
    foreach g [list $gL $gLN $gS] { nfet $g $wn }
    li_col $c10 [expr {-$rl}] $nt
    # cT (S): pad over the last VGND column, joined to the S line at y 3.23
    lassign [poly_pad $c10] px1 py1 px2 py2
    rect poly [expr {$gS-0.075}] $py1 $px1 $py2
    gate $gS $nt $py2
    li [expr {$c10-$h}] $tpl::mid_lo [expr {$c10+$h}] [expr {$ys+$h}]
    # SL, SL_N: gate stripes up through the band to pads above the S line,
    # the pads pushed apart (0.285 between them, poly.2 + margin) so that SL's
    # li1 can reach the next track on its right 0.20 clear of SL_N's pad;
    # licons on horizontal tracks 11 and 12
    set yl [tpl::track_y 11]
    set xl [expr {$gL - 0.05}]; set xln [expr {$gLN + 0.065}]
    foreach g [list $gL $gLN] x [list $xl $xln] {
        lassign [pad_at $x $yl] qx1 qy1 qx2 qy2
        gate $g $nt $qy2
    }
    set tl [tpl::track_right_of $xl]
    set tln [tpl::track_right_of $xln]
    set y1 [expr {$yl-$h}]; set y2 [expr {[tpl::track_y 12]+$h}]
    li [expr {$xl-$h}] $y1 [expr {$tl+$h}] $y2
    li [expr {$xln-$h}] $y1 [expr {$tln+$h}] $y2
    # ML: c8 raised to horizontal track 5 and spread over two vertical tracks
    set tm1 [tpl::near_track_x [expr {$c8 - 0.1}]]; set tm2 [expr {$tm1 + $tpl::grid_px}]
    set ym [tpl::track_y 5]
    li_col $c8 $tpl::ndiff_bot [expr {$ym+$h}]
    li [expr {$tm1-$h}] [expr {$ym-$h}] [expr {$tm2+$h}] [expr {$ym+$h}]
    pin_at SL $tl $yl input
    pin_at SL_N $tln $yl input
    pin_at ML $tm1 $ym inout
}
