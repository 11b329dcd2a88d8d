# Static complex gates on the 16-track template, drawn with the builder
# (template/builder.tcl): nand3, nand4, nor3, aoi21, oai21, aoi22, oai22, the
# drive-2 nand2_2/nor2_2, and and2/or2 (a two-input gate driving an inverter).
# Sized for speed: the template's height holds tall devices.
#
# One diffusion per row, every input a full-height gate stripe (nfet under
# pfet), S/D nodes between the stripes, as in template/logic.tcl.  Names:
#   node k       the S/D node left of stripe k (node N right of the last one);
#                it has one contact column, or two (a "wide" node, below)
#   n / p row    the nfet row (VGND rail) and the pfet row (VPWR rail)
#
# Input pads sit in the mid zone over a node whose li1 stays in its rows.  A
# pad is 0.27 wide and keeps the drawn poly space from the stripe on its far
# side, which the contacted pitch (0.44) does not leave: only the two end
# nodes hold a pad for free.  Every other pad sits on a WIDE node: the two
# stripes beside it are 0.78 apart, so the node has two contact columns (each
# device's own) 0.34 apart (licon size + licon space: any less and the licons
# clash), joined on li1 and diffusion.  Order tokens: input names left to
# right, "+" widens the node between its neighbours.
#
# Every net with a pin (inputs, Y) is li1 and poly only: the template puts
# signal pins on li1, and a pin's LEF port is all of its net's shapes
# (nodelint template and LEF checks).  So Y crosses between rows on li1: a
# RISER (a node column through the mid zone, where no pad may sit) and a BAR
# (a li1 run on the horizontal track beside the mid zone, in the row whose
# devices are kept short enough to leave it: pfets <= 1.505, nfets <= 0.825).
# Internal nodes that recur along a row (the p1 of an aoi, the n1 of an oai)
# join on a met1 strap near their rail, clear of every pin's access points.

namespace eval cx {
    variable gates {}   ;# {name x} per stripe, left to right
    variable nodes {}   ;# column x list per node
    variable wn 0
    variable wp 0
    variable mz {}      ;# li1 x-intervals drawn in the mid zone so far
    variable h 0.085    ;# half a licon / mcon / li1 column
    variable ovr 0.02   ;# the generator's S/D li1 runs this far past the diffusion
}

# Stripe and node positions from the order tokens (see the header).
proc cx::place {order} {
    variable gates; variable nodes; variable mz
    set off [nl::sd_off 0.15]
    set wide [expr {[rules::kit licon.size] + [rules::kit licon.space]}]
    set x [nl::first_col]
    set nodes [list [list $x]]; set gates {}; set widen 0; set mz {}
    foreach t $order {
        if {$t eq "+"} { set widen 1; continue }
        if {$widen} {
            set x [nl::snap [expr {$x + $wide}]]
            lset nodes end [list [lindex $nodes end 0] $x]
            set widen 0
        }
        lappend gates [list $t [nl::snap [expr {$x + $off}]]]
        set x [nl::snap [expr {$x + 2*$off}]]
        lappend nodes [list $x]
    }
}
proc cx::gx {k} { variable gates; return [lindex $gates $k 1] }
proc cx::x1 {k} { variable nodes; return [lindex $nodes $k 0] }
proc cx::x2 {k} { variable nodes; return [lindex $nodes $k end] }
proc cx::last_node {} { variable nodes; return [expr {[llength $nodes] - 1}] }
# right-hand extent of the diffusion
proc cx::diff_right {} { return [expr {[x2 [last_node]] + $tpl::sd_half}] }

# One device pair per stripe, uniform widths per row (a node shared by two
# devices of different W would get two licon columns that do not line up);
# wide nodes get the diffusion between their two columns.
proc cx::devices {wn wp} {
    variable gates; variable nodes
    set cx::wn $wn; set cx::wp $wp
    foreach g $gates {
        nl::nfet [lindex $g 1] $wn
        nl::pfet [lindex $g 1] $wp
        nl::gate [lindex $g 1] [nl::ntop $wn] [nl::pbot $wp]
    }
    foreach n $nodes {
        if {[llength $n] < 2} continue
        lassign $n a b
        # between the contact columns only: paint over a contact would replace it
        nl::rect ndiffusion [expr {$a+0.1}] $tpl::ndiff_bot [expr {$b-0.1}] [nl::ntop $wn]
        nl::rect pdiffusion [expr {$a+0.1}] [nl::pbot $wp] [expr {$b-0.1}] $tpl::pdiff_top
    }
}

