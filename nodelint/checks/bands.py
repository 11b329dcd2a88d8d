# The template's well and implant plan, as expected at a cell's edges (used by
# the wells and template checks).  The template gives one row's bands; a cell
# spanning several rows (a LEF site of 2 rows, e.g. hd's unithddbl) repeats them,
# every other row mirrored top-bottom as rows are placed.
#   side bands   a list of (lo_range, hi_range) per layer, ranges (min, max) in um
#   top/bottom   whether a layer covers that edge over the whole width


def row_bands(sides, H, rows):
    """layer -> [((lo_min, lo_max), (hi_min, hi_max)), ...] over `rows` rows,
    merged where bands of neighbouring rows overlap or touch (a layer may have
    several side rows: several bands per row)."""
    out = {}
    bands_of = {}
    for s in sides:
        layer, a, b, c, e = s[0], s[1], s[2], s[3], s[4]
        bands = bands_of.setdefault(layer, [])
        for k in range(rows):
            y0 = k * H
            if k % 2 == 0:
                bands.append(((y0 + a, y0 + b), (y0 + c, y0 + e)))
            else:  # mirrored: y -> y0 + H - y
                bands.append(((y0 + H - e, y0 + H - c), (y0 + H - b, y0 + H - a)))
    for layer, bands in bands_of.items():
        merged = []
        for lo, hi in sorted(bands):
            if merged and lo[0] <= merged[-1][1][1] + 1e-9:
                merged[-1] = (merged[-1][0], max(merged[-1][1], hi))
            else:
                merged.append((lo, hi))
        out[layer] = merged
    return out


def edge_cover(sides, H, rows):
    """layer -> (covers_bottom_edge, covers_top_edge)"""
    out = {}
    for s in sides:
        layer, a, b, c, e = s[0], s[1], s[2], s[3], s[4]
        bottom = b <= 1e-9
        top = (c >= H - 1e-9) if (rows - 1) % 2 == 0 else bottom
        was = out.get(layer, (False, False))
        out[layer] = (was[0] or bottom, was[1] or top)
    return out


def required(s, present):
    return s[5] == 'always' or present


def fits(got, want, dbu):
    """got: merged [(a, b)] dbu; want: [((lo_min, lo_max), (hi_min, hi_max))] um"""
    if len(got) != len(want):
        return False
    for (a, b), (lo, hi) in zip(got, want):
        if not (lo[0] - 1e-9 <= a * dbu <= lo[1] + 1e-9 and hi[0] - 1e-9 <= b * dbu <= hi[1] + 1e-9):
            return False
    return True


def fmt_want(want):
    def rng(r):
        return "%.3f" % r[0] if abs(r[1] - r[0]) < 1e-9 else "%.3f..%.3f" % r
    return ', '.join("%s-%s" % (rng(lo), rng(hi)) for lo, hi in want) or 'none'
