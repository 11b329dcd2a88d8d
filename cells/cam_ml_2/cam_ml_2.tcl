# cam_ml_2: match-line precharge and sense, output drive 2.
#  wpch 1.00: precharges a 4-bit match line (4 compare stacks and the wire)
#             within a 1 ns precharge phase at ss (char/array measures it).
#  wk 1.00 / lk 0.50: keeper; it shares its diffusion with P0 and the sense
#             pfet, so it takes their width (a narrower device's gate end-cap
#             would sit beside their wider diffusion: poly.4); the long channel
#             (W/L 2 against 6.7 for P0) lets one mismatching compare stack (two
#             0.65 nfets in series) overpower it by a wide margin.
#  wn1 0.65 / wp1 1.00: sense inverter, P/N 1.54 puts its trip point above
#             VDD/2 so a falling ML is seen early.
#  wn2 1.30 / wp2 2.00: output stage, drive 2 (twice the unit 0.65/1.00).
nl::cell_camml cam_ml_2 {wpch 1.00 wk 1.00 lk 0.50 wn1 0.65 wp1 1.00 wn2 1.30 wp2 2.00}
