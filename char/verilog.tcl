#!/usr/bin/env tclsh
# Verilog models of the cells: lib/nodelint.v
#   tclsh char/verilog.tcl OUT.v CELL...
# One module per cell: ports as in the Liberty (power pins under
# USE_POWER_PINS), the function from the spec (-function, or the spec's own
# `verilog` body) and a specify block with the tt delays at the centre of
# each Liberty table (input slew 0.1225 ns, the cell's middle load); SDF
# annotation replaces them.  What the silicon does, not a Boolean:
#   - an output with -three_state (open drain, precharge header) is z while
#     released: a shared line needs its net to keep its charge (trireg) or a
#     keeper, as in the silicon;
#   - a domino output (spec `domino`) is 0 while CLK is low, rises when its
#     -eval expression is 1 while CLK is high and keeps 1 until CLK falls; an
#     input falling while CLK is high is reported ($display "DOMINO ...");
#   - the Liberty's constraints (per-cell tt Liberty) become $setup/$hold,
#     $recovery/$removal and $width checks: flip-flops, the latch's data to its
#     enable, the domino inputs' windows to CLK.
# Specify paths carry no polarity ((A => X)): Yosys read_verilog rejects
# "+=>"; Verilator ignores specify blocks (SPECIFYIGN switched off for it).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/libcmp.tcl
source $here/libmodel.tcl
if {[llength $argv] < 2} { puts stderr "usage: tclsh char/verilog.tcl OUT.v CELL..."; exit 2 }
set argv [lassign $argv out]

