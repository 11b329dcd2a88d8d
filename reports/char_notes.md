# Characterization notes (issue 6)

> Not re-measured by CI: how the characterization works; its timings are of single runs on a loaded machine (flow/reports.tcl).

How the Liberty, Verilog and datasheets are made, what the numbers mean, and
what is not modelled yet. Code: `char/` (characterizer `char/char.tcl`, one
spec per cell in `char/specs/`), make targets in `mk/char.mk`, gates in
`tests/char.test.tcl`.

## The session

- One ngspice session per corner (`char/run.tcl CORNER DIR CELL...`), loaded
  in turn with `source`: per cell one circuit of its leakage states
  (`DIR/cell_<c>.cir`, one `op` reads every state), then one circuit per arc
  table point (`DIR/cell_<c>_<k>.cir`, one `tran` each, written as a binary
  raw file and measured in Tcl: delay, 20-80 % transition, supply energy,
  input charge). Every table point, leakage state and pin-capacitance point is
  its own instance with its own supply source. A point in its own circuit has
  its own time steps, so a point re-simulated alone (`char/verify.tcl
  points`, `char/states.tcl`) is the same simulation as in the full run; when a
  cell's points shared one circuit the two runs differed by up to 18 % at the
  slowest slew (dor4_1 at ff), and the shared steps made the run slower.
- Why this shape (measured on this machine): one `alter`+`tran` per point
  costs ~0.2 s of set-up each; ngspice `meas` took ~50 ms per statement (longer
  than the simulation); one circuit for the whole library makes every instance
  take the time steps of all the others up to the longest stop time (the
  domino and array cells alone ran over 40 min that way); one circuit per cell
  with the full `sky130.lib.spice` section costs ~5 s per load and each
  further `source` of it in the same session is slower than the last (4 loads
  took 106 s). The circuits therefore include only the FET parameters and
  `continuous/models_fet.spice` from the PDK: 0.1 s per load, and the same
  numbers as the full section (identical op current and delay of inv_1); the
  latter as a copy holding only the device families the circuit uses
  (build/char/models/, 0.06 s per load, byte-identical results). A circuit
  with another device (the kit's special_nfet in the hd latch of the
  comparison) gets the full section. A session's circuits go in decks of at
  most 24, one ngspice process each (a process slowed with every circuit it
  had sourced: a point of 0.3 s took 7-9 s as the 150th); a circuit that
  loads the kit's whole model library (a kit cell of the comparison with a
  device outside the FET families: its flip-flops, latch, diode) gets a deck
  of its own, as each further load of that library in one process is slower
  than the last (char/compare.tcl's deck of eleven such circuits ran past
  ten minutes).
- Threads: every run's `.spiceinit` (flow/spiceinit.tcl) is the kit's spinit
  with `set num_threads=1`. ngspice starts 2 OpenMP threads unless told (it
  does not read OMP_NUM_THREADS); with two sessions on two cores the threads
  spun on one core waiting for each other and a point of 0.3 s took 6 s.
  Results are byte-identical with one thread, run to run, on one deck. The
  last-digit differences two CI runs of one commit showed (aoi22_1's A2
  capacitance at tt 0.0047894 / 0.0047893) came from the extraction, not from
  ngspice: below, "How close a regeneration is".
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
  the tables of PIN's arc; `make test` re-simulates the centre and a share of
  the four corners of every such arc's tables at every corner (char/verify.tcl
  points) and holds the copy to 5 % (delay) and 8 % (transition, internal
  energy), plus 1 ps / 0.1 fJ.
- States of a timing group. A timing group without `when` is applied by STA
  in every state of the other inputs in which its related pin switches the
  output with its sense; `char::arc_states` lists them from the output's
  function (oai21_1 B1->Y: A1 A2 = 10, 01, 11; mux2_1 A1->X: A0 = 0, 1). Each
  state is its own set of table points; the table holds the slowest delay and
  transition of the states entry by entry, and the mean of their internal
  energies (pin capacitance and the comparison's total energy: the spec's
  own first state). Before, only the spec's state was measured and STA was
  told oai21_1's B1->Y fall in the state A1=0 A2=1 a fifth faster than it is.
  `char/states.tcl` re-simulates every state of every such arc at three table
  points ({0 0}, {3 3}, {6 6}) and fails a table entry faster than a state or
  not the slowest state.

## How the domino cells are modelled for OpenSTA

dor4_1, dor8_2, dor16_4, dand4_1, dmux4_2 (spec `domino CLK X -eval f`):

- X has no `function`: X = CLK & f would lie (an input falling during evaluation
  does not lower X: the dynamic node cannot recharge), and with no function no
  mapper can use the cell (it is `dont_use` as well, char/dont_use.tcl).
