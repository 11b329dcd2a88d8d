# Check 5, pin access: every signal pin has at least kit 'pin.access.min' on-grid
# access points.  An access point is a crossing of the template's routing grid
# (vertical tracks x = grid_x0 + k*grid_px, horizontal y = grid_y0 + k*grid_py)
# inside the pin's li1 shape where an mcon fits (li1 encloses it by the kit
# enclosure), its met1 landing (mcon plus the kit met1 enclosures, either way
# round) keeps the kit met1 spacing to every other net's met1, and the mcon
# keeps the kit mcon spacing to every other mcon.
import pya
import common


def tracks(lo, hi, x0, px):
    k = -((x0 - lo) // px)  # ceil((lo - x0)/px)
    out = []
    v = x0 + k * px
    while v <= hi:
        if v >= lo:
            out.append(v)
        v += px
    return out


def run(c):
    if c.P['tpl'] is None:
        c.note("no template: no routing grid to count access points on")
        return 'skip'
    need = int(c.kit('pin.access.min'))
    gx0, gpx = c.d(c.tpl('grid_x0')), c.d(c.tpl('grid_px'))
    gy0, gpy = c.d(c.tpl('grid_y0')), c.d(c.tpl('grid_py'))
    h = c.d(c.kit('mcon.size')) // 2
    li_enc = c.d(c.kit('li1.mcon.enc'))
    e0, e1 = c.d(c.kit('met1.mcon.enc')), c.d(c.kit('met1.mcon.enc1'))
    m1sp, ctsp = c.d(c.kit('met1.space')), c.d(c.kit('mcon.space'))
    met1, mcon = c.region('met1'), c.region('mcon')
    pins = common.signal_pins(c)
    counts = []
    for p in pins:
        net = c.net_named(p)
        li = c.net_shapes(net, 'li1') if net is not None else pya.Region()
        li.merge()
        if li.is_empty():
            m1 = c.net_shapes(net, 'met1') if net is not None else pya.Region()
            c.add('NL.pin.access', 'li1', m1.bbox() if not m1.is_empty() else c.boundary()[0], p,
                  "signal pin %s has no labelled li1 shape" % p)
            continue
        m1_other = met1 - c.net_shapes(net, 'met1')
        ct_other = mcon - c.net_shapes(net, 'mcon')
        b = li.bbox()
        ok = []
        for x in tracks(b.left, b.right, gx0, gpx):
            for y in tracks(b.bottom, b.top, gy0, gpy):
                cut = pya.Box(x - h, y - h, x + h, y + h)
                if not (pya.Region(cut.enlarged(li_enc, li_enc)) - li).is_empty():
                    continue
                cr = pya.Region(cut)
                if not (cr & ct_other).is_empty() or not cr.separation_check(ct_other, ctsp).is_empty():
                    continue
                fits = False
                for ex, ey in ((e0, e1), (e1, e0)):
                    pad = pya.Region(cut.enlarged(ex, ey))
                    if (pad & m1_other).is_empty() and pad.separation_check(m1_other, m1sp).is_empty():
                        fits = True
                        break
                if fits:
                    ok.append((x, y))
        counts.append("%s %d" % (p, len(ok)))
        if len(ok) < need:
            pts = ', '.join("(%.3f, %.3f)" % (c.um(x), c.um(y)) for x, y in ok) or 'none'
            c.add('NL.pin.access', 'li1', b, p,
                  "signal pin %s has %d on-grid access point%s (%s), needs %d" % (
                      p, len(ok), '' if len(ok) == 1 else 's', pts, need))
    c.note("access points: " + (', '.join(counts) if counts else 'no signal pins'))
