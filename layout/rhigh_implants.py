"""Add nSD (7/0) and EXTBlock (111/0) over every rhigh, which Magic's GDS leaves out.

Usage: rhigh_implants.py IN.gds OUT.gds CELL

The kit's rules want both layers to equal the resistor's pSD, so each merged
pSD region that touches a PolyRes (128/0) marker is copied into the top cell.
"""

import sys

import klayout.db as db

source, target, name = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
if not layout.has_cell(name):
    sys.exit(f"rhigh_implants: {source} has no cell {name}")
top = layout.cell(name)


def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()


resistors = region(128)
if resistors.is_empty():
    sys.exit(f"rhigh_implants: {name} has no resistor")
implant = region(14).interacting(resistors)
if not (resistors - implant).is_empty():
    sys.exit(f"rhigh_implants: a resistor in {name} lies outside pSD")
for number in (7, 111):
    if not region(number).is_empty():
        sys.exit(f"rhigh_implants: {name} already holds {number}/0")
    top.shapes(layout.layer(number, 0)).insert(implant)
layout.write(target)
