# KLayout (headless): a PNG of a cell's layout with the kit's layer colours.
#   klayout -zz -r char/render.py -rd gds=CELL.gds -rd out=CELL.png [-rd width=480]
import pya, os, sys
gds_path = globals().get("gds")
out_path = globals().get("out")
if not gds_path or not out_path or not os.path.exists(gds_path):
    print("render: missing or unreadable gds=%s" % gds_path, file=sys.stderr)
    sys.exit(2)
w = int(globals().get("width", "480"))
lv = pya.LayoutView()
lv.load_layout(gds_path, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.max_hier()
lv.zoom_fit()
box = lv.box()
h = int(w * box.height() / max(box.width(), 1e-9))
lv.save_image(out_path, w, min(h, 4 * w))
