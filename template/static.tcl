# Static cell families drawn on the template with the builder (template/builder.tcl).

# Number of sites needed to hold everything up to x (plus the edge keep-out).
proc nl::sites_for {xmax} {
    return [expr {int(ceil(($xmax + $tpl::edge_keep) / $tpl::site - 1e-6))}]
}

# An output stage of nf fingers starting at column xs: the track its output bar
# stretches to (first track right of the last drain) and the right-hand extent
# the cell must hold (diffusion, or that bar plus half an li1 space).
proc nl::output_extent {xs nf} {
    set off [sd_off 0.15]
    set dcol_last [expr {$xs + ($nf % 2 ? $nf : $nf - 1) * 2 * $off}]
    set ytrk [tpl::track_right_of $dcol_last]
    set right [expr {max($xs + $nf*2*$off + $tpl::sd_half, $ytrk + 0.085 + [rules::drawn li1 space]/2.0 - $tpl::edge_keep)}]
    return [list $ytrk $right]
}

# Sizing key hvt (default 0): 1 draws every pfet as pfet_01v8_hvt and adds the
# hvtp band over the nwell half (tpl::bands), for the low-leakage flavours
# (<function>h_<drive>, template/flavour.tcl); every family generator passes
# -hvt [hvt_of $sz] to nl::begin.  One key for the whole cell: a cell with hvt and svt pfets
# would need an hvtp edge inside the cell, and hvtp ending mid-cell next to
# a pfet's diffusion costs hvtp enclosure space the template does not have.
proc nl::hvt_of {sz} { return [expr {[dict exists $sz hvt] ? [dict get $sz hvt] : 0}] }

# Inverter: one stage, pins A (pad) and Y (output bar).
proc nl::cell_inv {name sz} {
    set xs [first_col]
    set nf [dict get $sz nf]
    lassign [output_extent $xs $nf] ytrk right
    begin $name [sites_for $right] -hvt [hvt_of $sz]
    set st [inv_stage $xs $nf -wn [dict get $sz wn] -wp [dict get $sz wp] \
                -padto [tpl::track_x 0] -barto $ytrk]
    pin_in A [dict get $st pad_li]
    pin_out Y [dict get $st bar]
}

# Buffer: a small first stage driving a large second stage; pins A, X.
proc nl::cell_buf {name sz} {
    set xs [first_col]
    set off [sd_off 0.15]
    set nf1 [dict get $sz nf1]; set nf2 [dict get $sz nf2]
    set last1 [expr {$xs + $nf1*2*$off}]
    # next stage's first column: diffusions 0.30 apart (difftap.3 + margin)
    set xs2 [snap [expr {$last1 + 2*$tpl::sd_half + [rules::drawn diff space]}]]
    lassign [output_extent $xs2 $nf2] ytrk right
    begin $name [sites_for $right] -hvt [hvt_of $sz]
    set s1 [inv_stage $xs $nf1 -wn [dict get $sz wn1] -wp [dict get $sz wp1] \
                -padto [tpl::track_x 0] -barto $xs2]
    set s2 [inv_stage $xs2 $nf2 -wn [dict get $sz wn2] -wp [dict get $sz wp2] -barto $ytrk]
    pin_in A [dict get $s1 pad_li]
    pin_out X [dict get $s2 bar]
}

proc nl::pin_in {name box} { pin $name locali {*}[pin_spot $box] input signal }
proc nl::pin_out {name box} { pin $name locali {*}[pin_spot $box] output signal }
# the label sits on the first track crossing inside the li1 shape
proc nl::pin_spot {box} {
    lassign $box x1 y1 x2 y2
    set x [tpl::near_track_x [expr {($x1+$x2)/2.0}]]
    if {$x - 0.085 < $x1 - 1e-6 || $x + 0.085 > $x2 + 1e-6} { set x [expr {($x1+$x2)/2.0}] }
    set y [lindex $tpl::pad_y 0]
    return [list [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]]
}

# Power pins, common to every cell
proc nl::power_pins {} {
    set w [width]; set H $tpl::height
    set rw [expr {$tpl::rail_w/2.0}]
    pin VGND metal1 0 [expr {-$rw}] $w $rw inout ground
    pin VPWR metal1 0 [expr {$H-$rw}] $w [expr {$H+$rw}] inout power
    pin VNB pwell 0 0 $w $tpl::nwell_y inout ground
    pin VPB nwell 0 $tpl::nwell_y $w $tpl::nwell_top inout power
}

