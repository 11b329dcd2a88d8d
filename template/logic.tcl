# Static two-input gates drawn with the builder (template/builder.tcl) on the
# 16-track template: nand2 and nor2, for the register-file decoders.
#
#   nl::cell_gate2 NAME nand|nor SIZING     SIZING: wn wp (per device, um)
#
# One diffusion per row, two full-height gate stripes A (left) and B (right),
# three S/D columns c0 c1 c2 (sd_off apart from the gates, as in inv_stage).
#
#   nand2   n row: Y  | A | n1 | B | VGND      (series stack)
#           p row: VPWR | A | Y | B | VPWR     (parallel)
#   nor2    n row: VGND | A | Y | B | VGND     (parallel)
#           p row: Y  | A | n1 | B | VPWR      (series stack)
#
# Array-family helpers (nl::li, nl::gate, nl::pin_at, ...) come from
# template/array.tcl.
#
# Both input pads sit in the mid zone over c0 (A) and c2 (B): those columns
# carry a rail net or the output on one side only and stop at their
# diffusion, so the zone is free above/below them.  The output leaves its
# stack's end column c0 on an li1 bar on horizontal track y 1.53 (nand2,
# below the mid zone) or y 3.23 (nor2, above it) and reaches the other row's
# output column c1 by an li1 riser through the mid zone, between the pads.
# The bar is the Y pin (vertical tracks x 0.23 and 0.69 cross it).
# The series stack's inner column (n1) must keep li1 space from the bar: that
# bounds the stack width (nand2 wn <= 0.825, nor2 wp <= 1.505); the generator
# refuses a wider one.

proc nl::cell_gate2 {name kind sz} {
    set wn [dict get $sz wn]; set wp [dict get $sz wp]
    if {$kind ni {nand nor}} { error "nl: $name: gate2 kind '$kind' is not nand|nor" }
    set h 0.085
    set sli [rules::drawn li1 space]
    # the generator's li1 over an S/D column runs 0.02 past the diffusion
    set ovr 0.02
    set off [sd_off 0.15]
    set c0 [first_col]
    set c1 [snap [expr {$c0 + 2*$off}]]
    set c2 [snap [expr {$c0 + 4*$off}]]
    set gA [snap [expr {$c0 + $off}]]
    set gB [snap [expr {$c0 + 3*$off}]]
    set tA [tpl::track_x 0]
    set tB [tpl::near_track_x $c2]
    begin $name [sites_for [expr {$c2 + $tpl::sd_half}]] -hvt [hvt_of $sz]
    foreach g [list $gA $gB] { nfet $g $wn; pfet $g $wp }
    set nt [ntop $wn]; set pb [pbot $wp]
    set rl [expr {$tpl::lirail_w/2.0}]; set H $tpl::height
    # gate stripes, nfet end cap to pfet end cap
    foreach g [list $gA $gB] { gate $g $nt $pb }
    # pads: A over c0 joined right to its stripe, B over c2 joined left
    lassign [poly_pad $c0] px1 py1 px2 py2
    rect poly $px2 $py1 [expr {$gA+0.075}] $py2
    lassign [poly_pad $c2] px1 py1 px2 py2
    rect poly [expr {$gB-0.075}] $py1 $px1 $py2
    # pad li1 widened over the pin tracks
    li [expr {min($tA,$c0)-$h}] $tpl::mid_lo [expr {$c0+$h}] $tpl::mid_hi
    li [expr {min($tB,$c2)-$h}] $tpl::mid_lo [expr {max($tB,$c2)+$h}] $tpl::mid_hi
    # the Y riser on c1 keeps li1 space from both pads
    if {$c1 - $h - ($c0 + $h) < $sli - 1e-6 || (min($tB,$c2) - $h) - ($c1 + $h) < $sli - 1e-6} {
        error "nl: $name: the Y riser does not clear the pads"
    }
    set x0 [expr {$tA - $h}]
    if {$kind eq "nand"} {
        set yb [tpl::track_y 4]
        if {$nt + $ovr + $sli > $yb - $h + 1e-6} { error "nl: $name: wn $wn: n1 column reaches the Y bar (wn <= [expr {$yb - $h - $sli - $ovr - $tpl::ndiff_bot}])" }
        # n row: c0 = Y (up to the bar), c1 = n1 (diffusion only), c2 = VGND
        li_col $c0 $tpl::ndiff_bot [expr {$yb+$h}]
        li_col $c1 $tpl::ndiff_bot $nt
        li_col $c2 [expr {-$rl}] $nt
        # p row: c0 = VPWR, c1 = Y (riser from the bar), c2 = VPWR
        li_col $c0 $pb [expr {$H+$rl}]
        li_col $c1 [expr {$yb-$h}] $tpl::pdiff_top
        li_col $c2 $pb [expr {$H+$rl}]
    } else {
        set yb [tpl::track_y 9]
        if {$pb - $ovr - $sli < $yb + $h - 1e-6} { error "nl: $name: wp $wp: n1 column reaches the Y bar (wp <= [expr {$tpl::pdiff_top - $yb - $h - $sli - $ovr}])" }
        # n row: c0 = VGND, c1 = Y (riser up to the bar), c2 = VGND
        li_col $c0 [expr {-$rl}] $nt
        li_col $c1 $tpl::ndiff_bot [expr {$yb+$h}]
        li_col $c2 [expr {-$rl}] $nt
        # p row: c0 = Y (down to the bar), c1 = n1 (diffusion only), c2 = VPWR
        li_col $c0 [expr {$yb-$h}] $tpl::pdiff_top
        li_col $c1 $pb $tpl::pdiff_top
        li_col $c2 $pb [expr {$H+$rl}]
    }
    # the Y bar from track 0 to the riser (over vertical tracks 0 and 1)
    li $x0 [expr {$yb-$h}] [expr {max($c1, [tpl::track_x 1])+$h}] [expr {$yb+$h}]
    pin_at A $tA [lindex $tpl::pad_y 0] input
    pin_at B $tB [lindex $tpl::pad_y 0] input
    pin Y locali [expr {[tpl::track_x 1]-$h}] [expr {$yb-$h}] [expr {[tpl::track_x 1]+$h}] [expr {$yb+$h}] output signal
}
