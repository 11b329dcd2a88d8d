# Shared helpers for the nodelint geometry checks (run inside KLayout, Python).
# Every number (rule, kit value, template figure, layer number) arrives in the
# params file written by nodelint/nodelint from tech/rules.tcl, the template
# (tech/templates/*.tcl or --template FILE) and nodelint/checks/layers.tcl; none
# is written here.
import pya
import re


class Finding(dict):
    pass


def parse_lef(path):
    """Minimal LEF macro reader: {macro: {size, origin, site, pins, obs}}.
    pins: {name: {use, direction, shapes: {layer: [(x1,y1,x2,y2)|[(x,y)...]]}}};
    obs: {layer: [...]}.  Raises ValueError naming the file on malformed input."""
    with open(path) as f:
        text = f.read()
    # drop comments, split into ';'-terminated statements keeping END lines
    text = re.sub(r'#[^\n]*', '', text)
    toks = text.replace(';', ' ; ').split()
    macros = {}
    i = 0
    n = len(toks)

    def stmt(i):
        j = i
        while j < n and toks[j] != ';':
            j += 1
        return toks[i:j], j + 1

    def nums(lst, what):
        try:
            return [float(v) for v in lst]
        except ValueError:
            raise ValueError("%s: malformed %s: %s" % (path, what, ' '.join(lst)))

    while i < n:
        t = toks[i]
        if t == 'MACRO':
            if i + 1 >= n:
                raise ValueError("%s: MACRO without a name" % path)
            name = toks[i + 1]
            m = {'size': None, 'origin': (0.0, 0.0), 'site': None, 'pins': {}, 'obs': {},
                 'pin_order': [], 'class': ''}
            macros[name] = m
            i += 2
            while i < n and not (toks[i] == 'END' and i + 1 < n and toks[i + 1] == name):
                k = toks[i]
                if k == 'SIZE':
                    s, i = stmt(i + 1)
                    if len(s) != 3 or s[1] != 'BY':
                        raise ValueError("%s: malformed SIZE in %s" % (path, name))
                    m['size'] = tuple(nums([s[0], s[2]], 'SIZE'))
                elif k == 'ORIGIN':
                    s, i = stmt(i + 1)
                    m['origin'] = tuple(nums(s[:2], 'ORIGIN'))
                elif k == 'SITE':
                    s, i = stmt(i + 1)
                    m['site'] = s[0] if s else None
                elif k == 'CLASS':
                    s, i = stmt(i + 1)
                    m['class'] = ' '.join(s).upper()
                elif k == 'PIN':
                    pname = toks[i + 1]
                    p = {'use': None, 'direction': None, 'shapes': {}, 'antennadiffarea': None}
                    m['pins'][pname] = p
                    m['pin_order'].append(pname)
                    i += 2
                    layer = None
                    while i < n and not (toks[i] == 'END' and i + 1 < n and toks[i + 1] == pname):
                        k2 = toks[i]
                        if k2 == 'USE':
                            s, i = stmt(i + 1); p['use'] = s[0].upper() if s else None
                        elif k2 == 'DIRECTION':
                            s, i = stmt(i + 1); p['direction'] = s[0].upper() if s else None
                        elif k2 == 'ANTENNADIFFAREA':
                            s, i = stmt(i + 1)
                            p['antennadiffarea'] = (p['antennadiffarea'] or 0.0) + nums(s[:1], 'ANTENNADIFFAREA')[0]
                        elif k2 == 'LAYER':
                            s, i = stmt(i + 1); layer = s[0]
                        elif k2 in ('RECT', 'POLYGON'):
                            s, i = stmt(i + 1)
                            if s and s[0] == 'MASK':
                                s = s[2:]
                            v = nums(s, k2)
                            if layer is None:
                                raise ValueError("%s: %s before LAYER in pin %s of %s" % (path, k2, pname, name))
                            p['shapes'].setdefault(layer, []).append(_shape(v, k2, path))
                        elif k2 in ('PORT', 'END'):
                            i += 1
                        else:
                            s, i = stmt(i)
                    if i >= n:
                        raise ValueError("%s: PIN %s of %s has no END" % (path, pname, name))
                    i += 2
                elif k == 'OBS':
                    i += 1
                    layer = None
                    while i < n and toks[i] != 'END':
                        k2 = toks[i]
                        if k2 == 'LAYER':
                            s, i = stmt(i + 1); layer = s[0]
                        elif k2 in ('RECT', 'POLYGON'):
                            s, i = stmt(i + 1)
                            if s and s[0] == 'MASK':
                                s = s[2:]
                            v = nums(s, k2)
                            if layer is None:
                                raise ValueError("%s: %s before LAYER in OBS of %s" % (path, k2, name))
                            m['obs'].setdefault(layer, []).append(_shape(v, k2, path))
                        else:
                            s, i = stmt(i)
                    i += 1
                else:
                    s, i = stmt(i)
            if i >= n:
                raise ValueError("%s: MACRO %s has no END" % (path, name))
            i += 2
        else:
            i += 1
    return macros


