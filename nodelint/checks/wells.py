# Check 6, wells and implants: nwell, nsdm, psdm and hvtp meet every cell edge at
# the template heights, so any neighbour (left, right, mirrored row above or
# below) continues them without a gap, notch or step.
#   side edges:   nwell nwell_y..nwell_top, nsdm 0..nwell_y, psdm nwell_y..height,
#                 hvtp nwell_y..nwell_top when the cell has hvtp (like the nwell,
#                 so mirrored rows overlap it and never meet at a corner), else none
#   bottom edge:  nsdm the whole width; nwell, psdm, hvtp none
#   top edge:     nwell and psdm the whole width (hvtp too in an hvt cell); nsdm none
import pya
import common


def fmt(c, iv):
    return ', '.join("%.3f-%.3f" % (c.um(a), c.um(b)) for a, b in iv) or 'none'


def run(c):
    box, _ = c.boundary()
    H, W = box.height(), box.width()
    x0, y0 = box.left, box.bottom
    ny, ntop, th = c.d(c.tpl('nwell_y')), c.d(c.tpl('nwell_top')), c.d(c.tpl('height'))
    e = 1  # one database unit inside the edge
    hvt = not c.region('hvtp').is_empty()
    side = {'nwell': [(y0 + ny, y0 + ntop)], 'nsdm': [(y0, y0 + ny)],
            'psdm': [(y0 + ny, y0 + th)], 'hvtp': [(y0 + ny, y0 + ntop)] if hvt else []}
    full = [(x0, x0 + W)]
    bottom = {'nsdm': full, 'nwell': [], 'psdm': [], 'hvtp': []}
    top = {'nwell': full, 'psdm': full, 'nsdm': [], 'hvtp': full if hvt else []}
    far = 10 * max(H, W)
    strips = (
        ('left', pya.Box(x0, y0 - far, x0 + e, y0 + far), 'y', side, y0 - far, y0 + far),
        ('right', pya.Box(x0 + W - e, y0 - far, x0 + W, y0 + far), 'y', side, y0 - far, y0 + far),
        ('bottom', pya.Box(x0, y0, x0 + W, y0 + e), 'x', bottom, x0, x0 + W),
        ('top', pya.Box(x0, y0 + H - e, x0 + W, y0 + H), 'x', top, x0, x0 + W),
    )
    for layer in ('nwell', 'nsdm', 'psdm', 'hvtp'):
        reg = c.region(layer)
        for edge, strip, axis, want, lo, hi in strips:
            got = common.intervals(reg & pya.Region(strip), axis, lo, hi)
            if got != want[layer]:
                c.add('NL.wells.%s' % layer, layer, strip if axis == 'x' else
                      pya.Box(strip.left, min([a for a, b in got + want[layer]] or [y0]),
                              strip.right, max([b for a, b in got + want[layer]] or [y0 + H])), '',
                      "%s at the %s edge covers %s %s, template %s" % (
                          layer, edge, axis, fmt(c, got), fmt(c, want[layer])))
    c.note("cell %.3f x %.3f%s" % (c.um(W), c.um(H), ", hvt" if hvt else ""))
