# Array cells after extraction: tt

Corner tt: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, 25 C, VDD 1.80 V.
Netlists: Magic extraction with R and coupling C (flow/extract.tcl settings).
Command: `tclsh char/array/array_char.tcl tt` (decks in build/char/array/tt/).
Bench sources ramp 0-100 % in 100 ps.

## lat_we_1 + rfrd_1 array (arr_lat_4x4)

Each word written through D/WE (1 ns WE pulse), then read back through rfrd_1: RBL
precharged by a bench pfet (W 2.00), RWL high for 0.5 ns, RBL sensed at RWL's fall;
a bit reads 1 when RBL is below VDD/2 there (a sense inverter's trip point).

| row | written | read |
|---|---|---|
| 0 | 1010 | 1010 |
| 1 | 1101 | 1101 |
| 2 | 1100 | 1100 |
| 3 | 0011 | 0011 |

Read bit line swing (VDD - RBL) reached by a 1 within the window: **1.800 V** (worst bit;
required: at least 0.6 VDD = 1.08 V); droop under a 0: -0.085 V
(required: at most 0.25 VDD = 0.45 V). RWL to RBL at VDD/2 (worst bit): 85.0 ps.
Read-back: pass.

## cam_bit_1 + cam_ml_2 array (arr_cam_4x4)

Words written: 1010, 1101, 1100, 0011 (rows 0-3). Each search: ML precharged
(PCH_N low) with SL and SL_N low, then the key on SL/SL_N for 1 ns; MATCH sampled at the end.

| key | expected MATCH, rows 0..3 | MATCH, rows 0..3 |
|---|---|---|
| 1100 | 0010 | 0010 |
| 0111 | 0000 | 0000 |

Match line swing (VDD - ML) reached by a row with a single mismatching bit: **1.800 V**
(required: at least 0.6 VDD); droop of the hit row: 0.005 V (required: at most 0.25 VDD);
key to MATCH falling (single-bit miss, worst): 249.8 ps.
Search result: pass.

## ROM array (arr_rom_4x4, rom_b0_1 and rom_b1_1 mixed)

BL precharged (bench pfet W 2.00), WL high 0.5 ns, BL sensed at WL's fall: a 0 bit must
pull BL below VDD/2 (a sense inverter's trip point), a 1 bit must leave it above.

| row | programmed | read |
|---|---|---|
| 0 | 0110 | 0110 |
| 1 | 1001 | 1001 |
| 2 | 0011 | 0011 |
| 3 | 1100 | 1100 |

Bit line swing (VDD - BL) reached by a 0 bit: **1.800 V** (required: at least 0.6 VDD);
droop under a 1 bit: 0.069 V (required: at most 0.25 VDD; the floating source of
rom_b1_1 starts discharged here, the worst case, and shares its charge with BL).
WL to BL at VDD/2 (worst 0 bit): 59.8 ps. Read: pass.

## lat_we_1 beside sky130_fd_sc_hd dlxtp_1

Both extracted (Magic, R+C), in one ngspice session, same input ramp, load 5 fF on Q.
Energy: everything the DUT's own supply, D and enable sources deliver over the event.
Setup/hold: ngspice bisects the D edge offset from the enable's fall on [-0.2, 0.4] ns
(8 runs, 2.3 ps resolution); the value is taken (setup) or kept (hold) as seen
1.5 ns after the edge; worst of rising and falling D.

| | lat_we_1 | dlxtp_1 |
|---|---|---|
| D->Q rise (ps) | 131.1 | 363.0 |
| D->Q fall (ps) | 208.3 | 260.0 |
| enable->Q rise (ps) | 136.3 | 344.6 |
| enable->Q fall (ps) | 204.9 | 298.2 |
| setup (ps) | 116 | 187 |
| hold (ps) | -83 | -31 |
| energy, D toggle while transparent, rise (fJ) | 69.37 | 40.67 |
| energy, D toggle while transparent, fall (fJ) | 48.15 | 25.36 |
| energy, write cycle storing 1 (fJ) | 70.51 | 64.58 |
| energy, write cycle storing 0 (fJ) | 48.33 | 49.55 |
| area (um2) | 22.52 | 15.01 |

## cam_bit_1 beside sky130_fd_sc_hd xnor2_1

cam_bit_1 stores 0; its ML (load 5 fF) is precharged by a bench pfet (W 1.00) and falls
when SL rises (a mismatch). xnor2_1: B = 0, A follows SL, Y (load 5 fF) falls when A rises.
Energy per compare cycle (one output fall and one rise): every source of the DUT, including
the precharge supply for the CAM bit. cam_bit_1's area includes its storage; xnor2_1 has none.

| | cam_bit_1 | xnor2_1 |
|---|---|---|
| search/input rise to output fall (ps) | 50.5 | 88.2 |
| input fall to output rise (ps) | precharge | 194.7 |
| energy per compare cycle (fJ) | 25.59 | 33.02 |
| area (um2) | 30.03 | 8.76 |

