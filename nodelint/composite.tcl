# Abutment composites, checked by Magic drc(full) and the kit's KLayout deck
# (feol, beol, offgrid), in parallel parts.
#
# A composite is a list of groups; a group is a list of rows of {cell orient}
# (orient N, or FN mirrored left-right); rows of a group sit on each other,
# every other row mirrored top-bottom, so rails, wells and implants meet across
# rows as in a placed block.  Groups are stacked twice the farthest rule reach
# (tech/rules.tcl lu.tap.reach, Magic's latch-up tap distance) apart, so no rule
# of either deck sees two groups at once: a group's errors are its own.
#
# Parts: the composite is cut into as many parts as there are job slots.  Whole
# groups go to a part; a group too big for one part is cut into row ranges, each
# part holding its rows plus `context` rows on either side (again at least the
# farthest rule reach), and an error belongs to the part that owns the row at
# the centre of its box.  Every part is a complete composite of its own (a .mag
# for Magic, a GDS for KLayout, written at the rows' own coordinates), so each
# deck checks every owned row with everything its rules can see around it;
# tests/nodelint.test.tcl proves the parts give the findings of one whole run
# (and, for one group cut into parts, the same error boxes too: Magic draws the
# extent of a hierarchical-overlap error a little differently when other
# groups share the composite, so across groups only the findings are equal).
#
#   composite::run NAME GROUPS DIR SOURCES WIDTHS HEIGHT ?PARTS? ?JOBS?
#     SOURCES: dict cell -> {mag PATH-or-"" gds PATH} (Magic reads the .mag when
#     there is one, else the GDS with its pin shapes stripped; KLayout the GDS)
#   -> dict line, magic, klayout, seconds, findings (cell -> finding dicts)
source [file join [file dirname [file normalize [info script]]] checks abut_locate.tcl]
namespace eval composite {
    variable here [file dirname [file normalize [info script]]]
}

