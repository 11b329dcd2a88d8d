# What the platform reads off a LEF file: the macros (size, class, site) and
# the sites it defines.
#   leflib::read FILE          -> dict macro -> {width W height H class {..} site S}
#   leflib::sites FILE         -> dict site -> {width W height H}
#   leflib::antenna_cells M    -> macros of CLASS CORE ANTENNACELL
namespace eval leflib {}

proc leflib::text {path} {
    if {![file readable $path]} { error "$path: missing" }
    set f [open $path]; set t [::read $f]; close $f
    return $t
}

proc leflib::read {path} {
    set out [dict create]
    set m ""
    foreach l [split [text $path] \n] {
        if {$m eq "" && [regexp {^\s*MACRO\s+(\S+)} $l -> m]} {
            dict set out $m [dict create width 0 height 0 class {} site {}]
            continue
        }
        if {$m eq ""} continue
        if {[regexp "^\\s*END\\s+[string map {. \\.} $m]\\s*$" $l]} { set m ""; continue }
        if {[regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h]} {
            dict set out $m width $w; dict set out $m height $h
        } elseif {[regexp {^\s*CLASS\s+([^;]*);} $l -> c] && [dict get $out $m class] eq ""} {
            dict set out $m class [string trim $c]
        } elseif {[regexp {^\s*SITE\s+(\S+)\s*;} $l -> s]} {
            dict set out $m site $s
        }
    }
    if {$m ne ""} { error "$path: macro $m has no END" }
    if {![dict size $out]} { error "$path: no MACRO" }
    return $out
}

proc leflib::sites {path} {
    set out [dict create]
    set s ""
    foreach l [split [text $path] \n] {
        if {[regexp {^\s*SITE\s+(\S+)\s*$} $l -> s]} continue
        if {$s ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h]} {
            dict set out $s [dict create width $w height $h]
        }
        if {$s ne "" && [regexp {^\s*END\s+(\S+)} $l -> e] && $e eq $s} { set s "" }
    }
    return $out
}

proc leflib::antenna_cells {macros} {
    set out {}
    dict for {m d} $macros { if {[dict get $d class] eq "CORE ANTENNACELL"} { lappend out $m } }
    return $out
}
