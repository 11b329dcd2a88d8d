# nodelint characterizer: per-cell specs (char/specs/<cell>.tcl), one ngspice
# session per corner for the whole library on the Magic-extracted netlists with
# parasitics (build/<cell>/<cell>.pex.spice), NLDM Liberty per cell and corner.
#
# How one corner is characterized (char::run_corner):
#   * every measured point (arc x input slew x output load), every leakage
#     state and every pin-capacitance point is its own instance of the cell
#     with its own supply source;
#   * ONE ngspice session loads the circuits in turn (`source`): per cell one
#     circuit of all its leakage states, read by one `op` (an .op, not a
#     transient tail), then one circuit per arc point, one `tran` each (its
#     own time steps: a point re-simulated alone, char/verify.tcl points, is
#     the same simulation, equal to the printed digit);
#   * each transient is written as a binary raw file and measured here in Tcl
#     (ngspice `meas` took longer than the simulation: ~50 ms per statement).
# The solver is KLU.  Measured on this machine: one `alter`+`tran` per point
# costs ~0.2 s of set-up each; a `source` of a point circuit with the
# continuous FET models ~0.03 s; when all points of a cell shared one circuit,
# every instance took the time steps of all others (xor2_1 tt 57 s against
# 36 s now, dor4_1 111 s against 12 s) and a point run differed from the full
# run by up to 18 % at the slowest slew.
#
# Spec commands (a spec is a Tcl script run in namespace char::spec):
#   describe TEXT                 function in words (datasheet)
#   footprint NAME                Liberty cell_footprint
#   drive X                       load-axis scale: loads = X * char::loadbase
#   input PIN ?-clock 0|1?
#   output PIN -function EXPR ?-three_state EXPR?
#                                 EXPR in Liberty syntax with ! & | ^ ( ) 0 1;
#                                 -function none: no Boolean (a domino output,
#                                 a line that is only released); -three_state:
#                                 released (high-Z) while EXPR is true
#   arc FROM TO SENSE ?-stim {PIN 0101 ...}? ?-when {PIN 0|1 ...}? ?-type T?
#       ?-cond EXPR? ?-measure {PHASE rise|fall ...}?
#                                 SENSE positive_unate|negative_unate; the
#                                 stimulus is one character per phase (phase 0
#                                 is the initial state); FROM defaults to 010,
#                                 other inputs to their -when value or 0.
#                                 Every phase where FROM changes is measured,
#                                 or only the -measure phases with the given
#                                 output edge (sequential and domino arcs).
#       ?-pull {PIN up|down 0110 ...}?
#                                 an ideal switch (100 ohm) from PIN to VDD or
#                                 0, closed in the phases marked 1 (precharged
#                                 or open-drain lines)
#       ?-like PIN?               tables copied from PIN's arc to the same
#                                 output (symmetric inputs); verify.tcl points
#                                 re-simulates the copy and holds it to 2 %
#   pincap PIN ?-when ..? ?-stim ..? capacitance of an input with no arc
#   latch IQ IQN -enable PIN -data PIN   a Liberty latch group (state IQ)
#   domino CLK OUT -eval EXPR     a footed domino output (EXPR: what it evaluates
#                                 to while CLK is high): CLK -> OUT is written
#                                 as rising_edge (evaluate, rise tables) and
#                                 falling_edge (precharge, fall tables); every
#                                 measured data arc gets its timing windows to
#                                 CLK measured (char/window.tcl)
#
# Sequential words (char/seq.tcl; every figure is simulated on the extracted
# netlist, searched to 1/875 of its start range, written at the pin's 50 %
# points):
#   ff IQ IQN -clocked_on PIN -next_state PIN ?-clear EXPR? ?-preset EXPR?
#                                 a Liberty ff group (state IQ); clock-to-Q
#                                 tables are ordinary arcs: arc CK Q non_unate
#                                 -type rising_edge -stim {..} -measure {..}
#   driver CELL                   library cell driving every constrained pin
#                                 (default inv_1; stated in the Liberty header)
#   clock_driver CELL             library cell driving a pulsed pin in
#                                 min_pulse (default buf_4)
#   setup_hold PIN -related CLK -edge rising|falling -out OUT ?-when {P v ..}?
#           ?-pullup OUT?         setup_<edge> / hold_<edge> of PIN to CLK's
#                                 capturing (ff: rising) or closing (latch with
#                                 an active-high enable: falling) edge; rise and
#                                 fall constraint tables, index_1 the slew PIN
#                                 gets from the driver (driver input ramps
#                                 char::slews {0 3 5}: 0.01, 0.1225, 0.65 ns),
#                                 index_2 CLK's slew (ideal ramps, the same
#                                 points); pass: OUT at
#                                 the end shows the new (setup) / old (hold)
#                                 state (OUT's function evaluated with -when;
#                                 -pullup: a resistor to VDD on an open-drain OUT)
#           ?-prior {P v ..}?     pin values through the first (settling) edge,
#                                 switched to the checked ones half a phase
#                                 later: an enable DE is checked with -when
#                                 {D 1} -prior {DE 1 D 0} (state 0 stored first,
#                                 so the new / old state is DE's new / old value)
#   recovery_removal PIN -related CLK -edge rising|falling -out OUT
#           -active 0|1 -state 0|1  an asynchronous PIN that forces the state
#                                 to -state while at -active: recovery_<edge> /
#                                 removal_<edge> of its release (the data pin
#                                 holds !state: recovery passes when the edge
#                                 captures it, removal when the state stays)
#   min_pulse PIN high|low -out OUT ?-when ..? ?-pullup OUT?
#                                 min_pulse_width_<level> of PIN: the shortest
#                                 pulse at the pin (through clock_driver, data
#                                 through driver) after which both values are
#                                 stored
#   Example (lat_we_1):  latch IQ IQN -enable WE -data D
#                        setup_hold D -related WE -edge falling -out Q
#                        min_pulse WE high -out Q
#   Example (a D flip-flop with clear RN):
#                        ff IQ IQN -clocked_on CK -next_state D -clear !RN
#                        arc CK Q non_unate -type rising_edge -stim {CK 0101010 D 0001110} -measure {3 rise 5 fall}
#                        setup_hold D -related CK -edge rising -out Q
#                        recovery_removal RN -related CK -edge rising -out Q -active 0 -state 0
#                        min_pulse CK high -out Q ; min_pulse CK low -out Q
#
#   physical tap|filler|decap|tie dont_touch and is_*_cell attributes
#                                 (dont_use: the table char/dont_use.tcl)
#   physical antenna              an antenna diode: its pin has a capacitance
#                                 and no function (as the kit's diode_2)
#   clock_cell -balance F         a clock cell: its first arc's rise and fall
#                                 delay at the tt table centre agree within F
#                                 (|rise/fall - 1| <= F; char/balance.tcl).
#                                 No Liberty attribute: OpenROAD's CTS picks
#                                 clkbuf_* by name (measured, see README)
#   nearest_hd NAME               nearest sky130_fd_sc_hd cell (reports)
#   like CELL                     CELL's spec first (a flavour's spec: its
#                                 base's pins, arcs and footprint; then its
#                                 own describe)
#   vectors {{PIN v ...} ...}     functional-test vectors, applied in order
#                                 (default: every input combination)
#   verilog BODY                  Verilog model body (default: one assign per
#                                 output from its -function)
#   phase NS                      phase length at tt (default 8 ns)
#   grid {0 2 3 4 6}              table points used of the 7 x 7 axes
#   tmax PS                       largest transient step for this cell (100)

