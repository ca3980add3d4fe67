"""Adds EXTBlock (111/0) and nSD (7/0) over the rhigh resistors of a GDS written by Magic.

Magic's GDS of an rhigh leaves both layers out, and without them the kit's LVS finds no resistor.
They cover the resistor's poly, heads included, by 0.18 um, as the kit's own rhigh does.
"""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
body = (poly.interacting(marker) + marker).merged()
cover = body.sized(180).sized(155).sized(-155)

for layer, datatype in ((111, 0), (7, 0)):
    top.shapes(layout.layer(layer, datatype)).insert(cover)

layout.write(path)
print(f"{path}: {body.count()} resistor bodies marked")
