# XOR, XNOR and 2:1 mux families drawn with the builder (template/builder.tcl)
# on the 16-track template (issue 13).
#
#   nl::cell_xor2 NAME xor|xnor SIZING   xor2: NOR2 + AOI21, xnor2: NAND2 + OAI21
#   nl::cell_mux2 NAME SIZING            inverter + AOI22 + inverter
#
# How these cells are laid out (the rules every family here keeps):
#   * Devices sit in groups of one to three gate stripes on one diffusion per
#     row (nfets bottom-aligned, pfets top-aligned); groups are split by a
#     diffusion break (0.30, difftap.3 + margin): then a stripe meets its
#     neighbour 1.03 away instead of 0.44.  Every device of a group has the
#     group's nfet and pfet width (a shared S/D column never mixes widths).
#   * Poly is contacted only in the npc band (nl::poly_pad: two licons).  A
#     pad 0.27 wide beside a stripe 0.44 away would sit 0.17 from it, so a
#     pad goes where a stripe has no neighbour: over the group's end column
#     (when that column's li1 stays out of the band), in a break (where it
#     joins the stripes on both sides when they carry the same net: an input
#     used twice is bridged on poly there, so its pin needs no met1), or
#     centred on a stripe whose neighbours then step 0.02 outward inside the
#     band (poly.2 0.21 + margin 0.04 = 0.25 from the pad), each neighbour
#     toward its own pad.
#   * Signal pins are li1 only (nodelint's template check): an input reaches
#     all its gates on poly and li1; only internal nets use met1.
#   * An S/D column's li1 crosses the band (the mid zone) only beside no pad;
#     otherwise nets change rows on li1 bars just under or over the band
#     (y 1.76 and 3.00, xm::ybar): a column a bar crosses must stop 0.20
#     short of it, which bounds the width of the devices on that column
#     (nfet <= 1.055, pfet <= 1.735; the generator refuses a wider one).  The rest (a second
#     use of an input, an internal node between far columns) runs on met1:
#     mcons on li1, met1 at least 0.17 from every pin's access landing.

namespace eval xm {
    variable h 0.085       ;# half a licon / mcon
    variable padh 0.135    ;# half a poly pad (licon + 0.05)
    variable jog 0.02      ;# outward step of a middle pad's neighbours in the band
    variable jogm 0.12     ;# the step runs this far past the pad, above and below
}

proc xm::r {v} { return [expr {round($v * 1000) / 1000.0}] }
# The bars under and over the band: as close to it as li.3 + margin allows
# beside a pad's li1 (which runs 0.08 past its licons), so the columns they
# cross may be as wide as possible (nfet <= 1.055, pfet <= 1.735).  Bars are
# internal wiring, not pins, so they need not lie on a track.
proc xm::ybar {which} {
    variable h
    lassign $tpl::pad_y ya yb
    set e [expr {$h + 0.08 + [rules::drawn li1 space] + $h}]
    return [r [expr {$which eq "lo" ? $ya - $e : $yb + $e}]]
}

# Column x positions of consecutive groups: groups = list of stripe counts.
# Returns {cols stripes}: every column left to right and every stripe's x.
proc xm::place {groups} {
    set off [nl::sd_off 0.15]
    set brk [expr {2*$tpl::sd_half + [rules::drawn diff space]}]
    set cols {}; set stripes {}
    set x [nl::first_col]
    set first 1
    foreach n $groups {
        if {!$first} { set x [nl::snap [expr {$x + $brk}]] }
        set first 0
        lappend cols $x
        for {set k 0} {$k < $n} {incr k} {
            lappend stripes [nl::snap [expr {$x + $off}]]
            set x [nl::snap [expr {$x + 2*$off}]]
            lappend cols $x
        }
    }
    return [list $cols $stripes]
}

