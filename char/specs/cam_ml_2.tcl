# cam_ml_2: match-line sense cell: precharge pfet (PCH_N low), long keeper,
# MATCH = ML through two inverters.  ML is the line the bits pull down; here
# it is an input driven by the bench (the keeper is overpowered as a bit
# would), PCH_N has its capacitance only.
describe "Match-line sense: PCH_N low precharges ML; MATCH = ML (buffered), a long keeper holds ML."
footprint cam_ml
drive 2
grid {0 2 3 4 6}
phase 8
input ML
input PCH_N
output MATCH -function "ML"
arc ML MATCH positive_unate -when {PCH_N 1}
pincap PCH_N -when {ML 1}
vectors { {PCH_N 1 ML 1} {PCH_N 1 ML 0} {PCH_N 0 ML 1} {PCH_N 1 ML 1} {PCH_N 1 ML 0} }
