# Register-file macro (issue 8): the results of `make macro-ci` (the reduced
# rf8x4, a prerequisite of `make check`), and each macro gate proven on a
# damaged input.  The full rf32x16 is `make macro` (same flow, same gates).
set mtop rf8x4
set mdir $root/build/macro/$mtop
set mflow $root/block/rf32x16

proc macro_result {} {
    set p $::mdir/result.txt
    if {![file exists $p]} { error "$p: missing (make macro-ci did not finish; see $::mdir/flow.log)" }
    set r [dict create]
    foreach line [split [readfile $p] \n] {
        if {[regexp {^(\S+) (.*)$} $line -> k v] && $k ni {count time}} { dict set r $k $v }
    }
    return $r
}

test "macro $mtop: bits, read ports, headers, domino read-out and decoders all instantiated" {
    set txt [readfile $mdir/result.txt]
    foreach {c n} {lat_we_1 32 rfrd_1 32 pch_4 16 inv_1 16 dor4_1 4 dand4_1 16 buf_4 24 nor2_1 8} {
        expect {[regexp -line "^count $c (\\d+)$" $txt -> m] && $m == $n} "expected $n $c in the routed macro"
    }
}

test "macro $mtop: bit array in a regular placement (one x per column, one row per word, mirrored rows)" {
    set r [macro_result]
    expect {[regexp {^ok words 8 bits 4} [dict get $r array_placement]]} "placement: [dict get $r array_placement]"
}

test "macro $mtop: 0 detailed-route violations" {
    set r [macro_result]
    expect {[dict get $r route_violations] == 0 && [dict get $r route_rpt_violations] == 0} \
        "router [dict get $r route_violations], report [dict get $r route_rpt_violations]"
}

test "macro $mtop: merged GDS DRC clean (Magic drc(full) 0, KLayout sky130A_mr feol/beol/offgrid 0)" {
    set r [macro_result]
    expect {[dict get $r drc_magic] == 0 && [dict get $r drc_klayout] == 0} \
        "magic [dict get $r drc_magic] klayout [dict get $r drc_klayout]"
}

test "macro $mtop: netgen LVS of the extracted macro matches write_verilog -include_pwr_gnd" {
    set r [macro_result]
    expect {[dict get $r lvs] eq "match"} "LVS [dict get $r lvs]"
}

test "macro $mtop: gate-level simulation writes and reads back every word" {
    set r [macro_result]
    expect {[regexp {^pass words 8 checks (\d+)} [dict get $r sim] -> n] && $n > 0} "sim: [dict get $r sim]"
}

test "macro $mtop: nodelint --block on the merged GDS (masters, neighbour pairs, routing): zero findings" {
    set r [macro_result]
    expect {[regexp "^nodelint block $mtop: \\d+ cells, 0 findings, 0 check errors" [dict get $r nodelint]]} "nodelint: [dict get $r nodelint]"
}

test "macro $mtop: deliverables: merged GDS, powered netlist, abstract LEF" {
    expect {[file size $mdir/$mtop.gds] > 0} "$mtop.gds empty"
    set v [readfile $mdir/$mtop.v]
    expect {[regexp {\.VPWR\(VPWR\)} $v] && [regexp {\.VGND\(VGND\)} $v]} "$mtop.v has no power connections"
    set l [readfile $mdir/$mtop.lef]
    expect {[regexp "MACRO $mtop" $l] && [regexp {PIN Q\[3\]} $l] && [regexp {PIN CLK} $l]} "$mtop.lef: no MACRO or pins"
}

test "macro $mtop: transistor-level write and read back on the extracted macro at tt and ss (ngspice)" {
    set r [macro_result]
    foreach c {tt ss} {
        expect {[regexp {^pass reads (\d+)/(\d+) writes (\d+)/(\d+) tacc ([0-9.]+) twrite ([0-9.]+)} [dict get $r spice_$c] -> a b w x ta tw]
                && $a == $b && $w == $x && $b >= 5 && $ta > 0 && $tw > 0} "spice $c: [dict get $r spice_$c]"
    }
}

