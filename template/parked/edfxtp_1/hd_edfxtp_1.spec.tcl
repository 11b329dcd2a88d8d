describe "sky130_fd_sc_hd__edfxtp_1"
drive 1
grid {0 2 3 4 6}
phase 4
input CLK -clock 1
input D
input DE
output Q -function "IQ"
ff IQ IQN -clocked_on CLK -next_state "(D&DE)|(IQ&!DE)"
arc CLK Q non_unate -type rising_edge -stim {CLK 0101010 D 0011000 DE 1} -measure {3 rise 5 fall}
pincap D -when {CLK 0 DE 1}
pincap DE -when {CLK 0 D 0}
setup_hold D -related CLK -edge rising -out Q -when {DE 1}
setup_hold DE -related CLK -edge rising -out Q -when {D 1} -prior {DE 1 D 0}
min_pulse CLK high -out Q -when {DE 1}
min_pulse CLK low -out Q -when {DE 1}
tmax 20
