# lat_we_1: write-enabled latch bit (D, WE -> Q), static storage.
#  wn 1.00: every nfet.  Devices that share a diffusion take one width (a
#      narrower device's gate end-cap would sit beside the wider diffusion:
#      poly.4).  1.00 makes the write stack (nw + nd in series, ~0.50 equivalent)
#      2x stronger than the 0.63 pfet it overpowers when writing a 1, and a1
#      about 2.7x the 1.00 pfet B when writing a 0; it still leaves room for
#      the WE bar between the nfets and the mid zone.
#  wpa 0.63: pfet of A, alone on its diffusion: the narrowest with two licons,
#      the weakest pull-up the write stack has to beat.
#  wp 1.00: pfets of B and of the output stage Qi (they share a diffusion);
#      Qi is then a 1.00/1.00 stage (drive 1).
nl::cell_storage lat_we_1 lat {wn 1.00 wpa 0.63 wp 1.00}