- CLK is a clock pin. CLK -> X is measured as one arc (CLK rise with the inputs
  that make f true: X rises; CLK fall: X falls) and written as two timing groups,
  `rising_edge` with the rise tables (evaluation) and `falling_edge` with the fall
  tables (precharge), so OpenSTA launches X from CLK as from a register.
- Each data input -> X is positive_unate with rise tables only, measured with
  CLK already high (CLK 0-1-1, the input 0-0-1): an input rising during
  evaluation discharges DYN and raises X. There is no fall arc.
- Each data input has four scalar constraints to CLK, measured by char/window.tcl
  at every corner (both slews 0.1225 ns, X at the middle load, bisection on a
  20 ps grid, 40 ps at ss, from -400 to +480 ps, twice at ss): `setup_rising`
  fall_constraint (a falling input is down before evaluation begins: X stays below
  50 % and ends below 20 %), `hold_rising` fall_constraint (an input high when
  evaluation begins stays high until X ends the evaluation above 80 %),
  `setup_falling` rise_constraint (an input rising during evaluation rises early
  enough for X to reach 80 % before precharge) and `hold_falling` rise_constraint
  (an input rising for the next cycle leaves X below 50 %). The -like inputs take
  the measured input's values; dand4_1's four inputs (stack positions) and
  dmux4_2's D0 and S0 are measured each. Why not "hold the input until CLK falls":
  measured, an input that falls after hold_rising leaves X at its evaluated 1 until
  precharge, so no electrical window ends at CLK's fall; that rule (inputs only
  rise during evaluation) is the model's report, not an STA check.
- pch_4 (precharge header): Z is three_state "CLK" with function 1; CLK -> Z
  is a three_state_enable arc with the rise tables (Z pulled up when CLK
  falls), measured with Z pulled low by an ideal switch beforehand.

## Latch and array cells

- lat_we_1: a Liberty latch (IQ, enable WE, data D), Q = IQ; D -> Q
  combinational positive_unate (transparent), WE -> Q rising_edge (rise with
  D = 1 stored, fall with D = 0).
