# tcl/check/li1access.py -- every signal pin of a cell has li1 a router can land on.
#   $PYTHON_EXE tcl/check/li1access.py CELL.gds ?CELL.gds ...?
# The user asked for signal pins on li1 where a router lands an mcon clear of the cell's
# own met1.  For each pin label on li1 (datatypes 5, 16, 20; VPWR/VGND/VPB/VNB are power)
# the li1 shape under it (drawn, datatype 20, merged) must hold a site for an mcon (0.17 um
# square inside the li1) whose met1 pad (0.29 x 0.23 um: the mcon enclosed 0.06 / 0.03)
# keeps met1.2 (0.14 um) from every met1 shape of the cell, the power rails included.
# Sites are tried on a 0.01 um grid.  Prints one line per pin and counts them.
# Exit: 0 every pin has a site, 1 a pin has none (or a GDS has no pin), 2 set-up error.
import sys

import klayout.db as db

LI1, MET1 = 67, 68
TEXT_DTS = (5, 16, 20)
POWER = {"VPWR", "VGND", "VPB", "VNB"}
MCON_HALF = 0.085
PAD_HALF_X, PAD_HALF_Y = 0.145, 0.115
MET1_SPACE = 0.14
GRID = 0.01


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit("error: %s has %d top cells" % (path, len(tops)))
    top = tops[0]
    dbu = layout.dbu
    um = lambda v: int(round(v / dbu))
    li = db.Region(top.begin_shapes_rec(layout.layer(LI1, 20))).merged()
    m1 = db.Region(top.begin_shapes_rec(layout.layer(MET1, 20))).merged()
    labels = {}
    for dt in TEXT_DTS:
        idx = layout.find_layer(LI1, dt)
        if idx is None:
            continue
        for s in top.shapes(idx).each():
            if s.is_text() and s.text.string not in POWER:
                labels.setdefault(s.text.string, db.Point(s.text.x, s.text.y))
    faults = 0
    for name in sorted(labels):
        at = labels[name]
        shapes = [p for p in li.each() if p.inside(at)]
        if not shapes:
            print("FAULT: %s/%s: no li1 under its label" % (top.name, name))
            faults += 1
            continue
        shape = db.Region(shapes[0])
        box = shapes[0].bbox()
        step = um(GRID)
        site = None
        for cx in range(box.left - box.left % step, box.right + 1, step):
            for cy in range(box.bottom - box.bottom % step, box.top + 1, step):
                mcon = db.Box(cx - um(MCON_HALF), cy - um(MCON_HALF), cx + um(MCON_HALF), cy + um(MCON_HALF))
                if not (db.Region(mcon) - shape).is_empty():
                    continue
                pad = db.Box(cx - um(PAD_HALF_X), cy - um(PAD_HALF_Y), cx + um(PAD_HALF_X), cy + um(PAD_HALF_Y))
                # met1 closer than met1.2 to the pad (touching at exactly 0.14 um is clean)
                if (m1 & db.Region(pad.enlarged(um(MET1_SPACE) - 1, um(MET1_SPACE) - 1))).is_empty():
                    site = (cx * dbu, cy * dbu)
                    break
            if site:
                break
        if site:
            print("ok    %s/%s: mcon site at %.3f %.3f" % (top.name, name, site[0], site[1]))
        else:
            print("FAULT: %s/%s: no mcon site on its li1 keeps 0.14 um from the cell's met1" % (top.name, name))
            faults += 1
    return len(labels), faults


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: li1access.py CELL.gds ?CELL.gds ...?")
    pins = faults = 0
    for path in argv[1:]:
        n, f = check(path)
        if n == 0:
            print("FAULT: %s: no signal pin label on li1" % path)
            f += 1
        pins += n
        faults += f
    print("li1access: %d pin(s) checked, %d without an mcon site" % (pins, faults))
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SystemExit:
        raise
    except Exception as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(2)
