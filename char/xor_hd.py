# KLayout XOR of our cells against every sky130_fd_sc_hd cell on diffusion
# (65/20), poly (66/20) and met1 (68/20).
#   klayout -b -r char/xor_hd.py -rd cells="a.gds b.gds" -rd report=OUT.txt \
#           [-rd hd=PATH.gds]
# Each cell's three layers are merged and moved so that the box around them
# starts at (0,0); each of our cells is compared in the 8 orientations (a
# mirrored or rotated copy is a copy).  A pair is EQUAL when the XOR of all
# three layers is empty.  The report lists, per cell of ours, the nearest kit
# cell (smallest total XOR area) and ends with "xor_hd: N cells, M kit cells,
# K equal"; exit status 1 when K > 0.
import pya, os, sys

LAYERS = [(65, 20), (66, 20), (68, 20)]

def layers_of(ly, cell):
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        out.append(r.merged())
    return out

def normalize(regs):
    box = pya.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return regs
    t = pya.Trans(-box.left, -box.bottom)
    return [r.transformed(t) for r in regs]

def main():
    hd_path = globals().get("hd") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    ours = globals().get("cells", "").split()
    report = globals().get("report")
    if not ours or not report:
        print("xor_hd: usage: -rd cells='a.gds ...' -rd report=OUT.txt", file=sys.stderr)
        sys.exit(2)
    for p in ours + [hd_path]:
        if not os.path.exists(p):
            print("xor_hd: %s: missing" % p, file=sys.stderr)
            sys.exit(2)
    hd_ly = pya.Layout()
    hd_ly.read(hd_path)
    kit = {}
    for c in hd_ly.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            regs = layers_of(hd_ly, c)
            if any(not r.is_empty() for r in regs):
                kit[c.name] = normalize(regs)
    lines = []
    equal = 0
    orients = [pya.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]
    for p in ours:
        ly = pya.Layout()
        ly.read(p)
        top = ly.top_cell()
        base = layers_of(ly, top)
        if all(r.is_empty() for r in base):
            lines.append("%-12s no diff/poly/met1 shapes" % top.name)
            continue
        variants = [normalize([r.transformed(o) for r in base]) for o in orients]
        best = None
        for name, k in kit.items():
            for v in variants:
                a = sum((x ^ y).area() for x, y in zip(v, k))
                if best is None or a < best[0]:
                    best = (a, name)
                if a == 0:
                    break
        dbu2 = ly.dbu * ly.dbu
        if best[0] == 0:
            equal += 1
            lines.append("%-12s EQUAL to %s on diff, poly and met1" % (top.name, best[1]))
        else:
            lines.append("%-12s nearest %s, XOR area %.3f um2" % (top.name, best[1], best[0] * dbu2))
    lines.append("xor_hd: %d cells, %d kit cells, %d equal" % (len(ours), len(kit), equal))
    with open(report, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(lines[-1])
    sys.exit(1 if equal else 0)

main()
