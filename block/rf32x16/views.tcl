#!/usr/bin/env tclsh
# The committed views of the full macro and what they were built from.
# CI cannot build the 32x16 (20-30 min; it builds the 8x4, make macro-ci), so
# it regenerates neither block/rf32x16/views/rf32x16.lef (make macro) nor
# rf32x16_tt_025C_1v80.lib / rf32x16_ss_100C_1v60.lib (make macro-spice).
# Each is committed with a manifest beside it (rf32x16.lef.manifest,
# rf32x16.lib.manifest): the sha256 of the view files and of every input they
# were built from, and the tool versions.  CI recomputes the inputs from the
# tree and its build (tests/macro.test.tcl) and fails, naming each input, when
# they differ, or when a view file is not the one its manifest records.
#   tclsh block/rf32x16/views.tcl inputs          every input as the tree holds it now
#   tclsh block/rf32x16/views.tcl write lef|lib SNAP
#        copy the built views into views/ and write their manifest; refused
#        (nothing written) when the inputs differ from SNAP, the `inputs`
#        output taken before the build (mk/macro.mk)
#   tclsh block/rf32x16/views.tcl check ?VIEWS_DIR?
#        one line per difference between the committed views and the tree; exit 1
# Sourced (tests), it defines the views:: procs and runs nothing.
# An input is a line "KIND NAME VALUE": VALUE a sha256, a version, a setting.

namespace eval views {
    variable W 32
    variable B 16
    variable top rf32x16
    # the view files of each manifest and the make target that writes them
    variable files {lef {rf32x16.lef} lib {rf32x16_tt_025C_1v80.lib rf32x16_ss_100C_1v60.lib}}
    variable target {lef {make macro} lib {make macro-spice}}
    # the flow's files a view is built from (root-relative), and the
    # environment its steps read.  Not here, on purpose: the cells' Liberty and
    # lib/nodelint.v (the P&R reads no Liberty: NL_LIBS is recorded unset; the
    # Verilog only drives the gate-level simulation, a check, not a view).
    variable lef_files {block/rf32x16/flow.tcl block/rf32x16/pnr.tcl block/pnr_common.tcl tech/route.tcl}
    variable lib_files {block/rf32x16/common.tcl block/rowtest/flow.tcl block/rowtest/magic_check.tcl
        block/rf32x16/pex.tcl block/rf32x16/spice.tcl block/rf32x16/verdict.tcl block/rf32x16/bl_hold.md
        flow/spiceinit.tcl flow/util.tcl}
    variable lef_env {NL_SIGNAL_LAYERS NL_LIBS}
    variable lib_env {NL_SPICE_PEX}
    # what the merge reads of ORFS and what extraction and ngspice read of the PDK
    variable lib_orfs {util/def2stream.py platforms/sky130hd/sky130hd.lyt}
    variable lib_pdk {.config/nodeinfo.json libs.tech/magic/sky130A.tech libs.tech/magic/sky130A.magicrc
        libs.tech/combined/sky130.lib.spice libs.tech/combined/spinit}
}

