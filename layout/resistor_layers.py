"""Draw the implant layers of Magic's poly resistors in a GDS that Magic wrote.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0).
Its pSD (14/0) of rppd and rhigh and its EXTBlock of rsil come out only the first
time a resistor cell is written in a Magic session, so every resistor cell that
layout/devices.tcl made (named rsil_*, rppd_* or rhigh_*) gets all three here, as
the kit's own cells draw them: pSD 0.18 um around the poly, EXTBlock over pSD and
SalBlock (over the poly grown 0.18 um for rsil), and rhigh's nSD on its pSD.

usage: python3 resistor_layers.py CELL.gds [OUT.gds]
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
MARGIN_UM = 0.18


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def add(layout, cell, pair, wanted):
    missing = wanted - region(layout, cell, pair)
    cell.shapes(layout.layer(*pair)).insert(missing.merged())


def mend(layout):
    margin = round(MARGIN_UM / layout.dbu)
    mended = []
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rsil", "rppd", "rhigh"):
            continue
        poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
        if poly.is_empty():
            continue
        around = poly.sized(margin)
        if kind == "rsil":
            add(layout, cell, EXTBLOCK, around)
        else:
            add(layout, cell, PSD, around)
            add(layout, cell, EXTBLOCK, (around + region(layout, cell, SALBLOCK)).merged())
            if kind == "rhigh":
                add(layout, cell, NSD, region(layout, cell, PSD))
        mended.append(cell.name)
    return mended


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__.strip().splitlines()[-1])
    layout = db.Layout()
    layout.read(argv[1])
    mended = mend(layout)
    layout.write(argv[-1])
    for name in mended:
        print("implants drawn in", name)


if __name__ == "__main__":
    main(sys.argv)