# char::corners, the signoff corners (the one list)
source [file join [file dirname [file normalize [info script]]] corners.tcl]
# spiceinit DIR: the .spiceinit of every ngspice run (one thread)
source [file join [file dirname [file normalize [info script]]] .. flow spiceinit.tcl]
namespace eval char {
    variable root [file normalize [file dirname [info script]]/..]
    # input-slew axis (ns, 20-80 %): 0.01 .. 1.5 geometric
    variable slews {0.01 0.0231 0.0531 0.1225 0.2823 0.6507 1.5}
    # load axis for drive 1 (pF): 0.5 fF .. 150 fF geometric; scaled by drive
    variable loadbase {0.0005 0.00129 0.00334 0.00866 0.0224 0.058 0.15}
    # fast edge for pins that are not the measured one (ns, 20-80 %)
    variable side_slew 0.05
    variable t0 1.0        ;# first phase boundary (ns)
    variable tmax 100      ;# largest transient step (ps)
    variable points {}     ;# {i j} table points to simulate ({} = all)
    variable skip_setup_hold 0  ;# 1: no sequential measurements (char/seq.tcl; the comparison)
    variable no_seq 0      ;# 1: char/seq.tcl's searches left out, recorded in the results (make check: char/run.tcl -check)
    variable options "trtol=1 reltol=1e-4"  ;# measured: 100 ps max step with these is within 2 % of a 2 ps run
    variable thr_lo 0.2
    variable thr_hi 0.8
}

proc char::cfail {msg} { return -code error $msg }

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { cfail "char: unknown corner $name (known: [dict keys $corners])" }
    return [dict get $corners $name]
}

# ---------------------------------------------------------------- specs ----
namespace eval char::spec {}
proc char::spec::describe {t} { variable S; dict set S describe $t }
proc char::spec::footprint {f} { variable S; dict set S footprint $f }
proc char::spec::drive {x} { variable S; dict set S drive $x }
proc char::spec::phase {x} { variable S; dict set S phase $x }
proc char::spec::tmax {ps} { variable S; dict set S tmax $ps }
# table grid: indices into the 7-point slew and load axes (default all 7);
# the large cells use {0 2 3 4 6} (5 x 5) to keep one corner's session short
proc char::spec::grid {g} {
    variable S
    foreach i $g { if {![string is integer -strict $i] || $i < 0 || $i > 6} { error "grid: $g: indices 0..6" } }
    if {3 ni $g || 0 ni $g || 6 ni $g} { error "grid: $g must hold 0, 3 and 6" }
    dict set S grid [lsort -integer -unique $g]
}
proc char::spec::nearest_hd {n} { variable S; dict set S nearest_hd $n }
proc char::spec::like {base} {
    set p [char::spec_path $base]
    if {![file exists $p]} { return -code error "like $base: no spec $p" }
    uplevel 1 [list source $p]
}
proc char::spec::clock_cell {args} {
    variable S
    set o [dict merge {-balance ""} $args]
    set b [dict get $o -balance]
    if {![string is double -strict $b] || $b <= 0} { error "clock_cell: -balance wants a positive fraction, not '$b'" }
    dict set S clock [list balance $b]
}
proc char::spec::vectors {v} { variable S; dict set S vectors $v }
proc char::spec::verilog {body} { variable S; dict set S verilog $body }
proc char::spec::latch {iq iqn args} {
    variable S
    set o [dict merge {-enable "" -data ""} $args]
    if {[dict get $o -enable] eq "" || [dict get $o -data] eq ""} { error "latch $iq: -enable and -data needed" }
    dict set S latch [list $iq $iqn [dict get $o -enable] [dict get $o -data]]
}
proc char::spec::domino {clk out args} {
    variable S
    set o [dict merge {-eval ""} $args]
    if {[dict get $o -eval] eq ""} { error "domino $clk $out: -eval EXPR (what OUT evaluates to) missing" }
    dict set S domino [list $clk $out [dict get $o -eval]]
}
proc char::spec::physical {k} {
    variable S
    if {$k ni {tap filler decap tie antenna}} { error "physical: $k is not tap|filler|decap|tie|antenna" }
    dict set S physical $k
}
proc char::spec::input {pin args} {
    variable S
    set o [dict merge {-clock 0} $args]
    dict lappend S pins [list $pin input $o]
}
proc char::spec::output {pin args} {
    variable S
    set o [dict merge {-function "" -three_state ""} $args]
    if {[dict get $o -function] eq ""} { error "output $pin: -function missing (EXPR, or none)" }
    dict lappend S pins [list $pin output $o]
}
proc char::spec::arc {from to sense args} {
    variable S
    if {$sense ni {positive_unate negative_unate non_unate}} { error "arc $from $to: sense $sense (positive_unate|negative_unate|non_unate)" }
    set o [dict merge {-stim {} -when {} -type combinational -cond "" -measure {} -pull {} -caponly 0 -like ""} $args]
    foreach {p d st} [dict get $o -pull] {
        if {$d ni {up down} || ![regexp {^[01]+$} $st]} { error "arc $from $to: -pull wants {PIN up|down 0101 ...}" }
    }
    foreach {m oe} [dict get $o -measure] {
        if {![string is integer -strict $m] || $oe ni {rise fall}} { error "arc $from $to: -measure wants {PHASE rise|fall ...}" }
    }
    dict lappend S arcs [dict create from $from to $to sense $sense \
        stim [dict get $o -stim] when [dict get $o -when] type [dict get $o -type] cond [dict get $o -cond] \
        measure [dict get $o -measure] pull [dict get $o -pull] caponly [dict get $o -caponly] like [dict get $o -like]]
    if {$sense eq "non_unate" && ![llength [dict get $o -measure]]} { error "arc $from $to: a non_unate arc needs -measure" }
}

# pin capacitance only (an input with no timing arc): PIN toggles 010 at the
# middle slew, outputs carry the middle load
proc char::spec::pincap {pin args} {
    arc $pin "" positive_unate -caponly 1 {*}$args
}

# cells from elsewhere (the kit cells of the comparison): cell -> {spec P pex P}
namespace eval char { variable extra {} }
proc char::spec_path {cell} {
    variable root; variable extra
    if {[dict exists $extra $cell]} { return [dict get $extra $cell spec] }
    return $root/char/specs/$cell.tcl
}

