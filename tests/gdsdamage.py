"""A damaged copy of a GDS: a 0.10 x 0.10 um Metal1 square (M1.a 0.16) in
the top cell, at its lower left, 2 um inside.

    python tests/gdsdamage.py IN OUT
"""
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
b = top.bbox()
x, y = b.left + int(2.0 / ly.dbu), b.bottom + int(2.0 / ly.dbu)
top.shapes(ly.layer(8, 0)).insert(db.Box(x, y, x + int(0.1 / ly.dbu), y + int(0.1 / ly.dbu)))
ly.write(sys.argv[2])
print("orvane: planted %s: a 0.10 um Metal1 square in %s" % (sys.argv[2], top.name))
