# Block check, routing: the block's own shapes (wires, vias and power grid: the
# top cell's shapes and every child that is not a cell master) keep the rule
# table's widths and spaces, kit minimum plus margin (tech/rules.tcl), among
# themselves and against the cells' shapes.  A width or space between two
# shapes of cell masters is not the router's: the masters and their abutments
# are checked on their own.
import pya


def on(own, edge):
    """does the edge lie on (or touch) one of the block's own shapes?"""
    return not own.interacting(pya.Region(pya.Box(edge.p1, edge.p2).enlarged(1, 1))).is_empty()


def run(c):
    masters = set(c.job.get('masters') or [])
    n = 0
    for r in c.P['rules']:
        name = r['layer']
        li = c.lidx(name)
        if li is None:
            continue
        it = pya.RecursiveShapeIterator(c.ly, c.cell, li)
        it.unselect_cells([c.ly.cell(m).cell_index() for m in masters if c.ly.cell(m) is not None])
        own = pya.Region(it)
        own.merge()
        if own.is_empty():
            continue
        n += 1
        drawn = r['kit'] + r['margin']
        d = c.d(drawn)
        every = c.region(name)
        ep = every.width_check(d) if r['what'] == 'width' else every.space_check(d)
        for e in ep.each():
            # the router's: an edge of the pair lies on one of the block's own shapes
            if not (on(own, e.first) or on(own, e.second)):
                continue
            dist = e.distance() * c.dbu
            below = " (below the kit rule itself)" if dist < r['kit'] - 1e-9 else ""
            c.add('NL.margin.%s.%s' % (name, r['what']), name, e.bbox(), '',
                  "routing: %s %s %.3f < %.3f = %s %.3f + margin %.3f%s" % (
                      name, r['what'], dist, drawn, r['id'], r['kit'], r['margin'], below))
    c.note("%d layers with routing shapes checked" % n)
