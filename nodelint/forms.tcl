# nodelint's four forms (one cell, --lib, --gds, --block) on shared steps:
#   forms::check      geometry checks of some cells (parallel parts)
#   forms::abut       the abutment composite of some groups of rows, its
#                     findings given to the cells
#   forms::report     per-cell JSON, summary.md, rules.md, the closing line, exit
namespace eval forms {
    variable t0 [clock milliseconds]
}

proc forms::cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}
proc forms::say {msg} { if {!$::opt(quiet)} { puts $msg } }
proc forms::seconds {} { variable t0; return [expr {([clock milliseconds] - $t0) / 1000.0}] }
proc forms::rel {p} { return [string map [list $::nlroot/ {}] [file normalize $p]] }

# the template of a run: --template NAME|FILE|none, else the form's default
proc forms::template {default} {
    set spec [expr {$::opt(template) ne "" ? $::opt(template) : $default}]
    if {$spec eq "none"} { return "" }
    return [inputs::template $spec]
}
proc forms::template_name {tpl} { return [expr {$tpl eq "" ? "none" : [dict get $tpl name]}] }

# geometry checks -> {raw results}; a driver's input fault is bad input, its
# files named as the user gave them
proc forms::check {jobs work tpl {checks ""}} {
    if {[catch {geometry::run $jobs $work $tpl $::opt(j) $checks} geo]} {
        if {[lindex $geo 0] eq "bad"} { bad [string map [given_map] [lindex $geo 1]] }
        bad "geometry checks failed: $geo"
    }
    set results [dict create]
    dict for {c cr} $geo { dict set results $c [geometry::results $cr] }
    return [list $geo $results]
}

# normalized path -> the path on the command line
proc forms::given_map {} {
    set m {}
    foreach p [concat $::opt(lefs) [list $::opt(gds) $::opt(block)]] {
        if {$p ne "" && [file normalize $p] ne $p} { lappend m [file normalize $p] $p }
    }
    return $m
}

proc forms::abut_res {status fl note} {
    return [dict create status [expr {$status eq "skip" ? "skip" : ([llength $fl] ? "fail" : "pass")}] findings $fl note $note]
}

# run the composite and give every cell of `cells` its abutment result
proc forms::abut {results name groups dir sources widths H cells note} {
    if {[catch {composite::run $name $groups $dir $sources $widths $H $::opt(j) $::opt(j)} r]} {
        bad "abutment composite: $r"
    }
    set fnd [dict get $r findings]
    foreach c $cells {
        dict set results $c abutment [abut_res run [expr {[dict exists $fnd $c] ? [dict get $fnd $c] : {}}] \
            "$note; magic [dict get $r magic] klayout [dict get $r klayout]"]
    }
    return [list $results $r]
}

proc forms::no_abut {results cells why} {
    foreach c $cells { dict set results $c abutment [abut_res skip {} $why] }
    return $results
}

# checks that crashed (status error) in one cell's results
proc forms::errors_of {res} {
    set e {}
    dict for {c r} $res { if {[dict get $r status] eq "error"} { lappend e "$c: [dict get $r note]" } }
    return $e
}

# per-cell reports (jsonpath: cell -> file; meta: the run's facts, a dict, or
# a command prefix cell -> dict); returns {findings crashes}
proc forms::write_cells {cells results jsonpath meta} {
    set nf 0; set errs {}
    foreach c $cells {
        set res [dict get $results $c]
        incr nf [report::count $res]
        foreach e [errors_of $res] { lappend errs "$c $e" }
        set m [expr {[string match apply* $meta] ? [{*}$meta $c] : $meta}]
        report::write_file [{*}$jsonpath $c] [report::cell_json $c $m $res]
        if {[llength $cells] <= 40} { say [report::summary_line $c $res] }
    }
    return [list $nf $errs]
}

