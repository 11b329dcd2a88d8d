# The router's view of the tech folder: the site and routing grid of our
# template, the rail width, and a tech LEF whose minimum widths and spaces are
# the rule table's drawn minimum (kit + margin), so routed blocks keep the
# margins nodelint checks (tech/rules.tcl).  Sourced by the OpenROAD scripts
# (block/*/pnr.tcl) and by the flows that write the tech LEF.
#   route::site             our site name          route::row_height / route::site_width
#   route::rail_w           met1 rail width (PDN followpins)
#   route::make_tracks      OpenROAD make_tracks for every routing layer of the template
#   route::tech_lef SRC DST a copy of the tech LEF SRC with the table's margins
source [file join [file dirname [file normalize [info script]]] tech.tcl]
namespace eval route {}

proc route::site {} { return $::tpl::sitename }
proc route::row_height {} { return $::tpl::height }
proc route::site_width {} { return $::tpl::site }
proc route::rail_w {} { return $::tpl::rail_w }

# routing tracks on the cells' pin grid (template route_tracks)
proc route::make_tracks {} {
    foreach {layer x0 px y0 py} $::tpl::route_tracks {
        ::make_tracks $layer -x_offset $x0 -x_pitch $px -y_offset $y0 -y_pitch $py
    }
}

# Rewrite the WIDTH of every routing layer of the rule table and the smallest
# spacing of its SPACINGTABLE (or SPACING) to the table's drawn minimum; every
# other line is kept.  Layers of the table not in SRC are an error.
proc route::tech_lef {src dst} {
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set want [dict create]
    foreach r [rules::rows] {
        lassign $r layer what
        dict set want $layer $what [rules::drawn $layer $what]
    }
    set out {}; set layer ""; set seen {}
    foreach l $lines {
        if {[regexp {^LAYER\s+(\S+)} $l -> name]} { set layer $name }
        if {[regexp {^END\s+(\S+)} $l -> name] && $name eq $layer} { set layer "" }
        if {$layer ne "" && [dict exists $want $layer]} {
            set w [dict get $want $layer]
            if {[dict exists $w width] && [regexp {^(\s*WIDTH\s+)([0-9.]+)(\s*;.*)$} $l -> a v b]} {
                set l "$a[fmt [expr {max($v, [dict get $w width])}]]$b  # nodelint: kit + margin"
                lappend seen $layer.width
            }
            # the spacing of the narrowest wires (SPACINGTABLE row WIDTH 0 ...)
            if {[dict exists $w space] && [regexp {^(\s*WIDTH\s+0\s+)([0-9.]+)(.*)$} $l -> a v b]} {
                set l "$a[fmt [expr {max($v, [dict get $w space])}]]$b"
                lappend seen $layer.space
            }
            if {[dict exists $w space] && [regexp {^(\s*SPACING\s+)([0-9.]+)(\s*;.*)$} $l -> a v b]} {
                set l "$a[fmt [expr {max($v, [dict get $w space])}]]$b"
                lappend seen $layer.space
            }
        }
        lappend out $l
    }
    foreach layer [dict keys $want] {
        if {![routed $layer]} continue
        foreach what [dict keys [dict get $want $layer]] {
            if {"$layer.$what" ni $seen} { error "$src: no $what rule for routing layer $layer to raise to the table's" }
        }
    }
    file mkdir [file dirname $dst]
    set f [open $dst.tmp w]; puts -nonewline $f [join $out \n]; close $f
    file rename -force $dst.tmp $dst
}
proc route::fmt {v} { return [format %.3f $v] }
# layers of the table the router draws on (front-end layers are the cells')
proc route::routed {layer} { return [expr {$layer in {li1 met1 met2 met3 met4 met5}}] }

# The KLayout technology of the GDS merge (def2stream): sky130hd's, with a
# block's own pins (DEF PINS, on the pin purpose, xx/16) also written as drawn
# metal (xx/20): sky130hd's technology leaves them on the pin purpose only,
# which the kit's deck does not see as metal, so a router wire ending inside a
# pin was a stub below the metal's minimum area (gcd on met3: KLayout m3.6,
# 0.13 um2) while the router and Magic take the pin shape as the metal it is.
# The pin purpose stays (Magic makes the block's ports from it: without it
# the rowtest block's LVS failed pin matching).  EXTRA: {pattern replacement
# ...} further substitutions (the rowtest flow's LEF list and base path).
proc route::merge_lyt {src dst {extra {}}} {
    set f [open $src]; set t [read $f]; close $f
    set add {}
    foreach {- lay l} [regexp -all -inline {'((?:li1|met[1-5])\.pin) : (\d+)/16'} $t] {
        lappend add "'+$lay : $l/20'"
    }
    if {[llength $add] != 6 || ![regsub {(<layer-map>layer_map\('[^<]*')\)</layer-map>} $t "\\1;[join $add {;}])</layer-map>" t]} {
        error "$src: no layer map with the pin purpose of li1 and met1-met5"
    }
    foreach {p r} $extra { regsub $p $t $r t }
    set tmp $dst.tmp
    set f [open $tmp w]; puts -nonewline $f $t; close $f
    file rename -force $tmp $dst
}
