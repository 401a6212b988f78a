"""A damaged copy for the copy check: a kit cell, mirrored about the y
axis, saved under a project cell's name (in build/faults, never committed).

    python tests/kitcopy.py KIT_GDS KITCELL NAME OUT.gds
"""
import sys

import klayout.db as db

kit = db.Layout()
kit.read(sys.argv[1])
out = db.Layout()
out.dbu = kit.dbu
top = out.create_cell(sys.argv[3])
src = out.create_cell("src")
src.copy_tree(kit.cell(sys.argv[2]))
top.insert(db.CellInstArray(src.cell_index(), db.Trans(db.Trans.M90)))
top.flatten(True)
out.write(sys.argv[4])
print("orvane: planted %s: %s mirrored, named %s" % (sys.argv[4], sys.argv[2], sys.argv[3]))
