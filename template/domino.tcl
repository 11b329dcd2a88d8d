# Footed domino family drawn on the 16-track template with the builder
# (template/builder.tcl): PMOS precharge on CLK, NMOS footer on CLK, an nfet
# pull-down network (PDN) between the dynamic node DYN and the footer node F, a
# PMOS keeper on DYN whose gate is the output X, and the static inverter DYN -> X.
#
#   nl::cell_domino NAME SIZING     dor*, dand*, dmux* (SIZING: see below)
#   nl::cell_pch NAME SIZING        precharge header (pfets only)
#
# Plan, left to right (x), on one template row:
#   INV    the output inverter (nl::inv_stage): its gate pad (DYN) on its first
#          column, its drain bar (X) across the mid zone to the keeper's pad.
#   KEEP   the keeper pfet alone on its diffusion: VPWR | X | DYN; its pad (X)
#          left of it, so the X bar of INV ends on it.
#   CLK    nclk full-height CLK stripes: footer nfets (F | CLK | VGND ...) under
#          precharge pfets (DYN | CLK | VPWR ...); one CLK pad on a track.
#   PDN    blocks of two nfet-only stripes on one diffusion (three columns).
#          A stripe that reaches the mid zone (the npc band, the only place for a
#          poly contact) must keep the poly space from every other net's poly
#          there, so at most two different gates can share a diffusion: their
#          pads go outward, each on its own track (the pin), the middle column
#          stays free for an li1 riser.
# Nets off the devices' own columns:
#   DYN  met1 bus above the mid zone (y 2.865..3.155), mcons on li1 risers: the
#        PDN DYN columns (li1 from the nfet up through the mid zone), the keeper
#        and precharge drains (li1 down from the pfets), the inverter pad (a short
#        met1 riser from the pad).
#   F    met1 bus low in the nfet rows (y 0.66..0.95), mcons on the F columns.
#   series nodes of a stack that leave a block: li1 link at the bottom of the
#        nfet rows between the two columns.
# Every S/D column is a generator column (two licons for W >= 0.63); every poly
# contact is nl::poly_pad (two licons).  Spacings are the rule table's drawn
# minima (kit + margin); the placer below only ever adds space.
#
# SIZING keys (um): kind or|and|mux, in {input pins} (or/and), data/sel {pins}
# (mux), wn (PDN nfet W), nfp (or: PDN fingers per input, 1|2), wf (footer W
# per finger), nclk (CLK fingers), wpre (precharge W per finger), wk lk (keeper
# W, L), nfi wni wpi (inverter fingers and W per finger), nni (fingers with an
# nfet, default nfi: fewer raise the inverter's switching point, the nfet only
# restores X in precharge).

namespace eval dom {
    variable h 0.085          ;# half a licon / mcon
    variable padh 0.135       ;# half a poly pad (licon + 0.05)
    variable fbus {0.66 0.95}     ;# F met1 bus (y)
    variable dbus {2.865 3.155}   ;# DYN met1 bus (y)
    variable fy 0.805          ;# F mcon centre
    variable dy 3.01           ;# DYN mcon centre
    # placer state: rightmost shape per lane and the mid-zone met1 risers
    variable front
    variable m1mid {}
}

proc dom::r {v} { return [expr {round($v * 1000) / 1000.0}] }
proc dom::sp {layer} { return [rules::drawn $layer space] }

# mcon at (x,y) with its met1: 0.03 on the sides, 0.06 on top and bottom
proc dom::mcon {x y} {
    variable h
    set e [rules::kit met1.mcon.enc]; set e1 [rules::kit met1.mcon.enc1]
    nl::rect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    nl::rect metal1 [expr {$x-$h-$e}] [expr {$y-$h-$e1}] [expr {$x+$h+$e}] [expr {$y+$h+$e1}]
}

proc dom::track_le {x} {
    return [tpl::track_x [expr {int(floor(($x - $tpl::grid_x0)/$tpl::grid_px + 1e-6))}]]
}
proc dom::track_ge {x} { return [tpl::track_right_of $x] }

