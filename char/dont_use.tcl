# The one list of cells that a synthesizer or a resizer must not pick on its
# own: the Liberty writer (char/liberty.tcl) gives each `dont_use : true` with
# the reason as a comment beside it, and no other cell gets the flag.  Yosys
# (abc -liberty, dfflibmap) and OpenROAD's resizer read the flag; a cell
# listed here is placed by a generator or named by a designer.
#
# Not listed, as in sky130_fd_sc_hd: tiehi/tielo (mapped on purpose by
# hilomap / insert_tiecells) and diode_2 (no function; antenna repair finds it
# by its LEF class).
#
# lat_we_1 is listed (issue 23): its write is ratioed (the pass device joins D
# to the storage node while WE is high), so D's driver must hold D against the
# stored value: with inv_1 on D no WE pulse writes a 1 (D pulled to 0.35 V at
# tt; char/latch_write.tcl, reports/latch_write.md), with buf_4 it writes.  A
# mapper would drive D from any cell, and no Liberty attribute bounds a
# driver's strength, so the cell is kept from synthesis and the resizer; a
# design that places it names its D driver, which char/drivers.tcl holds to
# the spec's `driver` (the macro's column write drivers are buf_4).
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
        lat_we_1 "latch bit with a ratioed write: D needs a driver as strong as buf_4 (inv_1 cannot write a 1); placed by array generators, its D driver checked by char/drivers.tcl"
        cam_bit_1 "CAM bit: a latch whose output only pulls a precharged match line low"
        cam_ml_2 "match-line sense: precharges and keeps ML, which the CAM bits pull low; built into arrays"
        tap     "well tap: placed by the tapcell step"
        fill_1  "filler: placed by the filler step"
        fill_2  "filler: placed by the filler step"
        fill_4  "filler: placed by the filler step"
        decap_4 "decoupling capacitor: placed by the filler step"
    }
}