# PATH as a message names it: under ROOT relative to it
proc views::rel {root path} {
    set r [file normalize $root]/
    return [expr {[string first $r $path] == 0 ? [string range $path [string length $r] end] : $path}]
}
proc views::fail {msg {code 2}} { puts stderr "views: $msg"; exit $code }
proc views::readf {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc views::sha_file {p} {
    if {![file exists $p]} { error "$p: missing" }
    return [lindex [exec sha256sum -- $p] 0]
}
proc views::sha_text {t} { return [lindex [exec sha256sum << $t] 0] }

# the cells merged into the macro: the flow's list (block/rf32x16/common.tcl)
proc views::leaf_cells {root} {
    if {[catch {exec tclsh << "source {$root/block/rf32x16/common.tcl}; puts \[rf_leaf_cells\]" 2>@1} out]} {
        error "$root/block/rf32x16/common.tcl: $out"
    }
    return [string trim $out]
}

# lib/nodelint.lef as the P&R sees the macro's cells: the text outside every
# MACRO (units, site) and each leaf cell's MACRO; other cells' changes do not
# touch the macro.  Returns {header SHA cell SHA ...}.
proc views::lef_slices {lef cells} {
    set head ""; set macros [dict create]; set cur ""
    foreach line [split [readf $lef] \n] {
        if {$cur eq "" && [regexp {^MACRO (\S+)} $line -> cur]} { dict set macros $cur "" }
        if {$cur eq ""} { append head $line\n } else { dict append macros $cur $line\n }
        if {$cur ne "" && [regexp "^END [string map {. \\.} $cur]\\s*$" $line]} { set cur "" }
    }
    set r [list header [sha_text $head]]
    foreach c $cells {
        if {![dict exists $macros $c]} { error "$lef: no MACRO $c" }
        lappend r $c [sha_text [dict get $macros $c]]
    }
    return $r
}

# an environment variable a step reads, as a manifest value (never empty)
proc views::env_value {v} {
    global env
    if {![info exists env($v)]} { return unset }
    return [expr {[string trim $env($v)] eq "" ? "empty" : $env($v)}]
}

# the first line of a tool's version output
proc views::tool_version {tool args} {
    if {[catch {exec $tool {*}$args </dev/null 2>@1} out]} { error "$tool $args: $out" }
    switch $tool {
        ngspice { regexp {ngspice-(\S+)} $out -> out }
        klayout { regexp {KLayout (\S+)} $out -> out }
    }
    return [string trim [lindex [split [string trim $out] \n] 0]]
}

# The derived inputs of the routing, made in TMP by the tree's own code: the
# generator's netlist and plan for 32x16, the router's tech LEF (the rule
# table's margins on the ORFS sky130hd one) and the router's view of the
# template (site, row, rail, tracks).  Run in a child tclsh: the tree under
# ROOT, not the caller's interpreter.
proc views::routing_inputs {root tmp} {
    global env
    variable W; variable B; variable top
    if {![info exists env(FLOW_HOME)]} { error "FLOW_HOME is not set (the router's tech LEF is made from ORFS's sky130hd one)" }
    if {[catch {exec tclsh $root/block/rf32x16/gen.tcl $W $B $tmp 2>@1} out]} { error "gen.tcl $W $B: $out" }
    set r {}
    foreach f [list ${top}_in.v ${top}_plan.tcl] { lappend r [list gen $f [sha_file $tmp/$f]] }
    # the netlist's cells are the leaf cells whose LEF and GDS are inputs
    set leaf [leaf_cells $root]
    foreach {- m} [regexp -all -inline -line {^\s*(\S+) \S+ \(} [readf $tmp/${top}_in.v]] {
        if {$m ni $leaf && $m ne "module"} { error "gen.tcl $W $B instantiates $m, not in rf_leaf_cells ($root/block/rf32x16/common.tcl)" }
    }
    set kit $env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
    set script "source {$root/tech/route.tcl}; route::tech_lef {$kit} {$tmp/nodelint_route.tlef}
        puts \"site \[route::site\] \[route::site_width\] \[route::row_height\]\"
        puts \"rail_w \[route::rail_w\]\"
        puts \"tracks \[string trim \[regsub -all {\\s+} \$::tpl::route_tracks { }\]\]\""
    if {[catch {exec tclsh << $script 2>@1} out]} { error "tech/route.tcl: $out" }
    lappend r [list tlef nodelint_route.tlef [sha_file $tmp/nodelint_route.tlef]]
    foreach line [split $out \n] {
        if {[regexp {^(site|rail_w|tracks) (.*)$} $line -> k v]} { lappend r [list route $k $v] }
    }
    return $r
}

# Every input of the views as the tree under ROOT and its build hold them now:
# a list of {KIND NAME VALUE SET}, SET lef (both manifests: the routing) or
# lib (the Liberty only: merge, extraction, bench).
proc views::inputs {root} {
    global env
    variable lef_files; variable lib_files; variable lef_env; variable lib_env
    variable lib_orfs; variable lib_pdk
    set tmp $root/build/macro/views.tmp.[pid].[clock clicks]
    file delete -force $tmp; file mkdir $tmp
    try {
        set r {}
        foreach e [routing_inputs $root $tmp] { lappend r [list {*}$e lef] }
    } finally {
        file delete -force $tmp
    }
    foreach f $lef_files { lappend r [list file $f [sha_file $root/$f] lef] }
    set cells [leaf_cells $root]
    foreach {c s} [lef_slices $root/lib/nodelint.lef $cells] { lappend r [list lef $c $s lef] }
    foreach v $lef_env { lappend r [list env $v [env_value $v] lef] }
    lappend r [list tool openroad [tool_version openroad -version] lef]
    # the Liberty: the merged GDS (cells' GDS as make builds them: Magic
    # writes them byte for byte from the same generator), Magic extraction,
    # the ngspice bench
    foreach c $cells { lappend r [list gds $c [sha_file $root/build/$c/$c.gds] lib] }
    foreach f $lib_files { lappend r [list file $f [sha_file $root/$f] lib] }
    foreach f $lib_orfs { lappend r [list orfs $f [sha_file $env(FLOW_HOME)/$f] lib] }
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/sky130A
    foreach f $lib_pdk { lappend r [list pdk $f [sha_file $pdk/$f] lib] }
    foreach v $lib_env { lappend r [list env $v [env_value $v] lib] }
    lappend r [list tool magic [tool_version magic --version] lib]
    lappend r [list tool klayout [tool_version klayout -v] lib]
    lappend r [list tool ngspice [tool_version ngspice -v] lib]
    return $r
}

# the entries of one manifest (lef: the routing's; lib: all) as "KIND NAME VALUE" lines
proc views::input_lines {inputs what} {
    set out {}
    foreach e $inputs {
        lassign $e k n v set
        if {$what eq "lib" || $set eq "lef"} { lappend out "$k $n $v" }
    }
    return $out
}

# a manifest's (or snapshot's) lines as a dict "KIND NAME" -> VALUE; a line
# that is neither a comment nor "KIND NAME VALUE" is bad input
proc views::parse {path} {
    if {![file exists $path]} { error "$path: missing" }
    set d [dict create]
    set n 0
    foreach line [split [readf $path] \n] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+) (\S+) (.+)$} $line -> k name v]} { error "$path:$n: not 'KIND NAME VALUE': $line" }
        dict set d "$k $name" $v
    }
    return $d
}
proc views::as_dict {lines} {
    set d [dict create]
    foreach l $lines { regexp {^(\S+ \S+) (.+)$} $l -> k v; dict set d $k $v }
    return $d
}