proc composite::python {} {
    return [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}
# the Magic command line: flow/util.tcl's magic_cmd (the one place)
namespace eval composite { variable util [file join [file dirname [file dirname [file normalize [info script]]]] flow util.tcl] }
proc composite::magic_cmd {} {
    variable util
    if {![llength [info procs ::magic_cmd]]} { uplevel #0 [list source $util] }
    return [::magic_cmd]
}
proc composite::deck {} { return $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc }

# instances of every row: {row col cell orient x1 y1 x2 y2 flipv} (um) and each
# row's group; rows numbered across groups
proc composite::plan {groups widths H gap} {
    set insts {}; set rowgroup {}
    set y 0.0; set r 0; set g 0
    foreach grp $groups {
        set i 0
        foreach row $grp {
            set x 0.0; set col 0
            foreach p $row {
                lassign $p c orient
                set w [dict get $widths $c]
                lappend insts [list $r $col $c $orient [fmt $x] [fmt $y] [fmt [expr {$x + $w}]] [fmt [expr {$y + $H}]] [expr {$i % 2}]]
                set x [expr {$x + $w}]; incr col
            }
            dict set rowgroup $r $g
            set y [expr {$y + $H}]; incr r; incr i
        }
        set y [expr {$y + $gap}]; incr g
    }
    return [list $insts $rowgroup]
}
proc composite::fmt {v} { return [format %.3f $v] }

# cut the rows into parts: {owned-rows context-rows} per part, balanced by length
proc composite::parts {groups insts nparts context} {
    set len [dict create]
    foreach i $insts {
        lassign $i r - - - x1 - x2
        dict set len $r [expr {([dict exists $len $r] ? [dict get $len $r] : 0.0) + $x2 - $x1}]
    }
    set total 0.0
    dict for {r l} $len { set total [expr {$total + $l}] }
    set target [expr {$total / max(1, $nparts)}]
    # pieces: whole groups, or row ranges of a group longer than one part
    set pieces {}; set r0 0
    foreach grp $groups {
        set n [llength $grp]
        set glen 0.0
        for {set r $r0} {$r < $r0 + $n} {incr r} { set glen [expr {$glen + [dict get $len $r]}] }
        # cut only where each piece owns at least four times its context rows
        set k [expr {$glen > 1.5 * $target ? min($nparts, int(ceil($glen / $target)), $n / (4 * $context)) : 1}]
        set k [expr {max(1, $k)}]
        set step [expr {int(ceil(double($n) / $k))}]
        for {set a 0} {$a < $n} {incr a $step} {
            set b [expr {min($n, $a + $step) - 1}]
            set own {}; set ctx {}
            for {set r [expr {$a - $context}]} {$r <= $b + $context} {incr r} {
                if {$r < 0 || $r >= $n} continue
                if {$r < $a || $r > $b} { lappend ctx [expr {$r0 + $r}] } else { lappend own [expr {$r0 + $r}] }
            }
            set plen 0.0
            foreach r [concat $own $ctx] { set plen [expr {$plen + [dict get $len $r]}] }
            lappend pieces [list $plen $own $ctx]
        }
        incr r0 $n
    }
    # largest first onto the lightest part
    set load [lrepeat $nparts 0.0]; set out [lrepeat $nparts {{} {}}]
    foreach p [lsort -real -decreasing -index 0 $pieces] {
        lassign $p plen own ctx
        set k 0
        for {set j 1} {$j < $nparts} {incr j} { if {[lindex $load $j] < [lindex $load $k]} { set k $j } }
        lset load $k [expr {[lindex $load $k] + $plen}]
        lassign [lindex $out $k] o c
        lset out $k [list [concat $o $own] [concat $c $ctx]]
    }
    return [lmap p $out { expr {[llength [lindex $p 0]] ? $p : [continue]} }]
}

# the composite .mag of some instances (Magic units of 0.005 um: magscale 1 2)
proc composite::write_mag {path insts sources widths H} {
    set u 0.005
    set t "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    set k 0
    foreach i $insts {
        lassign $i r col c orient x1 y1 x2 y2 fv
        set fh [expr {$orient eq "FN"}]
        set tx [expr {round(($fh ? $x2 : $x1) / $u)}]
        set ty [expr {round(($fv ? $y2 : $y1) / $u)}]
        set mag [dict get $sources $c mag]
        set where [expr {$mag ne "" ? " [file dirname $mag]" : ""}]
        append t "use $c i[incr k]$where\ntimestamp 0\ntransform [expr {$fh ? -1 : 1}] 0 $tx 0 [expr {$fv ? -1 : 1}] $ty\n"
        append t "box 0 0 [expr {round([dict get $widths $c] / $u)}] [expr {round($H / $u)}]\n"
    }
    append t "<< end >>\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
}

proc composite::write_place {path insts} {
    set f [open $path w]
    puts $f "scale 1"
    foreach i $insts { puts $f $i }
    close $f
}

# run tasks {name cmd log} with at most n at once; -> dict name -> exit status
proc composite::pool {tasks n} {
    variable status [dict create]
    variable finished 0
    set started 0
    set queue $tasks
    while {[llength $queue] || $started > $finished} {
        while {[llength $queue] && $started - $finished < $n} {
            set queue [lassign $queue t]
            lassign $t name cmd log
            # the shell sends both streams to the log; the pipe only tells the end
            set ch [open |[list sh -c {exec "$@" > "$0" 2>&1} $log {*}$cmd] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list composite::pool_end $ch $name]
            incr started
        }
        vwait composite::finished
    }
    return $status
}
proc composite::pool_end {ch name} {
    variable status; variable finished
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} - opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    dict set status $name $code
    incr finished
}

proc composite::read_file {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# Magic's error tiles of a part's result file -> {why box-in-um}
proc composite::magic_errors {path} {
    set lines [split [string trim [read_file $path]] \n]
    set scale [lindex [lindex $lines 0] 1]
    set out {}
    foreach l [lrange $lines 1 end] {
        if {![regexp {^(.*) :: (\S+) (\S+) (\S+) (\S+)$} $l -> why a b c d]} continue
        lappend out [list $why [lmap v [list $a $b $c $d] { expr {$v * $scale} }]]
    }
    return $out
}

proc composite::run {name groups dir sources widths H {nparts 1} {jobs 1}} {
    variable here
    set t0 [clock milliseconds]
    # absolute: KLayout writes its report only to an absolute path
    set dir [file normalize $dir]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir ${name}_*] { file delete -force $f }
    set reach [rules::kit lu.tap.reach]
    set gap [expr {ceil(2.0 * $reach / $H) * $H}]
    set context [expr {int(ceil($reach / $H)) + 1}]
    lassign [plan $groups $widths $H $gap] insts rowgroup
    abut::index $insts
    set cells [lsort -unique [lmap i $insts { lindex $i 2 }]]
    set byrow [dict create]
    foreach i $insts { dict lappend byrow [lindex $i 0] $i }
    set parts [parts $groups $insts $nparts $context]
    # the GDS side: cells from every GDS source, pin shapes stripped; Magic reads
    # the stripped copy for cells that have no .mag
    set gdsfiles [lsort -unique [lmap c $cells { dict get $sources $c gds }]]
    set magic_gds [expr {[llength [lmap c $cells { expr {[dict get $sources $c mag] eq "" ? $c : [continue]} }]] ? [list $dir/${name}_drawn.gds] : {}}]
    set pins [lmap {k v} $nlayers::map { expr {[string match *_pin $k] ? [join $v /] : [continue]} }]
    set comps {}; set tasks {}; set owner [dict create]
    set k 0
    foreach p $parts {
        lassign $p own ctx
        set pn ${name}_$k
        foreach r $own { dict set owner $r $k }
        set pi {}
        foreach r [lsort -integer [concat $own $ctx]] { lappend pi {*}[dict get $byrow $r] }
        write_place $dir/$pn.place $pi
        write_mag $dir/$pn.mag $pi $sources $widths $H
        lappend comps [json::write object name [json::write string $pn] gds [json::write string $dir/$pn.gds] place [json::write string $dir/$pn.place]]
        lappend tasks [list magic$k [concat [magic_cmd] [list $here/checks/composite_magic.tcl]] $dir/$pn.magic.log] \
                      [list klayout$k [list klayout -b -r [deck] -rd input=$dir/$pn.gds -rd top_cell=$pn -rd report=$dir/$pn.lyrdb \
                                        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1] $dir/$pn.klayout.log]
        incr k
    }
    set spec [json::write object sources [json::write array {*}[lmap g $gdsfiles {json::write string $g}]] \
                  strip [json::write array {*}[lmap s $pins {json::write string $s}]] \
                  drawn [json::write string [lindex $magic_gds 0]] \
                  cells [json::write array {*}[lmap c $cells {json::write string $c}]] \
                  composites [json::write array {*}$comps]]
    set f [open $dir/$name.compose.json w]; puts $f $spec; close $f
    if {[catch {exec [python] $here/checks/compose.py $dir/$name.compose.json 2>@1} err]} {
        regsub {\n?child process exited abnormally$} $err {} err
        error "$name: cannot build the composite GDS: [lindex [split [string trim $err] \n] end]"
    }
    # both decks on every part, at most `jobs` processes at once; Magic's
    # environment is per task (each task reads its own part)
    # Magic's parts first: they take longest
    set tasks [concat [lsearch -all -inline -index 0 $tasks magic*] [lsearch -all -inline -index 0 $tasks klayout*]]
    set magic_tasks {}
    foreach t $tasks {
        lassign $t tn cmd log
        if {[string match magic* $tn]} {
            set pn ${name}_[string range $tn 5 end]
            set cmd [concat [list env NL_CMP_MODE=composite NL_CMP_GDS=$magic_gds NL_CMP_MAG=$dir/$pn.mag NL_CMP_OUT=$dir/$pn.magic_drc.txt \
                                  NL_CMP_PLACE=$dir/$pn.place NL_CMP_MAGS=[cell_mags $sources]] $cmd]
        }
        lappend magic_tasks [list $tn $cmd $log]
    }
    pool $magic_tasks $jobs
    # keep each part's errors in the rows it owns.  Magic reports error tiles
    # whose split depends on where its check grid falls, so the tiles of one
    # rule are first cut along the instances' edges and joined inside each
    # instance: the pieces, unlike the tiles, are the same whichever part finds
    # them, and each stays with the instance (and pair) it lies in
    set merr {}; set kitems {}; set seen [dict create]
    for {set j 0} {$j < $k} {incr j} {
        set pn ${name}_$j
        if {![file exists $dir/$pn.magic_drc.txt]} { error "abutment: $pn: Magic did not report (see $dir/$pn.magic.log)" }
        if {![file exists $dir/$pn.lyrdb]} { error "abutment: $pn: KLayout wrote no report (see $dir/$pn.klayout.log)" }
        foreach e [merge_tiles [cut_tiles [magic_errors $dir/$pn.magic_drc.txt]]] {
            if {[owns $owner $j [lindex $e 1]]} { lappend merr $e }
        }
        foreach it [abut::lyrdb_items $dir/$pn.lyrdb $pn] {
            lassign $it cat cell box
            if {$cell eq $pn} {
                if {[owns $owner $j $box]} { lappend kitems [list $cat "" $box] }
            } elseif {![dict exists $seen [list $cat $cell $box]]} {
                dict set seen [list $cat $cell $box] 1
                lappend kitems [list $cat $cell $box]
            }
        }
    }
    # a Magic error the cell also has alone is the cell's own: each part
    # checked the cells that hold one of its errors alone too
    set cellerr [dict create]
    for {set j 0} {$j < $k} {incr j} {
        set cellerr [dict merge $cellerr [alone_errors $dir/${name}_$j.alone.txt]]
    }
    # each error also names the group it lies in ("" for KLayout's errors
    # inside a cell, which are in the cell's own coordinates)
    set located {}
    foreach e $merr {
        lassign $e why box
        lassign [abut::where $insts $box [abut::is_internal $insts $cellerr $why $box]] w cs
        lappend located [dict create deck magic rule $why box $box where $w cells $cs group [group_at $rowgroup $box]]
    }
    foreach it $kitems {
        lassign $it cat cell box
        if {$cell eq ""} {
            lassign [abut::where $insts $box] w cs
            set g [group_at $rowgroup $box]
        } else {
            set w "inside $cell (in the cell itself)"; set cs [list $cell]; set g ""
        }
        lappend located [dict create deck klayout rule $cat box $box where $w cells $cs group $g]
    }
    set nm [llength $merr]; set nk [llength $kitems]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [dict create line "DRC $name magic $nm klayout $nk ($k parts)" magic $nm klayout $nk seconds $dt \
                findings [findings $located] errors $located]
}

# Magic error tiles {why box} -> pieces {why box key}: each tile cut along the
# row edges and, inside a row, the instances' edges (key: the row and column
# the piece lies in, or "out" between rows)
proc composite::cut_tiles {tiles} {
    set ys [lsort -real -unique [concat {*}[dict values $abut::rowy]]]
    set out {}
    foreach t $tiles {
        lassign $t why box
        lassign $box x1 y1 x2 y2
        set cuts [concat $y1 [lmap y $ys { expr {$y > $y1 + 1e-6 && $y < $y2 - 1e-6 ? $y : [continue]} }] $y2]
        foreach ya [lrange $cuts 0 end-1] yb [lrange $cuts 1 end] {
            set r [abut::row_at [expr {($ya + $yb) / 2.0}]]
            if {$r eq "" || ![dict exists $abut::rows $r]} {
                lappend out [list $why [list $x1 $ya $x2 $yb] out]
                continue
            }
            set edges {}
            foreach i [dict get $abut::rows $r] { lappend edges [lindex $i 4] [lindex $i 6] }
            set xc [concat $x1 [lmap x [lsort -real -unique $edges] { expr {$x > $x1 + 1e-6 && $x < $x2 - 1e-6 ? $x : [continue]} }] $x2]
            foreach xa [lrange $xc 0 end-1] xb [lrange $xc 1 end] {
                set i [abut::holder [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}]]
                lappend out [list $why [list $xa $ya $xb $yb] [expr {$i eq "" ? "out" : "[lindex $i 0] [lindex $i 1]"}]]
            }
        }
    }
    return $out
}

