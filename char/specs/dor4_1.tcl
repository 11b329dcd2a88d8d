# dor4_1: footed domino OR4 with keeper and static output inverter.
# OpenSTA model: X = CLK & (A|B|C|D) with
#   CLK -> X positive_unate: CLK rise evaluates (X rises, A high), CLK fall
#            precharges (X falls) -- both tables;
#   A..D -> X positive_unate, rise only: an input rising while CLK is high
#            discharges DYN; an input falling cannot raise DYN again, so there
#            is no fall arc (X falls only through CLK).
# Constraint the data inputs must meet (not yet in the Liberty, see
# reports/char_notes.md): an input may rise at any time but may fall only
# while CLK is low (after CLK falls, before the next CLK rise).
describe "Footed domino OR4: CLK low precharges (X = 0); CLK high evaluates X = A|B|C|D."
footprint dor4
drive 1
grid {0 2 3 4 6}
nearest_hd sky130_fd_sc_hd__or4_1
input CLK -clock 1
foreach p {A B C D} { input $p }
output X -function "CLK&(A|B|C|D)"
arc CLK X positive_unate -when {A 1}
arc A X positive_unate -stim {CLK 011 A 001}
foreach p {B C D} { arc $p X positive_unate -stim [list CLK 011 $p 001] -like A }
# vectors: every data word is set with CLK low, then evaluated with CLK high
set v {}
for {set k 0} {$k < 16} {incr k} {
    set d {}
    foreach p {A B C D} b [split [format %04b $k] ""] { lappend d $p $b }
    lappend v [concat CLK 0 $d] [concat CLK 1 $d]
}
vectors $v
