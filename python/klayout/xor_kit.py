"""Fail if one of our cells equals a kit cell on diff, poly, li1 and met1.

    python xor_kit.py KIT.gds OURS.gds [OURS.gds ...]

Each top cell of each OURS.gds is XORed, on the drawing layers of diff (65/20),
poly (66/20), li1 (67/20) and met1 (68/20), against every cell of the kit GDS:
as drawn, aligned at the origin, and mirrored in x (aligned at the lower left of
the four layers' bounding box).  Kit cells with the same bounding box size are
counted apart, as the likeliest copies.  Prints the closest kit cell of each of
ours; exit 1 if any of ours equals a kit cell on all four layers, 2 on errors.
"""
import sys
import time

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def layer_regions(layout, cell):
    """Merged, flattened region of each of the four layers (empty if absent)."""
    regions = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        region = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        region.merge()
        regions[name] = region
    return regions


def bbox(regions):
    box = db.Box()
    for r in regions.values():
        box += r.bbox()
    return box


def moved(regions, trans):
    return {n: r.transformed(trans) for n, r in regions.items()}


def xor_area(a, b):
    """Total XOR area over the four layers, and the layers that differ."""
    total = 0
    differ = []
    for name in LAYERS:
        x = a[name] ^ b[name]
        if not x.is_empty():
            differ.append(name)
            total += x.area()
    return total, differ


def main(kit_path, our_paths):
    t0 = time.time()
    kit = db.Layout()
    kit.read(kit_path)
    kit_cells = []
    for cell in kit.each_cell():
        regs = layer_regions(kit, cell)
        box = bbox(regs)
        if box.empty():
            continue
        kit_cells.append((cell.name, regs, box))
    copies = 0
    for path in our_paths:
        ours = db.Layout()
        ours.read(path)
        if abs(ours.dbu - kit.dbu) > 1e-12:
            print("error: %s has dbu %g, the kit %g" % (path, ours.dbu, kit.dbu))
            return 2
        for top in ours.each_top_cell():
            cell = ours.cell(top)
            regs = layer_regions(ours, cell)
            box = bbox(regs)
            if box.empty():
                print("error: %s in %s has nothing on diff, poly, li1 or met1" % (cell.name, path))
                return 2
            # mirrored in x, its bounding box moved back to where it was
            mirrored = moved(regs, db.Trans(db.Trans.M90))
            mbox = bbox(mirrored)
            same_size = 0
            best = None
            equal = []
            for kname, kregs, kbox in kit_cells:
                if kbox.width() == box.width() and kbox.height() == box.height():
                    same_size += 1
                candidates = (("N", regs), ("FN", moved(mirrored, db.Trans(kbox.left - mbox.left, kbox.bottom - mbox.bottom))))
                for orient, r in candidates:
                    area, differ = xor_area(r, kregs)
                    if not differ:
                        equal.append("%s (%s)" % (kname, orient))
                    if best is None or area < best[0]:
                        best = (area, kname, orient, differ)
            area, kname, orient, differ = best
            print("xor %s: compared with %d kit cells (%d of the same %.2f x %.2f um box), as drawn and mirrored"
                  % (cell.name, len(kit_cells), same_size, box.width() * kit.dbu, box.height() * kit.dbu))
            print("  closest: %s (%s), XOR area %.4f um2 on %s"
                  % (kname, orient, area * kit.dbu * kit.dbu, ", ".join(differ) if differ else "no layer"))
            if equal:
                copies += 1
                print("  FAIL: %s equals kit cell %s on diff, poly, li1 and met1" % (cell.name, ", ".join(equal)))
    print("xor kit: %d of our cells equal a kit cell (%.1f s)" % (copies, time.time() - t0))
    return 1 if copies else 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: xor_kit.py KIT.gds OURS.gds [OURS.gds ...]")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