test "macro $mtop: Liberty per corner read by OpenSTA; CLK->Q arc is the measured read access" {
    set r [macro_result]
    foreach {c lc} {tt tt_025C_1v80 ss ss_100C_1v60} {
        set lib $mdir/${mtop}_$lc.lib
        expect {[file exists $lib]} "$lib missing"
        regexp {tacc ([0-9.]+)} [dict get $r spice_$c] -> ta
        writefile $root/build/macro/dmg/libchk_$c.tcl [string map [list @L@ $lib @T@ $mtop] {
read_liberty @L@
set c [get_lib_cells */@T@]
if {$c eq ""} { puts "NOCELL"; exit 1 }
foreach a [[lindex $c 0] timing_arc_sets] { puts "ARC [get_full_name [$a from]] [get_full_name [$a to]] [$a role]" }
}]
        lassign [run sta -no_init -exit $root/build/macro/dmg/libchk_$c.tcl] code out
        expect {$code == 0 && ![regexp {Error} $out]} "sta on $lib: $out"
        expect {[regexp {ARC CLK Q\[0\] Reg Clk to Q} $out] && [regexp {ARC CLK RA\[0\] setup} $out] && [regexp {ARC CLK D\[0\] hold} $out]} "no CLK->Q arc or setup/hold checks in $lib: $out"
        set pat "cell_rise \\(scalar\\) \\x7b values \\(\"$ta\"\\)"
        expect {[regexp $pat [readfile $lib]]} "$lib: CLK->Q is not the measured $ta ns"
    }
}

# The bench's verdict at its limits (block/rf32x16/verdict.tcl), on the tt
# measurements make macro-ci left: a 1 must read at least 0.9 VDD, a 0 at
# most 0.1 VDD.  One bit at a time, reads (Q) and writes (the latch), a 1 at
# 0.88 VDD or a 0 at 0.12 VDD (1.2 x the stated 0.1 VDD margin) fails that
# cycle alone; 0.92 and 0.08 VDD (0.8 x) pass.
source $mflow/verdict.tcl
test "macro $mtop: the bench's read/write levels at their limits: one Q or latch bit at 0.88 VDD (a 1) or 0.12 VDD (a 0) fails its cycle alone; 0.92 / 0.08 VDD pass" {
    set r [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+)\s+=\s+(-?[0-9.eE+-]+)} [readfile $mdir/spice/tt/ngspice.log]] { dict set r $k $v }
    set vdd 1.80; set B 4
    lassign [mverdict::judge $r $B $vdd 0] okr nr okw nw first
    expect {$nr == 5 && $nw == 5 && $okr == $nr && $okw == $nw} "the bench's own tt measurements: reads $okr/$nr writes $okw/$nw ($first)"
    lassign [mverdict::plan $B] P NP
    set bad {}
    # read cycle 3 shows P, write cycle 1 leaves P in word a: bit 0 is 1, bit 1 is 0
    foreach {key want} {q3_0 1 q3_1 0 s1_0 1 s1_1 0} {
        foreach {f fails} {1.2 1 0.8 0} {
            set v [expr {$want ? (1.0 - $f*0.1)*$vdd : $f*0.1*$vdd}]
            lassign [mverdict::judge [dict replace $r $key $v] $B $vdd 0] okr2 - okw2 - first2
            set lost [expr {($okr - $okr2) + ($okw - $okw2)}]
            if {$fails ? $lost != 1 || ![string match "* cycle [string range $key 1 1] bit [string index $key end]: *" $first2] : $lost != 0} {
                lappend bad "$key at [format %.3f $v] V: reads $okr2/$nr writes $okw2/$nw ($first2)"
            }
        }
    }
    expect {![llength $bad]} [join $bad {; }]
}

# --- damaged inputs -------------------------------------------------------------