# differences between what a view was built from (WAS) and the tree (NOW):
# one line per input, naming it
proc views::diff {was now} {
    set out {}
    dict for {k v} $now {
        if {[string match "view *" $k]} continue
        if {![dict exists $was $k]} {
            lappend out "$k: an input not in the manifest"
        } elseif {[dict get $was $k] ne $v} {
            lappend out "$k: [dict get $was $k] when built, now $v"
        }
    }
    dict for {k v} $was {
        if {![string match "view *" $k] && ![dict exists $now $k]} { lappend out "$k: in the manifest, no input now" }
    }
    return $out
}

# The committed views under DIR against the tree under ROOT: a list of lines,
# empty when every view is the one its manifest records and the manifest's
# inputs are the tree's.  INPUTS: views::inputs ROOT, when the caller has it.
proc views::check {root {dir ""} {inputs ""}} {
    variable files; variable target
    if {$dir eq ""} { set dir $root/block/rf32x16/views }
    set dir [file normalize $dir]
    if {$inputs eq ""} { set inputs [inputs $root] }
    set out {}
    foreach what {lef lib} {
        set m $dir/rf32x16.$what.manifest
        if {![file exists $m]} { lappend out "[rel $root $m]: missing (regenerate: [dict get $target $what])"; continue }
        set was [parse $m]
        foreach f [dict get $files $what] {
            if {![dict exists $was "view $f"]} {
                lappend out "[rel $root $m]: records no view $f"
            } elseif {![file exists $dir/$f]} {
                lappend out "[rel $root $dir/$f]: missing"
            } elseif {[sha_file $dir/$f] ne [dict get $was "view $f"]} {
                lappend out "[rel $root $dir/$f]: not the view its manifest records (sha256 [sha_file $dir/$f], built [dict get $was "view $f"]; regenerate: [dict get $target $what])"
            }
        }
        foreach d [diff $was [as_dict [input_lines $inputs $what]]] {
            lappend out "[file tail $m]: $d (regenerate: [dict get $target $what])"
        }
    }
    return $out
}

# After make macro / make macro-spice: the built views copied into views/ with
# their manifest, unless an input changed since SNAP was taken (before the
# build): then nothing is written.
proc views::write {root what snap} {
    variable files; variable top; variable target
    set now [inputs $root]
    set d [diff [parse $snap] [as_dict [input_lines $now lib]]]
    if {[llength $d]} { error "an input changed during the build, views not written: [join $d {; }]" }
    set dir $root/block/rf32x16/views
    file mkdir $dir
    set lines [list "# [join [dict get $files $what] { and }]: the views `[dict get $target $what]` built and the inputs they were built from" \
                    "# (block/rf32x16/views.tcl; CI recomputes the inputs and compares, tests/macro.test.tcl)"]
    set tmps {}
    try {
        foreach f [dict get $files $what] {
            set src $root/build/macro/$top/$f
            if {![file exists $src]} { error "$src: missing (the build did not write it)" }
            lappend tmps $dir/$f
            file copy -force $src $dir/$f.tmp
            lappend lines "view $f [sha_file $dir/$f.tmp]"
        }
        lappend lines {*}[input_lines $now $what]
        lappend tmps $dir/rf32x16.$what.manifest
        set fh [open $dir/rf32x16.$what.manifest.tmp w]; puts $fh [join $lines \n]; close $fh
    } on error {msg opts} {
        foreach f $tmps { file delete -force $f.tmp }
        return -options $opts $msg
    }
    foreach f $tmps { file rename -force $f.tmp $f }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file normalize [file dirname [file normalize [info script]]]/../..]
    lassign $argv cmd a b
    switch -- $cmd {
        inputs {
            if {[catch {views::inputs $root} r]} { views::fail $r }
            puts [join [views::input_lines $r lib] \n]
        }
        write {
            if {$a ni {lef lib} || $b eq ""} { views::fail "usage: tclsh block/rf32x16/views.tcl write lef|lib SNAPSHOT" }
            if {[catch {views::write $root $a $b} err]} { views::fail $err 1 }
            puts "views: block/rf32x16/views/ $a written with its manifest"
        }
        check {
            if {[catch {views::check $root $a} r]} { views::fail $r }
            foreach l $r { puts $l }
            if {[llength $r]} { exit 1 }
            puts "views: the committed rf32x16 views are the ones the tree builds"
        }
        default { views::fail "usage: tclsh block/rf32x16/views.tcl inputs | write lef|lib SNAPSHOT | check ?VIEWS_DIR?" }
    }
}
