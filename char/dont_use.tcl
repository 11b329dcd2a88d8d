# The one list of cells that a synthesizer or a resizer must not pick on its
# own: the Liberty writer (char/liberty.tcl) gives each `dont_use : true` with
# the reason as a comment beside it, and no other cell gets the flag.  Yosys
# (abc -liberty, dfflibmap) and OpenROAD's resizer read the flag; a cell
# listed here is placed by a generator or named by a designer.
#
# Not listed, as in sky130_fd_sc_hd: tiehi/tielo (mapped on purpose by
# hilomap / insert_tiecells), diode_2 (no function; antenna repair finds it
# by its LEF class) and lat_we_1 (the library's latch: dfflibmap honours
# dont_use, and latch RTL must map onto it; its write needs are constraints).
namespace eval char {
    variable dont_use {
        dor4_1  "domino: CLK must be a clock and the inputs must only rise while CLK is high; a mapper would drive CLK with data"
        dor8_2  "domino: CLK must be a clock and the inputs must only rise while CLK is high; a mapper would drive CLK with data"
        dor16_4 "domino: CLK must be a clock and the inputs must only rise while CLK is high; a mapper would drive CLK with data"
        dand4_1 "domino: CLK must be a clock and the inputs must only rise while CLK is high; a mapper would drive CLK with data"
        dmux4_2 "domino: CLK must be a clock, the selects one-hot and the inputs must only rise while CLK is high"
        pch_4   "precharge header of a shared dynamic line; it only pulls up while CLK is low"
        rfrd_1  "read port: pulls a precharged bit line low, never drives it high"
        rom_b0_1 "ROM bit: pulls a precharged bit line low, never drives it high"
        rom_b1_1 "ROM bit: never drives its bit line"
        cam_bit_1 "CAM bit: a latch whose output only pulls a precharged match line low"
        cam_ml_2 "match-line sense: precharges and keeps ML, which the CAM bits pull low; built into arrays"
        tap     "well tap: placed by the tapcell step"
        fill_1  "filler: placed by the filler step"
        fill_2  "filler: placed by the filler step"
        fill_4  "filler: placed by the filler step"
        decap_4 "decoupling capacitor: placed by the filler step"
    }
}