proc forms::write_tables {out title intro cells results timing} {
    set tab [report::table $title $cells $results]
    append tab "\nWall time [format %.1f [seconds]] s on $::opt(j) processes ($timing).\n"
    report::write_file $out/summary.md $tab
    report::write_file $out/rules.md [report::rules_md $title $intro $cells $results]
}

proc forms::finish {label cells nf errs where} {
    puts "nodelint $label: [llength $cells] cells, $nf findings, [llength $errs] check errors, [format %.1f [seconds]] s -> $where"
    if {[llength $errs]} { puts stderr "nodelint: check crashed: [lindex $errs 0]"; exit 2 }
    exit [expr {$nf > 0}]
}

proc forms::template_note {tpl} {
    if {$tpl eq ""} { return "no template: template, wells and pin access checks skipped" }
    return "template [dict get $tpl name] ([rel [tech::template_path [dict get $tpl name]]])"
}

# --- one cell -------------------------------------------------------------------
proc forms::mag_to_gds {mag gds} {
    file mkdir [file dirname $gds]
    file delete -force $gds
    set ::env(NL_MAG) $mag; set ::env(NL_GDS) $gds
    catch {exec {*}[composite::magic_cmd] $::nlroot/nodelint/checks/mag2gds.tcl 2>@1} out
    unset ::env(NL_MAG) ::env(NL_GDS)
    if {[regexp {Failed on cell (\S+)\.} $out -> sub]} {
        file delete -force $gds
        bad "$mag: subcell $sub could not be read (missing from Magic's search path)"
    }
    if {![file exists $gds] || [file size $gds] == 0 || ![string match *MAG2GDS* $out]} {
        set l [lsearch -inline -glob [split $out \n] {nodelint:*}]
        bad [expr {$l ne "" ? [string range $l 10 end] : "$mag: Magic could not write it to GDS"}]
    }
}

# a .mag's FIXED_BBOX as {width height} in um, or "" when it has none
proc forms::mag_fixed_size {mag} {
    set f [open $mag]; set t [read $f]; close $f
    set unit [expr {[regexp {magscale 1 2} $t] ? 0.005 : 0.01}]
    if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2]} { return "" }
    return [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
}
proc forms::mag_fixed_width {mag} { return [lindex [mag_fixed_size $mag] 0] }

# --- the tap of an abutment composite ------------------------------------------------
# Without a tap the composite breaks the latch-up rules (Magic's LU.2, LU.3,
# nwell.4) wherever a cell has no tap of its own: a fault of the composite, not
# of the cell.  So a form abuts between taps or refuses (exit 2), never without.

# our library's cell NAME: make's build/NAME/ when it is built, else built from
# cells/NAME/NAME.tcl into DIR (private to this run; make's build/NAME is never
# written here) -> dict name gds w h from
proc forms::library_cell {name dir why} {
    global nlroot
    set b $nlroot/build/$name
    if {[file exists $b/$name.gds] && [file exists $b/$name.mag]} {
        return [cell_files $name $b/$name.gds $b/$name.mag build/$name/$name.gds]
    }
    if {![file exists $nlroot/cells/$name/$name.tcl]} {
        bad "build/$name/$name.gds: missing, and no generator cells/$name/$name.tcl to build it ($why): give --tap CELL (a cell of our library) or --no-abut"
    }
    build_private $name $dir
    return [cell_files $name $dir/$name.gds $dir/$name.mag \
                "built from cells/$name/$name.tcl for this run; build/$name/$name.gds is not built"]
}

# build one cell as make does (flow/build_cell.tcl) into DIR; a failed build
# leaves nothing behind
proc forms::build_private {name dir} {
    global nlroot
    file delete -force $dir
    file mkdir $dir
    set cmd [concat [list env NL_CELL=$name NL_OUT=$dir] [composite::magic_cmd] [list $nlroot/flow/build_cell.tcl]]
    set failed [catch {exec sh -c {cd "$0" && exec "$@"} $dir {*}$cmd 2>@1} out]
    foreach x {gds mag} {
        if {$failed || ![file exists $dir/$name.$x] || [file size $dir/$name.$x] == 0} {
            file delete -force $dir
            set l [lsearch -inline -glob [split $out \n] {build_cell:*}]
            bad "cells/$name/$name.tcl: the $name cell could not be built for the composite[expr {$l ne "" ? " ($l)" : ""}]"
        }
    }
}

