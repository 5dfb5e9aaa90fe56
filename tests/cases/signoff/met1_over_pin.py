"""Damaged copy for the li1-access check: met1 painted over the whole li1 shape of one pin.

    python met1_over_pin.py IN.gds PIN OUT.gds

Writes only OUT.gds (the test's run folder).  The met1 is a copy of the pin's li1 shape
(drawn, 67/20) on met1 (68/20), so no mcon site on that pin keeps clear of met1 and the
other pins are not touched (exit 2 if the pin has no li1 under its label).
"""
import sys

import klayout.db as db

in_path, pin, out_path = sys.argv[1:4]
layout = db.Layout()
layout.read(in_path)
top = layout.top_cells()[0]
li = db.Region(top.begin_shapes_rec(layout.layer(67, 20))).merged()
at = None
for dt in (5, 16, 20):
    idx = layout.find_layer(67, dt)
    if idx is None:
        continue
    for s in top.shapes(idx).each():
        if s.is_text() and s.text.string == pin:
            at = db.Point(s.text.x, s.text.y)
if at is None:
    sys.exit("no label %s in %s" % (pin, in_path))
shapes = [p for p in li.each() if p.inside(at)]
if not shapes:
    sys.exit("no li1 under %s" % pin)
top.shapes(layout.layer(68, 20)).insert(shapes[0])
layout.write(out_path)
print("wrote %s: met1 over the li1 of %s" % (out_path, pin))
