# Check 6, wells and implants: every layer of the template's side plan ('sides':
# nwell, nsdm, psdm, hvtp, ...) meets every cell edge where the template puts it,
# so any neighbour (left, right, mirrored row above or below) continues it
# without a gap, notch or step.
#   side edges:   each layer's band(s), ends within the template's ranges; a layer
#                 marked if_present (our hvtp) only in cells that have it
#   bottom edge:  the whole width for a layer whose band starts at or below 0
#   top edge:     the whole width for a layer whose band reaches the row height
# Cells of several rows (a LEF site spanning rows) repeat the plan, every other
# row mirrored.
import pya
import common
import bands


def fmt(c, iv):
    return ', '.join("%.3f-%.3f" % (c.um(a), c.um(b)) for a, b in iv) or 'none'


def run(c):
    if c.P['tpl'] is None:
        c.note("no template")
        return 'skip'
    box, _ = c.boundary()
    H, W = box.height(), box.width()
    x0, y0 = box.left, box.bottom
    th = c.tpl('height')
    rows = common.rows_of(c)
    # well-tap cells have a plan of their own when the template gives one
    sides = c.tpl('tap_sides') if c.is_welltap() and c.P['tpl'].get('tap_sides') else c.tpl('sides')
    plan = bands.row_bands(sides, th, rows)
    cover = bands.edge_cover(sides, th, rows)
    e = 1  # one database unit inside the edge
    far = 10 * max(H, W)
    full = [(x0, x0 + W)]
    for layer in sorted(set(s[0] for s in sides), key=[s[0] for s in sides].index):
        s = [r for r in sides if r[0] == layer][0]
        reg = c.region(layer)
        need = bands.required(s, not reg.is_empty())
        want_side = [((lo[0] + c.um(y0), lo[1] + c.um(y0)), (hi[0] + c.um(y0), hi[1] + c.um(y0)))
                     for lo, hi in plan[layer]] if need else []
        bottom, top = cover[layer]
        for edge, strip, axis, lo, hi in (
                ('left', pya.Box(x0, y0 - far, x0 + e, y0 + far), 'y', y0 - far, y0 + far),
                ('right', pya.Box(x0 + W - e, y0 - far, x0 + W, y0 + far), 'y', y0 - far, y0 + far),
                ('bottom', pya.Box(x0, y0, x0 + W, y0 + e), 'x', x0, x0 + W),
                ('top', pya.Box(x0, y0 + H - e, x0 + W, y0 + H), 'x', x0, x0 + W)):
            got = common.intervals(reg & pya.Region(strip), axis, lo, hi)
            if axis == 'y':
                if bands.fits(got, want_side, c.dbu):
                    continue
                wtxt = bands.fmt_want(want_side)
                ys = [a for a, b in got] + [c.d(l[0]) for l, h in want_side]
                ye = [b for a, b in got] + [c.d(h[1]) for l, h in want_side]
                fbox = pya.Box(strip.left, min(ys or [y0]), strip.right, max(ye or [y0 + H]))
            else:
                want = full if need and (bottom if edge == 'bottom' else top) else []
                if got == want:
                    continue
                wtxt = fmt(c, want)
                fbox = strip
            c.add('NL.wells.%s' % layer, layer, fbox, '',
                  "%s at the %s edge covers %s %s, template %s" % (layer, edge, axis, fmt(c, got), wtxt))
    c.note("cell %.3f x %.3f, %d row%s" % (c.um(W), c.um(H), rows, '' if rows == 1 else 's'))
