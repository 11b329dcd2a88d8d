# Layer and via RC of the sky130A metal stack: ours is the kit's, so the
# values ORFS correlated for sky130hd are read where they lie.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
