# Characterization notes (issue 6)

How the Liberty, Verilog and datasheets are made, what the numbers mean, and
what is not modelled yet. Code: `char/` (characterizer `char/char.tcl`, one
spec per cell in `char/specs/`), make targets in `mk/char.mk`, gates in
`tests/char.test.tcl`.

## The session

- One ngspice session per corner (`char/run.tcl CORNER DIR CELL...`). Each
  cell is its own circuit (`DIR/cell_<c>.cir`), loaded in turn with `source`:
  one `op` reads every leakage state of the cell, one `tran` every table point,
  written as a binary raw file and measured in Tcl (delay, 20-80 % transition,
  supply energy, input charge). Every table point, leakage state and
  pin-capacitance point is its own instance with its own supply source.
- Why this shape (measured on this machine): one `alter`+`tran` per point
  costs ~0.2 s of set-up each; ngspice `meas` took ~50 ms per statement (longer
  than the simulation); one circuit for the whole library makes every instance
  take the time steps of all the others up to the longest stop time (the
  domino and array cells alone ran over 40 min that way); one circuit per cell
  with the full `sky130.lib.spice` section costs ~5 s per load and each
  further `source` of it in the same session is slower than the last (4 loads
  took 106 s). The circuits therefore include only the FET parameters and
  `continuous/models_fet.spice` from the PDK (in place): 0.1 s per load, and
  the same numbers as the full section (identical op current and delay of
  inv_1). A circuit with another device (the kit's special_nfet in the hd
  latch of the comparison) gets the full section.
- Solver KLU, `trtol=1 reltol=1e-4`, 100 ps largest step: within 2 % of a
  2 ps-step run on every delay and transition of inv_1 and buf_16 (the
  default tolerances were up to 50 % off on fast output edges).
- Thresholds: delay 50 %-50 %, transition 20-80 % (slew_derate 1); the input
  is an ideal ramp whose 20-80 % time is the table index.

## Tables

- Input slew axis 0.01, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5 ns; load
  axis drive x 0.5, 1.29, 3.34, 8.66, 22.4, 58, 150 fF (`drive` in the spec:
  1 for inv_1, 16 for buf_16). max_capacitance is the last load,
  max_transition 1.5 ns. The domino and array cells use 5 x 5 of these points
  (`grid {0 2 3 4 6}`) to keep one corner's session short.
- Internal power: energy drawn from VPWR over the output edge's window, less
  the static current, less 1/2 C V^2 of the load (the switching part STA adds
  itself), so rise + fall = all that VPWR delivers over a cycle minus C V^2.
- Leakage: VPWR current of an `.op` per input state (every state up to 5
  inputs; above 5: all low, all high and each input alone high);
  cell_leakage_power is the mean of the states simulated. Latches start the
  `.op` from a stored 0 (`.nodeset`), or the loop can settle at its
  metastable point.
- Pin capacitance: charge drawn from the input source over the input edge at
  the table centre (0.1225 ns, middle load), over VDD; rise and fall
  separately (Miller effect included).
- Arcs declared `-like PIN` (the wide-OR and mux inputs after the first) take
  the tables of PIN's arc; `make test` re-simulates five points of every such
  arc at ss and ff (char/verify.tcl points) and holds the copy to 2 %.

## How the domino cells are modelled for OpenSTA

dor4_1, dor8_2, dor16_4, dand4_1, dmux4_2 (X = CLK & f(inputs)):

- CLK is a clock pin. CLK -> X is a combinational positive_unate arc with both
  tables: CLK rise evaluates (X rises, measured with the inputs that make f
  true), CLK fall precharges (X falls). A clock through this arc times the
  read-out as a pulse.
- Each data input -> X is positive_unate with rise tables only, measured with
  CLK already high (CLK 0-1-1, the input 0-0-1): an input rising during
  evaluation discharges DYN and raises X. A falling input cannot raise DYN
  again, so there is no fall arc; X falls only through CLK.
- Constraints between them (the Liberty does not hold them yet): an input may
  rise at any time but must not fall while CLK is high, i.e. a non-sequential
  hold check of the input's fall after CLK's fall and a setup of the input's
  fall before CLK's rise (so that no input is still falling when evaluation
  starts). They are not measured here; the domino bench
  (`make domino`, char/reports/domino_*.md) gives the evaluation window.
- pch_4 (precharge header): Z is three_state "CLK" with function 1; CLK -> Z
  is a three_state_enable arc with the rise tables (Z pulled up when CLK
  falls), measured with Z pulled low by an ideal switch beforehand.

