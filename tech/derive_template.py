# Read a library's template off its GDS and LEF (KLayout Python module), so a
# template file states what the library does rather than what we guess:
#   $PYTHON_EXE tech/derive_template.py NAME GDS TECHLEF LEF... > tech/templates/NAME.tcl
# What is read (every figure is the library's own):
#   sites, height   the LEF macros' SITE names; a site spans the fewest rows any
#                   macro of it spans (SIZE height / row, the row being the
#                   commonest macro height); a macro may span several sites' rows
#   site            the greatest common divisor of the macro widths
#   grid            the pin layer's PITCH and OFFSET in the library's tech LEF
#   pin_layer       the LEF layers that carry signal pins
#   rail_w          the met1 shape across y = 0 at the cells' side edges (commonest)
#   nwell_y/_top    the nwell interval at the side edges (commonest)
#   sides           per well/implant layer, the range of each end of its interval
#                   at the side edges over the single-row cells that have exactly
#                   one interval there; 'always' when every such cell has the layer
#   tap_sides       the same for the well-tap cells (LEF CLASS ... WELLTAP), every
#                   interval of each layer (they must have the same count)
# Cells spanning several rows are left out of the side plan (their rows are the
# single-row plan repeated).  The counts behind each figure go into the comments.
import collections
import math
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree

try:
    import pya
except ImportError:
    import klayout.db as pya
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'nodelint', 'checks'))
import common  # noqa: E402

LAYERS = {'nwell': (64, 20), 'nsdm': (93, 44), 'psdm': (94, 20), 'hvtp': (78, 44), 'lvtn': (125, 44),
          'met1': (68, 20), 'li1': (67, 20)}
SIDE_LAYERS = ('nwell', 'nsdm', 'psdm', 'hvtp', 'lvtn')
POWER = ('POWER', 'GROUND')

name, gds, techlef, lefs = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
macros = {}
for lf in lefs:
    macros.update(common.parse_lef(lf))
ly = pya.Layout()
ly.read(gds)
dbu = ly.dbu


def um(v):
    return round(v * dbu, 4)


def commonest(counter):
    return counter.most_common(1)[0][0]


# rows and sites
heights = collections.Counter(round(m['size'][1], 3) for m in macros.values() if m['size'])
row = commonest(heights)
sites = {}
for m in macros.values():
    if m['size'] and m['site']:
        sites.setdefault(m['site'], set()).add(int(round(m['size'][1] / row)))
widths = [int(round(m['size'][0] / dbu)) for m in macros.values() if m['size']]
site = um(math.gcd(*widths))

# the pin layer's routing grid in the tech LEF
pin_layers = collections.Counter()
for m in macros.values():
    for p in m['pin_order']:
        if m['pins'][p]['use'] not in POWER:
            for L in m['pins'][p]['shapes']:
                pin_layers[L] += 1
grid = {}
with open(techlef) as f:
    cur = None
    for line in f:
        w = line.split('#')[0].replace(';', ' ').split()
        if len(w) >= 2 and w[0] == 'LAYER':
            cur = w[1]
        elif cur and w and w[0] in ('PITCH', 'OFFSET'):
            v = [float(x) for x in w[1:]]
            grid.setdefault(cur, {})[w[0]] = v if len(v) == 2 else v * 2
pl = commonest(pin_layers)
if pl not in grid or 'PITCH' not in grid[pl] or 'OFFSET' not in grid[pl]:
    sys.exit("%s: no PITCH and OFFSET for the pin layer %s" % (techlef, pl))
gx0, gy0 = grid[pl]['OFFSET']
gpx, gpy = grid[pl]['PITCH']

# edges of the single-row cells
regions = {}


def region(cell, layer):
    li = ly.find_layer(*LAYERS[layer])
    r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
    r.merge()
    return r


def edge_intervals(reg, x, y0, y1):
    out = []
    for p in (reg & pya.Region(pya.Box(x, y0, x + 1, y1))).each():
        b = p.bbox()
        out.append((b.bottom, b.top))
    out.sort()
    merged = []
    for a, b in out:
        if merged and a <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], b))
        else:
            merged.append((a, b))
    return merged


