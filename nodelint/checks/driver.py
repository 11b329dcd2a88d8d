# nodelint geometry driver, run by nodelint/nodelint as
#   klayout -b -r nodelint/checks/driver.py -rd params=P.json -rd out=R.json
# P.json (written by the Tcl entry): layers, rules, kit, tpl, checks, and the
# jobs: [{cell, gds, lef}].  Each GDS is read once; each cell is checked by every
# module named in P['checks'] (one file per check in this folder, each with
# run(ctx)).  R.json: {cell: {check: {status, findings, note}}} plus errors.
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
import pya  # noqa: E402
import common  # noqa: E402

with open(params) as f:  # noqa: F821  (set by -rd)
    P = json.load(f)

mods = [(nm, importlib.import_module(nm)) for nm in P['checks']]
layouts = {}
lefs = {}
result = {'cells': {}, 'fatal': None}


def fatal(msg):
    result['fatal'] = msg
    write()
    sys.exit(0)


def write():
    tmp = out + '.tmp'  # noqa: F821
    with open(tmp, 'w') as f:
        json.dump(result, f)
    os.replace(tmp, out)  # noqa: F821


for job in P['jobs']:
    g = job['gds']
    if g not in layouts:
        ly = pya.Layout()
        try:
            ly.read(g)
        except Exception as e:
            fatal("%s: cannot read layout: %s" % (g, str(e).split('\n')[0]))
        layouts[g] = ly
    ly = layouts[g]
    if job['cell'] == '*':
        # every top cell of the file whose name matches one of the patterns
        names = sorted(c.name for c in ly.top_cells()
                       if any(fnmatch.fnmatchcase(c.name, p) for p in job.get('patterns', ['*'])))
        for nm in names:
            j = dict(job)
            j['cell'] = nm
            P['jobs'].append(j)
        continue
    cell = ly.cell(job['cell'])
    if cell is None:
        fatal("%s: no cell named %s" % (g, job['cell']))
    macro = None
    lefnote = ''
    if job.get('lef'):
        lf = job['lef']
        if lf not in lefs:
            try:
                lefs[lf] = common.parse_lef(lf)
            except (ValueError, IndexError) as e:
                fatal(str(e) if isinstance(e, ValueError) else "%s: malformed LEF" % lf)
            except OSError as e:
                fatal("%s: cannot read LEF: %s" % (lf, e.strerror))
        macro = lefs[lf].get(job['cell'])
        if macro is None:
            lefnote = "%s has no MACRO %s" % (lf, job['cell'])
    ctx = common.Ctx(P, ly, cell, macro)
    ctx.lef_path = job.get('lef') or ''
    ctx.lef_note = lefnote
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
    result['cells'][job['cell']] = {'checks': res, 'seconds': times,
                                    'box': [ctx.um(b.left), ctx.um(b.bottom), ctx.um(b.right), ctx.um(b.top)],
                                    'box_from': src,
                                    'lef_size': list(macro['size']) if macro and macro['size'] else []}
write()
