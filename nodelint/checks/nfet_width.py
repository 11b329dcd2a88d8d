# Check 3, nfet width: every nfet gate (poly over diffusion outside nwell) is at
# least kit 'nfet.wmin' wide, whether or not it lies under areaid.standardc
# (where the kit deck relaxes its own minimum).  W of a gate is half the length
# of its edges that border source/drain (gate edges not on the diffusion edge).
import pya


def run(c):
    wmin = c.kit('nfet.wmin')
    diff, poly, nwell, stdc = c.region('diff'), c.region('poly'), c.region('nwell'), c.region('stdc')
    gates = (diff & poly) - nwell
    dedges = diff.edges()
    n = 0
    for g in gates.each():
        n += 1
        gr = pya.Region(g)
        w = (gr.edges() - dedges).length() * c.dbu / 2.0
        if w < wmin - 1e-9:
            where = " under areaid.standardc" if not (gr & stdc).is_empty() else ""
            ctr = g.bbox().center()
            net = c.net_at('poly', ctr.x, ctr.y)
            c.add('NL.nfet.width', 'diff', g.bbox(), net,
                  "nfet W %.3f < %.3f%s (gate %s)" % (w, wmin, where, net or '?'))
    c.note("%d nfet gates" % n)
