# decap_4: nfet W=0.70 L=0.80 (gate to VPWR) and pfet W=1.35 L=0.80 (gate to
# VGND).  Long channels give gate capacitance per area; the widths are the
# largest that keep the gate pads clear of the npc band (npc.2) and of the
# source/drain li1 (li.3 + margin).
nl::cell_decap decap_4 4 {l 0.80 wn 0.70 wp 1.35}