# li1 of node k in row n|p for net: the row's rail net runs to the rail, any
# other net covers the generator's li1 only (its columns joined, notch-free).
proc cx::node_li {k row net} {
    variable h; variable ovr
    set rl [expr {$tpl::lirail_w/2.0}]
    set a [expr {[x1 $k]-$h}]; set b [expr {[x2 $k]+$h}]
    if {$row eq "n"} {
        set y1 [expr {$net eq "VGND" ? -$rl : $tpl::ndiff_bot - $ovr}]
        nl::li $a $y1 $b [expr {[nl::ntop $cx::wn] + $ovr}]
    } else {
        set y2 [expr {$net eq "VPWR" ? $tpl::height + $rl : $tpl::pdiff_top + $ovr}]
        nl::li $a [expr {[nl::pbot $cx::wp] - $ovr}] $b $y2
    }
}
# every node of both rows from the net lists
proc cx::rows_li {nnets pnets} {
    set k 0
    foreach a $nnets b $pnets { node_li $k n $a; node_li $k p $b; incr k }
}

# li1 of node k from y1 to y2 over its columns
proc cx::node_span {k y1 y2} {
    variable h
    nl::li [expr {[x1 $k]-$h}] $y1 [expr {[x2 $k]+$h}] $y2
}

# --- the mid zone: pads, risers, bars; li1 intervals kept apart ----------------
proc cx::mz_add {a b} { variable mz; lappend mz [list $a $b] }
proc cx::mz_clear {a b} {
    variable mz
    set s [rules::drawn li1 space]
    foreach i $mz {
        lassign $i c d
        if {$a < $d + $s - 1e-6 && $b > $c - $s + 1e-6} { return 0 }
    }
    return 1
}
# the vertical track nearest x whose li1 run from x keeps li1 space in the
# mid zone and half a space from the cell edges
proc cx::mz_track {x} {
    variable h
    set half [expr {[rules::drawn li1 space]/2.0}]
    set t0 [tpl::near_track_x $x]
    foreach d {0 -1 1 -2 2} {
        set t [expr {$t0 + $d*$tpl::grid_px}]
        set a [expr {min($t,$x)-$h}]; set b [expr {max($t,$x)+$h}]
        if {$a >= $half - 1e-6 && $b <= [nl::width] - $half + 1e-6 && [mz_clear $a $b]} { return $t }
    }
    error "nl: no free track in the mid zone near x $x"
}

# Input pad of stripe g in the mid zone: side left = on node g (the pad joins
# the stripe from its left), right = on node g+1.  The pad keeps the drawn
# poly space from the stripe on its far side; its li1 runs to the nearest
# free vertical track, where the pin label sits.
proc cx::pad {name g side} {
    variable h; variable gates
    set gxx [gx $g]
    if {$side eq "left"} { set x [x2 $g] } else { set x [x1 [expr {$g+1}]] }
    lassign [nl::poly_pad $x] px1 py1 px2 py2
    set sp [rules::drawn poly space]
    if {$side eq "left"} {
        nl::rect poly $px2 $py1 [expr {$gxx+0.075}] $py2
        if {$g > 0 && $px1 - ([gx [expr {$g-1}]] + 0.075) < $sp - 1e-6} { error "nl: pad $name at $x is too close to the stripe on its left" }
    } else {
        nl::rect poly [expr {$gxx-0.075}] $py1 $px1 $py2
        if {$g+1 < [llength $gates] && ([gx [expr {$g+1}]] - 0.075) - $px2 < $sp - 1e-6} { error "nl: pad $name at $x is too close to the stripe on its right" }
    }
    set t [mz_track $x]
    set a [expr {min($t,$x)-$h}]; set b [expr {max($t,$x)+$h}]
    nl::li $a $tpl::mid_lo $b $tpl::mid_hi
    mz_add $a $b
    nl::pin_at $name $t [lindex $tpl::pad_y 0] input
    return $x
}
# poly bar across the mid zone joining stripes g1..g2 (fingers of one input)
proc cx::poly_bar {g1 g2} {
    set lo [expr {([lindex $tpl::pad_y 0] + [lindex $tpl::pad_y 1])/2.0 - 0.075}]
    nl::rect poly [expr {[gx $g1]-0.075}] $lo [expr {[gx $g2]+0.075}] [expr {$lo+0.15}]
}

