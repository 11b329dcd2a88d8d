# Shared helpers for the tclsh side of the flow.

# one-line error naming the file, then exit (2 = bad input)
proc fail {msg {code 1}} { puts stderr $msg; exit $code }

# run a program, log to <log>; returns {exit-status output} (the caller
# decides pass/fail)
proc sh {log args} {
    set code [catch {exec {*}$args > $log 2>@1}]
    set f [open $log]; set t [read $f]; close $f
    return [list $code $t]
}
# time a step into ::times (the blocks' step tables)
proc timed {name body} {
    set t0 [clock milliseconds]
    set r [uplevel 1 $body]
    dict set ::times $name [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $r
}

# the Magic command line of every batch run (no display, no console, the
# kit's sky130A.magicrc): the one place it is written (the Makefile reads it).
# Magic runs with address-space randomization off (setarch -R): its hash
# tables are keyed by addresses, so the order in which extraction sums a
# node's capacitance, and the last printed digit, followed the random
# addresses (lat_we_1: C43 0.14011f or 0.14012f in repeated runs of one GDS,
# aoi22_1 likewise).  With -R one command in one environment repeats itself;
# the addresses still follow the environment and the paths Magic is given, so
# the extractions whose netlists are measured run through
# flow/extract_run.tcl, which fixes those too.
proc magic_cmd {} {
    return [list {*}[no_aslr] magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
}
# "setarch -R" where the system lets a process turn randomization off, else
# nothing (said once on stderr: the netlists' last digits may then vary)
proc no_aslr {} {
    if {![info exists ::no_aslr_prefix]} {
        set ::no_aslr_prefix {}
        if {[catch {exec setarch -R true} err]} {
            puts stderr "magic_cmd: setarch -R refused ($err): Magic runs with address randomization, extraction's last digits may vary run to run"
        } else {
            set ::no_aslr_prefix {setarch -R}
        }
    }
    return $::no_aslr_prefix
}

# run a Magic batch script; returns its output and keeps a log
proc magic_run {script log} {
    catch {exec {*}[magic_cmd] $script > $log 2>@1}
    set f [open $log]; set txt [read $f]; close $f
    return $txt
}

# count the items of a KLayout report database; returns {count {category n ...}}
proc lyrdb_summary {rdb} {
    set f [open $rdb]; set x [read $f]; close $f
    set n 0; set cats [dict create]
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $x] {
        incr n
        regexp {<category>'?([^<']*)'?</category>} $item -> c
        dict incr cats $c
    }
    return [list $n $cats]
}

# spiceinit DIR: the .spiceinit of every ngspice run
source [file join [file dirname [file normalize [info script]]] spiceinit.tcl]