# pieces {why box key} -> error regions {why bbox}: the pieces of one rule and
# one key that overlap or touch (edge or corner) joined
proc composite::merge_tiles {tiles} {
    set byrule [dict create]
    foreach t $tiles { dict lappend byrule [list [lindex $t 0] [lindex $t 2]] [lindex $t 1] }
    set out {}
    dict for {why boxes} $byrule {
        set boxes [lsort -real -index 0 $boxes]
        set n [llength $boxes]
        set parent {}
        for {set i 0} {$i < $n} {incr i} { lappend parent $i }
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $boxes $j] bx1 by1 bx2 by2
                if {$bx1 > $ax2 + 1e-6} break
                if {$by1 <= $ay2 + 1e-6 && $ay1 <= $by2 + 1e-6} {
                    set ri [find_root parent $i]; set rj [find_root parent $j]
                    if {$ri != $rj} { lset parent $rj $ri }
                }
            }
        }
        set regions [dict create]
        for {set i 0} {$i < $n} {incr i} {
            set r [find_root parent $i]
            lassign [lindex $boxes $i] x1 y1 x2 y2
            if {[dict exists $regions $r]} {
                lassign [dict get $regions $r] a b c d
                dict set regions $r [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            } else {
                dict set regions $r [list $x1 $y1 $x2 $y2]
            }
        }
        dict for {r b} $regions { lappend out [list [lindex $why 0] $b] }
    }
    return $out
}
proc composite::find_root {pvar i} {
    upvar 1 $pvar parent
    while {[lindex $parent $i] != $i} {
        lset parent $i [lindex $parent [lindex $parent $i]]
        set i [lindex $parent $i]
    }
    return $i
}

