# tcl/check/lefpins.py -- gate 4.1 (structure): every PIN shape of a LEF lies on the pin
# shapes of the GDS that carry that pin's label.  Python because KLayout wants it.
#   $PYTHON_EXE tcl/check/lefpins.py LEF GDS ?GDS ...?   (each MACRO looked up in every GDS)
# For each MACRO (a cell of the GDS) and each PIN RECT/POLYGON on a routing layer: the
# label is a text with the pin's name (datatypes 5, 16, 20) and its pin box the pin-purpose
# shape (datatype 16) under it; the pin region is the drawn shape of that layer
# (datatype 20, merged, flattened) under the pin box.  Every LEF shape, moved by -ORIGIN
# into GDS coordinates, must lie inside the pin region, and the LEF shapes of the pin
# together must cover the pin box.  Shapes of the pin's net joined to the labelled shape
# through vias (li1 islands of a signal joined over a met1 jumper, the met1 strap over an
# li1 label) count as the pin's: every LEF shape must lie on drawn metal of its layer that
# is joined to a label of the pin.  A pin without label, a LEF shape off that metal, or a
# pin box the LEF pin misses, is a fault.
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


def pin_net(layout, cell, name):
    """({layer: drawn region joined to the text NAME}, {layer: label boxes}): from the
    drawn shapes under the pin boxes of every label (or the label point itself), grown
    through the vias between adjacent routing layers until nothing more joins"""
    labelled = {}
    net = {}
    for ln in LAYERS.values():
        labels = texts_named(layout, cell, ln, name)
        if labels.is_empty():
            continue
        labelled[ln] = labels
        boxes = region_of(layout, cell, ln, PIN_DT).interacting(labels)
        if boxes.is_empty():
            boxes = labels
        net[ln] = region_of(layout, cell, ln, DRAWN_DT).merged().interacting(boxes)
    if not net:
        return net, labelled
    drawn = {ln: region_of(layout, cell, ln, DRAWN_DT).merged() for ln in LAYERS.values()}
    vias = {ln: region_of(layout, cell, *VIA_BELOW[ln]) for ln in VIA_BELOW}
    grown = True
    while grown:
        grown = False
        for upper, via in vias.items():
            lower = upper - 1
            for a, b in ((lower, upper), (upper, lower)):
                if a not in net:
                    continue
                joined = drawn[b].interacting(via.interacting(net[a]))
                have = net.get(b, db.Region())
                if not (joined - have).is_empty():
                    net[b] = (have + joined).merged()
                    grown = True
    return net, labelled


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
            # the pin's conductor: the drawn shapes under its label(s) and every routing
            # shape joined to them through vias (a signal pin may run on li1 and met1, with
            # li1 islands joined over a met1 jumper; Magic's lef write puts all of it in the
            # port)
            net, labelled = pin_net(layout, cell, pname)
            for lname, lshapes in sorted(by_layer.items()):
                ln = LAYERS[lname]
                labels = labelled.get(ln, db.Region())
                pin_boxes = region_of(layout, cell, ln, PIN_DT).interacting(labels) if not labels.is_empty() else db.Region()
                mine = net.get(ln, db.Region())
                hop = "" if not labels.is_empty() else " (joined by vias to the label)"
                if not labelled:
                    labels = db.Region()
                else:
                    labels = labels if not labels.is_empty() else list(labelled.values())[0]
                lef_all = db.Region()
                for pts, shape in lshapes:
                    lef_all += shape
                    checked += 1
                    where = "%s/%s %s %s" % (mname, pname, lname, " ".join("%.3f,%.3f" % p for p in pts[:1] + pts[2:3]))
                    if labels.is_empty():
                        print("FAULT: %s: no text '%s' on a routing layer in the GDS" % (where, pname))
                        faults += 1
                        continue
                    if mine.is_empty():
                        print("FAULT: %s: no drawn %s joined to the label %s" % (where, lname, pname))
                        faults += 1
                        continue
                    outside = shape - mine
                    if not outside.is_empty():
                        print("FAULT: %s: %.4f um2 of %.4f um2 lies off the %s of the labelled net"
                              % (where, outside.area() * dbu * dbu, shape.area() * dbu * dbu, lname))
                        faults += 1
                    else:
                        print("  ok  %s on the %s of the labelled net%s" % (where, lname, hop))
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