# The devices of one stripe and its poly from nfet to pfet.  jog: the stripe's
# x step inside the band (0 none); wn or wp 0: no device in that row.
proc xm::stripe {x wn wp {jog 0}} {
    variable padh; variable jogm
    nl::nfet $x $wn; nl::pfet $x $wp
    set nt [nl::ntop $wn]; set pb [nl::pbot $wp]
    if {$jog == 0} { nl::gate $x $nt $pb; return }
    lassign $tpl::pad_y ya yb
    set j1 [r [expr {$ya - 0.085 - 0.08 - $jogm}]]
    set j2 [r [expr {$yb + 0.085 + 0.08 + $jogm}]]
    # a 0.15 line stepped by 0.02 would be 0.13 wide across the step: the
    # step goes through a piece as wide as both (0.17), 0.10 tall each side
    set t 0.10
    set xa [expr {min($x, $x+$jog) - 0.075}]; set xb [expr {max($x, $x+$jog) + 0.075}]
    nl::gate $x $nt [expr {$j1 - $t}]
    nl::rect poly $xa [expr {$j1 - $t}] $xb $j1
    nl::gate [r [expr {$x + $jog}]] $j1 $j2
    nl::rect poly $xa $j2 $xb [expr {$j2 + $t}]
    nl::gate $x [expr {$j2 + $t}] $pb
}

# A poly pad at x joined on poly to the stripes at the band x positions bx
# (a stripe's x plus its jog); its li1 widened over [lx1, lx2] in the band.
# Returns the li1 box of the pad in the band.
proc xm::pad {x bx {lx1 ""} {lx2 ""}} {
    variable h
    lassign [nl::poly_pad $x] px1 py1 px2 py2
    foreach g $bx {
        nl::rect poly [expr {min($px1, $g-0.075)}] $py1 [expr {max($px2, $g+0.075)}] $py2
    }
    set x1 [expr {$x-$h}]; set x2 [expr {$x+$h}]
    if {$lx1 ne ""} { set x1 [expr {min($x1, $lx1)}] }
    if {$lx2 ne ""} { set x2 [expr {max($x2, $lx2)}] }
    nl::li $x1 $tpl::mid_lo $x2 $tpl::mid_hi
    return [list $x1 $tpl::mid_lo $x2 $tpl::mid_hi]
}

# li1 of one S/D column in one row.  what:
#   rail        to the row's rail
#   dev         over the diffusion only (a node inside a stack)
#   lo | hi     from the diffusion to the bar under (lo) or over (hi) the band
#   pass        through the band to the other row's diffusion (nfet row only)
proc xm::col {x row w what} {
    variable h
    set rl [expr {$tpl::lirail_w/2.0}]; set H $tpl::height
    if {$row eq "n"} {
        set lo $tpl::ndiff_bot; set hi [nl::ntop $w]
    } else {
        set lo [nl::pbot $w]; set hi $tpl::pdiff_top
    }
    switch -- $what {
        rail { if {$row eq "n"} { set lo [expr {-$rl}] } else { set hi [expr {$H + $rl}] } }
        dev  {}
        lo   { set y [ybar lo]; if {$row eq "n"} { set hi [expr {max($hi, $y+$h)}] } else { set lo [expr {$y-$h}] } }
        hi   { set y [ybar hi]; if {$row eq "n"} { set hi [expr {$y+$h}] } else { set lo [expr {min($lo, $y-$h)}] } }
        pass { if {$row eq "n"} { set hi $tpl::pdiff_top } else { set lo $tpl::ndiff_bot } }
        default { error "nl: column what '$what'" }
    }
    nl::li_col $x $lo $hi
}

# li1 bar on track 4 (lo) or 9 (hi) from column x1 to column x2
proc xm::bar {which x1 x2} {
    variable h
    set y [ybar $which]
    nl::li [expr {$x1-$h}] [expr {$y-$h}] [expr {$x2+$h}] [expr {$y+$h}]
}