# poly pad on track t joined to the stripe at g (gate length l) across the band
proc dom::pad_to {t g {l 0.15}} {
    variable padh
    lassign [nl::poly_pad $t] px1 py1 px2 py2
    set hl [expr {$l/2.0}]
    nl::rect poly [expr {min($px1, $g-$hl)}] $py1 [expr {max($px2, $g+$hl)}] $py2
    return [list $px1 $py1 $px2 $py2]
}

# --- lanes ---------------------------------------------------------------------
# front(lane): rightmost x used so far in: ndiff pdiff poly (in the band) li (mid
# zone).  ok_* say whether a new left edge keeps the drawn spacing.
proc dom::reset {} {
    variable front
    variable m1mid {}
    array unset front
    foreach l {ndiff pdiff poly li upoly uli} { set front($l) -10 }
}
proc dom::bump {lane x} { variable front; if {$x > $front($lane)} { set front($lane) $x } }
proc dom::fr {lane} { variable front; return $front($lane) }

# lowest track for a pad whose li1 and poly must clear the fronts and the
# mid-zone met1 risers (a router's via on the pin keeps met1 space from them)
proc dom::pad_lo {} {
    variable h; variable padh
    set lo [expr {max([fr li] + [sp li1] + $h, [fr poly] + [sp poly] + $padh)}]
    return $lo
}
proc dom::clear_m1 {t} {
    variable m1mid
    set e [rules::kit met1.mcon.enc]
    set need [expr {2*(0.085 + $e) + [sp met1]}]
    foreach x $m1mid { if {abs($t - $x) < $need - 1e-6} { return 0 } }
    return 1
}

# --- blocks --------------------------------------------------------------------

# The output inverter at the left edge; returns its stage dict.
proc dom::inv {sz xbar} {
    set st [nl::inv_stage [nl::first_col] [dict get $sz nfi] -wn [dict get $sz wni] \
                -wp [dict get $sz wpi] -barto $xbar -nn [dict get $sz nni]]
    return $st
}

# --- PDN blocks ----------------------------------------------------------------
# A block is one nfet diffusion of 2 or 4 gates (columns c0..cn, gates g0..).
# Its end gates take poly pads in the band, outward (left of g0, right of the
# last): their connectors leave the inner stripes 0.29 away.  The two inner
# gates of a 4-gate block pass straight through the band (0.29 from their
# neighbours) to pads in the upper zone (licons on tracks y 3.57 and 3.91, above
# the DYN bus; Magic draws their npc): the left one's pad left of it, the right
# one's right of it.  A pad's li1 reaches a vertical track (the pin); the pad's
# poly may sit off the track when the poly space needs it.
namespace eval dom {
    variable upy {3.57 3.91}
}

# Choose a pad: poly centre P in [pmin, pmax], pin track t; li1 from P to t must
# keep left of limr and right of liml.  dir: -1 = search tracks leftward from
# pmax, +1 = rightward from pmin.  Returns {P t} or "".
proc dom::choose_pad {pmin pmax liml limr dir} {
    variable h
    if {$pmin > $pmax + 1e-6} { return "" }
    set g $tpl::grid_px
    if {$dir < 0} { set t [track_le [expr {$pmax + 0.2}]] } else { set t [track_ge [expr {$pmin - 0.2}]] }
    for {set k 0} {$k < 6} {incr k} {
        set p [expr {min(max($t, $pmin), $pmax)}]
        set p [nl::snap $p]
        set l1 [expr {min($p, $t) - $h}]; set l2 [expr {max($p, $t) + $h}]
        if {$l1 >= $liml - 1e-6 && $l2 <= $limr + 1e-6 && [clear_m1 $t]} { return [list $p $t] }
        set t [expr {$t + $dir*$g}]
    }
    return ""
}

