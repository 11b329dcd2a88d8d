# KLayout (batch) geometric XOR of two cell layouts, layer by layer, flat.
#   klayout -b -r block/arrays/rom_xor.py -rd a=A.gds -rd b=B.gds
# Prints one line per layer that differs:
#   XOR <layer>/<datatype> <n> <x1> <y1> <x2> <y2> ...   (um, each polygon's box)
# and last "XOR_LAYERS <count>".  Used on rom_b0_1 / rom_b1_1: they must differ
# only in the programming contact (mcon, 67/44).
import pya, sys

def load(path):
    ly = pya.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.stderr.write("rom_xor: %s: expected one top cell, found %d\n" % (path, len(tops)))
        sys.exit(2)
    return ly, tops[0]

la, ta = load(a)
lb, tb = load(b)
if abs(la.dbu - lb.dbu) > 1e-12:
    sys.stderr.write("rom_xor: database units differ\n"); sys.exit(2)
keys = set()
for ly in (la, lb):
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        keys.add((info.layer, info.datatype))
count = 0
for (l, d) in sorted(keys):
    ia = la.find_layer(l, d)
    ib = lb.find_layer(l, d)
    ra = pya.Region(ta.begin_shapes_rec(ia)) if ia is not None else pya.Region()
    rb = pya.Region(tb.begin_shapes_rec(ib)) if ib is not None else pya.Region()
    ra.merge(); rb.merge()
    x = ra ^ rb
    if x.is_empty():
        continue
    count += 1
    boxes = []
    for p in x.each_merged():
        bb = p.bbox()
        boxes.append("%.3f %.3f %.3f %.3f" % (bb.left * la.dbu, bb.bottom * la.dbu, bb.right * la.dbu, bb.top * la.dbu))
    print("XOR %d/%d %d %s" % (l, d, len(boxes), " ".join(boxes)))
print("XOR_LAYERS %d" % count)
