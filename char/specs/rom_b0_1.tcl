# rom_b0_1: ROM bit programmed 0 -- WL high pulls the precharged BL low;
# open drain: function 0, three_state !WL (released while WL is low).
describe "ROM bit, programmed 0: BL (precharged) is pulled low while WL is high."
footprint rom_b
drive 1
grid {0 2 3 4 6}
phase 4
input WL
output BL -function "0" -three_state "!WL"
arc WL BL negative_unate -type three_state_enable -stim {WL 001} -pull {BL up 100} -measure {2 fall}
vectors { {WL 0 @BL 1} {WL 0} {WL 1} {WL 0 @BL 1} {WL 0} }
