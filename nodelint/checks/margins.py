# Check 2, margins: every width and spacing on the rule table's layers is at
# least the kit minimum plus the table's margin (tech/rules.tcl).  The 'diff'
# rows apply to both diffusion (diff) and tap, each on its own.
import pya

SOURCES = {'diff': ('diff', 'tap')}


def run(c):
    n = 0
    for r in c.P['rules']:
        drawn = r['kit'] + r['margin']
        d = c.d(drawn)
        for layer in SOURCES.get(r['layer'], (r['layer'],)):
            reg = c.region(layer)
            if reg.is_empty():
                continue
            n += 1
            ep = reg.width_check(d) if r['what'] == 'width' else reg.space_check(d)
            for e in ep.each():
                dist = e.distance() * c.dbu
                below = " (below the kit rule itself)" if dist < r['kit'] - 1e-9 else ""
                c.add('NL.margin.%s.%s' % (r['layer'], r['what']), layer, e.bbox(), '',
                      "%s %s %.3f < %.3f = %s %.3f + margin %.3f%s" % (
                          layer, r['what'], dist, drawn, r['id'], r['kit'], r['margin'], below))
    c.note("%d layer/rule pairs checked" % n)