# Try a block of gates at left column xl; nets: one per column.  Returns the
# block dict or "".
proc dom::blk_try {xl nets {pair 0}} {
    variable h; variable padh
    set off [nl::sd_off 0.15]
    set n [expr {[llength $nets] - 1}]
    set cols {}; set gates {}
    for {set k 0} {$k <= $n} {incr k} { lappend cols [expr {$xl + 2*$k*$off}] }
    for {set k 0} {$k < $n} {incr k} { lappend gates [expr {$xl + (2*$k+1)*$off}] }
    set li2 [expr {$h + [sp li1]}]           ;# li1 edge-to-centre for a riser
    set pp [expr {2*$padh + [sp poly]}]       ;# pad centre to pad centre
    # a pad's poly next to a stripe 2*off away: centre at most this far past its own
    set sk [expr {[sp poly] + $padh + 0.075 - 2*$off}]
    set risers {}
    foreach c $cols nn $nets { if {$nn eq "DYN"} { lappend risers $c } }
    # band, left pad (gate g0)
    set g0 [lindex $gates 0]; set gl [lindex $gates end]
    set pmax [expr {$g0 - $sk}]
    set limr 1e9
    foreach r $risers { if {$r < $g0 + 0.5} { set pmax [expr {min($pmax, $r - $li2 - $h)}]; set limr [expr {min($limr, $r - $li2)}] } }
    set pmin [expr {[fr poly] + [sp poly] + $padh}]
    set a [choose_pad $pmin $pmax [expr {[fr li] + [sp li1]}] $limr -1]
    if {$a eq ""} { return "" }
    # a two-finger input on a two-gate block: its one pad is the left one
    if {$pair && $n == 2} {
        return [dict create cols $cols gates $gates pads [list $a] zones {band} nets $nets]
    }
    # band, right pad (last gate)
    set pmin [expr {$gl + $sk}]
    set liml -1e9
    foreach r $risers { if {$r > $gl - 0.5} { set pmin [expr {max($pmin, $r + $li2 + $h)}]; set liml [expr {max($liml, $r + $li2)}] } }
    set b [choose_pad $pmin [expr {$pmin + 1.0}] $liml 1e9 1]
    if {$b eq ""} { return "" }
    set pads [list $a]; set zones {band}
    if {$n == 4 && $pair} {
        # two two-finger inputs: each pair of gates bridged in the band, pads outward
    } elseif {$n == 4} {
        lassign $gates - g1 g2
        set u1 [choose_pad [expr {[fr upoly] + [sp poly] + $padh}] [expr {$g1 - $sk}] \
                    [expr {[fr uli] + [sp li1]}] 1e9 -1]
        if {$u1 eq ""} { return "" }
        set p2 [expr {max($g2 + $sk, [lindex $u1 0] + $pp)}]
        set u2 [choose_pad $p2 [expr {$p2 + 1.0}] [expr {max([lindex $u1 0], [lindex $u1 1]) + $h + [sp li1]}] 1e9 1]
        if {$u2 eq ""} { return "" }
        lappend pads $u1 $u2; lappend zones up up
    } elseif {$n != 2} {
        error "dom: a block has 2 or 4 gates, not $n"
    }
    lappend pads $b; lappend zones band
    return [dict create cols $cols gates $gates pads $pads zones $zones nets $nets]
}

