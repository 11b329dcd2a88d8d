# dor16_4: footed domino OR16, drive 4 (wide-OR read-out).  Modelled like dor4_1:
# CLK -> X rising_edge (evaluate) / falling_edge (precharge), each input -> X
# positive_unate rise only, no function on X; measured input windows to CLK.
describe "Footed domino OR16, drive 4: CLK low precharges (X = 0); CLK high evaluates X = A0|...|A15."
footprint dor16
drive 4
grid {0 2 3 4 6}
input CLK -clock 1
set ins {}
for {set i 0} {$i < 16} {incr i} { input A$i; lappend ins A$i }
output X -function none
domino CLK X -eval "[join $ins |]"
arc CLK X positive_unate -when {A0 1}
arc A0 X positive_unate -stim {CLK 011 A0 001}
foreach p [lrange $ins 1 end] { arc $p X positive_unate -stim [list CLK 011 $p 001] -like A0 }
# vectors: all low, each input alone, all high (each set with CLK low, then evaluated)
set words [list {}]
foreach p $ins { lappend words [list $p 1] }
lappend words [concat {*}[lmap p $ins {list $p 1}]]
set v {}
foreach w $words {
    set d {}
    foreach p $ins { lappend d $p [expr {[dict exists $w $p] ? 1 : 0}] }
    lappend v [concat CLK 0 $d] [concat CLK 1 $d]
}
vectors $v