# li1 bar level beside the mid zone in row n|p: the track nearest the mid
# zone that keeps li1 space from the pads and from the row's node columns
# (which end 0.02 past the diffusion)
proc cx::track_y_ge {y} { return [tpl::track_y [expr {int(ceil(($y - $tpl::grid_y0)/$tpl::grid_py - 1e-6))}]] }
proc cx::track_y_le {y} { return [tpl::track_y [expr {int(floor(($y - $tpl::grid_y0)/$tpl::grid_py + 1e-6))}]] }
proc cx::bar_y {row} {
    variable h; variable ovr
    set sli [rules::drawn li1 space]
    lassign $tpl::pad_y ya yb
    # a pad's li1 reaches 0.08 past its licons (li.5)
    set padlo [expr {$ya - $h - 0.08}]; set padhi [expr {$yb + $h + 0.08}]
    if {$row eq "p"} {
        set y [track_y_ge [expr {$padhi + $sli + $h}]]
        if {$y + $h + $sli > [nl::pbot $cx::wp] - $ovr + 1e-6} { error "nl: wp $cx::wp: no room for a li1 bar under the pfets" }
    } else {
        set y [track_y_le [expr {$padlo - $sli - $h}]]
        if {$y - $h - $sli < [nl::ntop $cx::wn] + $ovr - 1e-6} { error "nl: wn $cx::wn: no room for a li1 bar over the nfets" }
    }
    return $y
}
# The bar in row brow at yb from node ka to node kb; the bar row's nodes in
# joins reach it from their devices.
proc cx::bar {brow yb ka kb joins} {
    variable h
    nl::li [expr {[x1 $ka]-$h}] [expr {$yb-$h}] [expr {[x2 $kb]+$h}] [expr {$yb+$h}]
    foreach k $joins {
        if {$brow eq "p"} { node_span $k [expr {$yb-$h}] [nl::pbot $cx::wp] } else { node_span $k [nl::ntop $cx::wn] [expr {$yb+$h}] }
    }
}
# Riser: node k's column from the other row's devices through the mid zone to
# the bar at yb in row brow (to the far row's devices when through is 1)
proc cx::riser {k brow yb {through 0}} {
    variable h
    if {$brow eq "p"} {
        node_span $k $tpl::ndiff_bot [expr {$through ? $tpl::pdiff_top : $yb+$h}]
    } else {
        node_span $k [expr {$through ? $tpl::ndiff_bot : $yb-$h}] $tpl::pdiff_top
    }
    mz_add [expr {[x1 $k]-$h}] [expr {[x2 $k]+$h}]
}

# --- met1 (internal nodes only) -------------------------------------------------
# mcon at (x, y) with its met1 landing (kit enclosures: 0.03 across, 0.06 along)
proc cx::via {x y} {
    variable h
    set e [rules::kit met1.mcon.enc]; set e1 [rules::kit met1.mcon.enc1]
    nl::mcon $x $y
    nl::m1 [expr {$x-$h-$e1}] [expr {$y-$h-$e}] [expr {$x+$h+$e1}] [expr {$y+$h+$e}]
}
# strap in row n|p on the track next to the rail, one mcon per node
proc cx::strap {row ks} {
    variable h
    set y [expr {$row eq "n" ? [tpl::track_y 2] : [tpl::track_y 13]}]
    if {$row eq "n" && $y + $h > [nl::ntop $cx::wn] + 1e-6} { error "nl: met1 strap at $y is above the nfets (wn $cx::wn)" }
    if {$row eq "p" && $y - $h < [nl::pbot $cx::wp] - 1e-6} { error "nl: met1 strap at $y is below the pfets (wp $cx::wp)" }
    foreach k $ks { via [x1 $k] $y }
    nl::m1 [x1 [lindex $ks 0]] [expr {$y-$h-[rules::kit met1.mcon.enc]}] [x1 [lindex $ks end]] [expr {$y+$h+[rules::kit met1.mcon.enc]}]
}

