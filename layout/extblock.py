# ---------------------------------------------------------------------------
# extblock.py    adds EXTBlock over the rppd resistors in Magic's GDS
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 180  # nm beyond the resistor's poly (Rppd.d)


def main(source, target):
    if not os.path.exists(source):
        sys.exit(f"{source} is missing: Magic stopped early, see build/layout/magic.log")
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    scale = 0.001 / layout.dbu
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        resistors = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
        cell.shapes(block).insert(resistors.sized(round(ENCLOSURE * scale)))
        count += bodies.count()
    if not count:
        sys.exit(f"{source} holds no rppd body (128/0)")
    layout.write(target)
    print(f"EXTBlock over {count} resistor bodies in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC_GDS OUTPUT_GDS")
    main(*sys.argv[1:])