proc forms::cell_files {name gds mag from} {
    set wh [mag_fixed_size $mag]
    if {$wh eq ""} { bad "[rel $mag]: no FIXED_BBOX" }
    return [dict create name $name gds $gds w [lindex $wh 0] h [lindex $wh 1] from $from]
}

# a tap whose height is not the rows' would break the rails and wells it meets
proc forms::tap_fits {tap H what} {
    if {abs([dict get $tap h] - $H) > 1e-6} {
        bad "$what: tap cell [dict get $tap name] ([dict get $tap from]) is [format %.3f [dict get $tap h]] um high, the rows [format %.3f $H] um: give --tap CELL of that height or --no-abut"
    }
}

# is a layout H um high on our library's template (the one its tap is built to)?
proc forms::library_rows {tpl H} {
    return [expr {$tpl ne "" && [dict get $tpl name] eq "nodelint" && abs($H - [dict get $tpl height]) < 1e-6}]
}

# the one-cell composite's tap: --tap CELL, else the library's tap when the
# layout is on our template; "" when the cell is that tap (it needs no other)
proc forms::single_tap {layout cell H tpl dir} {
    global opt
    set tap $opt(tap)
    if {$tap eq ""} {
        if {![library_rows $tpl $H]} {
            bad "$layout: no tap cell for the abutment composite of a [format %.3f $H] um high cell on template [template_name $tpl] (the library's tap fits template nodelint's [format %.2f [dict get [inputs::template nodelint] height]] um rows): give --tap CELL (a cell of our library), --no-abut, or lint it with --gds FILE --lef FILE --tap CELL (its own library's tap)"
        }
        set tap tap
    }
    if {$tap eq $cell} { return "" }
    set t [library_cell $tap $dir [expr {$opt(tap) ne "" ? "--tap $tap" : "the library's tap"}]]
    tap_fits $t $H "$layout ([format %.3f $H] um high)"
    return $t
}

# a report folder that is never one of our library's own unless the input is
# that cell's own build output
proc forms::single_out {layout cell} {
    if {$::opt(out) ne ""} { return [file normalize $::opt(out)] }
    set dir [file normalize [file dirname $layout]]
    if {$dir eq [file normalize $::nlroot/build/$cell]} { return $dir }
    return [file normalize $::nlroot/build/nodelint/in/[file tail $layout]]
}

