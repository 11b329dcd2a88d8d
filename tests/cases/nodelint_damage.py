# Damage a copy of a cell's GDS for the nodelint proof tests (KLayout, Python).
#   klayout -b -r nodelint_damage.py -rd src=IN.gds -rd cell=C -rd dst=OUT.gds \
#           -rd name=NEW -rd ops="OP;OP..."
# OP (coordinates in um, layers as L/D):
#   shift_label:SHAPE_L/D:LABEL_L/D:TEXT:dx:dy  move the shapes touching label TEXT and the label
#   cut:L/D:x1:y1:x2:y2                         remove a box from a layer
#   add:L/D:x1:y1:x2:y2                         add a box on a layer
# The copy is flattened and renamed NEW, so nothing of the original is touched.
import pya

ly = pya.Layout()
ly.read(src)  # noqa: F821
top = ly.cell(cell)  # noqa: F821
if top is None:
    raise SystemExit("nodelint_damage: %s: no cell %s" % (src, cell))  # noqa: F821
top.flatten(True)
top.name = name  # noqa: F821
dbu = ly.dbu


def lay(s):
    l, d = s.split('/')
    return ly.layer(int(l), int(d))


def box(v):
    return pya.Box(*[int(round(float(x) / dbu)) for x in v])


for op in ops.split(';'):  # noqa: F821
    f = op.split(':')
    if f[0] == 'shift_label':
        sl, ll, text, dx, dy = lay(f[1]), lay(f[2]), f[3], float(f[4]), float(f[5])
        t = pya.Trans(int(round(dx / dbu)), int(round(dy / dbu)))
        pts = [s for s in top.shapes(ll).each() if s.is_text() and s.text.string == text]
        if not pts:
            raise SystemExit("nodelint_damage: no label %s" % text)
        reg = pya.Region(top.shapes(sl))
        reg.merge()
        probe = pya.Region()
        for s in pts:
            p = s.text.trans.disp
            probe.insert(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        moved = reg.interacting(probe)
        rest = reg - moved
        top.shapes(sl).clear()
        top.shapes(sl).insert(rest)
        top.shapes(sl).insert(moved.transformed(t))
        for s in pts:
            s.transform(t)
    elif f[0] == 'cut':
        l = lay(f[1])
        reg = pya.Region(top.shapes(l)) - pya.Region(box(f[2:6]))
        top.shapes(l).clear()
        top.shapes(l).insert(reg)
    elif f[0] == 'add':
        top.shapes(lay(f[1])).insert(box(f[2:6]))
    else:
        raise SystemExit("nodelint_damage: unknown op %s" % f[0])
ly.write(dst)  # noqa: F821
