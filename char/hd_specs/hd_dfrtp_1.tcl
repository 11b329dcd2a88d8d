describe "sky130_fd_sc_hd__dfrtp_1"
drive 1
grid {0 2 3 4 6}
phase 6
input CLK -clock 1
input D
input RESET_B
output Q -function "IQ"
ff IQ IQN -clocked_on CLK -next_state D -clear !RESET_B
arc CLK Q non_unate -type rising_edge -stim {CLK 0101010 D 0011000 RESET_B 1} -measure {3 rise 5 fall}
arc RESET_B Q positive_unate -type clear -stim {CLK 01000 D 1 RESET_B 11101} -measure {3 fall}
pincap D -when {CLK 0 RESET_B 1}
setup_hold D -related CLK -edge rising -out Q -when {RESET_B 1}
recovery_removal RESET_B -related CLK -edge rising -out Q -active 0 -state 0
min_pulse CLK high -out Q -when {RESET_B 1}
min_pulse CLK low -out Q -when {RESET_B 1}
min_pulse RESET_B low -out Q
tmax 20
