# clkinv_4: clock inverter, drive 4, rise and fall delay equal at tt.
# Pull-down as inv_4 (2.60 um of nfet) in four fingers of 0.65, so that four
# pfet fingers (the widest finger is 2.10) can pull up as fast.  Measured at
# tt_025C_1v80 (slew 0.1225 ns, 34.6 fF, extracted with R and C,
# char/sweep.tcl), A->Y rise / fall delay (ratio):
#   inv_4: 2 x 1.30 / 2 x 2.00        117.5 / 82.9 ps (1.42)
#   2 x 1.30 / 2 x 2.10               115.0 / 83.1 ps (1.38)  two fingers cannot balance
#   3 x 0.87 / 3 x 2.10                99.6 / 89.9 ps (1.11)
#   4 x 0.65 / 4 x 1.85                91.7 / 90.9 ps (1.009)
#   4 x 0.65 / 4 x 1.90                90.8 / 91.0 ps (0.998)  <- chosen
#   4 x 0.65 / 4 x 1.95                90.0 / 91.1 ps (0.987)
# The 20-80 % transitions stay 1.14 apart (71.6 / 62.6 ps): delay is what a
# clock tree's duty cycle and skew see.
nl::cell_inv clkinv_4 {nf 4 wn 0.65 wp 1.90}