proc forms::single {pos} {
    global opt nlroot
    if {[llength $pos] < 1 || [llength $pos] > 2} usage
    set layout [lindex $pos 0]
    if {![file exists $layout]} { bad "$layout: no such file" }
    set cell [expr {[llength $pos] == 2 ? [lindex $pos 1] : [file rootname [file tail $layout]]}]
    set tpl [template nodelint]
    set work $nlroot/build/nodelint/work/$cell.[pid]
    if {!$opt(keep)} { lappend ::scratch $work }
    switch -- [string tolower [file extension $layout]] {
        .mag {
            inputs::mag $layout
            set gds $work/$cell.gds
            mag_to_gds [file normalize $layout] $gds
        }
        .gds - .gds2 - .gdsii { inputs::gds $layout; set gds [file normalize $layout] }
        default { bad "$layout: unknown layout type (want .mag or .gds)" }
    }
    set lefs {}
    if {[llength $opt(lefs)]} {
        foreach l $opt(lefs) { inputs::lef $l; lappend lefs [file normalize $l] }
    } else {
        foreach l [list [file dirname $layout]/$cell.lef $nlroot/cells/$cell/$cell.lef] {
            if {[file exists $l]} { lappend lefs [file normalize $l]; break }
        }
    }
    set out [single_out $layout $cell]
    lassign [check [list [dict create cell $cell gds $gds lefs $lefs]] $work $tpl] geo results
    # a cell not one template row high is not abutted (and needs no tap)
    set off [expr {$tpl ne "" ? [off_rows [dict get $geo $cell] [dict get $tpl height]] : ""}]
    if {!$opt(abut)} {
        set results [no_abut $results [list $cell] "--no-abut"]
    } elseif {$off ne ""} {
        dict set results $cell abutment $off
    } else {
        lassign [geometry::place_size [dict get $geo $cell]] W H
        set widths [dict create $cell $W]
        set sources [dict create $cell [dict create mag "" gds $gds]]
        set t [single_tap $layout $cell $H $tpl $work/tap]
        set tap [expr {$t eq "" ? "" : [dict get $t name]}]
        if {$tap ne ""} {
            dict set widths $tap [dict get $t w]
            dict set sources $tap [dict create mag "" gds [dict get $t gds]]
            if {![string match build/* [dict get $t from]]} { say "nodelint: tap cell $tap [dict get $t from]" }
        }
        set between [expr {$tap ne "" ? " between $tap cells ([dict get $t from])" : " (the cell is the tap: no other tap)"}]
        lassign [abut $results ab_$cell [list [abutment::self_rows $cell $tap]] $work/abut $sources $widths $H [list $cell] \
            "with itself in all orientations (C~ | C~ as its mirror image C | C)$between, rows mirrored"] results
    }
    set meta [dict create layout $layout lef [join $lefs " "] rules tech/rules.tcl template [template_name $tpl] form single]
    set jpath $out/$cell.nodelint.json
    set res [dict get $results $cell]
    report::write_file $jpath [report::cell_json $cell $meta $res]
    if {!$opt(keep)} { file delete -force $work }
    puts "[report::summary_line $cell $res] -> [rel $jpath]"
    set errs [errors_of $res]
    if {[llength $errs]} { puts stderr "nodelint: $layout: check crashed: [lindex $errs 0]"; exit 2 }
    exit [expr {[report::count $res] > 0}]
}

# --- our library ------------------------------------------------------------------
proc forms::library_cells {} {
    return [lsort [lmap p [glob -nocomplain $::nlroot/cells/*/*.tcl] {
        set c [file rootname [file tail $p]]
        expr {[file tail [file dirname $p]] eq $c ? $c : [continue]}
    }]]
}

proc forms::lib {pos} {
    global opt nlroot
    set all [library_cells]
    set cells [expr {[llength $pos] ? $pos : $all}]
    foreach c $cells {
        if {$c ni $all} { bad "cells/$c/$c.tcl: unknown cell '$c' (no generator)" }
    }
    set tpl [template nodelint]
    set jobs {}
    foreach c $cells {
        set g $nlroot/build/$c/$c.gds
        if {![file exists $g]} { bad "build/$c/$c.gds: missing (run make cells)" }
        inputs::gds $g
        set l $nlroot/cells/$c/$c.lef
        lappend jobs [dict create cell $c gds $g lefs [expr {[file exists $l] ? [list $l] : {}}]]
    }
    set t1 [clock milliseconds]
    lassign [check $jobs $nlroot/build/nodelint/lib $tpl] geo results
    set tg [expr {([clock milliseconds] - $t1) / 1000.0}]
    set timing "geometry checks [format %.1f $tg] s"
    if {$opt(abut)} {
        if {"tap" ni $all} { bad "cells/tap/tap.tcl: the library has no tap cell" }
        set sources [dict create]; set widths [dict create]
        foreach c [lsort -unique [concat $cells tap]] {
            foreach x {mag gds} {
                if {![file exists $nlroot/build/$c/$c.$x]} { bad "build/$c/$c.$x: missing (run make cells)" }
            }
            set w [mag_fixed_width $nlroot/build/$c/$c.mag]
            if {$w eq ""} { bad "build/$c/$c.mag: no FIXED_BBOX" }
            dict set widths $c $w
            dict set sources $c [dict create mag $nlroot/build/$c/$c.mag gds $nlroot/build/$c/$c.gds]
        }
        set note "all ordered pairs of [llength $cells] cells and the tap, left/right mirrored, in one chain (each seam once), rows mirrored"
        set r [reuse_abut $cells $all]
        if {$r ne ""} {
            set fnd [dict get $r findings]
            foreach c $cells {
                dict set results $c abutment [abut_res run [expr {[dict exists $fnd $c] ? [dict get $fnd $c] : {}}] \
                    "$note; magic [dict get $r magic] klayout [dict get $r klayout] (make's composite, build/drc/abut)"]
            }
        } else {
            lassign [abut $results abut [abutment::chain_groups $cells tap $widths [rules::kit lu.tap.reach]] $nlroot/build/nodelint/abut \
                         $sources $widths [dict get $tpl height] $cells $note] results r
        }
        append timing ", abutment composite [format %.1f [dict get $r seconds]] s[expr {[info exists fnd] ? " when make ran it (reused)" : ""}]: [dict get $r line]"
    } else {
        set results [no_abut $results $cells "--no-abut"]
    }
    set meta [list apply {{tpl c} {
        set l cells/$c/$c.lef
        dict create layout build/$c/$c.gds lef [expr {[file exists $::nlroot/$l] ? $l : ""}] \
            rules tech/rules.tcl template $tpl form --lib
    }} [template_name $tpl]]
    lassign [write_cells $cells $results [list apply {{c} { return $::nlroot/build/$c/$c.nodelint.json }}] $meta] nf errs
    write_tables $nlroot/build/nodelint "nodelint: library summary ([llength $cells] cells)" \
        "Our library, [llength $cells] cells; [template_note $tpl]." $cells $results $timing
    finish library $cells $nf $errs build/nodelint/summary.md
}

# make's all-pairs composite (flow/drc.tcl abut, the same composite) when it is
# newer than every cell and every source of the check, over the same cells
proc forms::reuse_abut {cells all} {
    global opt nlroot
    set res $nlroot/build/drc/abut.result.tcl
    if {!$opt(reuse) || [llength $cells] != [llength $all] || ![file exists $res]} { return "" }
    set tr [file mtime $res]
    foreach c [concat $all tap] {
        foreach x {mag gds} { if {[file mtime $nlroot/build/$c/$c.$x] > $tr} { return "" } }
    }
    foreach src [concat [glob $nlroot/nodelint/*.tcl $nlroot/nodelint/checks/*] [list $nlroot/flow/drc.tcl $nlroot/tech/rules.tcl]] {
        if {[file mtime $src] > $tr} { return "" }
    }
    set f [open $res]; set r [read $f]; close $f
    if {[dict get $r cells] ne [lsort $cells]} { return "" }
    return $r
}

# --- another library: GDS + LEF --------------------------------------------------
proc forms::gds {} {
    global opt nlroot
    inputs::gds $opt(gds)
    if {![llength $opt(lefs)]} { bad "--gds needs --lef FILE" }
    foreach l $opt(lefs) { inputs::lef $l }
    if {$opt(abut) && $opt(tap) eq ""} {
        bad "$opt(gds): no tap cell for the abutment composite: give --tap CELL (the tap cell of $opt(gds)) or --no-abut"
    }
    set tpl [template none]
    set name [expr {$opt(name) ne "" ? $opt(name) : [file rootname [file tail $opt(gds)]]}]
    if {$name in {lib work in abut block} || ![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        bad "--name $name: reserved or not a plain name (build/nodelint/$name is nodelint's own)"
    }
    set out [expr {$opt(out) ne "" ? [file normalize $opt(out)] : "$nlroot/build/nodelint/$name"}]
    set gds [file normalize $opt(gds)]
    set lefs [lmap l $opt(lefs) { file normalize $l }]
    set pats [expr {[llength $opt(cells)] ? $opt(cells) : {*}}]
    set t1 [clock milliseconds]
    lassign [check [list [dict create cell * gds $gds lefs $lefs patterns $pats]] $out/work $tpl] geo results
    set cells [lsort [dict keys $geo]]
    set tg [expr {([clock milliseconds] - $t1) / 1000.0}]
    set timing "geometry checks [format %.1f $tg] s"
    set abutline "not run (--no-abut)"
    if {$opt(abut)} {
        lassign [gds_abutment $results $geo $cells $tpl $gds $lefs $out] results r
        append timing ", abutment composite [format %.1f [dict get $r seconds]] s"
        set abutline "each cell with itself in all orientations (C~ | C~ as its mirror image C | C) between $opt(tap) cells, rows mirrored (Magic drc(full) + KLayout sky130A_mr.drc)"
    } else {
        set results [no_abut $results $cells "--no-abut"]
    }
    set meta [dict create layout $opt(gds) lef [join $opt(lefs) " "] rules tech/rules.tcl template [template_name $tpl] form --gds]
    lassign [write_cells $cells $results [list apply {{out c} { return $out/$c.nodelint.json }} $out] $meta] nf errs
    set cmd [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $::argv]
    set intro "Input: `[file tail $opt(gds)]` + [join [lmap l $opt(lefs) {set _ "`[file tail $l]`"}] { + }], [llength $cells] cells[expr {[llength $opt(cells)] ? " matching [join $opt(cells) { }]" : ""}]; rule numbers from tech/rules.tcl (kit values read from Magic's sky130A ruleset); [template_note $tpl].\n"
    append intro "Command: `nodelint/nodelint $cmd`.\nAbutment: $abutline.\n\n"
    append intro [rule_legend $tpl]
    write_tables $out "nodelint: $name ([llength $cells] cells)" $intro $cells $results $timing
    finish $name $cells $nf $errs "[rel $out]/summary.md, rules.md"
}

proc forms::rule_legend {tpl} {
    set t "Rule ids: NL.contacts.* a diffusion node, tap or contacted poly with fewer than [rules::kit contacts.min] licons;\n"
    append t "NL.margin.LAYER.WHAT a width or space below the kit minimum plus the margin of tech/rules.tcl;\n"
    append t "NL.nfet.width an nfet narrower than [rules::kit nfet.wmin] um; NL.abut.magic / NL.abut.klayout an error of the abutment composite\n"
    append t "(NL.abut.height: a cell whose height is no whole number of rows, not abutted); NL.pin.access a signal pin with fewer than [rules::kit pin.access.min] on-grid access points;\n"
    append t "NL.wells.* a well or implant layer not where the template's rows put it at a cell edge; NL.lef.* LEF pin/OBS shapes not equal to the layout\n"
    append t "(xor), a LEF pin with no label, an unmapped LEF layer, a cell with no LEF macro; NL.template.* height, site, rails, nwell, pin layer,\n"
    append t "LEF SIZE/SITE against the template[expr {$tpl eq "" ? " (none given: not checked)" : " [dict get $tpl name] ([format %.2f [dict get $tpl height]] um rows)"}]."
    return $t
}

# the abutment result of a cell that is not one row of H um high (it cannot sit
# in the composite's rows, so needs no tap): a cell spanning several rows is
# not abutted (noted), any other height is a finding; "" for a one-row cell
proc forms::off_rows {cr H} {
    set H [format %.3f $H]
    lassign [dict get $cr box] x1 y1 x2 y2
    lassign [geometry::place_size $cr] w h
    if {[format %.3f $h] eq $H} { return "" }
    set k [expr {round($h / $H)}]
    if {$k > 1 && abs($h - $k * $H) < 1e-6} {
        return [abut_res skip {} "spans $k rows of the template: not abutted in single-row composites"]
    }
    return [abut_res run [list [dict create rule NL.abut.height layer "" box [list $x1 $y1 $x2 $y2] net "" \
        message "height [format %.3f $h] is no whole number of $H um rows: not abutted"]] ""]
}

# each cell with itself in all orientations between two taps, in a group of its
# own; cells spanning several template rows (a multi-row site) are not abutted
# (noted), cells of any other height are a finding
proc forms::gds_abutment {results geo cells tpl gds lefs out} {
    global opt
    set tap $opt(tap)
    set widths [dict create]; set heights [dict create]
    dict for {c cr} $geo {
        lassign [geometry::place_size $cr] w h
        dict set widths $c $w
        dict incr heights [format %.3f $h]
    }
    set tgeo $geo
    if {![dict exists $widths $tap]} {
        # the tap cell may be outside the --cells sample: measure it too
        lassign [check [list [dict create cell $tap gds $gds lefs $lefs]] $out/work_tap $tpl] tgeo
        dict set widths $tap [lindex [geometry::place_size [dict get $tgeo $tap]] 0]
    }
    set H [format %.3f [expr {$tpl ne "" ? [dict get $tpl height] : [lindex [lsort -stride 2 -index 1 -integer -decreasing $heights] 0]}]]
    set groups {}; set placed {}
    foreach c $cells {
        set off [off_rows [dict get $geo $c] $H]
        if {$off ne ""} {
            dict set results $c abutment $off
            continue
        }
        lappend placed $c
        lappend groups [abutment::self_rows $c [expr {$c eq $tap ? "" : $tap}]]
    }
    # the tap must fit the rows of the cells placed between taps
    if {[llength $placed]} {
        set th [lindex [geometry::place_size [dict get $tgeo $tap]] 1]
        tap_fits [dict create name $tap from "a cell of $opt(gds)" h $th] $H "$opt(gds) ([format %.3f $H] um rows)"
    }
    set sources [dict create]
    foreach c [concat $placed $tap] { dict set sources $c [dict create mag "" gds $gds] }
    return [abut $results abut $groups $out/abut $sources $widths $H $placed \
                "with itself in all orientations (C~ | C~ as its mirror image C | C) between $tap cells, rows mirrored"]
}

# --- a routed block ------------------------------------------------------------------
proc forms::block {} {
    global opt nlroot
    inputs::gds $opt(block)
    if {![llength $opt(lefs)]} { bad "--block needs --lef FILE (the LEF of the block's cells)" }
    foreach l $opt(lefs) { inputs::lef $l }
    set tpl [template nodelint]
    if {$tpl eq ""} { bad "--block needs a template (the masters' rows and the abutment composite's row height)" }
    set gds [file normalize $opt(block)]
    set lefs [lmap l $opt(lefs) { file normalize $l }]
    set scan [block_scan $gds $lefs]
    set top [dict get $scan top]
    set out [expr {$opt(out) ne "" ? [file normalize $opt(out)] : "$nlroot/build/nodelint/block/$top"}]
    set masters [dict get $scan masters]
    if {![llength $masters]} { bad "$opt(block): top cell $top places no cell of [join $opt(lefs) { + }]" }
    set t1 [clock milliseconds]
    # every master once, then the routing shapes of the top
    set jobs [lmap m $masters { dict create cell $m gds $gds lefs $lefs }]
    lassign [check $jobs $out/work $tpl] geo results
    lassign [check [list [dict create cell $top gds $gds lefs {} masters $masters]] $out/work_route $tpl routing] rgeo rres
    set results [dict merge $results $rres]
    set tg [expr {([clock milliseconds] - $t1) / 1000.0}]
    set timing "geometry checks [format %.1f $tg] s"
    if {$opt(abut)} {
        lassign [block_abutment $results $scan $geo $tpl $gds $out] results r npairs
        append timing ", abutment composite [format %.1f [dict get $r seconds]] s ($npairs distinct neighbour pairs)"
    } else {
        set results [no_abut $results $masters "--no-abut"]
    }
    set cells [concat [lsort $masters] [list $top]]
    set meta [dict create layout $opt(block) lef [join $opt(lefs) " "] rules tech/rules.tcl template [template_name $tpl] form --block]
    lassign [write_cells $cells $results [list apply {{out c} { return $out/$c.nodelint.json }} $out] $meta] nf errs
    set intro "Block `$top` ([file tail $opt(block)]): [llength $masters] cell masters checked once each against [template_note $tpl]; "
    append intro "every distinct left/right neighbour pair of its instances (masters and orientations) abutted in a normal and a mirrored row between taps; "
    append intro "the top's routing shapes (wires, vias, power grid) against the margins of tech/rules.tcl.\n\n[rule_legend $tpl]"
    write_tables $out "nodelint: block $top" $intro $cells $results $timing
    finish "block $top" $cells $nf $errs "[rel $out]/summary.md"
}

# the block's top cell, its masters (cells the LEF knows) and their instances
proc forms::block_scan {gds lefs} {
    global opt nlroot
    set work [file normalize $nlroot/build/nodelint/work/block.[pid]]
    file mkdir $work
    if {[catch {exec [composite::python] $nlroot/nodelint/checks/block_scan.py $gds $opt(top) $work/scan.tcl {*}$lefs 2>@1} err]} {
        file delete -force $work
        bad [lindex [split [string trim $err] \n] end]
    }
    set f [open $work/scan.tcl]; set scan [read $f]; close $f
    file delete -force $work
    return $scan
}

# distinct neighbour pairs {A oA B oB} of the block's rows, each in a group of
# three rows |tap A B tap| (normal, mirrored, normal)
proc forms::block_abutment {results scan geo tpl gds out} {
    global opt
    set tap [expr {$opt(tap) ne "" ? $opt(tap) : "tap"}]
    set H [dict get $tpl height]
    set pairs [dict get $scan pairs]
    set cells [dict get $scan masters]
    if {![llength $pairs]} {
        return [list [no_abut $results $cells "no two instances abut"] [dict create seconds 0 line "" magic 0 klayout 0] 0]
    }
    set widths [dict create]; set sources [dict create]
    foreach m [dict get $scan masters] {
        dict set widths $m [lindex [geometry::place_size [dict get $geo $m]] 0]
        dict set sources $m [dict create mag "" gds $gds]
    }
    # the block's own tap master, else --tap or the library's tap (our rows only)
    if {[dict exists $widths $tap]} {
        set t [dict create name $tap from "a master of the block" h [lindex [geometry::place_size [dict get $geo $tap]] 1]]
    } elseif {$opt(tap) eq "" && ![library_rows $tpl $H]} {
        bad "$opt(block): no tap cell for the abutment composite on template [template_name $tpl] (the library's tap fits template nodelint): give --tap CELL or --no-abut"
    } else {
        set t [library_cell $tap $out/work_tap [expr {$opt(tap) ne "" ? "--tap $tap" : "the library's tap"}]]
        dict set widths $tap [dict get $t w]
        dict set sources $tap [dict create mag "" gds [dict get $t gds]]
    }
    tap_fits $t $H "$opt(block) ([format %.3f $H] um rows)"
    set groups {}
    foreach p $pairs {
        lassign $p a oa b ob
        set row [list [list $tap N] [list $a $oa] [list $b $ob] [list $tap N]]
        lappend groups [list $row $row $row]
    }
    lassign [abut $results abut $groups $out/abut $sources $widths $H $cells \
                 "each distinct neighbour pair of the block in a normal and a mirrored row between $tap cells ([dict get $t from])"] results r
    return [list $results $r [llength $pairs]]
}
