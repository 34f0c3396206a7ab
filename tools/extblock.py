"""Adds EXTBlock over every rppd body in a GDS written by Magic, in place.

Magic writes the kit's rppd without EXTBlock (111/0), and without it the kit's LVS sees no
resistor. The body is marked by SalBlock (28/0) in each rppd cell, so that shape is copied.
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    salblock = layout.find_layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if salblock is None or cell.shapes(salblock).is_empty():
            print(f"extblock: rppd cell {cell.name} has no SalBlock", file=sys.stderr)
            return 1
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(cell.shapes(salblock))
        marked += 1
    layout.write(path)
    print(f"extblock: {marked} rppd cells marked in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py FILE.gds", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