## Latch and array cells

- lat_we_1: a Liberty latch (IQ, enable WE, data D), Q = IQ; D -> Q
  combinational positive_unate (transparent), WE -> Q rising_edge (rise with
  D = 1 stored, fall with D = 0). D has setup_falling and hold_falling checks
  to WE (scalar, data rise and fall): the D edge is swept against the falling
  WE in 20 ps steps from -300 to +300 ps (both slews 0.1225 ns), each offset its
  own instance in the same transient; the constraint is the smallest offset
  from which every larger one stores the new value (setup) or keeps the old
  one (hold). tt: setup 140 / 180 ps, hold -120 / -160 ps (data rise / fall).
  Not a slew table, and no delay-pushout criterion (capture only).
- cam_bit_1: the same latch; ML = !((SL & IQN) | (SL_N & IQ)). rfrd_1,
  rom_b0_1, rom_b1_1, cam_bit_1 pull a precharged line low (open drain): the
  Liberty function is the value of the precharged line and the arcs are fall
  arcs, measured with the line precharged by an ideal switch that opens one
  phase before the read. cam_ml_2: ML is the line the bits pull down, taken
  as an input (MATCH = ML); PCH_N has its capacitance only.

## Corners

The signoff corners are `char::corners` in `char/corners.tcl`, the one
list: mk/char.mk reads the names by running it (`tclsh char/corners.tcl`),
the tests and char/domino/plan.tcl read the Tcl dict. Issue 14 asks for six;
three are characterized (in the list), three are defined in the file's
comment and go in one at a time (`make views` then simulates that corner only).

| corner | models | temperature C | VDD V | phase factor | why | views |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 | 1.80 | 1.0 | typical; regenerated in full by `make check` | yes |
| ss_100C_1v60 | ss | 100 | 1.60 | 2.0 | slow, hot: setup | yes |
| ff_n40C_1v95 | ff | -40 | 1.95 | 1.0 | fast, cold: hold | yes |
| ss_n40C_1v60 | ss | -40 | 1.60 | 2.0 | slow, cold: temperature inversion | not yet |
| ff_100C_1v95 | ff | 100 | 1.95 | 1.0 | fast, hot: worst leakage | not yet |
| tt_100C_1v80 | tt | 100 | 1.80 | 1.0 | typical process at the hot end | not yet |

Every characterized cell is in every corner's Liberty with the same groups:
one `leakage_power` per input state (`when`; every state up to 5 inputs,
beyond that all low, all high and each input alone high) and its mean as
`cell_leakage_power`, `internal_power` per timing arc, latch setup/hold
(`setup_falling`/`hold_falling`) at every corner. The domino benches
(`make domino`, char/reports/domino_<corner>.md) run at tt, ss and ff (=
tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, read from char/corners.tcl) and at
`hold`, ff models at 125 C, a stress corner beyond signoff that bounds
ff_100C_1v95 and tt_100C_1v80 for the keeper, hold and leakage figures; a
domino report at ss_n40C_1v60 (the cold slow corner, for the delay ratios) is
not made yet. The macro Liberty
(block/rf32x16/views) is made at tt_025C_1v80 and ss_100C_1v60.

## CI and `make`

- `make` regenerates every corner in full (cells/<c>/<c>_<corner>.lib,
  lib/nodelint_<corner>.lib), lib/nodelint.v, reports/compare_hd.md and the
  datasheets. Per cell and corner two steps: the simulation
  (build/char/<corner>/<cell>/results.tcl, rerun when the extracted netlist,
  the spec, char/char.tcl, char/run.tcl or the corner's own definition
  changed: build/char/<corner>/corner.def is rewritten only when its line of
  char/corners.tcl changes, so a new corner simulates that corner only) and
  the Liberty written from its results (rerun alone when char/liberty.tcl or
  the cell's LEF changed). A second `make views` does nothing.
- `make check` (so `make test`) regenerates the first corner (tt) in full;
  tests/char.test.tcl compares it with the committed files (every word equal,
  numbers included). At each of the other corners the points gate
  re-simulates the centre of every table and its share of the four table
  corners (dealt round-robin over those corners, so together they check all
  four; char/verify.tcl gate_points),
  every leakage state, the mean leakage and every pin capacitance (5 %;
  transition and internal energy 8 %). One arc of every cell is re-simulated
  in a deck of its own at every corner (10 %); the Verilog-vs-SPICE vectors run
  at tt and ss; then the KLayout XOR against the kit and the damaged copies.