def _shape(v, kind, path):
    if kind == 'RECT':
        if len(v) != 4:
            raise ValueError("%s: RECT needs 4 numbers" % path)
        return (min(v[0], v[2]), min(v[1], v[3]), max(v[0], v[2]), max(v[1], v[3]))
    if len(v) < 6 or len(v) % 2:
        raise ValueError("%s: POLYGON needs pairs of numbers" % path)
    return [(v[k], v[k + 1]) for k in range(0, len(v), 2)]


class Ctx:
    """One cell under check: flat regions per layer, labels, nets, LEF macro."""

    def __init__(self, P, ly, cell, macro):
        self.P = P
        self.ly = ly
        self.cell = cell
        self.name = cell.name
        self.dbu = ly.dbu
        self.macro = macro
        self._reg = {}
        self._l2n = None
        self.check = None
        self.findings = {}
        self.notes = {}

    # --- numbers ---------------------------------------------------------
    def d(self, um):
        return int(round(um / self.dbu))

    def um(self, d):
        return round(d * self.dbu, 4)

    def kit(self, name):
        return self.P['kit'][name]

    def tpl(self, name):
        if self.P['tpl'] is None:
            raise KeyError("no template (template value %s)" % name)
        return self.P['tpl'][name]

    def rule(self, layer, what):
        for r in self.P['rules']:
            if r['layer'] == layer and r['what'] == what:
                return r
        raise KeyError("no rule %s %s" % (layer, what))

    # --- geometry ----------------------------------------------------------
    def lidx(self, name):
        l, dt = self.P['layers'][name]
        return self.ly.find_layer(l, dt)

    def region(self, name):
        if name not in self._reg:
            li = self.lidx(name)
            r = pya.Region(self.cell.begin_shapes_rec(li)) if li is not None else pya.Region()
            r.merge()
            self._reg[name] = r
        return self._reg[name]

    def texts(self, name):
        li = self.lidx(name)
        out = []
        if li is None:
            return out
        it = self.cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
        return out

    def boundary(self):
        """Cell box in dbu: the LEF SIZE (what a placer abuts), else the layout's
        prBoundary, else the bbox."""
        if self.macro and self.macro['size']:
            ox, oy = self.macro['origin']
            w, h = self.macro['size']
            return pya.Box(self.d(-ox), self.d(-oy), self.d(w - ox), self.d(h - oy)), 'lef'
        return self.layout_box()

    def layout_box(self):
        """The layout's own cell box: its prBoundary, else its bbox."""
        for nm in ('prbnd', 'prbnd_hd'):
            r = self.region(nm)
            if not r.is_empty():
                return r.bbox(), nm
        return self.cell.bbox(), 'bbox'

    def is_welltap(self):
        return bool(self.macro) and 'WELLTAP' in self.macro['class'].split()

    # --- nets ----------------------------------------------------------------
    def l2n(self):
        if self._l2n is None:
            l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(self.ly, self.cell, []))
            L = {}

            def mk(nm):
                li = self.lidx(nm)
                L[nm] = l2n.make_layer(li, nm) if li is not None else l2n.make_layer(nm)

            def mt(nm):
                li = self.lidx(nm)
                L[nm] = l2n.make_text_layer(li, nm) if li is not None else l2n.make_text_layer(nm)

            for nm in ('diff', 'tap', 'poly', 'licon', 'li1', 'mcon', 'met1', 'via', 'met2', 'via2', 'met3',
                       'via3', 'met4', 'via4', 'met5', 'nwell'):
                mk(nm)
            mk('pwell_pin')
            L['pwell'] = L['pwell_pin']
            for nm in ('li1_lbl', 'met1_lbl', 'met2_lbl', 'met3_lbl', 'met4_lbl', 'met5_lbl', 'nwell_lbl', 'pwell_lbl'):
                mt(nm)
            sd = L['diff'] - L['poly']
            l2n.register(sd, 'sd')
            L['sd'] = sd
            # a tap ties the well it sits in: n-tap (in nwell) to the nwell, p-tap
            # (outside) to the labelled pwell shape
            ntap = L['tap'] & L['nwell']
            ptap = L['tap'] - L['nwell']
            l2n.register(ntap, 'ntap')
            l2n.register(ptap, 'ptap')
            L['ntap'], L['ptap'] = ntap, ptap
            for nm in ('sd', 'tap', 'poly', 'licon', 'li1', 'mcon', 'met1', 'via', 'met2', 'via2', 'met3',
                       'via3', 'met4', 'via4', 'met5', 'nwell', 'pwell'):
                l2n.connect(L[nm])
            for a, b in (('tap', 'ntap'), ('tap', 'ptap'), ('ntap', 'nwell'), ('ptap', 'pwell'),
                         ('pwell', 'pwell_lbl'),
                         ('sd', 'licon'), ('tap', 'licon'), ('poly', 'licon'), ('licon', 'li1'),
                         ('li1', 'mcon'), ('mcon', 'met1'), ('met1', 'via'), ('via', 'met2'),
                         ('met2', 'via2'), ('via2', 'met3'), ('met3', 'via3'), ('via3', 'met4'),
                         ('met4', 'via4'), ('via4', 'met5'),
                         ('li1', 'li1_lbl'), ('met1', 'met1_lbl'), ('met2', 'met2_lbl'), ('met3', 'met3_lbl'),
                         ('met4', 'met4_lbl'), ('met5', 'met5_lbl'),
                         ('nwell', 'nwell_lbl')):
                l2n.connect(L[a], L[b])
            l2n.extract_netlist()
            self._l2n = (l2n, L)
        return self._l2n

    def circuit(self):
        l2n, L = self.l2n()
        nl = l2n.netlist()
        c = nl.circuit_by_name(self.name)
        if c is None:
            c = next(nl.each_circuit_top_down(), None)
        return c

    def net_named(self, name):
        c = self.circuit()
        if c is None:
            return None
        n = c.net_by_name(name)
        if n is not None:
            return n
        # a net with several labels is named "A,B": accept it for either
        for net in c.each_net():
            if name in net.name.split(','):
                return net
        return None

    def net_shapes(self, net, layer):
        l2n, L = self.l2n()
        return l2n.shapes_of_net(net, L[layer], True)

    def net_at(self, layer, x, y):
        """Name of the net of `layer` at dbu point (x, y), '' when none."""
        l2n, L = self.l2n()
        net = l2n.probe_net(L[layer], pya.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            return ''
        return net.expanded_name()

    # --- findings ------------------------------------------------------------
    def add(self, rule, layer, box, net, msg):
        if isinstance(box, (pya.Box,)):
            b = [self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top)]
        else:
            b = [round(v, 4) for v in box]
        self.findings.setdefault(self.check, []).append(
            {'rule': rule, 'layer': layer, 'box': b, 'net': net or '', 'message': msg})

    def note(self, text):
        self.notes[self.check] = text


