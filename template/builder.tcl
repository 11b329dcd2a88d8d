# Tcl cell builder over Magic's sky130 device generators.
# Runs inside Magic (batch).  A cell generator calls:
#   nl::begin NAME SITES ?-hvt 1?    start a cell on the template
#   nl::nfet / nl::pfet X W ?L?      place one generator device (gate centre X)
#   nl::inv_stage ...                one static inverter stage (fingers, pads, bars)
#   nl::rect LAYER x1 y1 x2 y2       wire on li1 / met1 / poly with Magic layer names
#   nl::pin NAME LAYER x1 y1 x2 y2 CLASS USE
#   nl::finish                       rails, wells, implant bands, flatten, write views
# Device cells come from sky130::<device>_draw inside cells we name ourselves
# (nl_<dev>_w<W>_l<L>), so no random gencell suffix reaches the outputs; the
# final cell is flattened so one .mag holds the whole cell.

namespace eval nl {
    variable cell ""
    variable sites 0
    variable hvt 0
    variable bands {}
    variable outdir "."
    variable pins {}
    variable lefclass CORE
}

# --- units -------------------------------------------------------------------
proc nl::um {v} { return [format %.3fum $v] }
proc nl::snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc nl::width {} { variable sites; return [expr {$sites * $tpl::site}] }

proc nl::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# --- devices -----------------------------------------------------------------
# Make (once) a cell holding one nf=1 device drawn by the kit generator,
# centred on its gate and channel, with no gate contacts and no guard ring.
proc nl::device_cell {dev w l} {
    variable cell
    set name [format "nl_%s_w%03d_l%03d" $dev [expr {round($w*100)}] [expr {round($l*100)}]]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set full sky130_fd_pr__$dev
        set p [dict merge [sky130::${full}_defaults] \
                   [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
                        full_metal 0 viasrc 0 viadrn 0 viagate 0]]
        cellname create $name
        load $name
        box values 0 0 0 0
        sky130::${full}_draw $p
        load ${cell}__h
    }
    return $name
}

# S/D column offset from the gate centre for length L: half the gate, the
# generator's contact-to-gate gap and half a licon.
proc nl::sd_off {l} { return [snap [expr {$l/2.0 + 0.06 + [rules::kit licon.size]/2.0}]] }

proc nl::place_device {dev x w l yc} {
    set name [device_cell $dev $w $l]
    box values [um $x] [um $yc] [um $x] [um $yc]
    getcell $name child 0 0 parent [um $x] [um $yc]
}

proc nl::check_w {kind w} {
    # two licons per S/D column need a contact stripe of 0.51 inside 0.06 enclosure
    if {$w < 0.63} { error "nl: $kind W=$w is below 0.63: its S/D columns would get one contact" }
}

# nfet, bottom-aligned on the template
proc nl::nfet {x w {l 0.15}} {
    check_w nfet $w
    if {$tpl::ndiff_bot + $w > $tpl::ndiff_top_max + 1e-6} { error "nl: nfet W=$w does not fit under the mid zone" }
    place_device nfet_01v8 $x $w $l [snap [expr {$tpl::ndiff_bot + $w/2.0}]]
}
# pfet (or pfet_01v8_hvt), top-aligned on the template
proc nl::pfet {x w {l 0.15}} {
    variable hvt
    check_w pfet $w
    if {$tpl::pdiff_top - $w < $tpl::pdiff_bot_min - 1e-6} { error "nl: pfet W=$w does not fit over the mid zone" }
    set dev [expr {$hvt ? "pfet_01v8_hvt" : "pfet_01v8"}]
    place_device $dev $x $w $l [snap [expr {$tpl::pdiff_top - $w/2.0}]]
}

