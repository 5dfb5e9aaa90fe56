"""Scratch GDS for the XOR test: a kit cell under one of our names.

    python kit_copy_gds.py KIT.gds KITCELL NEWNAME OUT.gds [mirror]

Writes only to OUT.gds (the test's run folder); with "mirror" the copy is
mirrored in x, as a traced copy placed FN would be.
"""
import sys

import klayout.db as db

kit_path, kit_cell, new_name, out_path = sys.argv[1:5]
mirror = len(sys.argv) > 5 and sys.argv[5] == "mirror"
layout = db.Layout()
layout.read(kit_path)
src = layout.cell(kit_cell)
if src is None:
    raise SystemExit("no cell %s in %s" % (kit_cell, kit_path))
copy = layout.create_cell(new_name)
trans = db.Trans(db.Trans.M90, db.Vector(src.bbox().right, 0)) if mirror else db.Trans()
copy.insert(db.CellInstArray(src.cell_index(), trans))
copy.flatten(True)
for ci in list(layout.each_top_cell()):
    if ci != copy.cell_index():
        layout.prune_cell(ci, -1)
layout.write(out_path)
print("wrote %s: %s as %s%s" % (out_path, kit_cell, new_name, " (mirrored)" if mirror else ""))