# load and check a spec; returns a dict
proc char::load_spec {cell} {
    set p [spec_path $cell]
    if {![file exists $p]} { cfail "char: $p: missing spec for cell $cell" }
    set ::char::spec::S [dict create cell $cell describe "" footprint $cell drive 1 \
        pins {} arcs {} physical "" clock {} nearest_hd "" vectors {} phase 8.0 verilog "" grid {0 1 2 3 4 5 6} latch {} domino {} tmax ""]
    set ::char::spec::S [dict merge $::char::spec::S [seq::spec_defaults]]
    # a lambda in the spec namespace: the spec's own variables stay local
    if {[catch {apply [list {p} {source $p} ::char::spec] $p} err]} {
        cfail "char: $p: $err"
    }
    set S $::char::spec::S
    if {[catch {seq::validate $S} err]} { cfail "char: $p: $err" }
    set names [lmap p [dict get $S pins] {lindex $p 0}]
    foreach a [dict get $S arcs] {
        foreach k {from to} {
            if {$k eq "to" && [dict get $a caponly]} continue
            if {[dict get $a $k] ni $names} { cfail "char: $p: arc pin [dict get $a $k] is not a declared pin" }
        }
        foreach {pin - -} [dict get $a pull] {
            if {$pin ni $names} { cfail "char: $p: pulled pin $pin is not a declared pin" }
        }
        foreach {pin s} [dict get $a stim] {
            if {$pin ni $names} { cfail "char: $p: stimulus pin $pin is not a declared pin" }
            if {![regexp {^[01]+$} $s]} { cfail "char: $p: stimulus $pin '$s' is not a string of 0/1" }
        }
    }
    foreach pin [lrange [dict get $S domino] 0 1] {
        if {$pin ni $names} { cfail "char: $p: domino pin $pin is not a declared pin" }
    }
    return $S
}

proc char::inputs {S} { lmap p [dict get $S pins] { expr {[lindex $p 1] eq "input" ? [lindex $p 0] : [continue]} } }
proc char::outputs {S} { lmap p [dict get $S pins] { expr {[lindex $p 1] eq "output" ? [lindex $p 0] : [continue]} } }
proc char::pinopt {S pin key} {
    foreach p [dict get $S pins] { if {[lindex $p 0] eq $pin} { return [dict get [lindex $p 2] $key] } }
    cfail "char: no pin $pin"
}

# the stimulus of an arc: pin -> string of 0/1 per phase (all the same length);
# STATE (pin -> 0|1, one of char::arc_states) holds the other inputs instead
# of the arc's -when
proc char::arc_stim {S a {state {}}} {
    set st [dict get $a stim]
    set from [dict get $a from]
    if {![dict exists $st $from]} { dict set st $from 010 }
    set n 0
    dict for {p s} $st { set n [expr {max($n, [string length $s])}] }
    set when [dict merge [dict get $a when] $state]
    foreach p [inputs $S] {
        if {![dict exists $st $p]} {
            set v [expr {[dict exists $when $p] ? [dict get $when $p] : 0}]
            dict set st $p [string repeat $v $n]
        }
        set s [dict get $st $p]
        # pad a short string with its last value
        dict set st $p "$s[string repeat [string index $s end] [expr {$n - [string length $s]}]]"
    }
    return $st
}

# The states of the other inputs that an arc's timing group covers.  A
# Liberty timing group without `when` is applied by STA in every state of the
# other inputs in which the related pin switches the output with the group's
# sense; its tables must bound all of them (oai21_1 B1->Y fall with A1=0 A2=1
# was 21 % slower than in the spec's state A1=1 A2=0, mux2_1 A1->X fall with
# A0=1 23 % slower than with A0=0).  So a combinational arc of an output with
# a Boolean function is measured in every such state and each table entry is
# the slowest (char::cell_results).  -> list of states (pin -> 0|1 of every
# input but FROM), the spec's own state (its -when, else 0) first; a single
# {} for an arc whose state the spec sets alone (sequential, domino,
# three-state, pulled, -stim or -like arcs, pin capacitance).
proc char::arc_states {S a} {
    if {![sensitized_arc $S $a]} { return [list {}] }
    set from [dict get $a from]; set to [dict get $a to]
    set f [pinopt $S $to -function]
    set others [lmap p [inputs $S] {expr {$p eq $from ? [continue] : $p}}]
    set own {}
    foreach p $others { dict set own $p [expr {[dict exists [dict get $a when] $p] ? [dict get [dict get $a when] $p] : 0}] }
    set want [expr {[dict get $a sense] eq "positive_unate" ? {0 1} : {1 0}}]
    set states {}
    for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set st {}
        set b [llength $others]
        foreach p $others { incr b -1; dict set st $p [expr {($k >> $b) & 1}] }
        if {[dict get $a cond] ne "" && ![bool_eval [dict get $a cond] $st]} continue
        set ends [list [bool_eval $f [dict merge $st [list $from 0]]] [bool_eval $f [dict merge $st [list $from 1]]]]
        if {$ends eq $want && $st ne $own} { lappend states $st }
    }
    set ends [list [bool_eval $f [dict merge $own [list $from 0]]] [bool_eval $f [dict merge $own [list $from 1]]]]
    if {$ends ne $want} {
        cfail "char: [spec_path [dict get $S cell]]: arc $from->$to [dict get $a sense]: its own state $own does not switch $to that way"
    }
    return [linsert $states 0 $own]
}
# an arc measured in every state its timing group covers (char::arc_states)
proc char::sensitized_arc {S a} {
    if {[dict get $a caponly] || [dict get $a like] ne "" || [dict get $a type] ne "combinational"} { return 0 }
    if {[llength [dict get $a pull]] || [llength [dict get $a measure]]} { return 0 }
    if {[dict get $a sense] ni {positive_unate negative_unate}} { return 0 }
    if {[llength [dict keys [dict remove [dict get $a stim] [dict get $a from]]]]} { return 0 }
    if {[llength [dict get $S domino]] || [llength [dict get $S latch]] || [llength [dict get $S ff]]} { return 0 }
    set to [dict get $a to]
    if {[pinopt $S $to -three_state] ne ""} { return 0 }
    set f [pinopt $S $to -function]
    if {$f eq "none"} { return 0 }
    # a function of the inputs only (no state variable)
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $f] {
        if {$name ni [inputs $S]} { return 0 }
    }
    return 1
}
# a Liberty Boolean expression (! & | ^ ( ) 0 1 and pin names) in a state
# (pin -> 0|1) -> 0 or 1
proc char::bool_eval {e state} {
    set x ""
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} [string map {" " ""} $e]] {
        switch -regexp -- $t {
            {^[A-Za-z_]} {
                if {![dict exists $state $t]} { cfail "char: '$e': $t is not an input" }
                append x [dict get $state $t]
            }
            {^[01]$} { append x $t }
            {^&$} { append x " && " }
            {^\|$} { append x " || " }
            {^\^$} { append x " ^ " }
            {^[!()]$} { append x $t }
            default { cfail "char: '$e': cannot read '$t'" }
        }
    }
    return [expr "($x) ? 1 : 0"]
}

# measured edges of an arc: list of {phase inedge outedge}
proc char::arc_edges {S a} {
    set st [arc_stim $S $a]
    set s [dict get $st [dict get $a from]]
    set e {}
    set only [dict get $a measure]
    for {set m 1} {$m < [string length $s]} {incr m} {
        set p [string index $s [expr {$m-1}]]; set c [string index $s $m]
        if {[llength $only]} {
            if {![dict exists $only $m]} continue
            if {$p eq $c} { error "arc [dict get $a from]->[dict get $a to]: -measure phase $m: [dict get $a from] does not change there" }
            lappend e [list $m [expr {$c ? "rise" : "fall"}] [dict get $only $m]]
            continue
        }
        if {$p eq $c} continue
        set in [expr {$c ? "rise" : "fall"}]
        if {[dict get $a caponly]} { lappend e [list $m $in ""]; continue }
        if {[dict get $a sense] eq "positive_unate"} { set out $in } else { set out [expr {$in eq "rise" ? "fall" : "rise"}] }
        lappend e [list $m $in $out]
    }
    return $e
}