# --- output pins ------------------------------------------------------------------
# Pin on node k's li1 in row n|p: the li1 widened over the row's devices (up
# to ytop if given: a bar above them) to a vertical track that keeps li1 space
# from the neighbouring nodes; the label on the row's middle horizontal track.
proc cx::row_pin {name k row {ytop ""}} {
    variable h
    set sli [rules::drawn li1 space]
    set lo [expr {$k > 0 ? [x2 [expr {$k-1}]] + $h + $sli : $sli/2.0}]
    set hi [expr {$k < [last_node] ? [x1 [expr {$k+1}]] - $h - $sli : [nl::width] - $sli/2.0}]
    set best ""
    foreach t [lsort -real -unique [list [tpl::near_track_x [x1 $k]] [tpl::near_track_x [x2 $k]] \
                   [tpl::track_right_of [x2 $k]] [expr {[tpl::track_right_of [x1 $k]] - $tpl::grid_px}]]] {
        if {$t - $h >= $lo - 1e-6 && $t + $h <= $hi + 1e-6} { set best $t; break }
    }
    if {$best eq ""} { error "nl: no track for pin $name on node $k" }
    if {$row eq "n"} { set y1 $tpl::ndiff_bot; set y2 [nl::ntop $cx::wn] } else { set y1 [nl::pbot $cx::wp]; set y2 $tpl::pdiff_top }
    if {$ytop ne ""} { set y2 $ytop }
    nl::li [expr {min($best,[x1 $k])-$h}] $y1 [expr {max($best,[x2 $k])+$h}] $y2
    set y [track_y_le [expr {($y1 + $y2)/2.0}]]
    nl::pin $name locali [expr {$best-$h}] [expr {$y-$h}] [expr {$best+$h}] [expr {$y+$h}] output signal
}
# Pin on a riser: a mid-zone run from the riser at x to the nearest free track
proc cx::mz_pin {name x} {
    variable h
    set t [mz_track_from $x]
    nl::li [expr {min($t,$x)-$h}] $tpl::mid_lo [expr {max($t,$x)+$h}] $tpl::mid_hi
    nl::pin $name locali [expr {$t-$h}] [expr {[lindex $tpl::pad_y 0]-$h}] [expr {$t+$h}] [expr {[lindex $tpl::pad_y 0]+$h}] output signal
}
# like mz_track, but x's own riser (the interval holding x) does not count
proc cx::mz_track_from {x} {
    variable mz
    set keep $mz
    set mz [lmap i $mz { expr {[lindex $i 0] <= $x && $x <= [lindex $i 1] ? [continue] : $i} }]
    set t [mz_track $x]
    set mz $keep
    return $t
}

# ------------------------------------------------------------------ families ---

