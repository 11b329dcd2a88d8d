# Damage the text of a Magic .mag layout for the nodelint proof tests.
# Each proc takes the .mag text (and numbers from the rule table / template,
# passed by the test) and returns the damaged text.

proc nlc_unit {txt} { return [expr {[regexp {magscale 1 2} $txt] ? 0.005 : 0.01}] }

# rects of one "<< layer >>" section: list of {x1 y1 x2 y2} in file units
proc nlc_rects {txt layer} {
    if {![regexp "<< $layer >>\n((?:rect \[^\n\]*\n)*)" $txt -> body]} { return {} }
    return [lmap l [split [string trim $body] \n] { lrange $l 1 4 }]
}
proc nlc_replace_rect {txt layer old new} {
    set re "(<< $layer >>\n(?:rect \[^\n\]*\n)*?)rect [join $old { }]\n"
    if {![regsub $re $txt "\\1[join [lmap r $new {format "rect %d %d %d %d\n" {*}$r}] {}]" out]} {
        error "nlc: no $layer rect $old"
    }
    return $out
}

# One of the contacts of the rightmost n-diffusion column removed: the column's
# contact area shrinks to a single licon at its bottom; the rest stays diffusion
# under the same li1, so the node stays connected (LVS passes).
proc nlc_cut_contact {licon txt} {
    set u [nlc_unit $txt]
    set rs [lsort -integer -index 0 [nlc_rects $txt ndiffc]]
    if {![llength $rs]} { error "nlc: no ndiffc" }
    lassign [lindex $rs end] x1 y1 x2 y2
    set s [expr {round($licon / $u)}]
    if {$y2 - $y1 < 2 * $s} { error "nlc: that column holds one contact already" }
    set txt [nlc_replace_rect $txt ndiffc [list $x1 $y1 $x2 $y2] [list [list $x1 $y1 $x2 [expr {$y1 + $s}]]]]
    set txt [nlc_replace_rect $txt ndiff [lindex [nlc_rects $txt ndiff] 0] \
                [list [lindex [nlc_rects $txt ndiff] 0] [list $x1 [expr {$y1 + $s}] $x2 $y2]]]
    # a contact type carries its li1: the li1 it held stays, as plain li1
    return [mag_add_rect locali [expr {$x1 * $u}] [expr {($y1 + $s) * $u}] [expr {$x2 * $u}] [expr {$y2 * $u}] $txt]
}

# A floating poly strip `space` um right of the first nfet gate, above its
# diffusion by `above` um, `w` x `h` um.
proc nlc_poly_near_gate {space above w h txt} {
    set u [nlc_unit $txt]
    lassign [lindex [nlc_rects $txt nmos] 0] x1 y1 x2 y2
    set px [expr {$x2 * $u + $space}]
    set py [expr {$y2 * $u + $above}]
    return [mag_add_rect poly $px $py [expr {$px + $w}] [expr {$py + $h}] $txt]
}

# The nwell pulled back `gap` um from the cell's left edge.
proc nlc_well_gap {gap txt} {
    set u [nlc_unit $txt]
    set n 0
    foreach r [nlc_rects $txt nwell] {
        lassign $r x1 y1 x2 y2
        if {$x1 == 0} {
            set txt [nlc_replace_rect $txt nwell $r [list [list [expr {round($gap / $u)}] $y1 $x2 $y2]]]
            incr n
        }
    }
    if {!$n} { error "nlc: no nwell at the left edge" }
    return $txt
}
