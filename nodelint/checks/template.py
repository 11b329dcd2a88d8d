# Check 8, template: cell height, width a whole number of sites, origin at 0,0,
# LEF SIZE/SITE equal to the layout, met1 rails of the template width centred on
# the bottom and top edges over the whole width, the nwell edge at the template
# height across the cell, signal pins on li1 and the LEF's pins where the layout
# labels them.
import pya
import common


def run(c):
    box, src = c.boundary()
    W, H = box.width(), box.height()
    th, site = c.d(c.tpl('height')), c.d(c.tpl('site'))
    if src == 'bbox':
        c.add('NL.template.boundary', 'prBoundary', box, '', "no prBoundary in the layout and no LEF SIZE: the cell box is its bounding box")
    if box.left != 0 or box.bottom != 0:
        c.add('NL.template.origin', 'prBoundary', box, '', "cell box starts at (%.3f, %.3f), not at the origin" % (c.um(box.left), c.um(box.bottom)))
    if H != th:
        c.add('NL.template.height', 'prBoundary', box, '', "height %.3f, template %.3f" % (c.um(H), c.um(th)))
    if W % site:
        c.add('NL.template.site', 'prBoundary', box, '', "width %.3f is not a whole number of %.3f sites" % (c.um(W), c.um(site)))
    if c.macro:
        w, h = c.macro['size'] or (None, None)
        if w is None or c.d(w) != W or c.d(h) != H:
            c.add('NL.template.lef_size', 'prBoundary', box, '', "LEF SIZE %s, layout %.3f x %.3f" % (
                ("%.3f x %.3f" % (w, h)) if w is not None else 'missing', c.um(W), c.um(H)))
        if c.macro['site'] != c.P['tpl']['sitename']:
            c.add('NL.template.lef_site', 'prBoundary', box, '', "LEF SITE %s, template %s" % (c.macro['site'], c.P['tpl']['sitename']))
    # rails: met1 on both side edges spans exactly the rail around y=0 and y=H,
    # and covers the full width
    rw = c.d(c.tpl('rail_w'))
    met1 = c.region('met1')
    for name, yc in (('bottom (VGND)', box.bottom), ('top (VPWR)', box.top)):
        want = (yc - rw // 2, yc + rw // 2)
        rail = pya.Box(box.left, want[0], box.right, want[1])
        bad = []
        if not (pya.Region(rail) - met1).is_empty():
            bad.append("does not cover %.3f-%.3f over the whole width" % (c.um(want[0]), c.um(want[1])))
        for edge, x in (('left', box.left), ('right', box.right - 1)):
            strip = pya.Box(x, yc - 4 * rw, x + 1, yc + 4 * rw)
            iv = [v for v in common.intervals(met1 & pya.Region(strip), 'y', yc - 4 * rw, yc + 4 * rw)
                  if v[0] <= yc <= v[1]]
            if iv != [want]:
                bad.append("at the %s edge spans %s" % (edge, ', '.join("%.3f-%.3f" % (c.um(a), c.um(b)) for a, b in iv) or 'nothing'))
        if bad:
            c.add('NL.template.rail', 'met1', rail, '', "%s met1 rail (template %.3f wide): %s" % (name, c.um(rw), '; '.join(bad)))
    # nwell edge: the nwell's lowest edge inside the cell is the template's and it
    # fills the cell from there to the top
    ny = box.bottom + c.d(c.tpl('nwell_y'))
    nw = c.region('nwell') & pya.Region(box)
    want = pya.Box(box.left, ny, box.right, box.top)
    if nw.is_empty():
        c.add('NL.template.nwell_edge', 'nwell', want, '', "no nwell in the cell; template %.3f-%.3f over the whole width" % (c.um(ny), c.um(box.top)))
    else:
        why = []
        if nw.bbox().bottom != ny:
            why.append("its lowest edge is at %.3f" % c.um(nw.bbox().bottom))
        gap = pya.Region(want) - nw
        if not gap.is_empty():
            g = gap.bbox()
            why.append("it leaves %.3f-%.3f x %.3f-%.3f uncovered" % (c.um(g.left), c.um(g.right), c.um(g.bottom), c.um(g.top)))
        if why:
            c.add('NL.template.nwell_edge', 'nwell', want, '', "nwell: %s; template %.3f-%.3f over the whole width" % (
                '; '.join(why), c.um(ny), c.um(box.top)))
    # pins on li1
    li_names = set(s for s, x, y in c.texts('li1_lbl'))
    for p in common.signal_pins(c):
        layers = sorted(c.macro['pins'][p]['shapes'].keys()) if c.macro else []
        if p not in li_names:
            c.add('NL.template.pin_layer', 'li1', box, p, "signal pin %s is not labelled on li1" % p)
        elif c.macro and layers != ['li1']:
            c.add('NL.template.pin_layer', 'li1', box, p, "signal pin %s is on LEF layer(s) %s, template li1" % (p, ', '.join(layers) or 'none'))
