# dor4_1 sizing and layout variants for the delay / area / energy frontier
# (issue 17), read by char/domino/pareto.tcl:
#   tclsh char/domino/pareto.tcl -jobs 2 dor4_1 or4_1 char/reports/dor4_pareto.md char/domino/dor4_variants.tcl
# Label: nfp<PDN fingers per input>_c<CLK stripes: footer + precharge>_i<inverter
# fingers>[n<fingers with an nfet>]_lk<keeper L x100>; every variant has PDN
# nfets 1.40 (the tallest the template holds), footer 1.40 and precharge 0.63 per
# CLK stripe, keeper W 0.63, inverter nfet 0.63 / pfet 2.10 per finger.
set variants {}
foreach {nfp nclk nfi nni lk} {
    2 3 2 2 0.15
    2 3 2 2 0.30
    2 4 2 2 0.30
    2 2 2 2 0.30
    2 3 1 1 0.15
    2 3 2 1 0.30
    2 4 2 1 0.30
    2 2 2 1 0.30
    2 3 3 1 0.30
    1 3 2 2 0.30
    1 2 2 1 0.30
    1 2 1 1 0.30
    1 1 2 1 0.30
    1 1 1 1 0.30
    1 1 1 1 0.15
} {
    set l [format "nfp%d_c%d_i%d%s_lk%02d" $nfp $nclk $nfi [expr {$nni < $nfi ? "n$nni" : ""}] [expr {round($lk*100)}]]
    lappend variants [list $l "nl::cell_domino %s {kind or in {A B C D} nfp $nfp wn 1.40 wf 1.40 nclk $nclk wpre 0.63 wk 0.63 lk $lk nfi $nfi nni $nni wni 0.63 wpi 2.10}"]
}