# ------------------------------------------------------------- netlists ---
proc char::readfile {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc char::writefile {p t} {
    file mkdir [file dirname $p]
    set tmp $p.tmp[pid]
    set f [open $tmp w]; puts -nonewline $f $t; close $f
    file rename -force $tmp $p
}

# the extracted netlist with parasitics of a cell ("" for a cell with no devices)
proc char::pex_path {cell} {
    variable root; variable extra
    if {[dict exists $extra $cell]} { return [dict get $extra $cell pex] }
    return $root/build/$cell/$cell.pex.spice
}
proc char::has_devices {cell} {
    variable root; variable extra
    if {[dict exists $extra $cell]} { return 1 }
    set lvs $root/build/$cell/$cell.spice
    if {![file exists $lvs]} { cfail "char: $lvs: missing (run make to extract $cell)" }
    return [regexp -line {^[XM]} [readfile $lvs]]
}
# pin order of the .subckt line of a netlist
proc char::subckt_pins {path cell} {
    if {![file exists $path]} { cfail "char: $path: missing (run make to extract $cell)" }
    # join SPICE continuation lines
    set t [regsub -all {\n\+} [readfile $path] " "]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(\[^\\n\]*)$" $t -> pins]} {
        cfail "char: $path: no .subckt $cell line"
    }
    return [string trim $pins]
}

# cell area (um^2) and size from the committed per-cell LEF
proc char::lef_size {cell} {
    variable root
    set p $root/cells/$cell/$cell.lef
    if {![file exists $p]} { cfail "char: $p: missing LEF" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [readfile $p] -> w h]} { cfail "char: $p: no SIZE" }
    return [list $w $h]
}