# A column a bar crosses (and that is not on the bar's net) must end 0.20
# (li.3 + margin) short of the bar; the li1 over an S/D column runs 0.02 past
# its diffusion.
proc xm::clears {name which w} {
    variable h
    set ovr 0.02; set sp [rules::drawn li1 space]
    set y [ybar $which]
    if {$which eq "lo"} {
        set max [expr {$y - $h - $sp - $ovr - $tpl::ndiff_bot}]
        if {$w > $max + 1e-6} { error "nl: $name: nfet W=$w reaches the bar at y $y (W <= [r $max])" }
    } else {
        set max [expr {$tpl::pdiff_top - ($y + $h + $sp + $ovr)}]
        if {$w > $max + 1e-6} { error "nl: $name: pfet W=$w reaches the bar at y $y (W <= [r $max])" }
    }
}

# mcon at (x,y) with its met1 landing (0.03 across, 0.06 along dir v|h)
proc xm::via {x y {dir v}} {
    variable h
    set e [rules::kit met1.mcon.enc]; set e1 [rules::kit met1.mcon.enc1]
    lassign [expr {$dir eq "v" ? [list $e $e1] : [list $e1 $e]}] ex ey
    nl::mcon $x $y
    nl::m1 [expr {$x-$h-$ex}] [expr {$y-$h-$ey}] [expr {$x+$h+$ex}] [expr {$y+$h+$ey}]
}
# met1 path through points (x y x y ...), 0.23 wide (an mcon landing's width)
proc xm::m1path {args} {
    variable h
    set w [expr {$h + [rules::kit met1.mcon.enc]}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        nl::m1 [expr {min($x1,$x2)-$w}] [expr {min($y1,$y2)-$w}] [expr {max($x1,$x2)+$w}] [expr {max($y1,$y2)+$w}]
    }
}

# --- columns and routes from a table --------------------------------------------
# cols: column x positions; ws: per column {wn wp} (its group's widths);
# spec: per column {nwhat pwhat} (see xm::col); vias: {x y ...} mcons with
# vertical landings; paths: met1 paths {x y x y ...}.
proc xm::columns {cols ws spec} {
    foreach x $cols w $ws sp $spec {
        lassign $w wn wp; lassign $sp nw pw
        if {$nw ne "-"} { col $x n $wn $nw }
        if {$pw ne "-"} { col $x p $wp $pw }
    }
}

