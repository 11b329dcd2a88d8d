# nodelint: hd (437 cells)

> Not re-measured by CI: nodelint on every sky130_fd_sc_hd cell (UNMET hd-lint-speed) (flow/reports.tcl).

Input: `sky130_fd_sc_hd.gds` + `sky130_fd_sc_hd.lef`, 437 cells matching sky130_fd_sc_hd__*; rule numbers from tech/rules.tcl (kit values read from Magic's sky130A ruleset); template sky130_fd_sc_hd (tech/templates/sky130_fd_sc_hd.tcl).
Command: `nodelint/nodelint -q --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef --tap sky130_fd_sc_hd__tapvpwrvgnd_1 --template sky130_fd_sc_hd --cells sky130_fd_sc_hd__* --name hd`.
Abutment: each cell with itself in all orientations (C~ | C~ as its mirror image C | C) between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, rows mirrored (Magic drc(full) + KLayout sky130A_mr.drc).

Rule ids: NL.contacts.* a diffusion node, tap or contacted poly with fewer than 2 licons;
NL.margin.LAYER.WHAT a width or space below the kit minimum plus the margin of tech/rules.tcl;
NL.nfet.width an nfet narrower than 0.42 um; NL.abut.magic / NL.abut.klayout an error of the abutment composite
(NL.abut.height: a cell whose height is no whole number of rows, not abutted); NL.pin.access a signal pin with fewer than 2 on-grid access points;
NL.wells.* a well or implant layer not where the template's rows put it at a cell edge; NL.lef.* LEF pin/OBS shapes not equal to the layout
(xor), a LEF pin with no label, an unmapped LEF layer, a cell with no LEF macro; NL.template.* height, site, rails, nwell, pin layer,
LEF SIZE/SITE against the template sky130_fd_sc_hd (2.72 um rows).

| rule | findings | cells |
|---|---|---|
| NL.abut.klayout | 24 | 5 |
| NL.abut.magic | 79 | 8 |
| NL.contacts.diff | 5214 | 421 |
| NL.contacts.poly | 2334 | 370 |
| NL.contacts.tap | 24 | 10 |
| NL.lef.xor | 2682 | 437 |
| NL.margin.diff.space | 912 | 268 |
| NL.margin.diff.width | 47 | 15 |
| NL.margin.li1.space | 21267 | 432 |
| NL.margin.met1.space | 461 | 102 |
| NL.margin.met1.width | 425 | 113 |
| NL.margin.poly.space | 5449 | 351 |
| NL.nfet.width | 209 | 66 |
| NL.pin.access | 537 | 288 |
| NL.template.lef_size | 7 | 7 |
| NL.template.nwell_edge | 20 | 20 |
| NL.wells.nsdm | 12 | 6 |
| NL.wells.psdm | 12 | 6 |

Skipped checks: abutment on 7 cells (spans 2 rows of the template: not abutted in single-row composites).

