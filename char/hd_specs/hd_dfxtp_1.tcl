describe "sky130_fd_sc_hd__dfxtp_1"
drive 1
grid {0 2 3 4 6}
phase 4
input CLK -clock 1
input D
output Q -function "IQ"
ff IQ IQN -clocked_on CLK -next_state D
arc CLK Q non_unate -type rising_edge -stim {CLK 0101010 D 0011000} -measure {3 rise 5 fall}
pincap D -when {CLK 0}
setup_hold D -related CLK -edge rising -out Q
min_pulse CLK high -out Q
min_pulse CLK low -out Q
tmax 20
