# dor4_1: footed domino OR4 with keeper and static output inverter.
# OpenSTA model (reports/char_notes.md): X has no Boolean function (CLK&f
# would lie: an input falling during evaluation does not lower X);
#   CLK -> X rising_edge (evaluation, X rises, A high) and falling_edge
#            (precharge, X falls), measured as one arc;
#   A..D -> X positive_unate, rise only: an input rising while CLK is high
#            discharges DYN; an input falling cannot raise DYN again, so there
#            is no fall arc (X falls only through CLK);
#   each input's timing windows to CLK (setup/hold to both CLK edges),
#            measured by char/window.tcl.
describe "Footed domino OR4: CLK low precharges (X = 0); CLK high evaluates X = A|B|C|D."
footprint dor4
drive 1
grid {0 2 3 4 6}
nearest_hd sky130_fd_sc_hd__or4_1
input CLK -clock 1
foreach p {A B C D} { input $p }
output X -function none
domino CLK X -eval "A|B|C|D"
arc CLK X positive_unate -when {A 1}
arc A X positive_unate -stim {CLK 011 A 001}
# each input measured on its own: copied from A (-like A), C and D at ff_n40C
# at the slowest slew were 1.7 ps (20 %) slower than A's table said
foreach p {B C D} { arc $p X positive_unate -stim [list CLK 011 $p 001] }
# vectors: every data word is set with CLK low, then evaluated with CLK high
set v {}
for {set k 0} {$k < 16} {incr k} {
    set d {}
    foreach p {A B C D} b [split [format %04b $k] ""] { lappend d $p $b }
    lappend v [concat CLK 0 $d] [concat CLK 1 $d]
}
vectors $v
