# cam_bit_1: CAM bit: the lat_we_1 storage (D, WE write; S/SN cross pair) and
# an XNOR compare on a NOR match line: ML discharges through SL & !S or
# through SL_N & S, i.e. when the search bit differs from the stored bit.
#  wn 1.00: all nfets.  The storage needs it (see lat_we_1); the compare
#      nfets share the diffusion with B, so they take the same width: two
#      1.00 nfets in series discharge ML against cam_ml_2's keeper (W/L 2)
#      with a wide margin.
#  wpa 0.63, wp 1.00: as lat_we_1 (B's pfet alone in its chain here).
nl::cell_storage cam_bit_1 cam {wn 1.00 wpa 0.63 wp 1.00}