# --- XOR2 / XNOR2 --------------------------------------------------------------
# xor2: Y = !(A&B | N), N = !(A|B)   (NOR2 feeding an AOI21)
# xnor2: Y = !((A|B) & P), P = !(A&B) (NAND2 feeding an OAI21), the dual:
# the same plan with the rows, the rails and the bars swapped.
# Stripes, groups split by breaks: G0 B1 | G1 B2, G2 A1 | G3 A2, G4 N (P).
# The first gate's devices are G0 and G2, the second gate's G1, G3, G4, so
# that each input's two stripes face each other across a break and are
# bridged there on poly under one pad (pins B and A); N (P) takes the pad
# over c7.  Columns (xor2; xnor2 swaps n/p, VGND/VPWR, y1 <-> m etc.):
#        c0    c1   | c2   c3    c4   | c5   c6   c7
#   n:   VGND  N    | y1   VGND  N    | y1   Y    VGND
#   p:   N     x    | z    VPWR  x    | VPWR z    Y
# li1: x on the bar over the band (c1-c4), y1 on the bar under it (c2-c5),
# Y up through the band on c6 (the pin, widened over a track) and along the
# bar over the band to c7.  met1: N from c0 (pfet row) down to c1 and c4 (nfet
# row, y 0.85) and up to its pad; z from c2 to c6 (pfet row, y 4.25).
# The bars bound the widths they cross: xor2 wn2, wp2, wp3 (xnor2 wp2, wn2,
# wn3) -- checked by xm::clears.
# SIZING: wn1 wp1 (G0), wn2 wp2 (G1, G2), wn3 wp3 (G3, G4), per device.
proc nl::cell_xor2 {name kind sz} {
    dict with sz {}
    if {$kind ni {xor xnor}} { error "nl: $name: kind '$kind' is not xor|xnor" }
    set h $xm::h
    lassign [xm::place {1 2 2}] cols g
    lassign $cols c0 c1 c2 c3 c4 c5 c6 c7
    lassign $g g0 g1 g2 g3 g4
    begin $name [sites_for [expr {$c7 + $tpl::sd_half}]] -hvt [hvt_of $sz]
    foreach x $g wn [list $wn1 $wn2 $wn2 $wn3 $wn3] wp [list $wp1 $wp2 $wp2 $wp3 $wp3] { xm::stripe $x $wn $wp }
    set ws [list [list $wn1 $wp1] [list $wn1 $wp1] [list $wn2 $wp2] [list $wn2 $wp2] [list $wn2 $wp2] \
                [list $wn3 $wp3] [list $wn3 $wp3] [list $wn3 $wp3]]
    # the table for xor2; xnor2 swaps the rows (and lo/hi)
    set spec {{rail dev} {dev hi} {lo dev} {rail rail} {dev hi} {lo rail} {hi dev} {rail hi}}
    set ym 0.85; set yp 4.25
    if {$kind eq "xnor"} {
        set spec [lmap sp $spec {lreverse [string map {lo HI hi LO} $sp]}]
        set spec [string tolower $spec]
        lassign [list $yp $ym] ym yp
        xm::clears $name hi $wp2; xm::clears $name lo $wn2; xm::clears $name lo $wn3
    } else {
        xm::clears $name lo $wn2; xm::clears $name hi $wp2; xm::clears $name hi $wp3
    }
    xm::columns $cols $ws $spec
    set b1 [expr {$kind eq "xor" ? "hi" : "lo"}]; set b2 [expr {$kind eq "xor" ? "lo" : "hi"}]
    xm::bar $b1 $c1 $c4
    xm::bar $b2 $c2 $c5
    xm::bar $b1 $c6 $c7
    # pads: B and A bridged across the breaks, N (P) over c7
    lassign $tpl::pad_y ya yb
    set x1 [nl::snap [expr {($c1 + $c2)/2.0}]]; set tB [tpl::near_track_x $x1]
    set x2 [nl::snap [expr {($c4 + $c5)/2.0}]]; set tA [tpl::near_track_x $x2]
    xm::pad $x1 [list $g0 $g1] [expr {$tB-$h}] [expr {$tB+$h}]
    xm::pad $x2 [list $g2 $g3] [expr {$tA-$h}] [expr {$tA+$h}]
    xm::pad $c7 [list $g4]
    # Y: c6's li1 in the band, widened left over a track
    set tY [tpl::track_x [expr {int(floor(($c6 - $tpl::grid_x0)/$tpl::grid_px))}]]
    nl::li [expr {$tY-$h}] $tpl::mid_lo [expr {$c6+$h}] $tpl::mid_hi
    # N (P) on met1: c0 in one row, c1 and c4 in the other, its pad over c7
    set yq [expr {$kind eq "xor" ? $ya : $yb}]
    foreach {x y} [list $c0 $yp $c1 $ym $c4 $ym $c7 $yq] { xm::via $x $y }
    xm::m1path $c0 $yp $c0 $ym $c7 $ym $c7 $yq
    # z (w): c2 to c6 in the row of c0's via
    foreach x [list $c2 $c6] { xm::via $x $yp }
    xm::m1path $c2 $yp $c6 $yp
    pin_at A $tA $ya input
    pin_at B $tB $ya input
    pin_at Y $tY $ya output
}

