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
# One nfet: gate WL, source VGND, drain DR.  The drain's li1 column carries an
# mcon only in the "0" bit: that mcon joins the drain to a met1 strap whose
# other end lands (always) on the BL pin.  rom_b0_1 (contact present) pulls a
# precharged BL low when WL rises: it reads 0; rom_b1_1 (no contact) leaves BL
# high: it reads 1.  The two layouts differ only in that one mcon.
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
    set h 0.085; set rl [expr {$tpl::lirail_w/2.0}]
    li_col $xs [expr {-$rl}] $nt
    li_col $xd $tpl::ndiff_bot $nt
    # WL pad li1 widened over vertical track 0 (crossings y 2.21 and 2.55)
    li [expr {[tpl::track_x 0]-$h}] $tpl::mid_lo [expr {$xs+$h}] $tpl::mid_hi
    # BL pin: li1 on track 2 over crossings y 0.51 and 0.85
    set y0 [tpl::track_y 1]; set y1 [tpl::track_y 2]
    li [expr {$xbl-$h}] [expr {$y0-$h}] [expr {$xbl+$h}] [expr {$y1+$h}]
    # met1 strap from the drain column to the BL pin at y 0.85 (mcon enclosure
    # 0.06 on the ends, 0.03 along: ct.4 / m1.4 / m1.5 of the kit)
    m1 [expr {$xd-$h-0.06}] [expr {$y1-$h-0.06}] [expr {$xbl+$h+0.03}] [expr {$y1+$h+0.06}]
    mcon $xbl $y1
    if {$bit == 0} { mcon $xd $y1 }
    pin_at WL [tpl::track_x 0] [lindex $tpl::pad_y 0] input
    pin_at BL $xbl $y0 inout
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
    # RBL: the drain column, widened left over track 2 (crossings y 0.51, 0.85)
    set t2 [tpl::track_x 2]
    li [expr {$t2-$h}] $tpl::ndiff_bot [expr {$xr+$h}] $nt
    # B pad over track 0, RWL pad over track 2
    li [expr {[tpl::track_x 0]-$h}] $tpl::mid_lo [expr {$xs+$h}] $tpl::mid_hi
    li [expr {$t2-$h}] $tpl::mid_lo [expr {$xr+$h}] $tpl::mid_hi
    pin_at B [tpl::track_x 0] [lindex $tpl::pad_y 0] input
    pin_at RWL $t2 [lindex $tpl::pad_y 0] input
    pin_at RBL $t2 [tpl::track_y 1] inout
}
