# seq_dff: spec of the test flip-flop tests/cases/seq_dff.cdl (a test input of
# char/seq.tcl, characterized on its schematic; not a library cell).
describe "Test D flip-flop: Q takes D at the rising CK edge; RN low clears it."
footprint seq_dff
drive 1
grid {0 3 6}
phase 4
input CK -clock 1
input D
input RN
output Q -function "IQ"
ff IQ IQN -clocked_on CK -next_state D -clear !RN
# capture 0 (phase 1), D up, CK rises (Q rises), D down, CK rises (Q falls)
arc CK Q non_unate -type rising_edge -stim {CK 0101010 D 0011000 RN 1111111} -measure {3 rise 5 fall}
setup_hold D -related CK -edge rising -out Q -when {RN 1}
recovery_removal RN -related CK -edge rising -out Q -active 0 -state 0
min_pulse CK high -out Q -when {RN 1}
min_pulse CK low -out Q -when {RN 1}