# nand3 / nand4 / nor3: the series stack in one row (full height), the
# parallel devices in the other (short: the Y bar runs beside them).
# Order D + C + B + A (n = 4; C + B + A for n = 3): every pad left of its
# stripe, every inner node wide.
#   nand3  n: VGND | C | n2 | B | n1 | A | Y      p: VPWR | C | Y | B | VPWR | A | Y
#   nand4  n: VGND | D | n3 | C | n2 | B | n1 | A | Y
#          p: Y | D | VPWR | C | Y | B | VPWR | A | Y
#   nor3   p: VPWR | C | p2 | B | p1 | A | Y      n: VGND | C | Y | B | VGND | A | Y
# The last node is Y in both rows and runs through the mid zone (the Y pin,
# a bar to the next free track); the parallel row's other Y nodes join it on
# the bar.  SIZING: wn wp
proc nl::cell_stack {name kind n sz} {
    set wn [dict get $sz wn]; set wp [dict get $sz wp]
    if {$kind ni {nand nor} || $n ni {3 4}} { error "nl: $name: stack '$kind' $n is not nand|nor 3|4" }
    set ins [lrange {D C B A} [expr {4-$n}] end]
    cx::place [join $ins " + "]
    # room right of the last node for the Y pin's run to the next track
    set t [tpl::track_right_of [cx::x2 $n]]
    begin $name [sites_for [expr {max([cx::diff_right], $t + 0.085 + [rules::drawn li1 space]/2.0 - $tpl::edge_keep)}]] -hvt [hvt_of $sz]
    cx::devices $wn $wp
    set stack [list VGND {*}[lmap k [lrange {n3 n2 n1} [expr {4-$n}] end] {set k}] Y]
    set par {}
    for {set k $n} {$k >= 0} {incr k -1} { set par [linsert $par 0 [expr {($n-$k) % 2 ? "R" : "Y"}]] }
    if {$kind eq "nand"} {
        set brow p
        cx::rows_li $stack [lmap v $par {expr {$v eq "R" ? "VPWR" : $v}}]
    } else {
        set brow n
        cx::rows_li [lmap v $par {expr {$v eq "R" ? "VGND" : $v}}] [string map {VGND VPWR n p} $stack]
    }
    set yb [cx::bar_y $brow]
    set ys {}
    for {set k 0} {$k < $n} {incr k} { if {[lindex $par $k] eq "Y"} { lappend ys $k } }
    cx::bar $brow $yb [lindex $ys 0] $n $ys
    cx::riser $n $brow $yb 1
    set k 0
    foreach in $ins { cx::pad $in $k left; incr k }
    cx::mz_pin Y [cx::x2 $n]
}

# nand2_2 / nor2_2: drive 2 with two fingers an input, order A A B B:
#   nand  n: n1 | A | Y | A | n1 | B | VGND | B | n1   p: VPWR | A | Y | A | VPWR | B | Y | B | VPWR
#   nor   n: VGND | A | Y | A | VGND | B | Y | B | VGND  p: p1 | A | Y | A | p1 | B | VPWR | B | p1
# Node 1 is Y in both rows (through the mid zone); node 3's Y column enters
# the mid zone from its row and a mid-zone run joins it to node 1 (the Y
# pin).  A's fingers join on a poly bar under node 1, B's under node 3; the
# pads sit on the end nodes.  The split node (n1 or p1 on nodes 0, 2, 4) is a
# met1 strap.  SIZING: wn wp per finger
proc nl::cell_gate2f {name kind sz} {
    set wn [dict get $sz wn]; set wp [dict get $sz wp]
    if {$kind ni {nand nor}} { error "nl: $name: gate2f kind '$kind' is not nand|nor" }
    cx::place {A A B B}
    begin $name [sites_for [cx::diff_right]] -hvt [hvt_of $sz]
    cx::devices $wn $wp
    set h 0.085
    if {$kind eq "nand"} {
        cx::rows_li {n1 Y n1 VGND n1} {VPWR Y VPWR Y VPWR}
        cx::node_span 3 $tpl::mid_lo [nl::pbot $wp]
        cx::strap n {0 2 4}
    } else {
        cx::rows_li {VGND Y VGND Y VGND} {p1 Y p1 VPWR p1}
        cx::node_span 3 [nl::ntop $wn] $tpl::mid_hi
        cx::strap p {0 2 4}
    }
    cx::node_span 1 $tpl::ndiff_bot $tpl::pdiff_top
    set a [expr {[cx::x1 1]-$h}]; set b [expr {[cx::x1 3]+$h}]
    li $a $tpl::mid_lo $b $tpl::mid_hi
    cx::mz_add $a $b
    cx::poly_bar 0 1
    cx::poly_bar 2 3
    cx::pad A 0 left
    cx::pad B 3 right
    set t [tpl::near_track_x [cx::x1 2]]
    pin Y locali [expr {$t-$h}] [expr {[lindex $tpl::pad_y 0]-$h}] [expr {$t+$h}] [expr {[lindex $tpl::pad_y 0]+$h}] output signal
}

