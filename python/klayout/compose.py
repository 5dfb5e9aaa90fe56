"""Compose DRC test rows in KLayout from cell GDS files, as the flow's merge does.

    python compose.py SPEC OUT.gds

SPEC is a text file written by tcl/signoff/drc_klayout.tcl:
    read PATH.gds                      read a GDS into the layout (kit first, ours after)
    top NAME                           start a new top cell
    inst CELL ORIENT X Y W H           place CELL with its placement box (0 0 W H, um)
                                       at X Y; ORIENT is N, FN (mirrored in x),
                                       S (rotated 180) or FS (mirrored in y)
The composed top cells and everything below them are written to OUT.gds;
cells no top uses are dropped.
"""
import sys

import klayout.db as db


def orient_trans(orient, x, y, w, h):
    """Transformation that puts the cell's box (0 0 w h) at (x y) in ORIENT."""
    if orient == "N":
        return db.DTrans(db.DTrans.R0, db.DVector(x, y))
    if orient == "FN":
        return db.DTrans(db.DTrans.M90, db.DVector(x + w, y))
    if orient == "S":
        return db.DTrans(db.DTrans.R180, db.DVector(x + w, y + h))
    if orient == "FS":
        return db.DTrans(db.DTrans.M0, db.DVector(x, y + h))
    raise ValueError("unknown orientation " + orient)


def main(spec_path, out_path):
    layout = db.Layout()
    tops = []
    top = None
    with open(spec_path) as spec:
        for lineno, line in enumerate(spec, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            key = words[0]
            if key == "read":
                # a cell defined in two files would be merged silently: refuse
                probe = db.Layout()
                probe.read(words[1])
                twice = sorted(c.name for c in probe.each_cell() if layout.has_cell(c.name))
                if twice:
                    raise SystemExit("%s defines cells already read: %s" % (words[1], " ".join(twice[:5])))
                if layout.cells() and abs(probe.dbu - layout.dbu) > 1e-12:
                    raise SystemExit("database unit of %s differs" % words[1])
                layout.read(words[1])
            elif key == "top":
                if layout.has_cell(words[1]):
                    raise SystemExit("top cell %s already exists" % words[1])
                top = layout.create_cell(words[1])
                tops.append(top)
            elif key == "inst":
                cell, orient = words[1], words[2]
                x, y, w, h = (float(v) for v in words[3:7])
                if not layout.has_cell(cell):
                    raise SystemExit("%s:%d: no cell %s in the GDS read" % (spec_path, lineno, cell))
                ci = layout.cell(cell).cell_index()
                top.insert(db.DCellInstArray(ci, orient_trans(orient, x, y, w, h)))
            else:
                raise SystemExit("%s:%d: unknown keyword %s" % (spec_path, lineno, key))
    keep = {t.cell_index() for t in tops}
    for t in tops:
        keep.update(t.called_cells())
    for ci in list(layout.each_top_cell()):
        if ci not in keep:
            layout.prune_cell(ci, -1)
    layout.write(out_path)
    print("composed %s: %d top cells, %d cells" % (out_path, len(tops), layout.cells()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: compose.py SPEC OUT.gds")
    main(sys.argv[1], sys.argv[2])
