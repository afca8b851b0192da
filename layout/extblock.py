"""Add the EXTBlock layer (111/0) over every poly resistor of a GDS that Magic wrote.

Magic leaves EXTBlock out of its GDS, and without it the kit's decks see no rppd. The shape is the one
that Magic's own output rule describes: the resistor's poly grown by 0.18 um.
"""

import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly, body, block = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    grow = round(0.18 / layout.dbu)
    for cell in layout.each_cell():
        if cell.shapes(body).is_empty():
            continue
        resistor = db.Region(cell.shapes(body))
        heads = db.Region(cell.shapes(poly)).interacting(resistor)
        cell.shapes(block).insert((resistor + heads).merged().sized(grow))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