# Place a block as far left as the lanes allow and draw it; ins: its gate pins
# in gate order.  pair 1: gates 2k and 2k+1 are two fingers of one input (ins
# names it twice), bridged on poly in the band over the DYN column between
# them (li1 only crosses there, no contact), one pad and one pin per input.
# Returns the block dict.
proc dom::blk {nets ins wn {pair 0}} {
    variable h; variable upy; variable padh
    set xl [expr {[fr ndiff] + [sp diff] + $tpl::sd_half}]
    set b ""
    for {set k 0} {$k < 400 && $b eq ""} {incr k} {
        set b [blk_try [nl::snap [expr {$xl + 0.005*$k}]] $nets $pair]
    }
    if {$b eq ""} { error "dom: no tracks for the pads of $ins" }
    set nt [expr {$tpl::ndiff_bot + $wn}]
    set y0 [lindex $tpl::pad_y 0]
    set gates [dict get $b gates]; set pads [dict get $b pads]; set zones [dict get $b zones]
    if {$pair} {
        # every gate's stripe up into the band; the bridge of each pair spans
        # the pad's poly height; the pads below go to the pair's outer gate
        set gs {}; set ps {}
        foreach {ga gb} $gates pad $pads {
            nl::nfet $ga $wn; nl::nfet $gb $wn
            foreach g [list $ga $gb] { nl::rect poly [expr {$g-0.075}] $nt [expr {$g+0.075}] $y0 }
            nl::rect poly [expr {$ga-0.075}] [expr {$y0 - $h - 0.08}] [expr {$gb+0.075}] [expr {[lindex $tpl::pad_y 1] + $h + 0.08}]
            lappend gs [expr {[lindex $pad 0] < $ga ? $ga : $gb}]
        }
        set gates $gs
        set ins [lmap {i -} $ins {set i}]
    }
    foreach g $gates pad $pads z $zones pin $ins {
        lassign $pad p t
        if {!$pair} { nl::nfet $g $wn }
        if {$z eq "band"} {
            nl::rect poly [expr {$g-0.075}] $nt [expr {$g+0.075}] $y0
            pad_to $p $g
            set yl $y0; set lo $tpl::mid_lo; set hi $tpl::mid_hi
        } else {
            lassign [up_pad $p] px1 py1 px2 py2
            nl::rect poly [expr {$g-0.075}] $nt [expr {$g+0.075}] [expr {$py1 + 0.15}]
            nl::rect poly [expr {min($px1, $g-0.075)}] $py1 [expr {max($px2, $g+0.075)}] $py2
            set yl [lindex $upy 0]; set lo [expr {$yl - $h}]; set hi [expr {[lindex $upy 1] + $h}]
        }
        # li1 from the pad to its track
        nl::rect locali [expr {min($p,$t)-$h}] $lo [expr {max($p,$t)+$h}] $hi
        nl::pin $pin locali [expr {$t-$h}] [expr {$yl-$h}] [expr {$t+$h}] [expr {$yl+$h}] input signal
    }
    foreach c [dict get $b cols] n [dict get $b nets] { col_net $c $n $nt }
    set cr [lindex [dict get $b cols] end]
    bump ndiff [expr {$cr + $tpl::sd_half}]
    foreach pad [dict get $b pads] z [dict get $b zones] {
        lassign $pad p t
        set lane [expr {$z eq "band" ? "" : "u"}]
        bump ${lane}poly [expr {$p + $padh}]
        bump ${lane}li [expr {max($p, $t) + $h}]
    }
    if {[lindex [dict get $b nets] end] eq "DYN"} { bump li [expr {$cr + $h}] }
    bump poly [expr {[lindex [dict get $b gates] end] + 0.075}]
    dict set b ins $ins
    return $b
}

# A poly pad in the upper zone: two licons stacked on tracks upy, centre x.
proc dom::up_pad {x} {
    variable upy; variable h
    lassign $upy y1 y2
    set px1 [expr {$x - $h - 0.05}]; set px2 [expr {$x + $h + 0.05}]
    set py1 [expr {$y1 - $h - 0.08}]; set py2 [expr {$y2 + $h + 0.08}]
    nl::rect poly $px1 $py1 $px2 $py2
    nl::rect polycont [expr {$x-$h}] [expr {$y1-$h}] [expr {$x+$h}] [expr {$y2+$h}]
    nl::rect locali [expr {$x-$h}] $py1 [expr {$x+$h}] $py2
    return [list $px1 $py1 $px2 $py2]
}

# wire an nfet column by its net: DYN riser to the DYN bus, F mcon on the F bus
namespace eval dom { variable fcols {}; variable dcols {} }
proc dom::col_net {c n nt} {
    variable h; variable dy; variable fy
    switch -- $n {
        DYN {
            nl::li_col $c $tpl::ndiff_bot [expr {$dy + $h}]
            mcon $c $dy
            lappend dom::dcols $c
        }
        F {
            nl::li_col $c $tpl::ndiff_bot $nt
            mcon $c $fy
            lappend dom::fcols $c
        }
        default {
            nl::li_col $c $tpl::ndiff_bot $nt
        }
    }
}