# --- wiring helpers ----------------------------------------------------------
proc nl::li_col {x y1 y2} {
    set h [expr {[rules::kit licon.size]/2.0}]
    rect locali [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

# A poly pad with two licons stacked on the mid-zone tracks, li1 over it.
# x: licon centre.  Returns the pad's poly box.
proc nl::poly_pad {x} {
    set h [expr {[rules::kit licon.size]/2.0}]
    lassign $tpl::pad_y y1 y2
    # licon.8a: poly encloses a poly licon by 0.08 in one direction, 0.05 in the other
    set px1 [expr {$x - $h - 0.05}]; set px2 [expr {$x + $h + 0.05}]
    set py1 [expr {$y1 - $h - 0.08}]; set py2 [expr {$y2 + $h + 0.08}]
    rect poly $px1 $py1 $px2 $py2
    rect polycont [expr {$x-$h}] [expr {$y1-$h}] [expr {$x+$h}] [expr {$y2+$h}]
    # li.5: li1 covers the licons with 0.08 on two opposite sides (here, ends)
    rect locali [expr {$x-$h}] [expr {$y1-$h-0.08}] [expr {$x+$h}] [expr {$y2+$h+0.08}]
    return [list $px1 $py1 $px2 $py2]
}

# One static inverter stage of NF fingers, gates at xs+sd_off+k*pitch.
# Sources (even columns) go to the rails; drains (odd columns) join an li1
# bar across the mid zone.  The input pad sits in the mid zone over the first
# source column (split there, so free).  Options:
#   -wn -wp  per-finger widths   -l  gate length
#   -pad 0   no pad (gate driven from elsewhere)
#   -padto X stretch the pad's li1 to x X (e.g. a track for a pin)
#   -barto X stretch the output bar to x X
#   -nn N    nfets on the first N fingers only (a high-skew stage whose nfet
#            only restores the output); the others are pfet-only fingers
# Returns a dict: cols gates dcols pad_li bar
proc nl::inv_stage {xs nf args} {
    set o [dict merge {-wn 0.65 -wp 1.00 -l 0.15 -pad 1 -padto "" -barto "" -nn ""} $args]
    set nn [expr {[dict get $o -nn] eq "" ? $nf : [dict get $o -nn]}]
    if {$nn < 1 || $nn > $nf} { error "nl: inv_stage: -nn $nn is not within 1..$nf" }
    set wn [dict get $o -wn]; set wp [dict get $o -wp]; set l [dict get $o -l]
    set off [sd_off $l]; set pitch [expr {2*$off}]
    set h [expr {[rules::kit licon.size]/2.0}]
    set cols {}; set gates {}; set dcols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [snap [expr {$xs + $k*$pitch}]] }
    for {set k 0} {$k < $nf} {incr k} {
        set g [snap [expr {$xs + $off + $k*$pitch}]]
        lappend gates $g
        if {$k < $nn} { nfet $g $wn $l }
        pfet $g $wp $l
    }
    set ntop [expr {$tpl::ndiff_bot + $wn}]
    set pbot [expr {$tpl::pdiff_top - $wp}]
    set railn [expr {$tpl::lirail_w/2.0}]
    set railp [expr {$tpl::height - $tpl::lirail_w/2.0}]
    # gate stripes from the nfet endcap to the pfet endcap
    set hl [expr {$l/2.0}]
    # poly bar joining the fingers across the mid zone
    set barlo [expr {([lindex $tpl::pad_y 0] + [lindex $tpl::pad_y 1])/2.0 - 0.075}]
    set k 0
    foreach g $gates {
        # a pfet-only finger's stripe starts at the bar
        set y1 [expr {$k < $nn ? $ntop : $barlo}]
        rect poly [expr {$g-$hl}] $y1 [expr {$g+$hl}] [expr {$pbot}]
        incr k
    }
    if {$nf > 1} {
        rect poly [expr {[lindex $gates 0]-$hl}] $barlo [expr {[lindex $gates end]+$hl}] [expr {$barlo+0.15}]
    }
    # source and drain columns
    set k 0
    foreach c $cols {
        if {$k % 2 == 0} {
            # a source column right of the last nfet has no nfet diffusion
            if {$k <= $nn} { li_col $c [expr {-$railn}] [expr {$ntop}] }
            li_col $c $pbot [expr {$railp}]
        } else {
            lappend dcols $c
            li_col $c [expr {$tpl::ndiff_bot}] $tpl::mid_hi
            li_col $c $tpl::mid_lo [expr {$tpl::pdiff_top}]
        }
        incr k
    }
    set r [dict create cols $cols gates $gates dcols $dcols pad_li {} bar {}]
    # input pad over the first source column, merged with the first gate stripe
    if {[dict get $o -pad]} {
        set x [lindex $cols 0]
        lassign [poly_pad $x] px1 py1 px2 py2
        rect poly $px2 $py1 [expr {[lindex $gates 0]+$hl}] $py2
        set lx1 [expr {$x-$h}]; set lx2 [expr {$x+$h}]
        set to [dict get $o -padto]
        if {$to ne ""} {
            set lx1 [expr {min($lx1, $to-$h)}]; set lx2 [expr {max($lx2, $to+$h)}]
        }
        rect locali $lx1 $tpl::mid_lo $lx2 $tpl::mid_hi
        dict set r pad_li [list $lx1 $tpl::mid_lo $lx2 $tpl::mid_hi]
    }
    # output bar over the drain columns
    if {[llength $dcols]} {
        set bx1 [expr {[lindex $dcols 0]-$h}]; set bx2 [expr {[lindex $dcols end]+$h}]
        set to [dict get $o -barto]
        if {$to ne ""} {
            set bx1 [expr {min($bx1, $to-$h)}]; set bx2 [expr {max($bx2, $to+$h)}]
        }
        rect locali $bx1 $tpl::mid_lo $bx2 $tpl::mid_hi
        dict set r bar [list $bx1 $tpl::mid_lo $bx2 $tpl::mid_hi]
    }
    return $r
}

# Right-hand extent of a stage's diffusion
proc nl::stage_right {st} { return [expr {[lindex [dict get $st cols] end] + $tpl::sd_half}] }

# First source column that keeps the diffusion edge_keep from the left edge
proc nl::first_col {} { return [snap [expr {$tpl::edge_keep + $tpl::sd_half}]] }

# --- pins --------------------------------------------------------------------
proc nl::pin {name layer x1 y1 x2 y2 class use} {
    variable pins
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make [expr {[llength $pins] + 1}]
    port $name class $class
    port $name use $use
    lappend pins $name
}

# --- cell lifecycle ----------------------------------------------------------
proc nl::begin {name nsites args} {
    variable cell
    variable sites
    variable hvt
    set cell $name
    variable pins {}
    variable lefclass
    set o [dict merge {-hvt 0 -bands "" -class CORE} $args]
    set lefclass [dict get $o -class]
    set sites $nsites
    set hvt [dict get $o -hvt]
    variable bands [dict get $o -bands]
    if {$bands eq ""} { set bands [tpl::bands [width] $hvt] }
    cellname create ${name}__h
    load ${name}__h
    edit
}

proc nl::rails {} {
    set w [width]
    set H $tpl::height
    set rw [expr {$tpl::rail_w/2.0}]
    set lw [expr {$tpl::lirail_w/2.0}]
    set h [expr {[rules::kit mcon.size]/2.0}]
    foreach y [list 0 $H] {
        rect metal1 0 [expr {$y-$rw}] $w [expr {$y+$rw}]
        rect locali 0 [expr {$y-$lw}] $w [expr {$y+$lw}]
        for {set x $tpl::grid_x0} {$x < $w} {set x [expr {$x + $tpl::grid_px}]} {
            rect viali [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        }
    }
}

proc nl::wells {} {
    set w [width]
    rect nwell 0 $tpl::nwell_y $w $tpl::nwell_top
    rect pwell 0 0 $w $tpl::nwell_y
}

# Write MASKHINTS (implant bands) and the fixed bounding box into a saved .mag,
# and zero its timestamp, then reload it.  Magic 8.3 drops MASKHINTS set by the
# property command when it saves, so they are written in the file's own units.
proc nl::stamp_mag {path} {
    variable bands
    set f [open $path]; set txt [read $f]; close $f
    set unit [expr {[regexp {magscale 1 2} $txt] ? 0.005 : 0.01}]
    set w [width]
    set props ""
    set hints [dict create]
    foreach b $bands {
        lassign $b layer x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] { dict lappend hints $layer [expr {round($v/$unit)}] }
    }
    dict for {layer vals} $hints { append props "string MASKHINTS_$layer $vals\n" }
    variable lefclass
    append props "string LEFclass $lefclass\nstring LEFsite $tpl::sitename\nstring LEFsymmetry X Y\n"
    append props [format "string FIXED_BBOX 0 0 %d %d\n" [expr {round($w/$unit)}] [expr {round($tpl::height/$unit)}]]
    regsub {timestamp \d+} $txt {timestamp 0} txt
    # drop any properties section Magic wrote (regenerated below)
    regsub {<< properties >>\n.*?(?=<< end >>)} $txt {} txt
    regsub {<< end >>} $txt "<< properties >>\n${props}<< end >>" txt
    # checkpaint rectangles depend on edit history, not on the layout
    regsub {<< checkpaint >>\n(rect [^\n]*\n)*} $txt {} txt
    set f [open $path w]; puts -nonewline $f $txt; close $f
}

# Zero the BGNLIB/BGNSTR date fields of a GDS file so the build is repeatable.
proc nl::stamp_gds {path} {
    set f [open $path rb]; set data [read $f]; close $f
    set n [string length $data]; set i 0; set out ""
    while {$i + 4 <= $n} {
        binary scan $data @${i}Su len
        binary scan $data @[expr {$i+2}]H4 rt
        if {$len < 4} { break }
        set rec [string range $data $i [expr {$i+$len-1}]]
        if {$rt eq "0102" || $rt eq "0502"} {
            set rec [string range $rec 0 3][binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
        }
        append out $rec
        incr i $len
    }
    set f [open $path wb]; puts -nonewline $f $out; close $f
}

proc nl::finish {outdir lefpath} {
    variable cell
    rails
    wells
    set H $tpl::height
    set w [width]
    flatten $cell
    load $cell
    edit
    file mkdir $outdir
    set mag [file join $outdir $cell.mag]
    save $mag
    stamp_mag $mag
    # reload from the stamped file so the hints and bbox are in memory
    cellname delete $cell
    load $mag
    set gds [file join $outdir $cell.gds]
    gds write $gds
    stamp_gds $gds
    lef write $lefpath
}
