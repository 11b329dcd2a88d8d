# Check 7, LEF equals layout: layer by layer, each LEF pin's PORT shapes equal
# the layout shapes of the net that carries the pin's label (li1, met1, met2 via
# their labels; nwell via its label; pwell as the pin-purpose shapes under the
# pwell label; a tap joins its well to the tap's net), and the OBS shapes equal the rest of each layer.  The geometric
# XOR of the two must be empty; every XOR piece is a finding.
import pya

CAP = 8  # XOR pieces listed per pin and layer; the rest are counted in one finding


def lef_region(c, shapes):
    ox, oy = c.macro['origin']
    r = pya.Region()
    for s in shapes:
        if isinstance(s, tuple):
            r.insert(pya.Box(c.d(s[0] - ox), c.d(s[1] - oy), c.d(s[2] - ox), c.d(s[3] - oy)))
        else:
            r.insert(pya.Polygon([pya.Point(c.d(x - ox), c.d(y - oy)) for x, y in s]))
    r.merge()
    return r


def compare(c, what, net, layer, lef, lay):
    x = lef ^ lay
    if x.is_empty():
        return
    pieces = list(x.each())
    for p in pieces[:CAP]:
        r = pya.Region(p)
        side = 'only in the LEF' if (r & lay).is_empty() and not (r & lef).is_empty() else \
               ('only in the layout' if (r & lef).is_empty() else 'differs')
        c.add('NL.lef.xor', layer, p.bbox(), net, "%s on %s: %.4f um2 %s" % (
            what, layer, p.area() * c.dbu * c.dbu, side))
    if len(pieces) > CAP:
        c.add('NL.lef.xor', layer, x.bbox(), net, "%s on %s: %d more XOR pieces" % (what, layer, len(pieces) - CAP))


def antenna(c):
    diode = c.region('diode') & c.region('diff')
    is_ant = 'ANTENNACELL' in c.macro['class'].split()
    if diode.is_empty():
        if is_ant:
            c.add('NL.lef.antenna.class', 'diff', c.boundary()[0], '',
                  "LEF CLASS %s, but the layout has no diode diffusion" % c.macro['class'])
        return
    if not is_ant:
        c.add('NL.lef.antenna.class', 'diff', diode.bbox(), '',
              "the layout has %.4f um2 of diode diffusion, but the LEF CLASS is '%s', not ANTENNACELL" % (
                  diode.area() * c.dbu * c.dbu, c.macro['class']))
    for p in c.macro['pin_order']:
        net = c.net_named(p)
        if net is None:
            continue
        a = (c.net_shapes(net, 'sd') & diode).area() * c.dbu * c.dbu
        if a == 0:
            continue
        got = c.macro['pins'][p]['antennadiffarea']
        if got is None:
            c.add('NL.lef.antenna.area', 'diff', diode.bbox(), p,
                  "pin %s reaches %.4f um2 of diode diffusion; the LEF gives no ANTENNADIFFAREA" % (p, a))
        elif abs(got - a) > 0.0005 + 1e-9:
            c.add('NL.lef.antenna.area', 'diff', diode.bbox(), p,
                  "pin %s: LEF ANTENNADIFFAREA %.4f, drawn diode diffusion %.4f um2" % (p, got, a))


def run(c):
    if not c.lef_path:
        c.note("no LEF given")
        return 'skip'
    if c.macro is None:
        c.add('NL.lef.macro', '', c.boundary()[0], '', c.lef_note)
        return
    lmap = c.P['lef_layers']
    pinned = {}
    for p in c.macro['pin_order']:
        pin = c.macro['pins'][p]
        net = c.net_named(p)
        layers = set(pin['shapes'].keys()) & set(lmap.keys())
        for L in pin['shapes']:
            if L not in lmap:
                c.add('NL.lef.layer', L, c.boundary()[0], p, "pin %s uses LEF layer %s, which nodelint does not map" % (p, L))
        if net is None:
            c.add('NL.lef.label', '', c.boundary()[0], p, "LEF pin %s has no label in the layout" % p)
            continue
        for L, lay in lmap.items():
            if not c.net_shapes(net, lay).is_empty():
                layers.add(L)
        for L in sorted(layers):
            lay = c.net_shapes(net, lmap[L])
            lay.merge()
            pinned.setdefault(L, pya.Region())
            pinned[L] += lay
            compare(c, "pin %s" % p, p, L, lef_region(c, pin['shapes'].get(L, [])), lay)
    for L, lay_layer in lmap.items():
        if L in ('nwell', 'pwell') and L not in c.macro['obs']:
            continue
        rest = c.region(lay_layer) - pinned.get(L, pya.Region())
        compare(c, "OBS", '', L, lef_region(c, c.macro['obs'].get(L, [])), rest)
    antenna(c)
    c.note("pins %s; layers %s" % (' '.join(c.macro['pin_order']), ' '.join(sorted(lmap.keys()))))