H = int(round(row / dbu))
rails = collections.Counter()
nwell = collections.Counter()
ends = {L: [] for L in SIDE_LAYERS}
have = {L: 0 for L in SIDE_LAYERS}
tap_ends = {L: [] for L in SIDE_LAYERS}
taps = []
single = 0
for mname, m in sorted(macros.items()):
    cell = ly.cell(mname)
    if cell is None or not m['size'] or abs(m['size'][1] - row) > 1e-6:
        continue
    if 'WELLTAP' in m['class'].split():
        taps.append(mname)
        W = int(round(m['size'][0] / dbu))
        for L in SIDE_LAYERS:
            for x in (0, W - 1):
                tap_ends[L].append(tuple((um(a), um(b)) for a, b in edge_intervals(region(cell, L), x, -H, 2 * H)))
        continue
    single += 1
    W = int(round(m['size'][0] / dbu))
    for x in (0, W - 1):
        for a, b in edge_intervals(region(cell, 'met1'), x, -H, 2 * H):
            if a < 0 < b:
                rails[um(b - a)] += 1
        nw = edge_intervals(region(cell, 'nwell'), x, -H, 2 * H)
        if len(nw) == 1:
            nwell[(um(nw[0][0]), um(nw[0][1]))] += 1
    for L in SIDE_LAYERS:
        got = [edge_intervals(region(cell, L), x, -H, 2 * H) for x in (0, W - 1)]
        if any(got):
            have[L] += 1
        for g in got:
            if len(g) == 1:
                ends[L].append((um(g[0][0]), um(g[0][1])))

rail_w = commonest(rails)
ny, nt = commonest(nwell)
print("# Template %s: read off %s and %s by tech/derive_template.py" % (name, os.path.basename(gds), ' + '.join(os.path.basename(l) for l in lefs)))
print("# (its tech LEF %s for the pin grid); regenerate with `make template-%s`." % (os.path.basename(techlef), name))
print("# %d macros, %d of one row (%.2f um, the commonest height)." % (len(macros), single, row))
print("name        %s" % name)
print("height      %.2f" % row)
print("site        %s" % site)
print("# sites: LEF SITE names and the rows each spans")
print("sites       {%s}" % ' '.join("%s %d" % (s, min(r)) for s, r in sorted(sites.items())))
print("# signal pins per LEF layer: %s" % ', '.join("%s %d" % kv for kv in pin_layers.most_common()))
print("pin_layer   {%s}" % ' '.join(L for L, n in pin_layers.most_common()))
print("# the %s routing grid of the tech LEF (PITCH %.2f %.2f, OFFSET %.2f %.2f)" % (pl, gpx, gpy, gx0, gy0))
print("grid_x0     %.3f" % gx0)
print("grid_px     %.3f" % gpx)
print("grid_y0     %.3f" % gy0)
print("grid_py     %.3f" % gpy)
print("# met1 rail across y = 0 at the side edges: %s" % ', '.join("%.3f (%d edges)" % kv for kv in rails.most_common(3)))
print("rail_w      %.3f" % rail_w)
print("# nwell at the side edges: %s" % ', '.join("%.3f-%.3f (%d edges)" % (a, b, n) for (a, b), n in nwell.most_common(3)))
print("nwell_y     %.3f" % ny)
print("nwell_top   %.3f" % nt)
print("# side plan: each layer's interval at the side edges of the one-row cells with one")
print("# interval there, the range of its bottom and of its top (edges counted)")
print("sides {")
for L in SIDE_LAYERS:
    if not ends[L]:
        continue
    lo = [a for a, b in ends[L]]
    hi = [b for a, b in ends[L]]
    print("    %-5s %.3f %.3f %.3f %.3f %s" % (L, min(lo), max(lo), min(hi), max(hi),
                                             'always' if have[L] == single else 'if_present'))
print("}")
if taps:
    print("# the well-tap cells (%d: %s), every interval of each layer at their side edges" % (len(taps), ' '.join(taps)))
    print("tap_sides {")
    for L in SIDE_LAYERS:
        counts = set(len(e) for e in tap_ends[L])
        if counts == {0}:
            continue
        if len(counts) != 1:
            sys.exit("%s: well-tap cells differ in the number of %s intervals at their edges" % (gds, L))
        for k in range(counts.pop()):
            lo = [e[k][0] for e in tap_ends[L]]
            hi = [e[k][1] for e in tap_ends[L]]
            print("    %-5s %.3f %.3f %.3f %.3f always" % (L, min(lo), max(lo), min(hi), max(hi)))
    print("}")
print("# per layer: one-row cells with the layer at a side edge, of %d: %s" % (
    single, ', '.join("%s %d" % (L, have[L]) for L in SIDE_LAYERS if ends[L])))
