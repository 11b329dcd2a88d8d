# Input checks: every fault is one line naming the file (nodelint's `bad`, exit
# 2), found before anything is written.
#   inputs::gds PATH    a GDS stream (HEADER record)
#   inputs::lef PATH    a LEF file (VERSION or MACRO)
#   inputs::mag PATH    a Magic layout: 'magic' first, every '<< section >>' a
#                       layer of Magic's sky130A ruleset or a Magic section, every
#                       rect line four integers
#   inputs::template SPEC   a template name or file -> its dict
namespace eval inputs {
    # sections of a .mag that are not layers
    variable mag_sections {labels properties end checkpaint error_p error_s error_ps}
}

proc inputs::gds {path} {
    if {![file isfile $path]} { bad "$path: no such file" }
    set f [open $path rb]; set h [read $f 4]; close $f
    binary scan $h H8 hx
    if {[string length $h] < 4 || $hx ne "00060002"} { bad "$path: not a GDS file (no HEADER record)" }
}

proc inputs::lef {path} {
    if {![file isfile $path]} { bad "$path: no such file" }
    set f [open $path]; set t [read $f 65536]; close $f
    if {![regexp {(^|\n)\s*MACRO\s} $t] && ![regexp {(^|\n)\s*VERSION\s} $t]} { bad "$path: not a LEF file (no MACRO)" }
}

proc inputs::mag {path} {
    variable mag_sections
    if {![file isfile $path]} { bad "$path: no such file" }
    set f [open $path]; set text [read $f]; close $f
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} { bad "$path: not a Magic layout (first line is not 'magic')" }
    set known [magicrules::layer_names]
    set section ""
    set n 0
    foreach l $lines {
        incr n
        if {[regexp {^<< (.*) >>$} $l -> s]} {
            if {$s ni $mag_sections && [lsearch -exact -sorted $known $s] < 0} {
                bad "$path:$n: unknown layer section '<< $s >>' (not a layer of Magic's sky130A ruleset)"
            }
            set section $s
            continue
        }
        if {[string match "rect*" $l]} {
            set w [regexp -inline -all {\S+} $l]
            if {[lindex $w 0] ne "rect" || [llength $w] != 5 || [llength [lmap v [lrange $w 1 end] { expr {[string is integer -strict $v] ? $v : [continue]} }]] != 4} {
                bad "$path:$n: bad rect line '$l' (want: rect x1 y1 x2 y2, integers)"
            }
            if {$section eq "" || $section in $mag_sections} { bad "$path:$n: rect outside a layer section" }
            lassign [lrange $w 1 end] x1 y1 x2 y2
            if {$x2 < $x1 || $y2 < $y1} { bad "$path:$n: bad rect line '$l' (corners out of order)" }
        }
    }
}

proc inputs::template {spec} {
    if {[catch {tech::template_read [tech::template_path $spec]} t]} { bad $t }
    return $t
}
