# tap: well taps, three sites wide: each tap sits in an implant island with
# 0.38 (an implant's minimum width) of the core band on every side, so the
# cell abuts anything, mirrored or at a row end.
nl::cell_tap tap 3
