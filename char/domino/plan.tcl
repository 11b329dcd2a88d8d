# What the domino benches run: corners, sweeps, the clock they are judged
# against.  Read by char/domino/run.tcl and tests/domino.test.tcl.
source [file join [file dirname [file normalize [info script]]] .. corners.tcl]
namespace eval plan {
    # corner: model section, temperature (C), supply (V).  tt, ss and ff are
    # signoff corners of char::corners (char/corners.tcl), read by name;
    # `hold` is a stress corner beyond signoff (ff models at 125 C: more
    # leakage against the keeper than ff_100C_1v95 or tt_100C_1v80, which it
    # bounds for the keeper, hold and noise-margin figures)
    variable corners {}
    foreach {k sign} {tt tt_025C_1v80 ss ss_100C_1v60 ff ff_n40C_1v95} {
        set C [dict get $::char::corners $sign]
        dict set corners $k [list lib [dict get $C model] temp [dict get $C temp] vdd [dict get $C vdd] signoff $sign]
    }
    dict set corners hold {lib ff temp 125 vdd 1.95 signoff -}
    unset k sign C
    # target clock 1 GHz, 50 % duty: the evaluation window is 0.5 ns; the
    # leakage hold keeps CLK high for 10 ns (20 windows)
    variable period 1.0e-9
    variable window 0.5e-9
    variable hold 10.0e-9
    # the leakage hold passes while X stays below this fraction of VDD (the
    # report's "X stays low", checked again by tests/domino.test.tcl)
    variable x_low 0.1
    # the comparison beside the hd cells runs at a 4 ns period (see bench.tcl)
    variable cmp_period 4.0e-9
    # ideal input ramps (0-100 %) of the delay-target sweep beside or4_1
    variable ramps {20e-12 50e-12 100e-12 200e-12 400e-12}
    # keeper widths (dor4_1 layout variants), series-stack widths (dand4_1 variants)
    variable keeper_w {0.63 0.84 1.05 1.26 1.68 2.10}
    variable stack_w {0.63 0.75 0.90 1.05 1.30}
    # output load on X (F) and the input driver (an inverter, W um) for every bench
    variable cload 10e-15
    variable drv_wn 1.30
    variable drv_wp 2.00
    # cells beside the kit
    variable hd {sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__mux4_1}
    variable domino {dor4_1 dor8_2 dor16_4 dand4_1 dmux4_2}
    proc kname {w} { return [format dk_w%03d [expr {round($w*100)}]] }
    proc sname {w} { return [format ds_w%03d [expr {round($w*100)}]] }
}
