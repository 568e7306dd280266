#!/usr/bin/env python3
# ============================================================================
# extblock.py   adds EXTBlock over rppd resistors in a GDS
# ============================================================================
"""Copy the pSD of every rppd cell onto EXTBlock (111/0).

Magic writes rppd without EXTBlock, which the kit's DRC deck needs around the
resistor's GatPoly. The pSD of the generated cell already encloses the poly by
0.18 um, the same enclosure that EXTBlock needs.

    extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        raise SystemExit(f"{argv[1]}: no rppd cell")
    for cell in resistors:
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"{argv[1]}: cell {cell.name} has no pSD")
        region = db.Region(cell.shapes(psd))
        region.merge()
        cell.shapes(extblock).insert(region)

    layout.write(argv[2])


if __name__ == "__main__":
    main(sys.argv)
