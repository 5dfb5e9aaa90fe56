# tcl/check/lefpins.py -- gate 4.1 (structure): every PIN shape of a LEF lies on the pin
# shapes of the GDS that carry that pin's label.  Python because KLayout wants it.
#   $PYTHON_EXE tcl/check/lefpins.py LEF GDS ?GDS ...?   (each MACRO looked up in every GDS)
# For each MACRO (a cell of the GDS) and each PIN RECT/POLYGON on a routing layer: the
# label is a text with the pin's name (datatypes 5, 16, 20) and its pin box the pin-purpose
# shape (datatype 16) under it; the pin region is the drawn shape of that layer
# (datatype 20, merged, flattened) under the pin box.  Every LEF shape, moved by -ORIGIN
# into GDS coordinates, must lie inside the pin region, and the LEF shapes of the pin
# together must cover the pin box.  A metal pin shape on a layer without the label must lie
# on metal of that layer joined by a via to the labelled shape one layer below (lef write
# -toplayer puts an input pin on the met1 strap over its li1 label).  A pin without label, a LEF shape off the labelled
# shape, or a pin box the LEF pin misses, is a fault.
# Exit: 0 all pins on their shapes, 1 a pin off its shape or unlabelled, 2 set-up error.
import re
import sys

import klayout.db as db

LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
PIN_DT = 16
DRAWN_DT = 20
# via (layer, datatype) joining each metal to the layer below it
VIA_BELOW = {68: (67, 44), 69: (68, 44), 70: (69, 44), 71: (70, 44), 72: (71, 44)}
TEXT_DTS = (5, 16, 20)


def parse_lef(path):
    """MACRO name -> {origin: (x, y), pins: {name: [(layer, [(x, y), ...]), ...]}}"""
    macros = {}
    macro = pin = layer = None
    in_port = False
    tokens = []
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0]
            tokens.extend(re.findall(r"[^\s;]+|;", line))
    i = 0
    while i < len(tokens):
        t = tokens[i]
        if t == "MACRO":
            macro = tokens[i + 1]
            macros[macro] = {"origin": (0.0, 0.0), "pins": {}}
            i += 2
            continue
        if macro is None:
            i += 1
            continue
        if t == "END" and i + 1 < len(tokens) and tokens[i + 1] == macro:
            macro = pin = None
            i += 2
            continue
        if t == "ORIGIN" and pin is None:
            macros[macro]["origin"] = (float(tokens[i + 1]), float(tokens[i + 2]))
            i += 3
            continue
        if t == "PIN":
            pin = tokens[i + 1]
            macros[macro]["pins"].setdefault(pin, [])
            i += 2
            continue
        if t == "OBS":
            pin = None
            in_port = False
            i += 1
            continue
        if pin is not None and t == "END" and i + 1 < len(tokens) and tokens[i + 1] == pin:
            pin = None
            in_port = False
            i += 2
            continue
        if pin is not None and t == "PORT":
            in_port = True
        elif t == "END" and in_port:
            in_port = False
        elif in_port and t == "LAYER":
            layer = tokens[i + 1]
        elif in_port and t in ("RECT", "POLYGON"):
            j = i + 1
            nums = []
            while tokens[j] != ";":
                if tokens[j] != "MASK" and re.match(r"^-?[0-9.]+$", tokens[j]):
                    nums.append(float(tokens[j]))
                elif tokens[j] == "MASK":
                    j += 1
                j += 1
            if t == "RECT":
                x1, y1, x2, y2 = nums[:4]
                pts = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
            else:
                pts = list(zip(nums[0::2], nums[1::2]))
            macros[macro]["pins"][pin].append((layer, pts))
            i = j
        i += 1
    return macros


