# Check 1, contacts: every diffusion node (source/drain region between gates, and
# every tap) and every contacted poly node carries at least kit 'contacts.min'
# licons.  A diffusion region with no licon is an inner node of a series stack
# (reached only through channels) and is not a contacted node.
import pya


def run(c):
    nmin = int(c.kit('contacts.min'))
    diff, tap, poly, licon = c.region('diff'), c.region('tap'), c.region('poly'), c.region('licon')
    sd = diff - poly
    sd.merge()
    # licons as separate squares (the merged region keeps them apart: they never touch)
    for layer, reg, netlayer, what in (('diff', sd, 'sd', 'diffusion node'),
                                       ('tap', tap, 'tap', 'tap'),
                                       ('poly', poly, 'poly', 'poly gate contact')):
        few = reg.interacting(licon, 1, nmin - 1)
        for p in few.each():
            pr = pya.Region(p)
            cons = licon.interacting(pr)
            n = cons.count()
            cb = next(cons.each()).bbox()
            net = c.net_at(netlayer, cb.center().x, cb.center().y)
            c.add('NL.contacts.%s' % layer, layer, p.bbox(), net,
                  "%s %shas %d licon%s, needs %d" % (what, ("'%s' " % net) if net else '', n,
                                                     '' if n == 1 else 's', nmin))
    c.note("diffusion nodes %d, taps %d, contacted poly nodes %d" % (
        sd.interacting(licon).count(), tap.interacting(licon).count(), poly.interacting(licon).count()))
