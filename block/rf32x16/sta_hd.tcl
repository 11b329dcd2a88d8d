# OpenSTA on the routed sky130_fd_sc_hd comparison array, one corner per run.
#   sta -no_init -exit block/rf32x16/sta_hd.tcl    with
#   NL_LIB (hd Liberty of the corner)  NL_CORNER  NL_DIR (folder of <top>_sig.v,
#   <top>.spef)  NL_TOP (hd<W>x<B>)
# Prints
#   HDSTA <corner> read_access <ns> write <ns> clk_to_gate <ns> leak_uw <uW> power_uw <uW>
# read_access: RA -> Q (the static mux tree, worst path); write: CLK -> a
# latch's GATE (clock through and2 + and4, propagated) + GATE -> Q of the
# latch, worst latch; leakage and power from report_power (Liberty leakage;
# switching power vectorless at a 10 ns CLK, inputs toggling 10 % per cycle).
foreach v {NL_LIB NL_CORNER NL_DIR NL_TOP} { if {![info exists env($v)]} { puts stderr "sta_hd: $v not set"; exit 2 } }
set top $env(NL_TOP); set d $env(NL_DIR)
foreach f [list $env(NL_LIB) $d/${top}_sig.v $d/$top.spef] { if {![file exists $f]} { puts stderr "sta_hd: $f: missing"; exit 2 } }
read_liberty $env(NL_LIB)
read_verilog $d/${top}_sig.v
link_design $top
read_spef $d/$top.spef
create_clock -name CLK -period 10 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock CLK [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0 -clock CLK [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.010 [all_outputs]
proc path_arrival {args} {
    set p [lindex [find_timing_paths -path_delay max {*}$args] 0]
    if {$p eq ""} { return "" }
    # output delay 0 against a 10 ns clock with ideal port timing: arrival = 10 - slack
    return [expr {10.0 - [get_property $p slack]}]
}
set ra [path_arrival -from [get_ports RA*] -to [get_ports Q*]]
# latches: worst CLK -> GATE latency + GATE -> Q, over every latch
set wmax 0.0; set gmax 0.0
foreach inst [get_cells bit*] {
    set g [get_pins [get_full_name $inst]/GATE]
    set q [get_pins [get_full_name $inst]/Q]
    set ag [get_property $g arrival_max_rise]
    set aq [expr {max([get_property $q arrival_max_rise], [get_property $q arrival_max_fall])}]
    if {$ag ne "" && $ag > $gmax} { set gmax $ag }
    if {$aq ne "" && $aq > $wmax} { set wmax $aq }
}
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports CLK] -activity 2.0
sta::redirect_string_begin
report_power
set pw [sta::redirect_string_end]
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $pw -> pint psw pleak ptot]} { puts stderr "sta_hd: cannot read report_power:\n$pw"; exit 1 }
puts [format "HDSTA %s read_access %.3f write %.3f clk_to_gate %.3f leak_uw %.3f power_uw %.1f" \
    $env(NL_CORNER) $ra $wmax $gmax [expr {$pleak*1e6}] [expr {$ptot*1e6}]]
