# A generator that must fail: an nfet of W=0.42 would get one licon per
# S/D column, which the builder refuses.
nl::begin bad_gen 3
nl::nfet 0.6 0.42
