# dand4_1: footed domino AND4 (series stack).  CLK -> X rising_edge /
# falling_edge with A..D high (evaluate rise, precharge fall); each input -> X
# positive_unate, rise only, with the other three high (the input arriving
# last); no function on X; each input's windows to CLK measured (its own
# position in the stack).
describe "Footed domino AND4: CLK low precharges (X = 0); CLK high evaluates X = A&B&C&D."
footprint dand4
drive 1
grid {0 2 3 4 6}
input CLK -clock 1
foreach p {A B C D} { input $p }
output X -function none
domino CLK X -eval "A&B&C&D"
arc CLK X positive_unate -when {A 1 B 1 C 1 D 1}
foreach p {A B C D} {
    set w {A 1 B 1 C 1 D 1}; dict unset w $p
    arc $p X positive_unate -stim [list CLK 011 $p 001] -when $w
}
set v {}
for {set k 0} {$k < 16} {incr k} {
    set d {}
    foreach p {A B C D} b [split [format %04b $k] ""] { lappend d $p $b }
    lappend v [concat CLK 0 $d] [concat CLK 1 $d]
}
vectors $v
