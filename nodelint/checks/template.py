# Check 8, template: cell height (a whole number of the template's rows, the
# number its LEF site spans), width a whole number of sites, origin at 0,0, LEF
# SIZE/SITE equal to the layout and one of the template's sites, met1 rails of
# the template width centred on the bottom and top edges over the whole width,
# the nwell where the template's rows put it, signal pins on the template's pin
# layer and the LEF's pins where the layout labels them.
import pya
import common
import bands


def run(c):
    if c.P['tpl'] is None:
        c.note("no template")
        return 'skip'
    box, src = c.boundary()
    lbox, lsrc = c.layout_box()
    W, H = box.width(), box.height()
    th, site = c.d(c.tpl('height')), c.d(c.tpl('site'))
    sites = dict(c.tpl('sites'))
    rows = common.rows_of(c)
    if src == 'bbox' or (lsrc == 'bbox' and not c.macro):
        c.add('NL.template.boundary', 'prBoundary', box, '', "no prBoundary in the layout and no LEF SIZE: the cell box is its bounding box")
    if box.left != 0 or box.bottom != 0:
        c.add('NL.template.origin', 'prBoundary', box, '', "cell box starts at (%.3f, %.3f), not at the origin" % (c.um(box.left), c.um(box.bottom)))
    if H != rows * th:
        c.add('NL.template.height', 'prBoundary', box, '', "height %.3f, template %.3f%s" % (
            c.um(H), c.um(rows * th), (" (%d rows)" % rows) if rows > 1 else ''))
    elif c.macro and c.macro['site'] in sites and rows % int(sites[c.macro['site']]):
        c.add('NL.template.height', 'prBoundary', box, '', "height %.3f is %d rows, not whole sites %s of %d rows" % (
            c.um(H), rows, c.macro['site'], int(sites[c.macro['site']])))
    if W % site:
        c.add('NL.template.site', 'prBoundary', box, '', "width %.3f is not a whole number of %.3f sites" % (c.um(W), c.um(site)))
    if c.macro:
        w, h = c.macro['size'] or (None, None)
        # against the layout's prBoundary (a bounding box says nothing of the cell's size)
        if w is None or (lsrc != 'bbox' and (c.d(w) != lbox.width() or c.d(h) != lbox.height())):
            c.add('NL.template.lef_size', 'prBoundary', lbox, '', "LEF SIZE %s, layout %s %.3f x %.3f" % (
                ("%.3f x %.3f" % (w, h)) if w is not None else 'missing',
                'prBoundary' if lsrc != 'bbox' else 'bounding box', c.um(lbox.width()), c.um(lbox.height())))
        if c.macro['site'] not in sites:
            c.add('NL.template.lef_site', 'prBoundary', box, '', "LEF SITE %s, template %s" % (
                c.macro['site'], ' or '.join(sorted(sites))))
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
    # nwell: inside the cell exactly the template rows' nwell (from nwell_y to
    # the top of each row, mirrored in every other row), across the whole width
    ny, nt = c.tpl('nwell_y'), c.tpl('nwell_top')
    plan = bands.row_bands([['nwell', ny, ny, nt, nt, 'always']], c.tpl('height'), rows)['nwell']
    want = pya.Region()
    for lo, hi in plan:
        want.insert(pya.Box(box.left, max(box.bottom, box.bottom + c.d(lo[0])), box.right, min(box.top, box.bottom + c.d(hi[1]))))
    want.merge()
    nw = c.region('nwell') & pya.Region(box)
    wtxt = ', '.join("%.3f-%.3f" % (c.um(p.bbox().bottom - box.bottom), c.um(p.bbox().top - box.bottom)) for p in want.each())
    if nw.is_empty():
        c.add('NL.template.nwell_edge', 'nwell', want.bbox(), '', "no nwell in the cell; template %s over the whole width" % wtxt)
    else:
        why = []
        if nw.bbox().bottom != want.bbox().bottom:
            why.append("its lowest edge is at %.3f" % c.um(nw.bbox().bottom))
        gap = want - nw
        if not gap.is_empty():
            g = gap.bbox()
            why.append("it leaves %.3f-%.3f x %.3f-%.3f uncovered" % (c.um(g.left), c.um(g.right), c.um(g.bottom), c.um(g.top)))
        extra = (nw - want)
        if not extra.is_empty() and nw.bbox().bottom == want.bbox().bottom:
            g = extra.bbox()
            why.append("it also covers %.3f-%.3f x %.3f-%.3f" % (c.um(g.left), c.um(g.right), c.um(g.bottom), c.um(g.top)))
        if why:
            c.add('NL.template.nwell_edge', 'nwell', want.bbox(), '', "nwell: %s; template %s over the whole width" % (
                '; '.join(why), wtxt))
    # signal pins on the template's pin layer(s)
    pl = c.tpl('pin_layer')
    pls = pl if isinstance(pl, list) else [pl]
    lbl = set()
    for L in pls:
        lbl |= set(s for s, x, y in c.texts(L + '_lbl'))
    for p in common.signal_pins(c):
        layers = sorted(c.macro['pins'][p]['shapes'].keys()) if c.macro else []
        if p not in lbl:
            c.add('NL.template.pin_layer', pls[0], box, p, "signal pin %s is not labelled on %s" % (p, ' or '.join(pls)))
        elif c.macro and (not layers or not set(layers) <= set(pls)):
            c.add('NL.template.pin_layer', pls[0], box, p, "signal pin %s is on LEF layer(s) %s, template %s" % (
                p, ', '.join(layers) or 'none', ' or '.join(pls)))
