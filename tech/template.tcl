# Templates as data (tech/templates/NAME.tcl): read, checked, loaded.
#   tech::template_path NAME|FILE  -> the file (a name is looked up in tech/templates/)
#   tech::template_read FILE       -> dict (optional key tap_sides: the side plan of
#                                     LEF CLASS ... WELLTAP cells); a malformed file or a missing key is an
#                                     error "FILE: ..." (nodelint turns it into exit 2)
#   tech::template_use DICT        -> every key as a variable tpl::KEY (the builder's view)
#   tech::template_names           -> the shipped templates
namespace eval tech {
    variable dir [file dirname [file normalize [info script]]]
    # keys every template has; numbers unless listed in list_keys / word_keys
    variable required {name height site sites pin_layer grid_x0 grid_px grid_y0 grid_py rail_w nwell_y nwell_top sides}
    variable word_keys {name pin_layer}
    variable list_keys {sites sides tap_sides pad_y npc_band route_tracks}
}

proc tech::template_names {} {
    variable dir
    return [lsort [lmap f [glob -nocomplain $dir/templates/*.tcl] { file rootname [file tail $f] }]]
}

proc tech::template_path {spec} {
    variable dir
    if {[file isfile $spec]} { return [file normalize $spec] }
    if {[regexp {^[A-Za-z0-9_]+$} $spec] && [file isfile $dir/templates/$spec.tcl]} { return $dir/templates/$spec.tcl }
    error "$spec: no such template file or template name (shipped: [join [template_names] {, }])"
}

proc tech::template_read {path} {
    variable required; variable word_keys; variable list_keys
    if {[catch {open $path} f]} { error "$path: cannot read the template" }
    set text [read $f]; close $f
    # whole-line comments only: a value never holds '#'
    set body [join [lmap l [split $text \n] { expr {[string match "#*" [string trim $l]] ? [continue] : $l} }] \n]
    if {[catch {llength $body} n] || $n % 2} { error "$path: not a list of key value pairs" }
    set d [dict create]
    foreach {k v} $body {
        if {[dict exists $d $k]} { error "$path: key $k given twice" }
        dict set d $k $v
    }
    foreach k $required {
        if {![dict exists $d $k]} { error "$path: missing key $k" }
    }
    dict for {k v} $d {
        if {$k in $word_keys || $k in $list_keys} continue
        if {![string is double -strict $v]} { error "$path: key $k: '$v' is not a number" }
    }
    foreach {s rows} [dict get $d sites] {
        if {![string is integer -strict $rows] || $rows < 1} { error "$path: key sites: site $s spans '$rows' rows" }
    }
    if {![llength [dict get $d sites]] || [llength [dict get $d sites]] % 2} { error "$path: key sites: want SITE ROWS pairs" }
    foreach key {sides tap_sides} {
        if {![dict exists $d $key]} continue
        set sides [dict get $d $key]
        if {[llength $sides] % 6} { error "$path: key $key: want rows of LAYER lo_min lo_max hi_min hi_max always|if_present" }
        foreach {l a b c e w} $sides {
            foreach v [list $a $b $c $e] {
                if {![string is double -strict $v]} { error "$path: key $key: $l: '$v' is not a number" }
            }
            if {$w ni {always if_present}} { error "$path: key $key: $l: '$w' is not always or if_present" }
            if {$a > $b || $c > $e || $b >= $c} { error "$path: key $key: $l: ranges out of order" }
        }
    }
    return $d
}

proc tech::template_use {d} {
    namespace eval ::tpl {}
    dict for {k v} $d { set ::tpl::$k $v }
    set ::tpl::sitename [lindex [dict get $d sites] 0]
}

# a template dict for JSON: the side rows, bottom/top coverage derived
proc tech::template_sides {d} {
    set H [dict get $d height]
    set out {}
    foreach {l a b c e w} [dict get $d sides] {
        lappend out [list $l $a $b $c $e $w [expr {$a <= 0}] [expr {$e >= $H}]]
    }
    return $out
}