test "damage: a latch moved one site off its column fails the regular-array check" {
    set def [readfile $mdir/$mtop.def]
    set re {(- bit3_2_l lat_we_1 \+ \S+ \( )(\d+)}
    expect {[regexp -- $re $def -> - x]} "bit3_2_l not in the DEF"
    set bad [regsub -- $re $def {\1__X__}]
    set bad [string map [list __X__ [expr {$x + 460}]] $bad]
    expect {$bad ne $def} "damage did not apply"
    writefile $root/build/macro/dmg/$mtop.def $bad
    lassign [run tclsh $mflow/regular.tcl $root/build/macro/dmg/$mtop.def] code out
    expect {$code == 1 && [regexp {FAIL} $out]} "regular check passed a moved latch: $out"
    lassign [run tclsh $mflow/regular.tcl $mdir/$mtop.def] code out
    expect {$code == 0} "undamaged DEF failed: $out"
}

test "damage: two data bits swapped in the netlist fail the gate-level simulation" {
    set v [readfile $mdir/${mtop}_sig.v]
    # the write-data buffers of bits 0 and 1 exchange their inputs
    set bad [string map {".A(D[0])" ".A(__T__)"} $v]
    set bad [string map {".A(D[1])" ".A(D[0])"} $bad]
    set bad [string map {".A(__T__)" ".A(D[1])"} $bad]
    expect {$bad ne $v} "damage did not apply"
    writefile $root/build/macro/dmg/${mtop}_sig.v $bad
    lassign [run tclsh $mflow/sim.tcl 8 4 $root/build/macro/dmg/${mtop}_sig.v $root/build/macro/dmg/sim] code out
    expect {$code == 1 && [regexp {SIM FAIL} $out]} "simulation passed swapped data bits: $out"
}

test "damage: a read word line moved to another row fails macro LVS" {
    set v [readfile $mdir/$mtop.v]
    # bit 1_0's read port on word 2's read word line
    set bad [regsub {(rfrd_1 bit1_0_r \([^;]*\.RWL\()rwl1\)} $v {\1rwl2)}]
    expect {$bad ne $v} "damage did not apply"
    writefile $root/build/macro/dmg/$mtop.v $bad
    set env(NL_BLOCK_TOP) $mtop
    set env(NL_BLOCK_LEAF) {lat_we_1 rfrd_1 pch_4 inv_1 inv_2 dor4_1 dand4_1 nor2_1 buf_4 buf_8 tiehi tap fill_1 fill_2 fill_4}
    lassign [run tclsh $root/block/rowtest/flow.tcl lvs $mdir/$mtop.ext.spice $root/build/macro/dmg/$mtop.v $root/build/macro/dmg] code out
    unset env(NL_BLOCK_TOP) env(NL_BLOCK_LEAF)
    expect {$code != 0 && ![regexp {LVS match} $out]} "LVS passed a moved word line: $out"
}

test "damage: data inputs D\[0\] and D\[1\] swapped in the extracted netlist fail the ngspice bench (tt)" {
    set pex [readfile $mdir/$mtop.pex.spice]
    set bad [string map {"D\[0\]" "D\[1\]" "D\[1\]" "D\[0\]"} $pex]
    expect {$bad ne $pex} "damage did not apply"
    set d $root/build/macro/dmg/spice
    writefile $d/$mtop.pex.spice $bad
    set env(NL_SPICE_PEX) $d/$mtop.pex.spice; set env(NL_SPICE_OUT) $d
    lassign [run tclsh $mflow/spice.tcl 8 4 tt] code out
    unset env(NL_SPICE_PEX) env(NL_SPICE_OUT)
    expect {$code == 1 && [regexp {SPICE tt FAIL} $out]} "bench passed swapped data inputs: $out"
}

test "bad input: the generator refuses a word count that is not a power of two" {
    lassign [run tclsh $mflow/gen.tcl 12 4 $root/build/macro/dmg/gen] code out
    expect {$code == 2 && [regexp {^gen: WORDS '12'} $out]} "gen: $out"
    expect {![file exists $root/build/macro/dmg/gen/rf12x4_in.v]} "gen left a netlist behind"
}

# --- the committed views of the full rf32x16 (issue 27) -------------------------
# CI builds only the 8x4: the committed 32x16 abstract (make macro) and Liberty
# (make macro-spice) are checked through their manifests, whose inputs are
# recomputed here from the tree and its build (block/rf32x16/views.tcl).
source $root/block/rf32x16/views.tcl
set vcase $root/tests/fixtures/cases/c-macro-views
set vdir $root/block/rf32x16/views

# the tree's inputs, computed once for the tests that compare against them
proc views_now {} {
    if {![info exists ::views_now]} { set ::views_now [views::inputs $::root] }
    return $::views_now
}

# a scratch copy of the tree in DST: links to the tree's files, except each of
# PATHS (root-relative), a real copy in real folders, for a test to change
proc shadow_dir {src dst} {
    file mkdir $dst
    foreach e [glob -nocomplain -tails -directory $src * .*] {
        if {$e ni {. ..}} { file link -symbolic $dst/$e $src/$e }
    }
}
proc shadow_tree {dst paths} {
    file delete -force $dst
    shadow_dir $::root $dst
    foreach p $paths {
        set s $::root; set d $dst
        foreach part [file split $p] {
            set s $s/$part; set d $d/$part
            if {[file type $d] ne "link"} continue
            file delete $d
            if {[file isdirectory $s]} { shadow_dir $s $d } else { file copy $s $d }
        }
    }
    return $dst
}
# a copy of the committed views and manifests in build/macro/dmg/NAME
proc views_copy {name} {
    set d $::root/build/macro/dmg/$name
    file delete -force $d; file mkdir $d
    foreach f [glob -directory $::vdir *] { file copy $f $d }
    return $d
}
proc edit_file {path from to} {
    set t [readfile $path]
    set bad [string map [list $from $to] $t]
    if {$bad eq $t} { error "damage did not apply to $path ('$from' not found)" }
    file delete $path; writefile $path $bad
}

test "macro rf32x16: the committed views (abstract LEF, tt/ss Liberty) are the ones the tree builds (their manifests against the recomputed inputs)" {
    set d [views::check $root $vdir [views_now]]
    expect {[llength $d] == 0} "[llength $d] differences: [join $d {; }]"
}

test "damage: the abstract issue 27 found committed (built before the router kept the table's margins) is flagged" {
    set d [views_copy stale]
    file copy -force $vcase/rf32x16.stale.lef $d/rf32x16.lef
    set out [views::check $root $d [views_now]]
    expect {[lsearch -regexp $out {rf32x16\.lef: not the view its manifest records.*make macro}] >= 0} "stale abstract not flagged: [join $out {; }]"
}

test "damage: a manifest with one input's sha256 altered is flagged, naming that input" {
    set d [views_copy hash]
    set t [readfile $d/rf32x16.lef.manifest]
    expect {[regexp -line {^file block/rf32x16/pnr\.tcl ([0-9a-f]{64})$} $t -> h]} "no pnr.tcl line in the manifest"
    edit_file $d/rf32x16.lef.manifest "pnr.tcl $h" "pnr.tcl [string reverse $h]"
    set out [views::check $root $d [views_now]]
    expect {[lsearch -regexp $out {^rf32x16\.lef\.manifest: file block/rf32x16/pnr\.tcl: .*make macro\)$}] >= 0} "altered hash not flagged: [join $out {; }]"
}