def intervals(reg, axis, lo, hi):
    """Union of the `axis` ('x' or 'y') extents of a merged region's polygons, clipped
    to [lo, hi], as a sorted list of (a, b) in dbu."""
    iv = []
    for p in reg.each():
        b = p.bbox()
        a, c = (b.left, b.right) if axis == 'x' else (b.bottom, b.top)
        a, c = max(a, lo), min(c, hi)
        if c > a:
            iv.append((a, c))
    iv.sort()
    out = []
    for a, c in iv:
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], c))
        else:
            out.append((a, c))
    return out


POWER_USES = ('POWER', 'GROUND')


def signal_pins(c):
    """Signal pin names: LEF pins whose USE is not POWER/GROUND; without a LEF macro,
    the names of the labels on li1 and met1 that are not on a met1 rail net
    reaching both side edges."""
    if c.macro:
        return [p for p in c.macro['pin_order'] if c.macro['pins'][p]['use'] not in POWER_USES]
    names = []
    for nm in ('li1_lbl', 'met1_lbl'):
        for s, x, y in c.texts(nm):
            if s not in names:
                names.append(s)
    power = power_pins(c)
    return [n for n in names if n not in power]


def power_pins(c):
    if c.macro:
        return [p for p in c.macro['pin_order'] if c.macro['pins'][p]['use'] in POWER_USES]
    box, _ = c.boundary()
    out = []
    for s, x, y in c.texts('met1_lbl'):
        net = c.net_named(s)
        if net is None:
            continue
        b = c.net_shapes(net, 'met1').bbox()
        if b.left <= box.left and b.right >= box.right and s not in out:
            out.append(s)
    return out


def rows_of(c):
    """Rows a cell spans: its height over the template's row height (at least 1)."""
    box, _ = c.boundary()
    return max(1, int(round(c.um(box.height()) / c.tpl('height'))))