# Model lines for a circuit holding the given extracted netlists.  The
# combined sky130.lib.spice section loads every device family (about 5 s, and
# each further `source` of it in one session is slower than the last);
# transistors of the continuous FET models only need the FET parameters and
# models_fet.spice, which load in 0.1 s and give the same numbers (measured:
# identical op current and delay for inv_1).  Other devices (the kit's
# special_nfet in hd latches) get the whole section.
proc char::model_lines {cname pexes} {
    set C [corner $cname]
    set d $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set known {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt
               sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    set used {}; set sizes [dict create]
    foreach p $pexes {
        foreach {- dev ps} [regexp -all -inline -line {^[Xx]\S*\s.*?\s(sky130_fd_pr__\S+)\s(.*)$} [readfile $p]] {
            if {$dev ni $known} { return [list ".lib $d/sky130.lib.spice [dict get $C model]"] }
            if {$dev ni $used} { lappend used $dev }
            if {![regexp {\ml=([0-9.eE+-]+)} $ps -> l] || ![regexp {\mw=([0-9.eE+-]+)} $ps -> w]} {
                cfail "char: $p: a $dev without l= and w="
            }
            set nf [expr {[regexp {\mnf=([0-9]+)} $ps -> n] ? $n : 1}]
            dict set sizes $dev [list $l $w] 1
            dict set sizes $dev [list $l [expr {$w / double($nf)}]] 1
        }
    }
    set l {}
    foreach x {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} { lappend l ".param $x" }
    foreach f [list parameters_fet_[dict get $C model] parameters_res_nom parameters_cap_nom models_global] {
        lappend l ".include $d/continuous/$f.spice"
    }
    if {[llength $used]} { lappend l ".include [fet_models $d/continuous/models_fet.spice [lsort $used] $sizes]" }
    return $l
}

# The kit's models_fet.spice with only the device subcircuits the circuit
# uses and, in each, only the model bins whose length and width ranges hold a
# device of the circuit (SIZES: family -> {l w} in um -> 1), with the lines
# outside any subcircuit.  Every arc point is a circuit of its own and parsing
# the models was most of a point's `source` (2 MB for 22 families; 600 kB for
# the two our cells use, 48 bins each: a `source` took three times the
# point's transient).  ngspice picks a bin by the device's l and w, so the
# bins kept are the ones it would pick: results byte-identical (the Liberty
# of every cell at every corner, make views).  Written once per family and
# bin set into build/char/models/ (a run-time copy outside the sources),
# atomically: sessions run side by side.
proc char::fet_models {src keep sizes} {
    variable root
    set bins [list $keep [lsort [lmap {k v} $sizes {list $k [lsort -dictionary [dict keys $v]]}]]]
    set tag [format %08x [zlib crc32 $bins]]
    set out $root/build/char/models/models_fet_[join [lmap k $keep { string map {sky130_fd_pr__ ""} $k }] -]_$tag.spice
    if {[file exists $out] && [file mtime $out] >= [file mtime $src]} { return $out }
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set kept {}; set in ""; set model {}
    foreach line $lines {
        if {$in eq "" && [regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set in $name; set take [expr {$name in $keep}]
        }
        if {$in ne "" && $take && ([regexp -nocase {^\.model\s} $line] || [regexp -nocase {^\.ends\M} $line])} {
            # a model bin ends where the next begins or the subcircuit ends
            if {[llength $model] && [bin_holds $model [dict get $sizes $in]]} { lappend kept {*}$model }
            set model {}
            if {[regexp -nocase {^\.model\s} $line]} { lappend model $line; continue }
        } elseif {[llength $model]} {
            lappend model $line
            continue
        }
        if {$in eq "" || $take} { lappend kept $line }
        if {$in ne "" && [regexp -nocase {^\.ends\M} $line]} { set in "" }
    }
    file mkdir [file dirname $out]
    set tmp $out.[pid]
    set f [open $tmp w]; puts -nonewline $f [join $kept \n]; close $f
    file rename -force $tmp $out
    return $out
}
# a model bin (its lines) holds a device of SIZES ({l w} in um -> 1): its
# lmin..lmax and wmin..wmax (m) hold the device's l and w, ends included; a
# model without limits holds every device
proc char::bin_holds {model sizes} {
    set t [join $model " "]
    foreach k {lmin lmax wmin wmax} {
        if {![regexp -nocase "\\m$k\\s*=\\s*(\[0-9.eE+-\]+)" $t -> v]} { return 1 }
        set $k $v
    }
    foreach lw [dict keys $sizes] {
        lassign $lw l w
        set l [expr {$l * 1e-6}]; set w [expr {$w * 1e-6}]
        if {$l >= $lmin * (1 - 1e-9) && $l <= $lmax * (1 + 1e-9) && $w >= $wmin * (1 - 1e-9) && $w <= $wmax * (1 + 1e-9)} { return 1 }
    }
    return 0
}

proc char::fmt {x} {
    if {$x == 0} { return 0 }
    return [format %.5g $x]
}

# a PWL source text for a stimulus string; slew is the 20-80 time of the edges
proc char::pwl {s vdd slew P} {
    variable t0
    set ramp [expr {$slew / 0.6}]
    set v [expr {[string index $s 0] ? $vdd : 0}]
    set pts [list 0 $v]
    for {set m 1} {$m < [string length $s]} {incr m} {
        set c [string index $s $m]
        if {$c eq [string index $s [expr {$m-1}]]} continue
        set t [expr {$t0 + ($m-1)*$P}]
        set nv [expr {$c ? $vdd : 0}]
        lappend pts [fmt ${t}]n $v [fmt [expr {$t + $ramp}]]n $nv
        set v $nv
    }
    return "pwl([join $pts { }])"
}

# ---------------------------------------------------------- one corner ----
# cells: list of cell names; out: directory for deck, log, results.
# Returns a dict cell -> results (see char::liberty for the keys used).
# The steps: each cell's circuit (cell_circuit: leakage states, then arc
# instances), one ngspice session for all in decks of a few circuits (session_decks, run_session,
# session_values), the domino windows and the sequential searches, and each
# cell's results assembled from its measurements (cell_results).
proc char::run_corner {cname cells out} {
    variable skip_setup_hold
    set C [corner $cname]
    file mkdir $out
    foreach f [glob -nocomplain -directory $out cell_*.cir deck*.cir tran_*.raw *.lib results.tcl time.txt] { file delete $f }
    set specs [dict create]
    foreach c $cells { dict set specs $c [load_spec $c] }
    set plan [dict create]   ;# cell -> list of measurement records
    set runs {}              ;# cell -> {leakprint tmax points}
    foreach c $cells {
        if {![has_devices $c]} continue
        set ckt [cell_circuit $cname $C $c [dict get $specs $c]]
        set head [dict get $ckt head]
        writefile $out/cell_$c.cir [circuit_text "$c at $cname, leakage states" $head [dict get $ckt net]]
        foreach pt [lindex [dict get $ckt run] 2] {
            lassign $pt k lines
            writefile $out/cell_${c}_$k.cir [circuit_text "$c at $cname, arc point $k" $head $lines]
        }
        dict set plan $c [dict get $ckt plan]
        dict set runs $c [dict get $ckt run]
    }
    lassign [run_session $out [session_decks $cname $runs]] log secs
    set cellvals [session_values $out $log $runs]
    # --- domino windows: bisection sessions of their own (char/window.tcl)
    set windows [dict create]
    if {!$skip_setup_hold} {
        set dom [lmap c $cells {expr {[llength [dict get $specs $c domino]] ? $c : [continue]}}]
        if {[llength $dom]} { set windows [win_measure $cname $dom $specs $out] }
    }
    set res [dict create]
    foreach c $cells {
        dict set res $c [cell_results $cname $C $c [dict get $specs $c] $plan $cellvals $windows $out]
    }
    writefile $out/results.tcl [list $res]
    return [list $res $secs]
}

# one cell's circuits at a corner: the leakage states in one (a DC .op each
# instance solves alone) and each arc point in its own (its own time steps).
# Instance numbers restart per cell, so they depend on the cell, its spec and
# the corner only.
# -> dict head (model, option and netlist lines), net (the leakage circuit),
#    plan (measurement records), run {leakprint tmax points}, points a list of
#    {k lines saves meas tstop}
proc char::cell_circuit {cname C c S} {
    variable tmax
    set pex [pex_path $c]
    set order [subckt_pins $pex $c]
    set head [list {*}[model_lines $cname [list $pex]] ".temp [dict get $C temp]" ".option klu $::char::options" ".include $pex"]
    set ckt [dict create k 0 net {} plan {} leakprint {} pts {}]
    leak_instances ckt $C $c $S $order
    arc_instances ckt $C $c $S $order
    set tm [expr {[dict get $S tmax] ne "" ? [dict get $S tmax] : $tmax}]
    return [dict create head $head net [dict get $ckt net] plan [dict get $ckt plan] \
                run [list [dict get $ckt leakprint] $tm [dict get $ckt pts] [string match ".lib *" [lindex $head 0]]]]
}

# input states of the leakage: every combination up to 5 inputs; beyond, all
# low, all high and each input alone high
proc char::leak_states {nin} {
    set states {}
    if {$nin <= 5} {
        for {set st 0} {$st < (1 << $nin)} {incr st} {
            lappend states [lmap i [lsort -integer -decreasing [lrange {0 1 2 3 4} 0 $nin-1]] {expr {($st >> $i) & 1}}]
        }
    } else {
        lappend states [lrepeat $nin 0] [lrepeat $nin 1]
        for {set i 0} {$i < $nin} {incr i} { set z [lrepeat $nin 0]; lset z $i 1; lappend states $z }
    }
    if {!$nin} { set states {{}} }
    return $states
}

# leakage: one instance per input state (DC), read by one .op
proc char::leak_instances {ckvar C c S order} {
    upvar 1 $ckvar ckt
    set vdd [dict get $C vdd]
    set ins [inputs $S]; set outs [outputs $S]
    set nin [llength $ins]
    dict with ckt {
        foreach stv [leak_states $nin] {
            incr k
            set vals {}
            set conn [dict create VPWR p$k VPB p$k VGND 0 VNB 0]
            for {set i 0} {$i < $nin} {incr i} {
                set b [lindex $stv $i]
                lappend vals [lindex $ins $i] $b
                dict set conn [lindex $ins $i] n${k}_[lindex $ins $i]
                lappend net "vl${k}_[lindex $ins $i] n${k}_[lindex $ins $i] 0 [expr {$b ? $vdd : 0}]"
            }
            foreach o $outs { dict set conn $o n${k}_$o }
            # a latch or flip-flop holding its state: start the .op from a
            # stored 0, or it may settle on the metastable point of a loop
            # (dfrtp_1 without it: 70 uA in the state CK=0 D=1 RESET_B=1)
            if {[llength [dict get $S latch]] || [llength [dict get $S ff]]} {
                foreach o $outs { lappend net ".nodeset v(n${k}_$o)=0" }
            }
            lappend net "vp$k p$k 0 $vdd"
            lappend net "x$k [lmap p $order {dict get $conn $p}] $c"
            lappend leakprint "print i(vp$k)"
            lappend plan [list leak $k $vals]
        }
    }
}

# arcs: one instance per (arc, slew, load), with the measurements of each edge
proc char::arc_instances {ckvar C c S order} {
    upvar 1 $ckvar ckt
    variable slews; variable loadbase; variable t0; variable side_slew; variable points
    variable thr_lo; variable thr_hi
    set vdd [dict get $C vdd]
    set P [expr {[dict get $S phase] * [dict get $C pscale]}]
    set loads [lmap l $loadbase {expr {$l * [dict get $S drive]}}]
    set ins [inputs $S]; set outs [outputs $S]
    dict with ckt {
        set ai -1
        foreach a [dict get $S arcs] {
            incr ai
            set edges [arc_edges $S $a]
            if {![llength $edges]} { cfail "char: [spec_path $c]: arc [dict get $a from]->[dict get $a to] never switches its input" }
            set from [dict get $a from]; set to [dict get $a to]
            # an arc declared -like PIN takes the tables of PIN's arc in a full
            # run; a point run (char::points) simulates it, so the copy is checked
            # (its own pin capacitance is still measured at the table centre)
            set likeonly [expr {[dict get $a like] ne "" && ![llength $points]}]
            if {$likeonly} { lappend plan [list like $ai] }
            set caponly [dict get $a caponly]
            set mid [list [expr {[llength $slews]/2}] [expr {[llength $loads]/2}]]
            # every state of the other inputs the arc's timing group covers
            # (char::arc_states; the spec's own first), each point in each
            set states [arc_states $S $a]
            for {set si 0} {$si < [llength $states]} {incr si} {
                set st [arc_stim $S $a [lindex $states $si]]
                set nph [string length [dict get $st [dict get $a from]]]
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        if {[llength $points] && [list $i $j] ni $points} continue
                        if {$i ni [dict get $S grid] || $j ni [dict get $S grid]} continue
                        if {($caponly || $likeonly) && [list $i $j] ne $mid} continue
                        # one circuit per point: its own time steps, so a point
                        # re-simulated alone (verify.tcl points) is this run exactly
                        incr k
                        set pnet {}; set saves {}; set meas {}
                        set conn [dict create VPWR p$k VPB p$k VGND 0 VNB 0]
                        foreach p $ins {
                            dict set conn $p n${k}_$p
                            set sl [expr {$p eq $from ? [lindex $slews $i] : $side_slew}]
                            lappend pnet "v${k}_$p n${k}_$p 0 [pwl [dict get $st $p] $vdd $sl $P]"
                        }
                        foreach o $outs {
                            dict set conn $o n${k}_$o
                            set cl [expr {$o eq $to ? [lindex $loads $j] : [lindex $loads 0]}]
                            lappend pnet "c${k}_$o n${k}_$o 0 [fmt $cl]p"
                        }
                        foreach {pp pd pst} [dict get $a pull] {
                            lappend pnet "s${k}_$pp n${k}_$pp [expr {$pd eq "up" ? "pu" : 0}] g${k}_$pp 0 nlsw"
                            lappend pnet "vg${k}_$pp g${k}_$pp 0 [pwl $pst $vdd $side_slew $P]"
                        }
                        if {[llength [dict get $a pull]]} {
                            lappend pnet ".model nlsw sw vt=[fmt [expr {$vdd/2.0}]] vh=0 ron=100 roff=1e12" "vpu pu 0 $vdd"
                        }
                        lappend pnet "vp$k p$k 0 $vdd"
                        lappend pnet "x$k [lmap p $order {dict get $conn $p}] $c"
                        set ptstop [expr {$t0 + ($nph-1)*$P + 0.0013}]
                        if {$caponly} {
                            lappend saves i(v${k}_$from)
                            foreach e $edges {
                                lassign $e m ie
                                set tm [expr {($t0 + ($m-1)*$P)*1e-9}]; set tw [expr {$tm + ($P - 0.01)*1e-9}]
                                lappend meas [list m${k}_${m}q integ i(v${k}_[string tolower $from]) $tm $tw]
                                lappend plan [list cap $k $ai $m $ie]
                            }
                            lappend pts [list $k $pnet $saves $meas $ptstop]
                            continue
                        }
                        lappend saves v(n${k}_$from) v(n${k}_$to) i(vp$k) i(v${k}_$from)
                        foreach e $edges {
                            lassign $e m ie oe
                            set tm [expr {$t0 + ($m-1)*$P}]
                            set tw [expr {$tm + $P - 0.01}]
                            set vi v(n${k}_[string tolower $from]); set vo v(n${k}_[string tolower $to])
                            set vp i(vp$k); set vs i(v${k}_[string tolower $from])
                            set h [expr {$vdd/2.0}]
                            set lo [expr {$thr_lo*$vdd}]; set hi [expr {$thr_hi*$vdd}]
                            set n m${k}_$m
                            set tms [expr {$tm*1e-9}]; set tws [expr {$tw*1e-9}]
                            lappend meas [list ${n}d delay $vi $h $ie $tms $vo $h $oe $tms]
                            if {$oe eq "rise"} {
                                lappend meas [list ${n}t delay $vo $lo rise $tms $vo $hi rise $tms]
                            } else {
                                lappend meas [list ${n}t delay $vo $hi fall $tms $vo $lo fall $tms]
                            }
                            lappend meas [list ${n}e integ $vp $tms $tws]
                            lappend meas [list ${n}s find $vp [expr {$tms - 1e-11}]]
                            lappend meas [list ${n}q integ $vs $tms $tws]
                            lappend meas [list ${n}f find $vo $tws]
                            lappend plan [list edge $k $ai $i $j $m $ie $oe [expr {$tw - $tm}] $si]
                        }
                        lappend pts [list $k $pnet $saves $meas $ptstop]
                    }
                }
            }
        }
    }
}