# Tie cell: a diode-connected device holds the common gate, the other device
# drives the output.  kind hi: nfet diode (gate low), pfet drives HI.
# kind lo: pfet diode (gate high), nfet drives LO.
proc nl::cell_tie {name kind sz} {
    set xs [first_col]
    set off [sd_off 0.15]
    set g [expr {$xs + $off}]; set d [expr {$xs + 2*$off}]
    set trk [tpl::track_x 2]
    begin $name [sites_for [expr {$trk + 0.085 + [rules::drawn li1 space]/2.0 - $tpl::edge_keep}]]
    set wn [dict get $sz wn]; set wp [dict get $sz wp]
    nfet $g $wn; pfet $g $wp
    set ntop [expr {$tpl::ndiff_bot + $wn}]; set pbot [expr {$tpl::pdiff_top - $wp}]
    rect poly [expr {$g-0.075}] $ntop [expr {$g+0.075}] $pbot
    lassign [poly_pad $xs] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$g+0.075}] $py2
    set rl [expr {$tpl::lirail_w/2.0}]
    li_col $xs [expr {-$rl}] $ntop
    li_col $xs $pbot [expr {$tpl::height - $rl}]
    set h 0.085
    # gate pad joined to the diode's drain across the mid zone
    rect locali [expr {$xs-$h}] $tpl::mid_lo [expr {$d+$h}] $tpl::mid_hi
    if {$kind eq "hi"} {
        li_col $d $tpl::ndiff_bot $tpl::mid_hi
        li_col $d $pbot $tpl::pdiff_top
        set y1 [expr {[tpl::track_y 12] - $h}]; set y2 [expr {[tpl::track_y 13] + $h}]
        rect locali [expr {$d-$h}] $y1 [expr {$trk+$h}] $y2
        pin HI locali [expr {$trk-$h}] [expr {$y1}] [expr {$trk+$h}] [expr {$y1+2*$h}] output signal
    } else {
        li_col $d $tpl::mid_lo $tpl::pdiff_top
        li_col $d $tpl::ndiff_bot $ntop
        set y1 [expr {[tpl::track_y 2] - $h}]; set y2 [expr {[tpl::track_y 3] + $h}]
        rect locali [expr {$d-$h}] $y1 [expr {$trk+$h}] $y2
        pin LO locali [expr {$trk-$h}] [expr {$y1}] [expr {$trk+$h}] [expr {$y1+2*$h}] output signal
    }
}

# Fill: rails, wells and implant bands only.
proc nl::cell_fill {name nsites} {
    begin $name $nsites -class "CORE SPACER"
}

# Tap: p+ tap to VGND in the pwell, n+ tap to VPWR in the nwell, each in its
# implant island (tpl::tap_islands), tied to its rail on li1.
proc nl::cell_tap {name nsites} {
    set w [expr {$nsites * $tpl::site}]
    begin $name $nsites -class "CORE WELLTAP" -bands [tpl::tap_bands $w]
    set xc [expr {$w/2.0}]
    set h 0.085
    set enc [rules::kit implant.diff]
    # tap diffusion: 0.04 licon enclosure across, 0.12 along (licon.7)
    set dx [expr {$h + 0.04}]
    set rl [expr {$tpl::lirail_w/2.0}]
    lassign [tpl::tap_islands $w] pi ni
    set y1 [expr {[lindex $pi 1] + $enc}]; set y2 [expr {[lindex $pi 3] - $enc}]
    rect psd [expr {$xc-$dx}] $y1 [expr {$xc+$dx}] $y2
    rect psc [expr {$xc-$h}] [expr {$y1+0.12}] [expr {$xc+$h}] [expr {$y2-0.12}]
    li_col $xc [expr {-$rl}] [expr {$y2-0.12+0.08}]
    set y1 [expr {[lindex $ni 1] + $enc}]; set y2 [expr {[lindex $ni 3] - $enc}]
    rect nsd [expr {$xc-$dx}] $y1 [expr {$xc+$dx}] $y2
    rect nsc [expr {$xc-$h}] [expr {$y1+0.12}] [expr {$xc+$h}] [expr {$y2-0.12}]
    li_col $xc [expr {$y1+0.12-0.08}] [expr {$tpl::height + $rl}]
}

