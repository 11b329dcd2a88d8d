# dmux4_2: footed domino 4:1 read mux, one-hot selects, drive 2.
# CLK -> X rising_edge / falling_edge (D0 = S0 = 1); Dk -> X and Sk -> X
# positive_unate, rise only, with the other of the pair high; no function on
# X; the windows of D0 and S0 to CLK measured (the others take theirs).
describe "Footed domino 4:1 mux, drive 2: CLK high evaluates X = D0&S0 | D1&S1 | D2&S2 | D3&S3 (S one-hot)."
footprint dmux4
drive 2
grid {0 2 3 4 6}
nearest_hd sky130_fd_sc_hd__mux4_1
input CLK -clock 1
foreach k {0 1 2 3} { input D$k }
foreach k {0 1 2 3} { input S$k }
output X -function none
domino CLK X -eval "(D0&S0)|(D1&S1)|(D2&S2)|(D3&S3)"
arc CLK X positive_unate -when {D0 1 S0 1}
foreach k {0 1 2 3} {
    set like [expr {$k ? {-like D0} : {}}]
    arc D$k X positive_unate -stim [list CLK 011 D$k 001] -when [list S$k 1] {*}$like
    set like [expr {$k ? {-like S0} : {}}]
    arc S$k X positive_unate -stim [list CLK 011 S$k 001] -when [list D$k 1] {*}$like
}
# vectors: each select with its data 0 then 1, and no select
set v {}
foreach k {0 1 2 3} {
    foreach b {0 1} {
        set d {}
        foreach j {0 1 2 3} { lappend d D$j [expr {$j == $k ? $b : 1 - $b}] }
        foreach j {0 1 2 3} { lappend d S$j [expr {$j == $k}] }
        lappend v [concat CLK 0 $d] [concat CLK 1 $d]
    }
}
set d {D0 1 D1 1 D2 1 D3 1 S0 0 S1 0 S2 0 S3 0}
lappend v [concat CLK 0 $d] [concat CLK 1 $d]
vectors $v
