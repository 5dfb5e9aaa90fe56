"""block_plant -- a damaged copy of a block GDS for the DRC gates: one met1 square
placed 0.07 um from a met1 shape of the top cell (met1 spacing is 0.14 um), away
from everything else, so that exactly one spacing rule is broken.

    $PYTHON_EXE python/klayout/block_plant.py IN.gds OUT.gds TOPCELL
Prints where the square went.  Exit 0 planted, 2 no place found or bad arguments.
"""
import sys
import klayout.db as kdb

MET1 = (68, 20)
GAP_UM = 0.07      # half of met1.2 (0.14 um): a clear spacing fault
SIZE_UM = 0.30     # wider than met1 min width and area, so only spacing fails
CLEAR_UM = 0.50    # nothing else of met1 within this distance of the square


def plant(layout, top):
    dbu = layout.dbu
    gap, size, clear = (int(round(v / dbu)) for v in (GAP_UM, SIZE_UM, CLEAR_UM))
    met1 = layout.layer(*MET1)
    everything = kdb.Region(top.begin_shapes_rec(met1))
    everything.merge()
    # first met1 shape of the top cell (routing) with a free spot beside its right edge
    for shape in top.shapes(met1).each():
        box = shape.bbox()
        target = everything.interacting(kdb.Region(box))
        others = everything - target
        for x0, y0 in ((box.right + gap, box.bottom), (box.left - gap - size, box.bottom)):
            square = kdb.Box(x0, y0, x0 + size, y0 + size)
            near = kdb.Region(square.enlarged(clear, clear))
            if (others & near).is_empty() and (target & kdb.Region(square.enlarged(gap - 1, gap - 1))).is_empty():
                top.shapes(met1).insert(square)
                return square
    return None


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    layout = kdb.Layout()
    layout.read(argv[1])
    top = layout.cell(argv[3])
    if top is None:
        sys.stderr.write("error: no cell %s in %s\n" % (argv[3], argv[1]))
        return 2
    square = plant(layout, top)
    if square is None:
        sys.stderr.write("error: no free spot for the planted square\n")
        return 2
    layout.write(argv[2])
    print("planted met1 square %s um, %.3f um from a met1 shape of %s" % (
        square.to_dtype(layout.dbu), GAP_UM, argv[3]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