# a circuit file: title, the head (models, options, the cell's netlist), lines
proc char::circuit_text {title head lines} {
    return "* nodelint characterization, $title (generated by char/char.tcl)\n[join [concat $head $lines] \n]\n.end\n"
}

# the session: each cell's leakage circuit (one .op) and each of its arc
# points (one tran each), loaded in turn by `source`, in decks of at most
# char::per_deck circuits, one ngspice process each: a process slows with
# every circuit it has sourced (mux2_1 at ff: a point that runs in 0.3 s
# alone took 7-9 s as the 150th of one process; 0.44 s each in a process of
# 30).  A circuit that loads the kit's whole model library (a cell with a
# device outside the FET families, char::model_lines: the kit's flip-flops,
# latch and diode of the comparison) gets a deck of its own: each further
# load of it in one process is slower than the last (4 loads took 106 s; a
# deck of 11 such circuits in char/compare.tcl ran past 10 min).
# -> list of deck texts, run in order
namespace eval char { variable per_deck 24 }
proc char::session_decks {cname runs} {
    variable per_deck
    set head "* nodelint characterization session, corner $cname (generated by char/char.tcl)\n.control\nset noaskquit\nset filetype=binary\n"
    set decks {}; set body ""; set n 0
    dict for {c r} $runs {
        lassign $r leakprint tm pts full
        set items [list "source cell_$c.cir\nop\n[join $leakprint \n]\ndestroy all\nremcirc\n"]
        foreach pt $pts {
            lassign $pt k - saves - tstop
            lappend items "source cell_${c}_$k.cir\nsave [join $saves { }]\ntran [expr {$tm/5.0}]p [fmt $tstop]n 0 ${tm}p\nwrite tran_${c}_$k.raw\ndestroy all\nremcirc\n"
        }
        foreach it $items {
            if {$n > 0 && ($full || $n >= $per_deck)} { lappend decks "$head${body}echo CHAR_DONE\n.endc\n.end\n"; set body ""; set n 0 }
            append body $it; incr n
        }
        append body "echo CHAR_CELL_DONE $c\n"
    }
    lappend decks "$head${body}echo CHAR_DONE\n.endc\n.end\n"
    return $decks
}

# ngspice on each OUT/deck_<i>.cir in turn (spiceinit beside them);
# their logs, in order, in OUT/ngspice.log -> {log seconds}
proc char::run_session {out decks} {
    spiceinit $out
    foreach f [glob -nocomplain -directory $out deck_*.cir] { file delete $f }
    set t1 [clock milliseconds]
    set here [pwd]; cd $out
    set log ""
    set i 0
    foreach d $decks {
        incr i
        writefile deck_$i.cir $d
        catch {exec ngspice -b deck_$i.cir > ngspice_$i.log 2>@1}
        set part [readfile ngspice_$i.log]
        file delete ngspice_$i.log
        append log $part
        if {![regexp {CHAR_DONE} $part]} {
            writefile ngspice.log $log
            cd $here
            cfail "char: $out/ngspice.log: ngspice did not finish deck_$i.cir ([lindex [regexp -inline -line {.*[Ee]rror.*} $part] 0])"
        }
    }
    writefile ngspice.log $log
    cd $here
    set secs [expr {([clock milliseconds] - $t1)/1000.0}]
    return [list $log $secs]
}