# --- the cell ------------------------------------------------------------------
proc nl::cell_domino {name sz} {
    set sz [dict merge {nclk 1 lk 0.15 nfi 1 hvt 0 nfp 1} $sz]
    if {![dict exists $sz nni]} { dict set sz nni [dict get $sz nfi] }
    # the PDN plan: blocks of {nets ins} and links between series nodes
    set kind [dict get $sz kind]
    set blocks {}; set links {}
    switch -- $kind {
        or {
            # blocks of four parallel nfets F|a|DYN|b|F|c|DYN|d|F, a last block
            # of two if the count is not a multiple of four
            set ins [dict get $sz in]
            if {[dict get $sz nfp] == 2} {
                # two fingers per input: blocks F|a|DYN|a|F|b|DYN|b|F
                if {[llength $ins] % 2} { error "dom: $name: an even number of inputs" }
                foreach {x y} $ins { lappend blocks [list {F DYN F DYN F} [list $x $x $y $y] 1] }
                set ins {}
            }
            while {[llength $ins] >= 4} {
                lappend blocks [list {F DYN F DYN F} [lrange $ins 0 3]]
                set ins [lrange $ins 4 end]
            }
            if {[llength $ins] == 2} { lappend blocks [list {F DYN F} $ins] } elseif {[llength $ins]} {
                error "dom: $name: an even number of inputs"
            }
        }
        and {
            # the whole stack on one diffusion: DYN|A|n1|B|n2|C|n3|D|F
            set ins [dict get $sz in]
            if {[llength $ins] != 4} { error "dom: $name: and takes four inputs" }
            lappend blocks [list {DYN n1 n2 n3 F} $ins]
        }
        mux {
            # two branches per diffusion sharing F: DYN|Da|na|Sa|F|Sb|nb|Db|DYN
            lassign [dict get $sz data] d0 d1 d2 d3
            lassign [dict get $sz sel] s0 s1 s2 s3
            lappend blocks [list {DYN n0 F n1 DYN} [list $d0 $s0 $s1 $d1]]
            lappend blocks [list {DYN n2 F n3 DYN} [list $d2 $s2 $s3 $d3]]
        }
        default { error "dom: $name: unknown kind '$kind'" }
    }
    # draw on a provisional width, then set the site count (rails, wells and
    # bands are drawn by nl::finish from it)
    nl::begin $name 200 -hvt [dict get $sz hvt]
    set right [dom::draw $name $sz $blocks $links]
    set nl::sites [nl::sites_for $right]
    set nl::bands [tpl::bands [nl::width] [dict get $sz hvt]]
}