test "damage: a changed P&R script in a scratch copy of the tree is flagged for both views" {
    set s [shadow_tree $root/build/macro/dmg/shadow_pnr {block/rf32x16/pnr.tcl}]
    edit_file $s/block/rf32x16/pnr.tcl {global_placement -density 0.60} {global_placement -density 0.65}
    set out [views::check $s $vdir]
    foreach m {lef lib} {
        expect {[lsearch -regexp $out "^rf32x16\\.$m\\.manifest: file block/rf32x16/pnr\\.tcl: "] >= 0} "changed pnr.tcl not flagged for $m: [join $out {; }]"
    }
}

test "damage: a macro cell's LEF changed in lib/nodelint.lef is flagged; another cell's is not an input" {
    set s [shadow_tree $root/build/macro/dmg/shadow_lef {lib/nodelint.lef}]
    set t [readfile $s/lib/nodelint.lef]
    expect {[regexp {MACRO lat_we_1\n.*?\n  SIZE ([0-9.]+) BY} $t -> w]} "no SIZE of lat_we_1"
    regsub {(MACRO lat_we_1\n.*?\n  SIZE )[0-9.]+( BY)} $t "\\1[format %.3f [expr {$w + 0.46}]]\\2" bad
    expect {$bad ne $t} "damage did not apply"
    file delete $s/lib/nodelint.lef; writefile $s/lib/nodelint.lef $bad
    set out [views::check $s $vdir]
    expect {[lsearch -regexp $out {^rf32x16\.lef\.manifest: lef lat_we_1: }] >= 0} "changed lat_we_1 LEF not flagged: [join $out {; }]"
    # and2_1 is not in the macro: a change to it leaves the inputs as they are
    regsub {(MACRO and2_1\n.*?\n  SIZE )[0-9.]+( BY)} $t {\19.999\2} other
    expect {$other ne $t} "damage did not apply"
    file delete $s/lib/nodelint.lef; writefile $s/lib/nodelint.lef $other
    expect {[views::inputs $s] eq [views_now]} "a cell outside the macro changed its inputs"
}