- Sequential figures (char/seq.tcl, spec words at the top of char/char.tcl):
  every constrained input is driven by a library cell, never an ideal source.
  The driver is the spec's `driver` (default inv_1); **lat_we_1 and cam_bit_1
  use buf_4** (the macro's column write driver): through inv_1 no WE pulse writes
  a 1 into either (reports/latch_write.md, UNMET lat-we-pulse, cam-we-pulse). The
  merged Liberty's header names the drivers.
  - setup_falling / hold_falling of D to WE: 3 x 3 tables per data edge,
    index_1 the slew D gets at the pin from the driver (measured 20-80 %, the
    driver's input ramps 0.01 / 0.1225 / 0.6507 ns), index_2 WE's ramp (ideal,
    0.01 / 0.1225 / 0.6507 ns; the 1.5 ns axis point is left to STA's
    extrapolation: its ramps would lengthen every run by a third). The D edge is searched against WE's fall (offset at
    the pins' 50 % points) within +-P/2 (P the spec's phase, 4 ns, at every
    corner); pass: the output read at the end holds the new value (setup) /
    the old one (hold). Capture only, no delay-pushout criterion.
  - The search (char::seq::search): each table's first check (setup,
    recovery) at its centre opens with 8 offsets over +-P/2, then halves the
    bracket down to 5 ps (char::seq::res; char/seqcheck.tcl's tolerance is
    max(10 ps, 10 %)). Every other point starts from a guess (offsets at the
    driver's input): beside the centre, the centre's boundary; a corner, its
    row's plus its column's less the centre's; the second check (hold,
    removal), minus the first one's at the same point (one instant splits
    "new value stored" from "old value kept"). A guess is tried with two
    candidates 20 ps apart, widened step by doubling steps on the side that
    did not bracket (down to -P/2 / up to +P/2, where the old full-range
    check applies), then halved to 5 ps. The figure is the pin-level offset
    of the smallest passing candidate above which every candidate passes.
  - index_1 of a table is the slew D gets at the pin in the first check at
    the first related ramp; each table says which driver ramp each row is
    (`/* rows: driver input ramps ... */`: the rows go in the order of the
    slew, which with buf_4 driving need not be the ramp's). The slew at the
    pin is not the same in every column: measured on lat_we_1 at tt (D rise
    through buf_4 from a 0.01 ns ramp) 0.074 ns with WE's 0.01 ns ramp,
    0.067 ns with 0.1225 ns and 0.039 ns with 0.6507 ns, as D's edge meets
    the closing latch; the table keeps the first.
  - min_pulse_width_high of WE: the shortest WE pulse at the pin (50 %-50 %),
    WE through buf_4 (the spec's `clock_driver`) and D through the driver,
    after which both values are stored; same search. A pulse on a flip-flop's
    asynchronous clear or preset (dfrtp_1's RESET_B low) is the shortest that
    forces the state after a clock edge stored the opposite one (125 ps at
    the pin at tt through buf_4).
  - The same words give a positive-edge flip-flop its setup_rising /
    hold_rising, recovery_rising / removal_rising of an asynchronous clear or
    preset, and min_pulse_width_high / low on the clock (the hand-drawn test
    flip-flop tests/cases/seq_dff is measured by tests/seq.test.tcl); clock-to-Q
    tables are ordinary arcs.
  - Gates (make check): char/seqcheck.tcl re-simulates every min_pulse_width,
    every point of every setup/hold, recovery/removal table at tt
    (`-points all`) and each table's centre at the other corners: at the
    Liberty's value (+2 ps at most at the pin) the write (capture) must
    succeed, max(10 ps, 10 %) inside it must fail, and where index_1 was
    measured the driver's slew at the pin must be it (8 % + 1 ps). The
    constraint points of a cell go in batched rounds: one calibrating
    instance per table row (the driver's delay), then per point one instance
    aimed at each target, aimed again (moved by what it missed by) until its
    outcome settles the target (a pass at or below the value, a fail at or
    above the inside point, or the opposite outcomes, which flag it).
  - Cost: every candidate is its own instance; 4 instances a circuit (measured on
    the extracted lat_we_1: 1.5 s of CPU an instance, 5 s with 24 a circuit).
    Measured at tt on the extracted cells (char/seqbench.tcl under
    /usr/bin/time; host load 14-22, so CPU seconds are loose): lat_we_1's
    searches 228 instances, 171 s of CPU (the earlier rounds of 8, 4, 4, 4
    candidates per figure: 760, 597 s); dfxtp_1's 248, 551 s (800, 1,250 s).
    The figures of the two searches agree within 4.0 ps (lat_we_1) and
    4.9 ps (dfxtp_1), inside the 5 ps bracket. dfrtp_1's whole tt run
    (arcs and searches) 1,182 s. make check pays the seqcheck gate instead:
    every point at tt, 108 s (lat_we_1), 102 s (cam_bit_1), 228 s (dfxtp_1),
    331 s (dfrtp_1: 57 figures) of CPU, where the searches alone were 597 s
    (lat_we_1) and 1,250 s (dfxtp_1) with the earlier rounds; plus the
    check-mode run of their arcs (char/run.tcl -check: 101, 43, 202, 548 s),
    which make check always paid.
- Q's function is the bare state variable "IQ": Yosys's dfflibmap finds no
  latch in "(IQ)" (char::lib_function).
- cam_bit_1: the same latch; ML pulled to 0 while (SL & IQN) | (SL_N & IQ).
  rfrd_1, rom_b0_1, rom_b1_1, cam_bit_1 pull a precharged line low (open drain):
  the Liberty output is `three_state` (released) when the cell does not pull,
  with function 0 (rom_b1_1: three_state "1", no function: it never drives its
  line), and the arcs are three_state_enable fall arcs, measured with the line
  precharged by an ideal switch that opens one phase before the read. cam_ml_2: ML is the line the bits pull down, taken
  as an input (MATCH = ML); PCH_N has its capacitance only.

## dont_use

One table, `char/dont_use.tcl`: the cells a synthesizer or resizer must not
pick on its own (domino, pch_4, rfrd_1, rom_b0_1, rom_b1_1, cam_bit_1,
cam_ml_2, tap, fill_*, decap_4), each with its reason, which the writer puts
as a comment beside `dont_use : true`. Not listed, as in sky130_fd_sc_hd:
tiehi/tielo, diode_2 and lat_we_1 (the latch synthesis maps onto; dfflibmap
honours dont_use).

## Make: measurements and Liberty text apart

`build/char/<corner>/<cell>/results.tcl` (char/run.tcl: the ngspice session)
depends on the netlist, the spec and char/char.tcl, window.tcl, run.tcl; the
Liberty text (`char/writelib.tcl` from results.tcl) also on char/liberty.tcl and
char/dont_use.tcl, so a change of the writer or of the table rewrites every
Liberty without simulating again.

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
- `make check` (so `make test`) regenerates every corner into
  build/char/check/<corner>/ with the sequential searches left out: a cell
  with setup_hold, recovery_removal or min_pulse words is run apart
  (`char/run.tcl -check`); its Liberty has none of those groups and its
  results say so (`seq_left_out`); every other cell's file is make views'
  own (build/char/<corner>/). tests/char.test.tcl compares each corner with
  the committed files (`char/verify.tcl -noseq full`: every word equal, every
  measured figure within char::same_value, below; the groups char/seq.tcl
  writes for the spec's words left out of both sides, `char::lib_drop_seq`),
  and char/seqcheck.tcl -points all re-simulates every value of those groups
  at every corner. Leaving the groups out rather than copying them back from
  the committed file: no check-mode result ever holds a sequential figure, so
  none can be written back into cells/; make views reads only
  build/char/<corner>/ and `char/writelib.tcl` (and `char/run.tcl -results`)
  refuses check-mode results without -check (a test).
- The other characterization gates of make check, every corner: the -like
  arcs re-simulated on their own (char/verify.tcl points), every state of the
  timing groups without `when` (char/states.tcl), one arc a cell in a deck of
  its own (char/resim.tcl: 10 %, at the table centre and far corner, the
  slowest state), the Verilog-vs-SPICE vectors at tt and ss, the Liberty's
  own logic of the sequential cells at tt, the clock cells' balance at tt;
  then the KLayout XOR against the kit and the damaged copies. Each gate's
  tests put a damaged input just past its limit on each side (fail) and one
  just inside (pass), with the limit typed as stated, not read from the gate.

## How close a regeneration is

A regeneration is held to the committed file within **2 % of the larger
figure plus a floor** per kind: 0.1 ps, 0.001 fJ, 0.01 fF, 0.001 nW
(`char::same_value`, char/libcmp.tcl, the one place). Words, indices, limits
and conditions must be equal.

- Extraction. Magic's hash tables are keyed by addresses; with address
  randomization the same GDS extracted lat_we_1 with C43 0.14011f in some runs
  and 0.14012f in others (aoi22_1 likewise: C11 0.1801f / 0.18009f), and the
  tt regeneration of lat_we_1 from the second moved ten figures (up to
  0.33 %, fall_transition 38.65 / 38.78 ps). Randomization off (`setarch -R`,
  flow/util.tcl `magic_cmd`) made one command repeat itself, but not another
  caller's: a CI run's test extracted lat_we_1 again from its own environment
  and got the other C43 than its build. The addresses follow everything
  Magic allocates, the environment and the paths it is given included. So
  every extraction whose netlist is measured runs through
  `flow/extract_run.tcl`: randomization off, `env -i` with fixed variables, a
  fresh folder /tmp/nlx.XXXXXXXX (always that long) holding copies of the
  layout and the two scripts, one cell a session (the kit's cells of the
  comparisons too). The 73 cells with devices extracted so from three
  contexts (folders of other depths, an environment 5 kB larger) gave
  byte-identical netlists. ngspice on one deck with one thread gives the same
  bytes run to run. So a regeneration is the committed file.
- What is left is the simulation's answer to a netlist that differs in its
  last printed digits (a machine whose extraction rounds one capacitor the
  other way, the variation the runs above showed). Measured at tt with this
  characterizer (`char/run.tcl -check -pex`): 110 netlists of 55 cells, each
  with one capacitor moved by one unit of its fifth digit, moved no figure
  beyond the floors by more than 1.23 % (oai21h_1 rise_transition at slew
  0.1225 ns and 1.29 fF, 106.59 / 105.28 ps: the 100 ps largest step puts the
  time points of a fast edge elsewhere), the next 0.39 % (mux2_1); every
  capacitor of a cell moved so at once moved a figure by up to 3.0 % (or2h_1
  fall_transition 24.31 / 25.05 ps). With a 50 ps largest step the same
  one-capacitor netlists of the four worst cells moved at most 0.35 %, with
  20 ps 0.1 %, for about a quarter and three fifths more simulation; the
  characterizer keeps 100 ps and the gates 2 %, so that the four worst cells
  above keep a margin of more than half.
- So the tolerance covers a one-capacitor difference and still fails a
  clock-to-Q delay 2.5 % off, a delay halved, a sense flipped
  (tests/char.test.tcl, with the limit cases just past and just inside it).

## Timings

Single runs on this machine with other jobs beside them (not re-measured by
CI; `make bench` measures on 2 and 8 cores):

- `make views` from nothing, every cell at three corners, with the states of
  every default arc: about a quarter of an hour at make -j5 beside other jobs;
  reports/compare_hd.md (char/compare.tcl) several minutes on one core.
- `make macro` (the 32x16: routing, DRC, LVS, nodelint, gate-level simulation):
  1,068 s and 1,182 s of the flow at make -j3 (load 7-8); `make macro-spice`: the
  benches 2,227 s with tt and ss side by side, one core and about 6 GB each.
- One domino bench corner (`char/domino/run.tcl bench tt`): one ngspice
  session of every layout variant, a few minutes on one core; the quick bench
  of dor4_1 as built, under a minute.