# Liberty expression -> Verilog expression
proc vexpr {e} {
    set e [string map {! ~} $e]
    regsub -all {(^|[^A-Za-z0-9_'])1(?![A-Za-z0-9_])} $e {\11'b1} e
    regsub -all {(^|[^A-Za-z0-9_'])0(?![A-Za-z0-9_])} $e {\11'b0} e
    return $e
}

# a spec's verilog body, its common indentation replaced by two spaces
proc body_lines {body} {
    set ls [split [string trim $body \n] \n]
    set ind [lmap l $ls {expr {[string trim $l] eq "" ? [continue] : [string length $l] - [string length [string trimleft $l]]}}]
    set cut [tcl::mathfunc::min {*}$ind]
    return [lmap l $ls {string cat "  " [string trimright [string range $l $cut end]]}]
}

# an output's continuous assignment: the function, or z while released
proc out_expr {S o} {
    set f [char::pinopt $S $o -function]
    set ts [char::pinopt $S $o -three_state]
    set fv [expr {$f eq "none" ? "1'bz" : [vexpr $f]}]
    if {$ts eq ""} {
        if {$f eq "none"} { error "verilog: [dict get $S cell]: output $o has neither a function nor a three_state" }
        return $fv
    }
    if {$ts eq "1"} { return "1'bz" }
    return "([vexpr $ts]) ? 1'bz : $fv"
}

# a footed domino: precharged low while CLK is low, evaluates while CLK is
# high and keeps an evaluated 1 until CLK falls (the dynamic node cannot
# recharge); a falling input while CLK is high is reported
proc domino_body {S} {
    lassign [dict get $S domino] clk out ev
    set data [lmap p [char::inputs $S] {expr {$p eq $clk ? [continue] : $p}}]
    set b {}
    lappend b "  reg $out;"
    lappend b "  always @([join [concat $clk $data] { or }])"
    lappend b "    if ($clk === 1'b0) $out = 1'b0;"
    lappend b "    else if ($clk !== 1'b1) $out = 1'bx;"
    lappend b "    else if ($out !== 1'b1) $out = [vexpr $ev];"
    # (#0: a fall in the same time step as CLK's own fall, a zero-delay race,
    # is not reported)
    foreach p $data {
        lappend b "  always @(negedge $p) begin"
        lappend b "    #0;"
        lappend b "    if ($clk === 1'b1) \$display(\"DOMINO %m: $p fell while $clk is high at %0t: $out stays %b until $clk falls (inputs may only rise during evaluation)\", \$time, $out);"
        lappend b "  end"
    }
    return $b
}

# the ff's next-state expression (Verilog), and its clear / preset pin expression
# (the first input pin the ff's next state or the latch's data names: a
# plain pin, which every reader takes)
proc state_source {S} {
    set e ""
    if {[dict exists $S ff] && [llength [dict get $S ff]]} { set e [lindex [dict get $S ff] 3] }
    if {[dict exists $S latch] && [llength [dict get $S latch]]} { set e [lindex [dict get $S latch] 3] }
    foreach w [regexp -all -inline {[A-Za-z_]\w*} $e] { if {$w in [char::inputs $S]} { return $w } }
    error "verilog: an edge arc with no ff or latch data pin"
}
# the state register of a latch or flip-flop ("" for a cell with none)
proc state_reg {S} {
    foreach k {ff latch} {
        if {[dict exists $S $k] && [llength [dict get $S $k]]} { return [lindex [dict get $S $k] 0] }
    }
    return ""
}
proc state_pin {S which} {
    if {![dict exists $S ff] || ![llength [dict get $S ff]]} { return "" }
    return [lindex [dict get $S ff] [expr {$which eq "clear" ? 4 : 5}]]
}

# Timing checks of a sequential cell from its tt Liberty: $setup/$hold
# ($recovery/$removal) per constraint, the larger of the rise and fall
# constraint at the table centre (each axis' middle index); $width per pulse
# level.  IEEE 1364 takes non-negative limits in $setup/$hold/$recovery/
# $removal: a negative figure (no requirement) is written as 0, a check that
# is stricter than the cell.  Every check toggles `notifier`; the model makes
# its state x on a violation (in simulators that run timing checks).
proc timing_checks {c S} {
    set p $char::root/cells/$c/${c}_tt_025C_1v80.lib
    if {![file exists $p]} { return {} }
    set body [lm::cell [char::readfile $p] $c]
    set out {}
    foreach pg [lm::groups $body pin] {
        set pin [lindex $pg 2 0]; set b [lindex $pg 3]
        foreach t [lm::groups $b timing] {
            set tb [lindex $t 3]
            set rel [lm::attr $tb related_pin]
            if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} [lm::attr $tb timing_type] -> chk edge]} continue
            set e [expr {$edge eq "rising" ? "posedge" : "negedge"}]
            set lim -1e9
            foreach tab [concat [lm::groups $tb rise_constraint] [lm::groups $tb fall_constraint]] {
                # values: one string per row (a list), joined before splitting
                set vals [split [string map {"\\" ""} [join [lm::attr [lindex $tab 3] values] ,]] ,]
                set vals [lmap x $vals {string trim $x { "}}]
                set vals [lmap x $vals {expr {$x eq "" ? [continue] : $x}}]
                set n [llength $vals]
                set m [expr {int(round(sqrt($n)))}]
                if {$m * $m != $n} { set m 1 }
                set mid [expr {($m/2) * $m + $m/2}]
                set lim [expr {max($lim, [lindex $vals [expr {$n == 1 ? 0 : $mid}]])}]
            }
            set lim [format %.3f [expr {max(0.0, $lim)}]]
            if {$chk eq "setup"} {
                lappend out "    \$${chk}($pin, $e $rel, $lim, notifier);"
            } elseif {$chk eq "hold"} {
                lappend out "    \$${chk}($e $rel, $pin, $lim, notifier);"
            } else {
                # $recovery / $removal (control_event, clock_event): the
                # release edge of the asynchronous pin (rising for an
                # active-low clear or preset)
                set ce [expr {[regexp "!\\s*$pin\\M" "[state_pin $S clear] [state_pin $S preset]"] ? "posedge" : "negedge"}]
                lappend out "    \$${chk}($ce $pin, $e $rel, $lim, notifier);"
            }
        }
        foreach {lvl e} {high posedge low negedge} {
            set w [lm::attr $b min_pulse_width_$lvl]
            if {$w ne ""} { lappend out "    \$width($e $pin, [format %.3f $w], 0, notifier);" }
        }
    }
    return $out
}

if {[catch {
    set tt tt_025C_1v80
    set v {}
    lappend v "// nodelint cell models, generated by char/verilog.tcl from char/specs and"
    lappend v "// the tt_025C_1v80 Liberty. Do not edit."
    lappend v "`timescale 1ns/1ps"
    # Verilator: specify blocks are ignored (delays come from SDF or the
    # Liberty), a library has many top modules, the latch models are latches
    lappend v "// verilator lint_off SPECIFYIGN" "// verilator lint_off MULTITOP" "// verilator lint_off LATCH"
    foreach c $argv {
        set S [char::load_spec $c]
        set ins [char::inputs $S]; set outs [char::outputs $S]
        set L {}
        if {[llength [dict get $S arcs]]} {
            set p $char::root/cells/$c/${c}_$tt.lib
            if {![file exists $p]} { error "verilog: $p: missing (characterize $c first)" }
            set L [dict get [char::lib_parse [char::readfile $p]] $c]
        }
        lappend v "" "// $c: [dict get $S describe]" "`celldefine"
        set ports [concat $outs $ins]
        set pp [expr {[llength $ports] ? ", " : ""}]
        lappend v "module $c ([join $ports {, }]"
        lappend v "`ifdef USE_POWER_PINS"
        lappend v "  ${pp}VPWR, VGND, VPB, VNB"
        lappend v "`endif"
        lappend v ");"
        foreach o $outs { lappend v "  output $o;" }
        foreach i $ins { lappend v "  input $i;" }
        lappend v "`ifdef USE_POWER_PINS" "  inout VPWR, VGND, VPB, VNB;" "`endif"
        set checks [timing_checks $c $S]
        if {[dict get $S verilog] ne ""} {
            lappend v {*}[body_lines [dict get $S verilog]]
        } elseif {[llength [dict get $S domino]]} {
            lappend v {*}[domino_body $S]
        } else {
            foreach o $outs { lappend v "  assign $o = [out_expr $S $o];" }
        }
        if {[llength $checks]} {
            # a violated check makes the state unknown (simulation only: not
            # for synthesis or Verilator, where a second driver is an error)
            lappend v "  reg notifier;"
            if {[state_reg $S] ne ""} {
                lappend v "`ifndef SYNTHESIS" "`ifndef VERILATOR"
                lappend v "  always @(notifier) [state_reg $S] <= 1'bx;" "`endif" "`endif"
            }
        }
        if {[llength [dict get $S arcs]]} {
            lappend v "  specify"
            set seen [dict create]
            foreach a [dict get $S arcs] {
                if {[dict get $a caponly]} continue
                set from [dict get $a from]; set to [dict get $a to]
                set n [expr {[dict exists $seen $from,$to] ? [dict get $seen $from,$to] : 0}]
                dict set seen $from,$to [expr {$n+1}]
                if {$n > 0} continue
                set d {}
                foreach rf {rise fall} {
                    set k [list $to $from cell_$rf 0]
                    set mi [lsearch [dict get $S grid] 3]
                    lappend d [expr {[dict exists $L tables $k] ? [lindex [dict get $L tables $k] $mi $mi] : 0}]
                }
                set ty [dict get $a type]
                if {$ty in {rising_edge falling_edge} && [state_reg $S] ne ""} {
                    # edge-sensitive path; the data source is the state's next value
                    set e [expr {$ty eq "rising_edge" ? "posedge" : "negedge"}]
                    lappend v "    ($e $from => ($to : [state_source $S])) = ([join $d {, }]);"
                } else {
                    # no polarity: Yosys's read_verilog rejects +=> and -=>
                    lappend v "    ($from => $to) = ([join $d {, }]);"
                }
            }
            # the timing checks are for simulators: Yosys's read_verilog
            # -specify knows no $width and reads a $setup/$hold/$recovery's
            # notifier as a second limit ("T_LIMIT2_MIN with non-constant
            # value"); it keeps the path delays above
            if {[llength $checks]} { lappend v "`ifndef YOSYS" {*}$checks "`endif" }
            lappend v "  endspecify"
        }
        lappend v "endmodule" "`endcelldefine"
    }
    char::writefile $out "[join $v \n]\n"
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
