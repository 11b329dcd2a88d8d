# Damaged input for the XOR gate: a kit cell copied under one of our names,
# mirrored about the y axis (a flipped copy must still be found).
#   klayout -b -r char/xor_damage.py -rd kit=sky130_fd_sc_hd__inv_1 -rd name=inv_1 -rd out=OUT.gds
import pya, os, sys
src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
ly = pya.Layout()
ly.read(src)
c = ly.cell(kit)
if c is None:
    print("xor_damage: %s: no cell %s" % (src, kit), file=sys.stderr)
    sys.exit(2)
out_ly = pya.Layout()
out_ly.dbu = ly.dbu
top = out_ly.create_cell(name)
for li in ly.layer_indexes():
    info = ly.get_info(li)
    r = pya.Region(c.begin_shapes_rec(li)).transformed(pya.Trans(pya.Trans.M90, 0, 0))
    top.shapes(out_ly.layer(info)).insert(r)
out_ly.write(out)