# Draw the whole domino cell; returns the rightmost x that must keep its half
# spacing from the cell edge.
proc dom::draw {name sz blocks links} {
    variable h; variable dy; variable fy; variable padh; variable dbus; variable fbus
    set ::dom::fcols {}; set ::dom::dcols {}
    reset
    set off [nl::sd_off 0.15]
    set pitch [expr {2*$off}]
    set rl [expr {$tpl::lirail_w/2.0}]
    # KEEP position first (the inverter's bar ends on its pad)
    set nfi [dict get $sz nfi]
    set xs [nl::first_col]
    set lastcol [expr {$xs + $nfi*$pitch}]
    set lk [dict get $sz lk]; set offk [nl::sd_off $lk]
    set ck0 [nl::snap [expr {$lastcol + 2*$tpl::sd_half + [sp diff]}]]
    set gk [expr {$ck0 + $offk}]; set ckd [expr {$ck0 + 2*$offk}]
    # INV
    set st [inv $sz $ck0]
    set c0 [lindex [dict get $st cols] 0]
    # DYN riser from the inverter pad up to the bus
    set m1e [rules::kit met1.mcon.enc]; set m1e1 [rules::kit met1.mcon.enc1]
    set ypad [lindex $tpl::pad_y 1]
    mcon $c0 $ypad
    nl::rect metal1 [expr {$c0-$h-$m1e}] [expr {$ypad-$h-$m1e1}] [expr {$c0+$h+$m1e}] [lindex $dbus 0]
    lappend dom::m1mid $c0
    bump ndiff [expr {$lastcol + $tpl::sd_half}]
    bump pdiff [expr {$lastcol + $tpl::sd_half}]
    bump li [expr {$ck0 + $h}]
    bump poly [expr {$gk + $lk/2.0}]
    # X pin: a track on the bar clear of the pad's met1 riser
    lassign [dict get $st bar] bx1 by1 bx2 by2
    set tx [track_ge [expr {$bx1 + $h}]]
    while {![clear_m1 $tx]} { set tx [expr {$tx + $tpl::grid_px}] }
    if {$tx + $h > $bx2 + 1e-6} { error "dom: no track for X on its bar" }
    set y0 [lindex $tpl::pad_y 0]
    nl::pin X locali [expr {$tx-$h}] [expr {$y0-$h}] [expr {$tx+$h}] [expr {$y0+$h}] output signal
    # KEEP: VPWR | X | DYN, pad on ck0 in the mid zone (on the bar)
    set wk [dict get $sz wk]
    set pbk [expr {$tpl::pdiff_top - $wk}]
    nl::pfet $gk $wk $lk
    pad_to $ck0 $gk $lk
    nl::rect poly [expr {$gk-$lk/2.0}] [lindex $tpl::pad_y 1] [expr {$gk+$lk/2.0}] $pbk
    nl::li_col $ck0 $pbk [expr {$tpl::height + $rl}]
    nl::li_col $ckd [expr {$dy - $h}] $tpl::pdiff_top
    mcon $ckd $dy
    lappend dom::dcols $ckd
    bump pdiff [expr {$ckd + $tpl::sd_half}]
    # CLK: nclk full stripes, footer below, precharge above
    set nclk [dict get $sz nclk]
    set wf [dict get $sz wf]; set wpre [dict get $sz wpre]
    set cp [nl::snap [expr {max([fr pdiff], [fr ndiff]) + [sp diff] + $tpl::sd_half}]]
    set nt [expr {$tpl::ndiff_bot + $wf}]
    set pb [expr {$tpl::pdiff_top - $wpre}]
    set gs {}
    for {set k 0} {$k < $nclk} {incr k} {
        set g [expr {$cp + $off + $k*$pitch}]
        lappend gs $g
        nl::nfet $g $wf
        nl::pfet $g $wpre
        nl::rect poly [expr {$g-0.075}] $nt [expr {$g+0.075}] $pb
    }
    for {set k 0} {$k <= $nclk} {incr k} {
        set c [expr {$cp + $k*$pitch}]
        if {$k % 2 == 0} {
            # drains: F below, DYN above
            col_net $c F $nt
            nl::li_col $c [expr {$dy - $h}] $tpl::pdiff_top
            mcon $c $dy
            lappend dom::dcols $c
        } else {
            nl::li_col $c [expr {-$rl}] $nt
            nl::li_col $c $pb [expr {$tpl::height + $rl}]
        }
    }
    set clast [expr {$cp + $nclk*$pitch}]
    # CLK pad: the first track right of the first stripe that clears the fronts
    set lo [expr {max([pad_lo], [lindex $gs 0] + 0.02)}]
    set tc [track_ge $lo]
    while {![clear_m1 $tc]} { set tc [expr {$tc + $tpl::grid_px}] }
    lassign [nl::poly_pad $tc] px1 py1 px2 py2
    nl::rect poly [expr {min($px1, [lindex $gs 0]-0.075)}] $py1 [expr {max($px2, [lindex $gs end]+0.075)}] $py2
    nl::pin CLK locali [expr {$tc-$h}] [expr {$y0-$h}] [expr {$tc+$h}] [expr {$y0+$h}] input signal
    bump ndiff [expr {$clast + $tpl::sd_half}]
    bump pdiff [expr {$clast + $tpl::sd_half}]
    bump poly [expr {max($px2, [lindex $gs end]+0.075)}]
    bump li [expr {$tc + $h}]
    # upper zone: the left part's pfet columns and CLK stripes reach through it
    bump upoly [expr {max([lindex $gs end] + 0.075, [fr pdiff] + 0.30 - [sp poly] - $padh)}]
    bump uli [expr {$clast + $h}]
    # PDN blocks
    set placed {}
    foreach b $blocks {
        lassign $b nets ins pair
        lappend placed [blk $nets $ins [dict get $sz wn] [expr {$pair eq "" ? 0 : $pair}]]
    }
    # links between series nodes: {block col block col} joined on li1 at the
    # bottom of the nfet rows
    foreach l $links {
        lassign $l b1 k1 b2 k2
        set x1 [lindex [dict get [lindex $placed $b1] cols] $k1]
        set x2 [lindex [dict get [lindex $placed $b2] cols] $k2]
        nl::rect locali [expr {$x1-$h}] $tpl::ndiff_bot [expr {$x2+$h}] [expr {$tpl::ndiff_bot + 2*$h}]
    }
    # buses
    set fc [lsort -real $dom::fcols]; set dc [lsort -real [concat $dom::dcols [list $c0]]]
    set e $m1e
    nl::rect metal1 [expr {[lindex $fc 0]-$h-$e}] [lindex $fbus 0] [expr {[lindex $fc end]+$h+$e}] [lindex $fbus 1]
    nl::rect metal1 [expr {[lindex $dc 0]-$h-$e}] [lindex $dbus 0] [expr {[lindex $dc end]+$h+$e}] [lindex $dbus 1]
    set right [expr {max([fr ndiff] + $tpl::edge_keep, [fr pdiff] + $tpl::edge_keep, \
                         [fr poly] + [sp poly]/2.0, [fr li] + [sp li1]/2.0, \
                         [fr upoly] + [sp poly]/2.0, [fr uli] + [sp li1]/2.0, \
                         [lindex $dc end] + $h + $e + [sp met1]/2.0)}]
    return $right
}

