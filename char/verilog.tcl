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
#   - the Liberty's constraints become $setuphold checks (the latch's data to
#     its enable, the domino inputs' windows to CLK).
# Specify paths carry no polarity ((A => X)): Yosys read_verilog rejects
# "+=>"; Verilator ignores specify blocks (SPECIFYIGN switched off for it).
set here [file dirname [file normalize [info script]]]
source $here/char.tcl
source $here/libcmp.tcl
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

# the Liberty's constraints as timing checks: latch data to the enable's
# fall, domino data windows to both CLK edges (setup and hold of one edge in
# one $setuphold; the groups are read in the order the writer puts them)
proc timing_checks {S L} {
    set r {}
    set tbl [expr {[dict exists $L tables] ? [dict get $L tables] : {}}]
    if {[llength [dict get $S latch]]} {
        lassign [dict get $S latch] - - en d
        foreach de {rise fall} e {posedge negedge} {
            set su [list $d $en ${de}_constraint 0]; set ho [list $d $en ${de}_constraint 1]
            if {[dict exists $tbl $su] && [dict exists $tbl $ho]} {
                lappend r "    \$setuphold(negedge $en, $e $d, [lindex [dict get $tbl $su] 0 0], [lindex [dict get $tbl $ho] 0 0]);"
            }
        }
    }
    if {[llength [dict get $S domino]]} {
        set clk [lindex [dict get $S domino] 0]
        foreach p [char::inputs $S] {
            foreach ce {posedge negedge} de {fall rise} e {negedge posedge} {
                set su [list $p $clk ${de}_constraint 0]; set ho [list $p $clk ${de}_constraint 1]
                if {[dict exists $tbl $su] && [dict exists $tbl $ho]} {
                    lappend r "    \$setuphold($ce $clk, $e $p, [lindex [dict get $tbl $su] 0 0], [lindex [dict get $tbl $ho] 0 0]);"
                }
            }
        }
    }
    return $r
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
        if {[dict get $S verilog] ne ""} {
            lappend v {*}[body_lines [dict get $S verilog]]
        } elseif {[llength [dict get $S domino]]} {
            lappend v {*}[domino_body $S]
        } else {
            foreach o $outs { lappend v "  assign $o = [out_expr $S $o];" }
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
                lappend v "    ($from => $to) = ([join $d {, }]);"
            }
            lappend v {*}[timing_checks $S $L]
            lappend v "  endspecify"
        }
        lappend v "endmodule" "`endcelldefine"
    }
    char::writefile $out "[join $v \n]\n"
} err]} {
    puts stderr [lindex [split $err \n] 0]
    exit 1
}
