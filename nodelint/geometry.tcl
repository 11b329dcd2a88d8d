# The geometric checks (nodelint/checks/*.py) over many cells: one params file
# (rules, kit values, template, layers), the cells split over parallel
# processes of the KLayout Python module, results read back as Tcl dicts.
#   geometry::run JOBS WORK TEMPLATE ?PARTS? ?CHECKS?  -> dict cell -> driver result
#       (CHECKS: the check modules, default every per-cell check; 'routing'
#       checks a block's own shapes)
#   geometry::results CR                        -> dict check -> {status findings note}
namespace eval geometry {
    variable here [file dirname [file normalize [info script]]]
    variable checks {contacts margins nfet_width pin_access wells lef template}
}

proc geometry::json_value {v} {
    if {[string is double -strict $v]} { return $v }
    return [json::write string $v]
}

# template dict -> JSON object (the keys the checks read)
proc geometry::template_json {t} {
    if {$t eq ""} { return null }
    set o {}
    foreach k {name height site grid_x0 grid_px grid_y0 grid_py rail_w nwell_y nwell_top} {
        lappend o $k [json_value [dict get $t $k]]
    }
    lappend o pin_layer [json::write array {*}[lmap l [dict get $t pin_layer] { json::write string $l }]]
    lappend o sites [json::write array {*}[lmap {s n} [dict get $t sites] { json::write array [json::write string $s] $n }]]
    foreach key {sides tap_sides} {
        if {![dict exists $t $key]} continue
        lappend o $key [json::write array {*}[lmap {l a b c e w} [dict get $t $key] {
            json::write array [json::write string $l] $a $b $c $e [json::write string $w] }]]
    }
    return [json::write object {*}$o]
}

# rule table, kit values, template, layers, jobs -> params JSON
proc geometry::params {jobs tpl checks} {
    set rows {}
    foreach r [rules::rows] {
        lassign $r layer what id kit margin
        lappend rows [json::write object layer [json::write string $layer] what [json::write string $what] \
                          id [json::write string $id] kit $kit margin $margin]
    }
    set kit {}
    foreach k [rules::kitnames] { lappend kit $k [rules::kit $k] }
    # the kit's met1 spacing (pin access: the router keeps the kit rule)
    lappend kit met1.space [rules::kitmin met1 space]
    set layers {}
    dict for {k v} $nlayers::map { lappend layers $k [json::write array {*}$v] }
    set lef {}
    dict for {k v} $nlayers::lef { lappend lef $k [json::write string $v] }
    set jl {}
    foreach j $jobs {
        set o [list cell [json::write string [dict get $j cell]] gds [json::write string [dict get $j gds]] \
                   lefs [json::write array {*}[lmap l [dict get $j lefs] { json::write string $l }]]]
        foreach k {patterns masters} {
            if {[dict exists $j $k]} {
                lappend o $k [json::write array {*}[lmap p [dict get $j $k] { json::write string $p }]]
            }
        }
        lappend jl [json::write object {*}$o]
    }
    json::write indented 0
    set t [json::write object rules [json::write array {*}$rows] kit [json::write object {*}$kit] \
               tpl [template_json $tpl] layers [json::write object {*}$layers] \
               lef_layers [json::write object {*}$lef] \
               checks [json::write array {*}[lmap c $checks {json::write string $c}]] \
               jobs [json::write array {*}$jl]]
    json::write indented 1
    return $t
}

# run the driver in `parts` processes (each reads the layouts it needs once);
# a fatal input error of the driver is the caller's bad input
proc geometry::run {jobs work tpl {parts 1} {checks ""}} {
    variable here
    if {$checks eq ""} { set checks $geometry::checks }
    file mkdir $work
    set pf $work/params.json
    set f [open $pf w]; puts $f [params $jobs $tpl $checks]; close $f
    set ncell [llength [lmap j $jobs { expr {[dict get $j cell] eq "*" ? [continue] : 1} }]]
    if {$ncell && $ncell < $parts} { set parts $ncell }
    set tasks {}
    for {set k 0} {$k < $parts} {incr k} {
        file delete -force $work/geo$k.tcl
        lappend tasks [list geo$k [list [composite::python] $here/checks/driver.py $pf $work/geo$k.tcl $k $parts] $work/geo$k.log]
    }
    composite::pool $tasks $parts
    set cells [dict create]
    for {set k 0} {$k < $parts} {incr k} {
        if {![file exists $work/geo$k.tcl]} {
            set f [open $work/geo$k.log]; set l [string trim [read $f]]; close $f
            error [list bad "geometry checks failed: [lindex [split $l \n] end] (see $work/geo$k.log)"]
        }
        set f [open $work/geo$k.tcl]; set r [string trim [read $f]]; close $f
        if {[dict get $r fatal] ne ""} { error [list bad [dict get $r fatal]] }
        set cells [dict merge $cells [dict get $r cells]]
    }
    return $cells
}

# a cell's driver result -> dict check -> {status findings note}
proc geometry::results {cr} {
    set res [dict create]
    dict for {c r} [dict get $cr checks] {
        set fl [lmap f [dict get $r findings] {
            dict create rule [dict get $f rule] layer [dict get $f layer] box [dict get $f box] \
                net [dict get $f net] message [dict get $f message]
        }]
        dict set res $c [dict create status [dict get $r status] findings $fl note [dict get $r note]]
    }
    return $res
}

# a cell's placement size {w h}: its LEF SIZE when the LEF has the macro (that is
# what a placer abuts), else the layout's cell box
proc geometry::place_size {cr} {
    set ls [dict get $cr lef_size]
    if {[llength $ls] == 2} { return $ls }
    lassign [dict get $cr box] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
