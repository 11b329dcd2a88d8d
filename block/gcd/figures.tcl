# OpenROAD on a routed ORFS result, one Liberty corner per run: timing with the
# routed parasitics (ORFS's 6_final.spef, OpenRCX), power, and the figures of
# the block.
#   openroad -exit -no_init block/gcd/figures.tcl   with
#   NL_RESULTS  ORFS results folder (6_final.odb .sdc .spef)
#   NL_LIB      the corner's Liberty      NL_CORNER  its name (tt | ss)
#   NL_OUT      output folder             NL_POWER_PERIOD  clock period (ns) for report_power
#   NL_NETLIST  1: also write NL_OUT/<top>.v with power pins and every cell (for LVS)
#   NL_SDC, NL_STEP_PS  (optional) search the shortest closing period of the
#               routed block: our SDC at each period, grid NL_STEP_PS ps
# Prints "FIG key value" lines; the caller (block/gcd/flow.tcl) files them.
foreach v {NL_RESULTS NL_LIB NL_CORNER NL_OUT NL_POWER_PERIOD} {
    if {![info exists env($v)]} { puts stderr "figures: $v not set"; exit 2 }
}
set r $env(NL_RESULTS)
foreach f [list $r/6_final.odb $r/6_final.sdc $r/6_final.spef $env(NL_LIB)] {
    if {![file exists $f]} { puts stderr "figures: $f: missing"; exit 2 }
}
set c $env(NL_CORNER)
read_liberty $env(NL_LIB)
read_db $r/6_final.odb
read_sdc $r/6_final.sdc
read_spef $r/6_final.spef
# a clock on a port is propagated (the routed clock tree); a virtual one is ideal
proc propagate {} {
    foreach clk [all_clocks] { if {[llength [get_property $clk sources]]} { set_propagated_clock $clk } }
}
propagate
set block [ord::get_db_block]
set top [$block getName]

proc grab {cmd pat} {
    sta::redirect_string_begin
    uplevel 1 $cmd
    set s [sta::redirect_string_end]
    if {![regexp $pat $s -> v]} { puts stderr "figures: cannot read '$cmd': $s"; exit 1 }
    return $v
}
set num {(-?[0-9.]+(?:e[-+]?[0-9]+)?|INF|-INF)}
puts "FIG wns_$c [grab {report_worst_slack -max -digits 4} "worst slack max $num"]"
puts "FIG whs_$c [grab {report_worst_slack -min -digits 4} "worst slack min $num"]"
puts "FIG tns_$c [grab {report_tns -digits 4} "tns max $num"]"
report_checks -path_delay max -fields {slew cap input_pins} -digits 3 > $env(NL_OUT)/sta_$c.rpt
report_checks -path_delay min -digits 3 >> $env(NL_OUT)/sta_$c.rpt
report_check_types -max_slew -max_capacitance -violators >> $env(NL_OUT)/sta_$c.rpt
# signal drivers the SPEF left without parasitics (power nets and drivers
# without a net aside)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
set unann 0; set in 0
foreach l [split $ann \n] {
    if {[regexp {^Found \d+ unannotated drivers} $l]} { set in 1; continue }
    if {[regexp {^Found} $l]} { set in 0; continue }
    set d [string trim $l]
    if {!$in || $d in {"" VPWR VGND VDD VSS}} continue
    # a driver with no net (CTS's dummy clock loads, clkload*) drives no wire
    set n [get_nets -quiet -of_objects [get_pins -quiet $d]]
    if {$n eq "" || $n eq "NULL"} continue
    incr unann
}
puts "FIG unannotated_$c $unann"

