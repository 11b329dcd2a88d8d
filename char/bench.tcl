#!/usr/bin/env tclsh
# Characterization wall time: build/bench/char.md (printed; never committed:
# wall times are host facts).
#   tclsh char/bench.tcl OUT.md CORES...
# For each core count N: every corner of every cell from scratch into
# build/bench/char_N/ by `make -jN char-all CHAR_DIR=...`, pinned to the first
# N cores with taskset (fewer when the machine has fewer).  The per-cell
# sessions are the same ones `make views` runs.
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
if {[llength $argv] < 2} { puts stderr "usage: tclsh char/bench.tcl OUT.md CORES..."; exit 2 }
set argv [lassign $argv outmd]
set have [exec nproc]
set md {}
lappend md "# Characterization wall time (make bench-char)" ""
lappend md "Every corner of every characterized cell, one ngspice session per cell and corner," \
    "from scratch (\`make -jN char-all CHAR_DIR=build/bench/char_N\`, pinned with taskset)." ""
lappend md "| cores asked | cores used | corners | cells | wall s |" "|---|---|---|---|---|"
foreach n $argv {
    set use [expr {min($n, $have)}]
    set dir build/bench/char_$n
    file delete -force $char::root/$dir
    set t0 [clock milliseconds]
    if {[catch {exec taskset -c 0-[expr {$use-1}] make -C $char::root -j$use char-all CHAR_DIR=$dir 2>@1} out]} {
        puts stderr "bench-char: $n cores: [lindex [split $out \n] end]"; exit 1
    }
    set wall [expr {([clock milliseconds] - $t0)/1000.0}]
    set ncell [llength [glob -nocomplain -directory $char::root/$dir/tt_025C_1v80 *.lib]]
    lappend md "| $n | $use | [dict size $char::corners] | $ncell | [format %.1f $wall] |"
    puts "bench-char: $n cores ($use used): [format %.1f $wall] s"
}
char::writefile $outmd "[join $md \n]\n"
puts "bench-char: -> $outmd"