# each cell's measured values from the session: its .op prints (from its own
# section of the log) and its .tran measurements -> dict cell -> name -> value
proc char::session_values {out log runs} {
    set cellvals [dict create]
    set rest $log
    dict for {c r} $runs {
        set val [dict create]
        set e [string first "CHAR_CELL_DONE $c\n" $rest]
        if {$e < 0} { cfail "char: $out/ngspice.log: the session stopped at $c" }
        # the cell's own section of the log holds its .op prints
        foreach {- n v} [regexp -all -inline -line {^i\(vp(\d+)\)\s+=\s+(\S+)} [string range $rest 0 $e]] { dict set val leak$n $v }
        set rest [string range $rest $e+15 end]
        foreach pt [lindex $r 2] {
            lassign $pt k - - meas
            set raw [raw_read $out/tran_${c}_$k.raw]
            foreach m $meas {
                set v [raw_meas $raw $m]
                if {$v ne ""} { dict set val [lindex $m 0] $v }
            }
            file delete $out/tran_${c}_$k.raw
        }
        dict set cellvals $c $val
    }
    return $cellvals
}

# one cell's results from its measurement records and values
proc char::cell_results {cname C c S plan cellvals windows out} {
    variable slews; variable loadbase; variable skip_setup_hold; variable points
    set vdd [dict get $C vdd]
    set R [dict create spec $S corner $cname vdd $vdd slews $slews \
               loads [lmap l $loadbase {expr {$l * [dict get $S drive]}}] leak {} arcs {} caps {}]
    if {![dict exists $plan $c]} { return $R }
    set val [dict get $cellvals $c]
    set nsl [llength $slews]
    set loads [dict get $R loads]
    set likes {}
    foreach r [dict get $plan $c] {
        if {[lindex $r 0] eq "leak"} {
            lassign $r - k vals
            if {![dict exists $val leak$k]} { cfail "char: $out/ngspice.log: no operating point for $c state $vals" }
            dict lappend R leak [list $vals [expr {-[dict get $val leak$k] * $vdd * 1e9}]]   ;# nW
            continue
        }
        if {[lindex $r 0] eq "like"} { lappend likes [lindex $r 1]; continue }
        if {[lindex $r 0] eq "cap"} {
            lassign $r - k ai m ie
            if {![dict exists $val m${k}_${m}q]} { cfail "char: $c $cname: pin capacitance of [dict get [lindex [dict get $S arcs] $ai] from]: no charge measured" }
            set q [expr {-[dict get $val m${k}_${m}q] * 1e12}]
            dict lappend R caps [list [dict get [lindex [dict get $S arcs] $ai] from] $ie [expr {$ie eq "rise" ? $q : -$q}]]
            continue
        }
        lassign $r - k ai i j m ie oe win si
        set n m${k}_$m
        foreach x {d t e s q f} {
            if {![dict exists $val $n$x]} {
                set a [lindex [dict get $S arcs] $ai]
                cfail "char: $c $cname: arc [dict get $a from]->[dict get $a to] $ie/$oe at slew [lindex $slews $i] ns, load [fmt [lindex $loads $j]] pF: measurement $x failed (see $out/ngspice.log)"
            }
        }
        set a [lindex [dict get $S arcs] $ai]
        set fin [dict get $val ${n}f]
        if {($oe eq "rise" && $fin < 0.9*$vdd) || ($oe eq "fall" && $fin > 0.1*$vdd)} {
            cfail "char: $c $cname: arc [dict get $a from]->[dict get $a to]: output $oe ended at [fmt $fin] V (phase too short or wrong sense)"
        }
        set cl [lindex $loads $j]
        set d [expr {[dict get $val ${n}d] * 1e9}]
        set t [expr {[dict get $val ${n}t] * 1e9}]
        # energy from VPWR in the window, less the static current, in pJ
        set e [expr {-$vdd * ([dict get $val ${n}e] - [dict get $val ${n}s] * $win * 1e-9) * 1e12}]
        # Liberty internal energy: the half C V^2 of the load is switching power
        set eint [expr {$e - 0.5 * $cl * $vdd * $vdd}]
        set q [expr {-[dict get $val ${n}q] * 1e12}]   ;# pC
        # every state's own figures (char/states.tcl reads them; the tables
        # are made of them below); the input's charge (pin capacitance) and
        # the total energy are the spec's own state's (state 0)
        foreach {key v} [list delay $d trans $t energy $eint] { dict set R arcs $ai $oe bystate $si $key $i $j $v }
        if {$si == 0} {
            dict set R arcs $ai $oe etotal $i $j $e
            dict set R arcs $ai $oe inedge $ie
            dict set R arcs $ai $oe charge $i $j [expr {$ie eq "rise" ? $q : -$q}]
        }
    }
    # the tables of an arc over its states (char::arc_states): delay and
    # transition the slowest state's, entry by entry (a timing group without
    # `when` must bound every state STA applies it in); internal energy their
    # mean (what a toggle costs when each state is as likely)
    if {[dict exists $R arcs]} {
        dict for {ai AA} [dict get $R arcs] {
            dict for {oe A} $AA {
                set ns [dict size [dict get $A bystate]]
                dict for {i row} [dict get $A bystate 0 delay] {
                    dict for {j -} $row {
                        set ds {}; set ts {}; set es {}
                        for {set si 0} {$si < $ns} {incr si} {
                            if {![dict exists $A bystate $si delay $i $j]} { cfail "char: $c $cname: arc $ai $oe state $si has no point \[$i,$j\]" }
                            lappend ds [dict get $A bystate $si delay $i $j]
                            lappend ts [dict get $A bystate $si trans $i $j]
                            lappend es [dict get $A bystate $si energy $i $j]
                        }
                        dict set R arcs $ai $oe delay $i $j [tcl::mathfunc::max {*}$ds]
                        dict set R arcs $ai $oe trans $i $j [tcl::mathfunc::max {*}$ts]
                        dict set R arcs $ai $oe energy $i $j [expr {[tcl::mathop::+ {*}$es] / double($ns)}]
                    }
                }
            }
        }
    }
    if {[dict exists $windows $c]} { dict set R windows [dict get $windows $c] }
    foreach ai $likes {
        set a [lindex [dict get $S arcs] $ai]
        set src -1
        set aj -1
        foreach b [dict get $S arcs] {
            incr aj
            if {[dict get $b from] eq [dict get $a like] && [dict get $b to] eq [dict get $a to] && [dict get $b like] eq ""} { set src $aj; break }
        }
        if {$src < 0 || ![dict exists $R arcs $src]} { cfail "char: [spec_path $c]: arc [dict get $a from]->[dict get $a to] -like [dict get $a like]: no measured arc from [dict get $a like]" }
        set own [expr {[dict exists $R arcs $ai] ? [dict get $R arcs $ai] : {}}]
        dict set R arcs $ai [dict get $R arcs $src]
        dict for {oe A} $own { dict set R arcs $ai $oe charge [dict get $A charge] }
    }
    # setup/hold, recovery/removal, pulse widths: searches of their own
    # (char/seq.tcl), not in a point run (the gates check them apart)
    if {[llength [dict get $S seq]] && !$skip_setup_hold && ![llength $points]} {
        if {$::char::no_seq} {
            # the Liberty of these results has no sequential groups; char/writelib.tcl
            # writes it only with -check, so make views never takes it
            dict set R seq_left_out 1
        } else {
            dict set R seq [seq::measure $cname $c $S $out/seq_$c]
        }
    }
    return $R
}

