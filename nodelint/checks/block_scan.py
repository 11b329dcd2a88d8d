# A routed block's structure for nodelint --block (KLayout Python module):
#   $PYTHON_EXE block_scan.py GDS TOP OUT.tcl LEF...
# TOP: the top cell (empty: the GDS's only top cell).  Writes a Tcl dict:
#   top NAME masters {CELL...} pairs {{A oA B oB} ...}
# masters: the top's child cells that a LEF names as a MACRO; pairs: every
# distinct left/right neighbour pair of master instances in a row (instances
# whose boxes touch side to side at the same height), oA/oB N or FN (mirrored
# left-right, as placed; a row mirrored top-bottom does not change it).
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree

try:
    import pya
except ImportError:
    import klayout.db as pya
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from tclfmt import tcl  # noqa: E402

gds, topname, out, lefs = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
ly = pya.Layout()
try:
    ly.read(gds)
except Exception as e:
    sys.exit("%s: cannot read layout: %s" % (gds, str(e).split('\n')[0]))
macros = {}
for lf in lefs:
    try:
        macros.update(common.parse_lef(lf))
    except (ValueError, OSError) as e:
        sys.exit(str(e))
if topname:
    top = ly.cell(topname)
    if top is None:
        sys.exit("%s: no cell named %s" % (gds, topname))
else:
    tops = list(ly.top_cells())
    if len(tops) != 1:
        sys.exit("%s: %d top cells (%s): name the block with --top" % (gds, len(tops), ' '.join(c.name for c in tops[:4])))
    top = tops[0]
dbu = ly.dbu
rows = {}
masters = set()
for inst in top.each_inst():
    name = inst.cell.name
    if name not in macros:
        continue
    masters.add(name)
    t = inst.trans
    # left-right mirrored as placed: DEF FN (mirror at the y axis) or S (half a turn)
    fn = t.angle == 2
    b = inst.bbox()
    size = macros[name]['size']
    w = int(round(size[0] / dbu)) if size else b.width()
    x1 = t.disp.x - (w if fn else 0)
    y1 = b.bottom
    rows.setdefault(y1, []).append((x1, x1 + w, name, 'FN' if fn else 'N'))
pairs = set()
for y, insts in rows.items():
    insts.sort()
    for a, b in zip(insts, insts[1:]):
        if a[1] == b[0]:
            pairs.add((a[2], a[3], b[2], b[3]))
with open(out, 'w') as f:
    f.write(tcl({'top': top.name, 'masters': sorted(masters), 'pairs': sorted(list(p) for p in pairs)}) + '\n')