# --- MUX2 --------------------------------------------------------------------------
# X = S ? A1 : A0 as SN = !S (Si), Y = !(A0&SN | A1&S) (AOI22), X = !Y (O).
# Stripes: G0 Si | G1 S, G2 A1 | G3 A0, G4 SN | G5 O; columns c0..c9:
#        c0  c1   | c2    c3  c4 | c5  c6    c7   | c8    c9
#   n:   SN  VGND | VGND  b   Y  | Y   a     VGND | VGND  X
#   p:   SN  VPWR | m     Y   m  | m   VPWR  m    | VPWR  X
# Pads: S bridged across the first break (G0, G1; pin S); A1 centred on G2
# (G1 steps left in the band; pin A1); A0 in the second break joining G3
# (pin A0); SN centred on G4 (G3 steps left); Y in the third break joining G5.
# li1: SN through the band on c0; m on the bar over the band (c2-c7); Y on the
# bar under it from c4, c5 to a riser into its pad; X through the band on c9
# (the pin).  met1: SN from c0 to its pad (under the nfets' top, y 0.85), Y
# from c3's pfet (y 4.25) to its pad.
# SIZING: wn1 wp1 (Si), wn2 wp2 (S, A1), wn3 wp3 (A0, SN), wn4 wp4 (O).
proc nl::cell_mux2 {name sz} {
    dict with sz {}
    set h $xm::h; set J $xm::jog
    set padw [expr {2*$xm::padh + [rules::drawn poly space]}]
    lassign [xm::place {1 2 2 1}] cols g
    lassign $cols c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
    lassign $g g0 g1 g2 g3 g4 g5
    begin $name [sites_for [expr {$c9 + $tpl::sd_half}]] -hvt [hvt_of $sz]
    foreach x $g wn [list $wn1 $wn2 $wn2 $wn3 $wn3 $wn4] wp [list $wp1 $wp2 $wp2 $wp3 $wp3 $wp4] \
            jog [list 0 [expr {-$J}] 0 [expr {-$J}] 0 0] {
        xm::stripe $x $wn $wp $jog
    }
    xm::clears $name hi $wp2   ;# c3 (Y) under the m bar
    xm::clears $name lo $wn3   ;# c6, c7 over the Y bar
    xm::clears $name hi $wp3   ;# c6 (VPWR) under the m bar
    xm::clears $name lo $wn4   ;# c8 beside the Y riser
    set ws [list [list $wn1 $wp1] [list $wn1 $wp1] [list $wn2 $wp2] [list $wn2 $wp2] [list $wn2 $wp2] \
                [list $wn3 $wp3] [list $wn3 $wp3] [list $wn3 $wp3] [list $wn4 $wp4] [list $wn4 $wp4]]
    set spec {{pass -} {rail rail} {rail hi} {dev dev} {lo hi} {lo hi} {dev rail} {rail hi} {rail rail} {pass -}}
    xm::columns $cols $ws $spec
    # pads
    lassign $tpl::pad_y ya yb
    set x1 [nl::snap [expr {($c1 + $c2)/2.0}]]
    set x2 [nl::snap [expr {max(($c4 + $c5)/2.0, $g2 + $padw)}]]
    set x3 [nl::snap [expr {max(($c7 + $c8)/2.0, $g4 + $padw + 0.01)}]]
    set tS [tpl::near_track_x $x1]; set tA1 [tpl::near_track_x $g2]; set tA0 [tpl::near_track_x $x2]
    xm::pad $x1 [list $g0 [expr {$g1-$J}]] [expr {$tS-$h}] [expr {$tS+$h}]
    xm::pad $g2 {} [expr {$tA1-$h}] [expr {$tA1+$h}]
    xm::pad $x2 [list [expr {$g3-$J}]] [expr {$tA0-$h}] [expr {$tA0+$h}]
    xm::pad $g4 {}
    xm::pad $x3 [list $g5]
    # m over the band, Y under it to a riser into its pad
    xm::bar hi $c2 $c7
    xm::bar lo $c4 $x3
    nl::li_col $x3 [expr {[xm::ybar lo]-$h}] $tpl::mid_lo
    # X: c9 in the band, widened right over a track
    set tX [tpl::track_right_of $c9]
    nl::li [expr {$c9-$h}] $tpl::mid_lo [expr {$tX+$h}] $tpl::mid_hi
    # met1: SN from c0 to its pad, Y from c3's pfet to its pad
    set ym 0.85; set yp 4.25
    foreach {x y} [list $c0 $ya $g4 $ya $c3 $yp $x3 $yb] { xm::via $x $y }
    xm::m1path $c0 $ya $c0 $ym $g4 $ym $g4 $ya
    xm::m1path $c3 $yp $x3 $yp $x3 $yb
    pin_at S $tS $ya input
    pin_at A1 $tA1 $ya input
    pin_at A0 $tA0 $ya input
    pin_at X $tX $ya output
}
