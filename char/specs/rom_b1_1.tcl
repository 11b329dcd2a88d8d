# rom_b1_1: ROM bit programmed 1 -- no path to VGND: BL is never driven (Liberty
# three_state "1", no function; the line keeps its precharge).
describe "ROM bit, programmed 1: the access device has no source contact; BL stays high."
footprint rom_b
drive 1
grid {0 2 3 4 6}
phase 4
input WL
output BL -function none -three_state "1"
pincap WL -pull {BL up 111}
vectors { {WL 0 @BL 1} {WL 0} {WL 1} {WL 0 @BL 1} {WL 1} }