# Decoupling capacitor: nfet gate to VPWR, pfet gate to VGND, long channels,
# gate pads kept clear of the npc band (npc.2) above and below it.
proc nl::cell_decap {name nsites sz} {
    begin $name $nsites
    set l [dict get $sz l]; set wn [dict get $sz wn]; set wp [dict get $sz wp]
    set xs [first_col]; set off [sd_off $l]
    set g [expr {$xs + $off}]; set xr [expr {$xs + 2*$off}]
    nfet $g $wn $l; pfet $g $wp $l
    set h 0.085; set rl [expr {$tpl::lirail_w/2.0}]
    set ntop [expr {$tpl::ndiff_bot + $wn}]; set pbot [expr {$tpl::pdiff_top - $wp}]
    lassign $tpl::npc_band nb1 nb2
    set gap [expr {0.27 + [rules::kit npc.licon]}]
    # nfet gate pad: licon row below the npc band
    set ny2 [expr {$nb1 - $gap}]; set ny1 [expr {$ny2 - 2*$h}]
    set py1 [expr {$nb2 + $gap}]; set py2 [expr {$py1 + 2*$h}]
    if {$ny1 - 0.08 - ($ntop + 0.02) < [rules::drawn li1 space] || ($pbot - 0.02) - ($py2 + 0.08) < [rules::drawn li1 space]} { error "nl: $name: gate pads do not fit beside the diffusions" }
    set hl [expr {$l/2.0}]
    rect poly [expr {$g-$hl}] $ntop [expr {$g+$hl}] [expr {$ny2+0.08}]
    rect poly [expr {$g-$hl}] [expr {$py1-0.08}] [expr {$g+$hl}] $pbot
    set cx1 [expr {$g - 3*$h}]; set cx2 [expr {$g + 3*$h}]
    rect polycont $cx1 $ny1 $cx2 $ny2
    rect polycont $cx1 $py1 $cx2 $py2
    # sources and drains: left column and right column
    li_col $xs [expr {-$rl}] $ntop
    li_col $xr [expr {-$rl}] $py2
    li_col $xs $ny1 [expr {$tpl::height + $rl}]
    li_col $xr $pbot [expr {$tpl::height + $rl}]
    # nfet gate to VPWR (left column), pfet gate to VGND (right column)
    rect locali [expr {$xs-$h}] $ny1 $cx2 $ny2
    rect locali $cx1 $py1 [expr {$xr+$h}] $py2
    # li.5: 0.08 past the licon row at both ends (above and below)
    rect locali $cx1 [expr {$ny1-0.08}] $cx2 [expr {$ny2+0.08}]
    rect locali $cx1 [expr {$py1-0.08}] $cx2 [expr {$py2+0.08}]
}

# --- antenna diode (issue 13) ------------------------------------------------
# An n+ diffusion diode (Magic ndiode: sky130_fd_pr__diode_pw2nd_05v5) in the
# pwell half, under the core nsdm band: cathode DIODE on li1, anode the pwell
# (VNB).  A router ties DIODE to a long net's gate side; the reverse-biased
# junction drains the plasma charge.  The diffusion keeps edge_keep from the
# side edges like every diffusion; its contact array (Magic fills the ndiodec
# area with licons) is covered by the li1 pin, which spans two vertical
# tracks.  sz: h (diode diffusion height, um).  LEF class CORE ANTENNACELL.
proc nl::cell_diode {name nsites sz} {
    begin $name $nsites -class "CORE ANTENNACELL"
    set w [width]
    set x1 $tpl::edge_keep; set x2 [expr {$w - $tpl::edge_keep}]
    set y1 $tpl::ndiff_bot; set y2 [expr {$y1 + [dict get $sz h]}]
    rect ndiode $x1 $y1 $x2 $y2
    # licon.5: diffusion encloses a licon by 0.06 (the generator's figure)
    set e 0.06
    rect ndiodec [expr {$x1+$e}] [expr {$y1+$e}] [expr {$x2-$e}] [expr {$y2-$e}]
    # the pin: li1 over the contacts, out to the first and last vertical tracks
    set lx1 [expr {min($x1+$e, [tpl::track_x 0]-0.085)}]
    set lx2 [expr {max($x2-$e, [tpl::track_x [expr {$nsites-1}]]+0.085)}]
    rect locali $lx1 [expr {$y1+$e}] $lx2 [expr {$y2-$e}]
    pin DIODE locali $lx1 [expr {$y1+$e}] $lx2 [expr {$y2-$e}] input signal
}