# input pin capacitance (pF) of a pin: the charge drawn from the input source
# over one edge at the middle slew and load, over VDD (Miller included)
proc char::pin_caps {R pin} {
    set S [dict get $R spec]
    set vdd [dict get $R vdd]
    set i [expr {[llength [dict get $R slews]]/2}]; set j [expr {[llength [dict get $R loads]]/2}]
    set rc {}; set fc {}
    set ai -1
    foreach cq [dict get $R caps] {
        lassign $cq p ie q
        if {$p ne $pin} continue
        if {$ie eq "rise"} { lappend rc [expr {$q/$vdd}] } else { lappend fc [expr {$q/$vdd}] }
    }
    foreach a [dict get $S arcs] {
        incr ai
        if {[dict get $a from] ne $pin || [dict get $a caponly]} continue
        dict for {out A} [dict get $R arcs $ai] {
            set q [dict get $A charge $i $j]
            if {[dict get $A inedge] eq "rise"} { lappend rc [expr {$q/$vdd}] } else { lappend fc [expr {$q/$vdd}] }
        }
    }
    if {![llength $rc] && ![llength $fc]} { return {} }
    # a pin measured on one edge only (a domino data input) uses it for both
    if {![llength $rc]} { set rc $fc }
    if {![llength $fc]} { set fc $rc }
    set r [expr {[tcl::mathop::+ {*}$rc]/[llength $rc]}]
    set f [expr {[tcl::mathop::+ {*}$fc]/[llength $fc]}]
    return [list $r $f]
}

# ------------------------------------------------------- raw-file reader ---
# ngspice binary raw file (one real plot) -> dict: n (variables), np (points),
# idx (name -> column), d (flat list of doubles, point-major)
proc char::raw_read {path} {
    if {![file exists $path]} { cfail "char: $path: missing (ngspice wrote no transient)" }
    set f [open $path rb]; set b [read $f]; close $f
    set hdr_end [string first "Binary:\n" $b]
    if {$hdr_end < 0} { cfail "char: $path: not a binary raw file" }
    set hdr [string range $b 0 $hdr_end-1]
    regexp {No\. Variables:\s*(\d+)} $hdr -> n
    regexp {No\. Points:\s*(\d+)} $hdr -> np
    set idx [dict create]
    set vars [string range $hdr [expr {[string first "Variables:" $hdr] + 10}] end]
    foreach line [split $vars \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> i name]} { dict set idx [string tolower $name] $i }
    }
    binary scan [string range $b [expr {$hdr_end + 8}] end] q[expr {$n*$np}] d
    if {[llength $d] != $n*$np} { cfail "char: $path: truncated ([llength $d] of [expr {$n*$np}] values)" }
    return [dict create n $n np $np idx $idx d $d]
}

# first point index with time >= t (binary search)
proc char::raw_at {R t} {
    set d [dict get $R d]; set n [dict get $R n]
    set lo 0; set hi [expr {[dict get $R np] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $d [expr {$mid*$n}]] < $t} { set lo [expr {$mid+1}] } else { set hi $mid }
    }
    return $lo
}
proc char::raw_col {R name} {
    if {![dict exists $R idx $name]} { cfail "char: raw file has no vector $name" }
    return [dict get $R idx $name]
}
# value of a column at time t (linear interpolation)
proc char::raw_find {R name t} {
    set c [raw_col $R $name]; set d [dict get $R d]; set n [dict get $R n]
    set p [raw_at $R $t]
    if {$p == 0} { return [lindex $d $c] }
    set t1 [lindex $d [expr {($p-1)*$n}]]; set t2 [lindex $d [expr {$p*$n}]]
    set v1 [lindex $d [expr {($p-1)*$n+$c}]]; set v2 [lindex $d [expr {$p*$n+$c}]]
    if {$t2 == $t1} { return $v2 }
    return [expr {$v1 + ($v2-$v1)*($t-$t1)/($t2-$t1)}]
}
# first time after td where the column crosses thr in direction dir; "" if none
proc char::raw_cross {R name thr dir td} {
    set c [raw_col $R $name]; set d [dict get $R d]; set n [dict get $R n]
    set np [dict get $R np]
    set p [expr {max(1, [raw_at $R $td])}]
    set vprev [lindex $d [expr {($p-1)*$n+$c}]]
    for {} {$p < $np} {incr p} {
        set v [lindex $d [expr {$p*$n+$c}]]
        if {($dir eq "rise" && $vprev < $thr && $v >= $thr) || ($dir eq "fall" && $vprev > $thr && $v <= $thr)} {
            set t1 [lindex $d [expr {($p-1)*$n}]]; set t2 [lindex $d [expr {$p*$n}]]
            set tc [expr {$t1 + ($thr-$vprev)*($t2-$t1)/($v-$vprev)}]
            if {$tc >= $td} { return $tc }
        }
        set vprev $v
    }
    return ""
}
# integral of a column from t1 to t2 (trapezoids)
proc char::raw_integ {R name ta tb} {
    set c [raw_col $R $name]; set d [dict get $R d]; set n [dict get $R n]
    set p [raw_at $R $ta]
    set tp $ta; set vp [raw_find $R $name $ta]
    set s 0.0
    while {$p < [dict get $R np]} {
        set t [lindex $d [expr {$p*$n}]]
        if {$t >= $tb} break
        set v [lindex $d [expr {$p*$n+$c}]]
        set s [expr {$s + 0.5*($v+$vp)*($t-$tp)}]
        set tp $t; set vp $v
        incr p
    }
    set v [raw_find $R $name $tb]
    return [expr {$s + 0.5*($v+$vp)*($tb-$tp)}]
}
# largest value of a column from ta to tb (the points in between and both ends)
proc char::raw_max {R name ta tb} {
    set c [raw_col $R $name]; set d [dict get $R d]; set n [dict get $R n]
    set m [expr {max([raw_find $R $name $ta], [raw_find $R $name $tb])}]
    for {set p [raw_at $R $ta]} {$p < [dict get $R np]} {incr p} {
        if {[lindex $d [expr {$p*$n}]] >= $tb} break
        set m [expr {max($m, [lindex $d [expr {$p*$n+$c}]])}]
    }
    return $m
}
# one measurement record (see run_corner); "" when it cannot be made
proc char::raw_meas {R m} {
    switch -- [lindex $m 1] {
        delay {
            lassign $m - - v1 th1 d1 td1 v2 th2 d2 td2
            set a [raw_cross $R $v1 $th1 $d1 $td1]
            set b [raw_cross $R $v2 $th2 $d2 $td2]
            if {$a eq "" || $b eq ""} { return "" }
            return [expr {$b - $a}]
        }
        integ { lassign $m - - v ta tb; return [raw_integ $R $v $ta $tb] }
        find  { lassign $m - - v t; return [raw_find $R $v $t] }
        max   { lassign $m - - v ta tb; return [raw_max $R $v $ta $tb] }
    }
}

source [file join [file dirname [info script]] window.tcl]
source [file join [file dirname [info script]] seq.tcl]
