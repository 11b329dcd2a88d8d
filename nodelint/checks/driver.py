# nodelint geometry driver, run by nodelint/nodelint (one process per part, the
# parts in parallel) with the KLayout Python module:
#   $PYTHON_EXE nodelint/checks/driver.py P.json OUT.tcl PART PARTS
# P.json (written by the Tcl entry): layers, rules, kit, tpl (or null: no
# template), checks, and the jobs: [{cell, gds, lefs, patterns}].  Each GDS is
# read once per process; each cell whose index modulo PARTS is PART is checked
# by every module named in P['checks'] (one file per check in this folder, each
# with run(ctx)).  OUT.tcl: a Tcl dict {fatal MSG cells {CELL {checks {CHECK
# {status S findings {...} note N}} box {...} box_from S lef_size {...}
# seconds {...}}}}, read by Tcl without a JSON parser.
import json
import os
import sys
import time
import traceback
import importlib
import fnmatch

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
here = os.path.dirname(os.path.abspath(__file__))
if here not in sys.path:
    sys.path.insert(0, here)
try:
    import pya  # inside the klayout binary
except ImportError:
    import klayout.db as pya  # the standalone module: no 2 s application start
    sys.modules['pya'] = pya
import common  # noqa: E402
from tclfmt import tcl  # noqa: E402

params, out, part, parts = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
with open(params) as f:
    P = json.load(f)

mods = [(nm, importlib.import_module(nm)) for nm in P['checks']]
layouts = {}
lefs = {}
result = {'fatal': '', 'cells': {}}


def write():
    tmp = out + '.tmp'
    with open(tmp, 'w') as f:
        f.write(tcl(result) + '\n')
    os.replace(tmp, out)


def fatal(msg):
    result['fatal'] = msg
    result['cells'] = {}
    write()
    sys.exit(0)


def layout(g):
    if g not in layouts:
        ly = pya.Layout()
        try:
            ly.read(g)
        except Exception as e:
            fatal("%s: cannot read layout: %s" % (g, str(e).split('\n')[0]))
        layouts[g] = ly
    return layouts[g]


def lef_macros(paths):
    """The macros of every LEF file, later files adding to earlier ones."""
    macros = {}
    for lf in paths:
        if lf not in lefs:
            try:
                lefs[lf] = common.parse_lef(lf)
            except (ValueError, IndexError) as e:
                fatal(str(e) if isinstance(e, ValueError) else "%s: malformed LEF" % lf)
            except OSError as e:
                fatal("%s: cannot read LEF: %s" % (lf, e.strerror))
        macros.update(lefs[lf])
    return macros


def library_cells(job):
    """Cells of a library job: the GDS's top cells and every cell a LEF names,
    matching the patterns.  With a LEF the two lists must agree."""
    ly = layout(job['gds'])
    pats = job.get('patterns') or ['*']
    match = lambda n: any(fnmatch.fnmatchcase(n, p) for p in pats)  # noqa: E731
    tops = set(c.name for c in ly.top_cells() if match(c.name))
    if not job.get('lefs'):
        return sorted(tops)
    macros = set(m for m in lef_macros(job['lefs']) if match(m))
    in_gds = set(c.name for c in ly.each_cell())
    lef_only = sorted(macros - in_gds)
    gds_only = sorted(tops - macros)
    lefn = ' + '.join(job['lefs'])
    if lef_only:
        fatal("%s: %d LEF macro(s) with no cell in %s (%s)" % (lefn, len(lef_only), job['gds'], ', '.join(lef_only[:3])))
    if gds_only:
        fatal("%s: %d cell(s) with no LEF macro in %s (%s)" % (job['gds'], len(gds_only), lefn, ', '.join(gds_only[:3])))
    return sorted(tops | macros)


def check_cell(job, name):
    ly = layout(job['gds'])
    cell = ly.cell(name)
    if cell is None:
        fatal("%s: no cell named %s" % (job['gds'], name))
    macro = None
    lefnote = ''
    if job.get('lefs'):
        macro = lef_macros(job['lefs']).get(name)
        if macro is None:
            lefnote = "%s has no MACRO %s" % (' + '.join(job['lefs']), name)
    ctx = common.Ctx(P, ly, cell, macro)
    ctx.lef_path = ' '.join(job.get('lefs') or [])
    ctx.lef_note = lefnote
    ctx.job = job
    res = {}
    times = {}
    for nm, mod in mods:
        ctx.check = nm
        t0 = time.time()
        try:
            st = mod.run(ctx)
        except Exception:
            st = 'error'
            ctx.findings.setdefault(nm, [])
            ctx.notes[nm] = 'check crashed: ' + traceback.format_exc().strip().split('\n')[-1]
        times[nm] = round(time.time() - t0, 3)
        fl = ctx.findings.get(nm, [])
        if st is None:
            st = 'fail' if fl else 'pass'
        res[nm] = {'status': st, 'findings': fl, 'note': ctx.notes.get(nm, '')}
    b, src = ctx.boundary()
    return {'checks': res, 'seconds': times,
            'box': [ctx.um(b.left), ctx.um(b.bottom), ctx.um(b.right), ctx.um(b.top)],
            'box_from': src,
            'lef_size': list(macro['size']) if macro and macro['size'] else []}


work = []
for job in P['jobs']:
    names = library_cells(job) if job['cell'] == '*' else [job['cell']]
    if job['cell'] == '*' and not names:
        fatal("%s: no cell matches %s" % (job['gds'], ' '.join(job.get('patterns') or ['*'])))
    work += [(job, n) for n in names]
for k, (job, name) in enumerate(work):
    if k % parts == part:
        result['cells'][name] = check_cell(job, name)
write()
