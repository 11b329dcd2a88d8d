# Read kit rule values from Magic's sky130A ruleset ($PDK_ROOT/sky130A/libs.tech/
# magic/sky130A.tech), so the rule table holds rule ids, not typed kit numbers.
#   magicrules::value KEYWORD ID ?MSGGLOB?   -> um; the first statement of the
#       drc section with that keyword (width, spacing, surround, overhang,
#       edge4way, area) whose message cites (ID); MSGGLOB picks among several
#   magicrules::cif_grow LAYER SOURCE          -> um; the first 'grow' of the GDS
#       output style's LAYER generated from SOURCE (e.g. NPC from pc)
#   magicrules::cif_reach STYLE LAYER          -> um; the sum of the grows that
#       build LAYER in CIF style STYLE (e.g. drc ptap_reach: the LU tap distance)
# A missing file or rule is an error naming the file and the rule.
namespace eval magicrules {
    variable stmts {}
    variable cif {}
    variable styles {}
    variable path ""
}

proc magicrules::techfile {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return $pdk/sky130A/libs.tech/magic/sky130A.tech
}

# split the file into statements: comments dropped, backslash continuations joined
proc magicrules::load {} {
    variable stmts; variable cif; variable styles; variable path
    if {[llength $stmts]} return
    set path [techfile]
    if {![file readable $path]} { error "$path: Magic's sky130A ruleset is missing (PDK_ROOT?)" }
    set f [open $path]; set text [read $f]; close $f
    regsub -all {\\\n} $text " " text
    set section ""; set style ""
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {$section eq "" && [regexp {^(drc|cifoutput)$} $l -> section]} continue
        if {$l eq "end"} { set section ""; set style ""; continue }
        switch -- $section {
            drc { lappend stmts $l }
            cifoutput {
                if {[regexp {^style\s+(\S+)} $l -> style]} continue
                if {$style eq "gdsii"} { lappend cif $l }
                dict lappend styles $style $l
            }
        }
    }
    if {![llength $stmts]} { error "$path: no drc section" }
}

# the number a statement gives for its rule: width/area take the first number,
# spacing/surround/overhang/edge4way the first number after the layer lists
proc magicrules::number {kw words} {
    foreach w [lrange $words 1 end] {
        if {[string is integer -strict $w]} { return $w }
    }
    return ""
}

proc magicrules::value {kw id {msgglob *}} {
    variable stmts; variable path
    load
    foreach s $stmts {
        if {![regexp {^(\S+)} $s -> first] || $first ne $kw} continue
        if {![regexp {"([^"]*)"} $s -> msg]} continue
        if {![regexp "\\(\[^)\]*\\m[string map {. \\.} $id](\\M|\\))" $msg]} continue
        if {![string match $msgglob $msg]} continue
        # the words before the message, with its number
        set words [regexp -inline -all {\S+} [string range $s 0 [string first \" $s]-1]]
        set n [number $kw $words]
        if {$n ne ""} { return [expr {$n / 1000.0}] }
    }
    error "$path: no '$kw' rule citing ($id)[expr {$msgglob ne "*" ? " with message $msgglob" : ""}]"
}

proc magicrules::cif_grow {layer source} {
    variable cif; variable path
    load
    set in 0
    foreach s $cif {
        if {[regexp {^layer\s+(\S+)\s+(\S+)} $s -> l src]} {
            set in [expr {$l eq $layer && [lsearch -exact [split $src ,] $source] >= 0}]
            continue
        }
        if {$in && [regexp {^grow\s+(\d+)} $s -> n]} { return [expr {$n / 1000.0}] }
    }
    error "$path: GDS output layer $layer from $source has no grow"
}

proc magicrules::cif_reach {style layer} {
    variable styles; variable path
    load
    if {![dict exists $styles $style]} { error "$path: no CIF output style $style" }
    set in 0; set sum 0
    foreach s [dict get $styles $style] {
        if {[regexp {^(templayer|layer)\s+(\S+)} $s -> - l]} {
            if {$in} break
            set in [expr {$l eq $layer}]
            continue
        }
        if {$in && [regexp {^grow\s+(\d+)} $s -> n]} { incr sum $n }
    }
    if {!$sum} { error "$path: CIF style $style has no grown layer $layer" }
    return [expr {$sum / 1000.0}]
}

# Every layer name a .mag file may use as a section: the names of the types
# section (first name and synonyms) and the aliases section of Magic's ruleset.
proc magicrules::layer_names {} {
    variable names
    if {[info exists names]} { return $names }
    set path [techfile]
    if {![file readable $path]} { error "$path: Magic's sky130A ruleset is missing (PDK_ROOT?)" }
    set f [open $path]; set text [read $f]; close $f
    set names {}
    set section ""
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {$section eq "" && $l in {types aliases}} { set section $l; continue }
        if {$l eq "end"} { set section ""; continue }
        switch -- $section {
            types   { if {[llength $l] >= 2} { lappend names {*}[split [lindex $l 1] ,] } }
            aliases { lappend names [lindex $l 0] }
        }
    }
    set names [lsort -unique $names]
    return $names
}