# Precharge header: nf pfet fingers, gate CLK (pad on the first source column,
# widened to track 0), drains Z joined on an li1 bar in the mid zone that is the
# Z pin.  Sources VPWR.  No nfet: the header only pulls a shared dynamic line up.
proc nl::cell_pch {name sz} {
    set h $dom::h
    set nf [dict get $sz nf]; set wp [dict get $sz wp]
    set xs [first_col]; set off [sd_off 0.15]; set pitch [expr {2*$off}]
    set last [expr {$xs + $nf*$pitch}]
    set dl [expr {$xs + ($nf % 2 ? $nf : $nf - 1)*$pitch}]
    set tz [tpl::track_right_of [expr {$dl + 0.0}]]
    set right [expr {max($last + $tpl::sd_half + $tpl::edge_keep, $tz + $h + [rules::drawn li1 space]/2.0)}]
    begin $name [sites_for $right]
    set pb [expr {$tpl::pdiff_top - $wp}]
    set rl [expr {$tpl::lirail_w/2.0}]
    set gs {}
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {$xs + $off + $k*$pitch}]
        lappend gs $g
        pfet $g $wp
        rect poly [expr {$g-0.075}] [lindex $tpl::pad_y 1] [expr {$g+0.075}] $pb
    }
    lassign [poly_pad $xs] px1 py1 px2 py2
    # poly across the band joins the pad and every finger (the drain columns'
    # li1 passes over it)
    rect poly $px2 $py1 [expr {[lindex $gs end]+0.075}] $py2
    set t0 [tpl::track_x 0]
    rect locali [expr {min($t0, $xs)-$h}] $tpl::mid_lo [expr {$xs+$h}] $tpl::mid_hi
    pin CLK locali [expr {$t0-$h}] [expr {[lindex $tpl::pad_y 0]-$h}] [expr {$t0+$h}] [expr {[lindex $tpl::pad_y 0]+$h}] input signal
    set dcs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set c [expr {$xs + $k*$pitch}]
        if {$k % 2 == 0} {
            li_col $c $pb [expr {$tpl::height + $rl}]
        } else {
            li_col $c $tpl::mid_lo $tpl::pdiff_top
            lappend dcs $c
        }
    }
    rect locali [expr {[lindex $dcs 0]-$h}] $tpl::mid_lo [expr {$tz+$h}] $tpl::mid_hi
    pin Z locali [expr {$tz-$h}] [expr {[lindex $tpl::pad_y 0]-$h}] [expr {$tz+$h}] [expr {[lindex $tpl::pad_y 0]+$h}] output signal
}