# The shortest clock period at which this routed block closes at this corner
# (setup and hold slack >= 0): our SDC (NL_SDC, its 'set clk_period' line
# replaced) sourced at each period tried, bisection on a grid of NL_STEP_PS;
# the block and its parasitics stay as routed.
proc constrain {p} {
    set f [open $::env(NL_SDC)]; set t [read $f]; close $f
    if {![regsub -line {^set clk_period \S+$} $t "set clk_period $p" t]} { puts stderr "figures: $::env(NL_SDC): no 'set clk_period' line"; exit 2 }
    eval $t
    propagate
}
proc closes_at {p} {
    constrain $p
    expr {[sta::worst_slack_cmd max] >= 0 && [sta::worst_slack_cmd min] >= 0}
}
# NL_CHECK_PERIODS: only tell whether the block closes at each of these periods
if {[info exists env(NL_SDC)] && [info exists env(NL_CHECK_PERIODS)]} {
    foreach p $env(NL_CHECK_PERIODS) { puts "FIG closes_${c}_$p [closes_at $p]" }
    puts "FIG done $c"
    exit 0
}
if {[info exists env(NL_SDC)]} {
    set step [expr {$env(NL_STEP_PS) / 1000.0}]
    # a closing upper bound: double from the run's own period
    set hi [expr {$step * ceil([get_property [lindex [all_clocks] 0] period] / $step)}]
    set lo 0.0
    constrain $hi
    if {[sta::worst_slack_cmd min] < 0} {
        # hold fails whatever the period (same-edge checks): it never closes
        puts "FIG pmin_$c none"
        set hi ""
    }
    while {$hi ne "" && ![closes_at $hi]} { set lo $hi; set hi [expr {2 * $hi}]; if {$hi > 1000} { puts stderr "figures: no closing period below 1 us"; exit 1 } }
    while {$hi ne "" && $hi - $lo > $step * 1.5} {
        set mid [expr {$step * round(($lo + $hi) / 2.0 / $step)}]
        if {[closes_at $mid]} { set hi $mid } else { set lo $mid }
    }
    if {$hi ne ""} {
        puts [format "FIG pmin_%s %.2f" $c $hi]
        constrain $hi
    }
    sta::redirect_string_begin
    report_checks -path_delay max -digits 3
    set rpt [sta::redirect_string_end]
    set f [open $env(NL_OUT)/sta_${c}_pmin.rpt w]; puts $f $rpt; close $f
}

# power at the common clock: the clock redefined on the same port, the routed
# design unchanged; OpenROAD's default activities
set clk [lindex [all_clocks] 0]
set src [get_property $clk sources]
if {[llength $src]} {
    create_clock -name [get_property $clk name] -period $env(NL_POWER_PERIOD) $src
} else {
    create_clock -name [get_property $clk name] -period $env(NL_POWER_PERIOD)
}
propagate
sta::redirect_string_begin
report_power
set pw [sta::redirect_string_end]
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $pw -> pint psw pleak ptot]} {
    puts stderr "figures: cannot read report_power: $pw"; exit 1
}
set f [open $env(NL_OUT)/power_$c.rpt w]; puts $f $pw; close $f
puts "FIG power_w_$c $ptot"
puts "FIG leakage_w_$c $pleak"

if {$c eq "tt"} {
    set dbu [$block getDbUnitsPerMicron]
    set die [$block getDieArea]
    puts [format "FIG die_um %.2f %.2f" [expr {[$die dx]/double($dbu)}] [expr {[$die dy]/double($dbu)}]]
    set logic 0.0; set n 0; set masters {}
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        lappend masters [$m getName]
        # filler, tap and decap cells hold no logic: not counted
        if {[$m getType] in {CORE_SPACER CORE_WELLTAP} || [$m isFiller]} continue
        if {[string match *decap* [$m getName]]} continue
        incr n
        set logic [expr {$logic + [$m getWidth] * double([$m getHeight]) / ($dbu * $dbu)}]
    }
    puts [format "FIG cell_area_um2 %.1f" $logic]
    puts "FIG instances $n"
    puts "FIG masters [lsort -unique $masters]"
    if {[info exists env(NL_NETLIST)] && $env(NL_NETLIST)} {
        write_verilog -include_pwr_gnd $env(NL_OUT)/$top.v
        puts "FIG netlist $env(NL_OUT)/$top.v"
    }
}
puts "FIG done $c"
