# Copy a GDS without its pin-purpose layers, for the abutment composite:
# Magic's GDS reader paints pin shapes (e.g. nwell pin 64/16) into the drawing
# layer, which would hide a gap or a notch in the drawn layer itself.
#   klayout -b -r strip_pins.py -rd src=IN.gds -rd dst=OUT.gds -rd layers=L/D,L/D...
import pya

ly = pya.Layout()
ly.read(src)  # noqa: F821
for s in layers.split(','):  # noqa: F821
    l, d = (int(v) for v in s.split('/'))
    li = ly.find_layer(l, d)
    if li is not None:
        ly.delete_layer(li)
ly.write(dst)  # noqa: F821
