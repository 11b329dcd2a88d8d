#!/usr/bin/env tclsh
# Characterization wall time: build/bench/char.md (printed; never committed:
# wall times are host facts).
#   tclsh char/bench.tcl OUT.md CORES...
# For each core count N: every corner of every cell from scratch into
# build/bench/char_N/ by `make -jN char-all CHAR_DIR=...`, pinned to the first
# N cores with taskset (fewer when the machine has fewer).  The per-cell
# sessions are the same ones `make views` runs.  The host's load average is
# written beside each figure (the machine may be shared).  Last, the CPU time
# of the characterization gates of the last make check (build/char/gate/, the
# "gate cpu" line of each verdict), summed per kind and corner.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {[llength $argv] < 2} { puts stderr "usage: tclsh char/bench.tcl OUT.md CORES..."; exit 2 }
set argv [lassign $argv outmd]
set have [exec nproc]
proc loadavg {} { lrange [char::readfile /proc/loadavg] 0 2 }
set md {}
lappend md "# Characterization wall time (make bench-char)" ""
lappend md "Every corner of every characterized cell, one ngspice session per cell and corner," \
    "from scratch (\`make -jN char-all CHAR_DIR=build/bench/char_N\`, pinned with taskset)." ""
lappend md "| cores asked | cores used | corners | cells | wall s | CPU s (user+sys) | load average before / after |" "|---|---|---|---|---|---|---|"
foreach n $argv {
    set use [expr {min($n, $have)}]
    set dir build/bench/char_$n
    file delete -force $char::root/$dir
    set l0 [loadavg]
    set t0 [clock milliseconds]
    # bash's time: the CPU of make and every session it ran
    set cmd "TIMEFORMAT='%U %S'; time taskset -c 0-[expr {$use-1}] make -C $char::root -j$use char-all CHAR_DIR=$dir > $char::root/$dir.log 2>&1"
    file mkdir $char::root/$dir
    if {[catch {exec bash -c $cmd 2>@1} out]} {
        puts stderr "bench-char: $n cores: failed (see $dir.log): [lindex [split $out \n] end]"; exit 1
    }
    set wall [expr {([clock milliseconds] - $t0)/1000.0}]
    lassign [lindex [split [string trim $out] \n] end] u s
    set ncell [llength [glob -nocomplain -directory $char::root/$dir/[lindex [dict keys $char::corners] 0] *.lib]]
    lappend md "| $n | $use | [dict size $char::corners] | $ncell | [format %.1f $wall] | [format %.0f [expr {$u + $s}]] | [join $l0 { }] / [join [loadavg] { }] |"
    puts "bench-char: $n cores ($use used): [format %.1f $wall] s"
}
# the gates of the last make check
set rows [dict create]
foreach f [glob -nocomplain $char::root/build/char/gate/*/*.points $char::root/build/char/gate/*/*.resim $char::root/build/char/gate/*/*.func] {
    if {![regexp {gate cpu ([0-9.]+) user ([0-9.]+) sys} [char::readfile $f] -> u s]} continue
    set key [list [string range [file extension $f] 1 end] [file tail [file dirname $f]]]
    dict set rows $key n [expr {[dict exists $rows $key n] ? [dict get $rows $key n] + 1 : 1}]
    dict set rows $key cpu [expr {([dict exists $rows $key cpu] ? [dict get $rows $key cpu] : 0) + $u + $s}]
}
if {[dict size $rows]} {
    lappend md "" "## Characterization gates of the last make check (build/char/gate/)" ""
    lappend md "| gate | corner | jobs | CPU s |" "|---|---|---|---|"
    set tot 0
    foreach key [lsort [dict keys $rows]] {
        lappend md "| [lindex $key 0] | [lindex $key 1] | [dict get $rows $key n] | [format %.0f [dict get $rows $key cpu]] |"
        set tot [expr {$tot + [dict get $rows $key cpu]}]
    }
    lappend md "| all | | | [format %.0f $tot] |"
}
char::writefile $outmd "[join $md \n]\n"
puts "bench-char: -> $outmd"