# aoi21 / oai21 / aoi22 / oai22: the p row full height (the pull-up is the
# slow side), the n row short (<= 0.825) so that Y's bar runs over it; Y's p
# node drops through the mid zone to the bar, the bar joins Y's n node; the
# split internal node (p1 / n1) joins on a met1 strap near its rail.
#   aoi21  order A2 A1 + B1
#          n: VGND | A2 | n1 | A1 | Y | B1 | VGND     p: p1 | A2 | Y | A1 | p1 | B1 | VPWR
#   oai21  order A2 + A1 B1
#          n: n1 | A2 | Y | A1 | n1 | B1 | VGND       p: VPWR | A2 | p1 | A1 | Y | B1 | VPWR
#   aoi22  order A1 A2 + B2 + B1
#          n: VGND | A1 | n1 | A2 | Y | B2 | n2 | B1 | VGND
#          p: p1 | A1 | Y | A2 | p1 | B2 | VPWR | B1 | p1
#   oai22  order A1 + A2 B2 + B1
#          n: n1 | A1 | Y | A2 | n1 | B2 | VGND | B1 | n1
#          p: VPWR | A1 | p1 | A2 | Y | B2 | p2 | B1 | VPWR
# Pads on the end nodes and on the wide nodes.  The Y pin widens node 2 in
# the row without the strap (aoi: n, up to the bar; oai: p).
# Sizing key yfirst 1 (the low-leakage flavours): the series stack the other
# way round, B1's device next to Y and the A pair next to the rail, as the
# kit orders it.  Then in the states where B1 holds Y (half of them) one
# device terminal sits across its junction from the well instead of four or
# five (the A pair's and the split node's, held at Y's level through the
# on A devices): tt leakage of the hvt flavour 0.0116 -> see aoi21h_1.
#   aoi21y order B1 A1 + A2
#          n: VGND | B1 | Y | A1 | n1 | A2 | VGND     p: Y | B1 | p1 | A1 | VPWR | A2 | p1
#          Y's n node rises to a bar under the pfets (wp <= 1.505), which
#          joins its p node 0; node 0 holds B1's pad (no riser there)
#   oai21y order B1 A1 + A2
#          n: Y | B1 | n1 | A1 | VGND | A2 | n1       p: VPWR | B1 | Y | A1 | p1 | A2 | VPWR
#          Y's p node drops to the bar over the nfets, as oai21
# SIZING: wn wp ?yfirst?
proc nl::cell_ao {name kind sz} {
    set wn [dict get $sz wn]; set wp [dict get $sz wp]
    set plans {
        aoi21 {order {A2 A1 + B1} n {VGND n1 Y VGND} p {p1 Y p1 VPWR}
               rise 1 join 2 strap {p {0 2}} pads {A2 0 left A1 1 right B1 2 right} pin n}
        oai21 {order {A2 + A1 B1} n {n1 Y n1 VGND} p {VPWR p1 Y VPWR}
               rise 2 join 1 strap {n {0 2}} pads {A2 0 left A1 1 left B1 2 right} pin p}
        aoi22 {order {A1 A2 + B2 + B1} n {VGND n1 Y n2 VGND} p {p1 Y p1 VPWR p1}
               rise 1 join 2 strap {p {0 2 4}} pads {A1 0 left A2 1 right B2 2 right B1 3 right} pin n}
        oai22 {order {A1 + A2 B2 + B1} n {n1 Y n1 VGND n1} p {VPWR p1 Y p2 VPWR}
               rise 2 join 1 strap {n {0 2 4}} pads {A1 0 left A2 1 left B2 2 right B1 3 right} pin p}
        aoi21y {order {B1 A1 + A2} n {VGND Y n1 VGND} p {Y p1 VPWR p1}
               rise 1 join 0 bar p strap {p {1 3}} pads {B1 0 left A1 1 right A2 2 right} pin {0 p}}
        oai21y {order {B1 A1 + A2} n {Y n1 VGND n1} p {VPWR Y p1 VPWR}
               rise 1 join 0 strap {n {1 3}} pads {B1 0 left A1 1 right A2 2 right} pin {0 n}}
    }
    if {[dict exists $sz yfirst] && [dict get $sz yfirst]} { append kind y }
    if {![dict exists $plans $kind]} { error "nl: $name: ao kind '$kind' is not one of [dict keys $plans]" }
    set bar n
    dict with plans $kind {}
    # pin: row (node 2) or {node row}
    if {[llength $pin] == 1} { set pin [list 2 $pin] }
    cx::place $order
    begin $name [sites_for [cx::diff_right]] -hvt [hvt_of $sz]
    cx::devices $wn $wp
    cx::rows_li $n $p
    set yb [cx::bar_y $bar]
    cx::bar $bar $yb [expr {min($rise,$join)}] [expr {max($rise,$join)}] [list $join]
    cx::riser $rise $bar $yb
    foreach {in g side} $pads { cx::pad $in $g $side }
    cx::strap {*}$strap
    lassign $pin pk prow
    cx::row_pin Y $pk $prow [expr {$prow eq "n" && $bar eq "n" ? $yb + 0.085 : ""}]
}

