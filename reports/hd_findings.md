# nodelint on hd: findings per rule

Input: `sky130_fd_sc_hd.gds` + `sky130_fd_sc_hd.lef`, 442 cells; rule numbers from nodelint/rules.tcl, template from template/template.tcl.
Command: `nodelint/nodelint -q --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef --tap sky130_fd_sc_hd__tapvpwrvgnd_1 --name hd` (`make nodelint-hd`; `make bench` also runs it).
Abutment: each cell with itself in all orientations between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, rows mirrored (Magic drc(full) + KLayout sky130A_mr.drc).

| rule | findings | cells |
|---|---|---|
| NL.abut.height | 10 | 10 |
| NL.abut.klayout | 112 | 41 |
| NL.abut.magic | 105 | 9 |
| NL.contacts.diff | 5217 | 422 |
| NL.contacts.poly | 2339 | 372 |
| NL.contacts.tap | 24 | 10 |
| NL.lef.label | 2 | 2 |
| NL.lef.layer | 12 | 2 |
| NL.lef.macro | 9 | 9 |
| NL.lef.xor | 2638 | 433 |
| NL.margin.diff.space | 912 | 268 |
| NL.margin.diff.width | 47 | 15 |
| NL.margin.li1.space | 21200 | 428 |
| NL.margin.met1.space | 461 | 102 |
| NL.margin.met1.width | 425 | 113 |
| NL.margin.poly.space | 5459 | 354 |
| NL.nfet.width | 209 | 66 |
| NL.pin.access | 544 | 292 |
| NL.template.boundary | 3 | 3 |
| NL.template.height | 442 | 442 |
| NL.template.lef_site | 433 | 433 |
| NL.template.lef_size | 7 | 7 |
| NL.template.nwell_edge | 442 | 442 |
| NL.template.origin | 3 | 3 |
| NL.template.pin_layer | 64 | 52 |
| NL.template.rail | 884 | 442 |
| NL.template.site | 3 | 3 |
| NL.wells.hvtp | 887 | 442 |
| NL.wells.nsdm | 887 | 442 |
| NL.wells.nwell | 894 | 442 |
| NL.wells.psdm | 894 | 442 |

Rule ids: NL.contacts.* a diffusion node, tap or contacted poly with fewer than 2 licons;
NL.margin.LAYER.WHAT a width or space below the kit minimum plus the margin of nodelint/rules.tcl;
NL.nfet.width an nfet narrower than 0.42 um; NL.abut.magic / NL.abut.klayout an error of the abutment composite
(NL.abut.height: a cell of another height, not abutted); NL.pin.access a signal pin with fewer than 2 on-grid access points;
NL.wells.* nwell/nsdm/psdm/hvtp not at the template heights at a cell edge; NL.lef.* LEF pin/OBS shapes not equal to the layout
(xor), a LEF pin with no label, an unmapped LEF layer, a cell with no LEF macro; NL.template.* height, site, rails, nwell edge,
pins on li1, LEF SIZE/SITE against the 5.44 um template.

Cells with no finding: 0 of 442. Checks that crashed: 0.
Wall time: 207.9 s on 2 cores (geometry checks 25.9 s, abutment composite 176.7 s).

