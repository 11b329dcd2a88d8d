# gcd (and the gcd_step bring-up design): one clock on port clk, or a virtual
# clock where the design has none; inputs and outputs at 20 % of the period.
# block/gcd/flow.tcl writes a copy per run with the period it tries.
set clk_period 2.0
set clk_io_pct 20
set clk_port [get_ports -quiet clk]
if {[llength $clk_port]} {
    create_clock -name core_clock -period $clk_period $clk_port
} else {
    create_clock -name core_clock -period $clk_period
}
set_input_delay [expr {$clk_period * $clk_io_pct / 100.0}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct / 100.0}] -clock core_clock [all_outputs]