# and2 / or2: a nand2 / nor2 (logic.tcl's plan) driving an inverter.
#   and2  n: y0 | A | n1 | B | VGND      p: VPWR | A | y0 | B | VPWR
#   or2   p: y0 | A | p1 | B | VPWR      n: VGND | A | y0 | B | VGND
# y0 runs on a li1 bar beside the mid zone (over the short nfets of and2,
# under the short pfets of or2) from node 0 to the inverter's source column,
# where it turns into the mid zone to the inverter's pad; node 1 rises from
# the bar through the mid zone to the other row.  Pads A and B on the end
# nodes; the inverter sits past a diffusion gap.  The bar bounds the first
# stage and the inverter in its row (nfets <= 0.825, pfets <= 1.505).
# SIZING: wn1 wp1 (the gate), wn2 wp2 (the inverter)
proc nl::cell_andor2 {name kind sz} {
    dict with sz {}
    if {$kind ni {and or}} { error "nl: $name: andor2 kind '$kind' is not and|or" }
    cx::place {A B}
    set xi [snap [expr {[cx::x2 2] + 2*$tpl::sd_half + [rules::drawn diff space]}]]
    lassign [output_extent $xi 1] ytrk right
    begin $name [sites_for $right] -hvt [hvt_of $sz]
    cx::devices $wn1 $wp1
    set h 0.085
    if {$kind eq "and"} {
        cx::rows_li {y0 n1 VGND} {VPWR y0 VPWR}
        set yb [cx::bar_y n]
        cx::bar n $yb 0 0 {0}
        cx::riser 1 n $yb
        li [expr {$xi-$h}] [expr {$yb-$h}] [expr {$xi+$h}] $tpl::mid_lo
    } else {
        cx::rows_li {VGND y0 VGND} {y0 p1 VPWR}
        set yb [cx::bar_y p]
        cx::bar p $yb 0 0 {0}
        cx::riser 1 p $yb
        li [expr {$xi-$h}] $tpl::mid_hi [expr {$xi+$h}] [expr {$yb+$h}]
    }
    li [expr {[cx::x1 0]-$h}] [expr {$yb-$h}] [expr {$xi+$h}] [expr {$yb+$h}]
    cx::pad A 0 left
    cx::pad B 1 right
    set inv [inv_stage $xi 1 -wn $wn2 -wp $wp2 -barto $ytrk]
    # the inverter's rail column must end clear of the bar too
    set sli [rules::drawn li1 space]
    if {$kind eq "and" && [nl::ntop $wn2] + $cx::ovr + $sli > $yb - $h + 1e-6} { error "nl: $name: wn2 $wn2 reaches the y0 bar" }
    if {$kind eq "or" && [nl::pbot $wp2] - $cx::ovr - $sli < $yb + $h - 1e-6} { error "nl: $name: wp2 $wp2 reaches the y0 bar" }
    pin_out X [dict get $inv bar]
}
