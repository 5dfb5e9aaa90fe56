"""block_pins -- copy of a flow GDS with every li1..met5 pin shape (datatype 16) also on
the drawing datatype (20), so that the kit's KLayout deck sees the pins as metal.

    $PYTHON_EXE python/klayout/block_pins.py IN.gds OUT.gds
The input is left untouched.  Prints how many shapes were copied per layer.
"""
import sys
import klayout.db as kdb

# sky130 GDS layer numbers: li1, met1 .. met5
METAL_LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
PIN_DATATYPE = 16
DRAWING_DATATYPE = 20


def copy_pins(layout):
    counts = {}
    for name, number in METAL_LAYERS.items():
        pin = layout.find_layer(number, PIN_DATATYPE)
        if pin is None:
            continue
        drawing = layout.layer(number, DRAWING_DATATYPE)
        n = 0
        for cell in layout.each_cell():
            shapes = cell.shapes(pin)
            n += shapes.size()
            cell.shapes(drawing).insert(shapes)
        counts[name] = n
    return counts


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    layout = kdb.Layout()
    layout.read(argv[1])
    counts = copy_pins(layout)
    layout.write(argv[2])
    print("pin shapes copied to datatype %d: %s" % (DRAWING_DATATYPE,
          ", ".join("%s %d" % kv for kv in counts.items()) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