def region_of(layout, cell, layer, datatype):
    li = layout.find_layer(layer, datatype)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def texts_named(layout, cell, layer, name):
    """small boxes around every text NAME on LAYER (any text datatype), flattened"""
    boxes = db.Region()
    for dt in TEXT_DTS:
        li = layout.find_layer(layer, dt)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string == name:
                p = it.trans() * sh.text_pos
                boxes.insert(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            it.next()
    return boxes


def main():
    if len(sys.argv) < 3:
        print("usage: lefpins.py LEF GDS ?GDS ...?", file=sys.stderr)
        return 2
    lef_path, gds_paths = sys.argv[1], sys.argv[2:]
    gds_path = " ".join(gds_paths)
    try:
        macros = parse_lef(lef_path)
        # one layout per file: two files may hold same-named subcells
        layouts = []
        for p in gds_paths:
            ly = db.Layout()
            ly.read(p)
            layouts.append(ly)
    except Exception as e:  # unreadable input is a set-up error
        print("error: %s" % e, file=sys.stderr)
        return 2
    if not macros:
        print("error: no MACRO in %s" % lef_path, file=sys.stderr)
        return 2
    faults = 0
    checked = 0
    for mname, m in sorted(macros.items()):
        found = [ly for ly in layouts if ly.cell(mname) is not None]
        layout = found[0] if found else None
        cell = layout.cell(mname) if layout else None
        if cell is None:
            print("FAULT: MACRO %s has no cell in %s" % (mname, gds_path))
            faults += 1
            continue
        dbu = layout.dbu
        ox, oy = m["origin"]
        for pname, shapes in sorted(m["pins"].items()):
            if not shapes:
                print("FAULT: %s/%s has no PORT shape" % (mname, pname))
                faults += 1
                continue
            by_layer = {}
            for lname, pts in shapes:
                if lname not in LAYERS:
                    # well and other device layers carry no routing: nothing to land on
                    print("  skip %s/%s on %s (not a routing layer)" % (mname, pname, lname))
                    continue
                poly = db.Polygon([db.Point(round((x - ox) / dbu), round((y - oy) / dbu)) for x, y in pts])
                by_layer.setdefault(lname, []).append((pts, db.Region(poly)))
            for lname, lshapes in sorted(by_layer.items()):
                ln = LAYERS[lname]
                labels = texts_named(layout, cell, ln, pname)
                hop = ""
                if labels.is_empty() and ln in VIA_BELOW:
                    # no label on this layer: the pin may lie on metal joined by a via to the
                    # labelled shape one layer below (Magic's lef write -toplayer does that)
                    below = ln - 1
                    blabels = texts_named(layout, cell, below, pname)
                    bboxes = region_of(layout, cell, below, PIN_DT).interacting(blabels)
                    if bboxes.is_empty():
                        bboxes = blabels
                    bshape = region_of(layout, cell, below, DRAWN_DT).merged().interacting(bboxes)
                    vias = region_of(layout, cell, *VIA_BELOW[ln]).interacting(bshape)
                    mine = region_of(layout, cell, ln, DRAWN_DT).merged().interacting(vias)
                    labels = blabels
                    pin_boxes = db.Region()  # the label box lies on the layer below
                    hop = " (joined by via to the %s label)" % [k for k, v in LAYERS.items() if v == below][0]
                else:
                    pin_boxes = region_of(layout, cell, ln, PIN_DT).interacting(labels)
                    if pin_boxes.is_empty():
                        pin_boxes = labels
                    # the drawn shape(s) of this layer under the label: where the pin may lie
                    mine = region_of(layout, cell, ln, DRAWN_DT).merged().interacting(pin_boxes)
                lef_all = db.Region()
                for pts, shape in lshapes:
                    lef_all += shape
                    checked += 1
                    where = "%s/%s %s %s" % (mname, pname, lname, " ".join("%.3f,%.3f" % p for p in pts[:1] + pts[2:3]))
                    if labels.is_empty():
                        print("FAULT: %s: no text '%s' on %s (or the layer below) in the GDS" % (where, pname, lname))
                        faults += 1
                        continue
                    if mine.is_empty():
                        print("FAULT: %s: no drawn %s under the label %s" % (where, lname, pname))
                        faults += 1
                        continue
                    outside = shape - mine
                    if not outside.is_empty():
                        print("FAULT: %s: %.4f um2 of %.4f um2 lies off the labelled %s shape"
                              % (where, outside.area() * dbu * dbu, shape.area() * dbu * dbu, lname))
                        faults += 1
                    else:
                        print("  ok  %s on the labelled %s shape%s" % (where, lname, hop))
                # the LEF pin must reach the label's pin box too
                if not labels.is_empty() and not pin_boxes.is_empty():
                    uncovered = pin_boxes - lef_all.merged()
                    if not uncovered.is_empty():
                        print("FAULT: %s/%s %s: the GDS pin box under the label is not covered by the LEF pin (%.4f um2 left)"
                              % (mname, pname, lname, uncovered.area() * dbu * dbu))
                        faults += 1
    print("lefpins: %d macro(s), %d pin shape(s) checked, %d fault(s)" % (len(macros), checked, faults))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