test "damage: a changed cell GDS is flagged for the Liberty (merged, extracted) and not for the abstract (P&R reads LEF)" {
    set s [shadow_tree $root/build/macro/dmg/shadow_gds {build/lat_we_1/lat_we_1.gds}]
    set f [open $s/build/lat_we_1/lat_we_1.gds a]; fconfigure $f -translation binary; puts -nonewline $f "\0\0\0\0"; close $f
    set out [views::check $s $vdir]
    expect {[lsearch -regexp $out {^rf32x16\.lib\.manifest: gds lat_we_1: }] >= 0} "changed GDS not flagged for the Liberty: [join $out {; }]"
    expect {[lsearch -regexp $out {^rf32x16\.lef\.manifest: gds }] < 0} "a cell GDS is listed as an input of the abstract: [join $out {; }]"
}

test "the cells' Liberty and lib/nodelint.v are no input of the macro's views (changed in a scratch copy: the same inputs)" {
    set s [shadow_tree $root/build/macro/dmg/shadow_lib {lib/nodelint_tt_025C_1v80.lib lib/nodelint.v}]
    edit_file $s/lib/nodelint_tt_025C_1v80.lib "library" "library /* changed */"
    edit_file $s/lib/nodelint.v "module" "module /* changed */"
    expect {[views::inputs $s] eq [views_now]} "the cells' Liberty or Verilog changed the views' inputs"
}

test "damage: make macro writes no view when an input changed during the build (snapshot differs)" {
    set s [shadow_tree $root/build/macro/dmg/shadow_write {block/rf32x16/views/rf32x16.lef block/rf32x16/views/rf32x16.lef.manifest}]
    set snap $root/build/macro/dmg/inputs_snapshot.txt
    set lines [views::input_lines [views_now] lib]
    set i [lsearch -regexp $lines {^file block/rf32x16/pnr\.tcl }]
    writefile $snap [join [lreplace $lines $i $i "file block/rf32x16/pnr.tcl [string repeat 0 64]"] \n]
    set before [readfile $s/block/rf32x16/views/rf32x16.lef.manifest]
    expect {[catch {views::write $s lef $snap} err]} "write went ahead with a changed input"
    expect {[regexp {changed during the build.*file block/rf32x16/pnr\.tcl} $err]} "refusal does not name the input: $err"
    expect {[readfile $s/block/rf32x16/views/rf32x16.lef.manifest] eq $before} "the manifest was rewritten"
    expect {[glob -nocomplain $s/block/rf32x16/views/*.tmp] eq ""} "half-written files left: [glob -nocomplain $s/block/rf32x16/views/*.tmp]"
}

test "bad input: a netlist cell missing from the macro's leaf list (whose LEF and GDS are the inputs) is refused, naming common.tcl" {
    set s [shadow_tree $root/build/macro/dmg/shadow_leaf {block/rf32x16/common.tcl}]
    edit_file $s/block/rf32x16/common.tcl { tiehi tap } { tiehi }
    expect {[catch {views::inputs $s} err] && [regexp {instantiates tap, not in rf_leaf_cells .*common\.tcl} $err]} "not refused: $err"
}

test "bad input: views.tcl check on a manifest line that is not KIND NAME VALUE: one line naming the file, exit 2" {
    set d [views_copy badline]
    writefile $d/rf32x16.lef.manifest "[readfile $d/rf32x16.lef.manifest]garbage\n"
    lassign [run tclsh $mflow/views.tcl check $d] code out
    # (run appends Tcl's own "child process exited abnormally")
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    expect {$code == 2 && [llength $lines] == 1 && [regexp {rf32x16\.lef\.manifest:\d+: not 'KIND NAME VALUE'} $out]} "exit $code: $out"
}
