# Build the GDS side of nodelint's abutment composites (KLayout Python module):
#   $PYTHON_EXE compose.py SPEC.json
# SPEC: {sources: [GDS...], strip: ["L/D", ...], drawn: OUT.gds or "",
#        cells: [CELL...], composites: [{name, gds, place}]}
# Every source is read once into one layout; pin-purpose layers are removed
# (Magic's GDS reader paints pin shapes into the drawn layer, which would hide a
# gap or a notch in the drawn layer itself).  `drawn` gets the cells alone, for
# Magic; each composite's GDS gets a top cell NAME with the instances of its
# .place file (lines: row col cell orient x1 y1 x2 y2 flipv, um; orient N or FN,
# FN mirrored left-right, flipv 1 mirrored top-bottom).
import json
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

spec = json.load(open(sys.argv[1]))
ly = pya.Layout()
for g in spec['sources']:
    try:
        ly.read(g)
    except Exception as e:
        sys.exit("%s: cannot read layout: %s" % (g, str(e).split('\n')[0]))
for s in spec['strip']:
    l, d = (int(v) for v in s.split('/'))
    li = ly.find_layer(l, d)
    if li is not None:
        ly.delete_layer(li)
dbu = ly.dbu
for c in spec['cells']:
    if ly.cell(c) is None:
        sys.exit("%s: no cell named %s" % (' '.join(spec['sources']), c))


def write(path, tops):
    opt = pya.SaveLayoutOptions()
    opt.format = 'GDS2'
    opt.select_all_layers()
    opt.clear_cells()
    for t in tops:
        opt.add_cell(t.cell_index())
    tmp = path + '.tmp'
    ly.write(tmp, opt)
    os.replace(tmp, path)


if spec.get('drawn'):
    write(spec['drawn'], [ly.cell(c) for c in spec['cells']])

for comp in spec['composites']:
    top = ly.create_cell(comp['name'])
    with open(comp['place']) as f:
        lines = f.read().strip().split('\n')[1:]
    for line in lines:
        r, col, c, orient, x1, y1, x2, y2, fv = line.split()
        fh = orient == 'FN'
        fv = fv == '1'
        px = float(x2) if fh else float(x1)
        py = float(y2) if fv else float(y1)
        # (rotation in quarter turns, mirror at the x axis first): left-right is
        # mirror then half a turn, top-bottom the mirror, both half a turn
        rot, mir = (2, False) if (fh and fv) else ((2, True) if fh else ((0, True) if fv else (0, False)))
        t = pya.Trans(rot, mir, int(round(px / dbu)), int(round(py / dbu)))
        top.insert(pya.CellInstArray(ly.cell(c).cell_index(), t))
    write(comp['gds'], [top])