# the group holding the centre of box, or ""
proc composite::group_at {rowgroup box} {
    lassign $box x1 y1 x2 y2
    set r [abut::row_at [expr {($y1 + $y2) / 2.0}]]
    return [expr {$r ne "" && [dict exists $rowgroup $r] ? [dict get $rowgroup $r] : ""}]
}

# does part j own the row at the centre of box?
proc composite::owns {owner j box} {
    lassign $box x1 y1 x2 y2
    set r [abut::row_at [expr {($y1 + $y2) / 2.0}]]
    return [expr {$r ne "" && [dict exists $owner $r] && [dict get $owner $r] == $j}]
}

# {cell .mag} pairs for Magic's check of cells alone ("" for a GDS cell)
proc composite::cell_mags {sources} {
    set out {}
    dict for {c s} $sources { lappend out $c [dict get $s mag] }
    return $out
}

# a part's check of cells alone (nodelint/checks/composite_magic.tcl): dict
# cell -> why -> list of boxes (um, cell coordinates)
proc composite::alone_errors {path} {
    set out [dict create]
    if {![file exists $path]} { return $out }
    set lines [split [string trim [read_file $path]] \n]
    set scale [lindex [lindex $lines 0] 1]
    foreach l [lrange $lines 1 end] {
        lassign $l c why a b cc d
        set e [lmap v [list $a $b $cc $d] { expr {$v * $scale} }]
        if {[dict exists $out $c $why]} { dict set out $c $why [linsert [dict get $out $c $why] end $e] } else { dict set out $c $why [list $e] }
    }
    return $out
}

proc composite::by_box {a b} {
    foreach u [dict get $a box] v [dict get $b box] {
        if {$u < $v - 1e-9} { return -1 }
        if {$u > $v + 1e-9} { return 1 }
    }
    return [string compare [dict get $a rule] [dict get $b rule]]
}

# located errors -> dict cell -> finding dicts, one per (deck, rule, where)
proc composite::findings {located} {
    set fnd [dict create]
    set groups [dict create]
    # the first box of a group is its lowest-leftmost: the same whatever the parts
    foreach e [lsort -command composite::by_box $located] {
        set key [list [dict get $e deck] [dict get $e rule] [dict get $e where]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create box [dict get $e box] cells [dict get $e cells] n 0]
        }
        dict set groups $key n [expr {[dict get $groups $key n] + 1}]
    }
    dict for {key g} $groups {
        lassign $key deck rule where
        set n [dict get $g n]
        set msg "$deck: $rule at $where[expr {$n > 1 ? " (x$n)" : ""}]"
        set fd [dict create rule NL.abut.$deck layer "" box [dict get $g box] net "" message $msg]
        foreach c [lsort -unique [dict get $g cells]] { dict lappend fnd $c $fd }
    }
    return $fnd
}
