"""No project cell is a kit cell: KLayout XOR of Activ, GatPoly and Metal1.

    python signoff/kitxor.py KIT_GDS CELL.gds...

Every project cell is compared with every cell of the kit's standard-cell
GDS whose placement frame (prBoundary) has the same size, as drawn and
mirrored (x, y and both).  A project cell whose Activ (1/0), GatPoly (5/0)
and Metal1 (8/0) all XOR to nothing against a kit cell is a copy.
A GDS that is missing, cannot be read (a truncated stream) or holds no
cell of its name and no single top cell is UNDECIDED (naming the file), as
is a kit GDS without sg13g2_ cells or a project cell without Activ,
GatPoly or Metal1 shapes (nothing to compare).  Prints one verdict line
last (tests/run.tcl): PASS exit 0, FAIL exit 1, UNDECIDED exit 2.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drc import Undecided, guard, read_gds, verdict  # noqa: E402

LAYERS = [(1, 0), (5, 0), (8, 0)]


def frame(ly, cell):
    li = ly.find_layer(189, 4)
    b = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    return b if not b.empty() else cell.bbox()


def regions(ly, cell, trans):
    out = []
    for ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        r = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        out.append(r.transformed(trans))
    return out


def main():
    if len(sys.argv) < 3:
        raise Undecided("usage: kitxor.py KIT_GDS CELL.gds...")
    kit = read_gds(sys.argv[1])
    kitcells = []
    for c in kit.each_cell():
        if not c.name.startswith("sg13g2_"):
            continue
        f = frame(kit, c)
        kitcells.append((c, f))
    if not kitcells:
        raise Undecided("the kit's layout %s holds no sg13g2_ cell" % sys.argv[1])
    copies, compared = [], 0
    for path in sys.argv[2:]:
        ly = read_gds(path)
        name = os.path.splitext(os.path.basename(path))[0]
        # the cell of the file's name, else its one top cell (a copy saved
        # under another name)
        tops = ly.top_cells()
        cell = ly.cell(name) or (tops[0] if len(tops) == 1 else None)
        if cell is None:
            raise Undecided("layout %s holds no cell %s and %d top cells" % (path, name, len(tops)))
        f = frame(ly, cell)
        ours = regions(ly, cell, db.ICplxTrans(1.0, 0, False, -f.left, -f.bottom))
        if all(r.is_empty() for r in ours):
            raise Undecided("layout %s: cell %s has no Activ, GatPoly or Metal1 shape to compare" % (path, cell.name))
        for kc, kf in kitcells:
            if (kf.width(), kf.height()) != (f.width(), f.height()) or kit.dbu != ly.dbu:
                continue
            # as drawn, mirrored about the x axis, about the y axis, and both;
            # each moved so its frame starts at the origin like ours
            for rot, mir in ((0, False), (0, True), (180, True), (180, False)):
                t0 = db.ICplxTrans(1.0, rot, mir, 0, 0)
                b = kf.transformed(t0)
                tr = db.ICplxTrans(1.0, rot, mir, -b.left, -b.bottom)
                compared += 1
                theirs = regions(kit, kc, tr)
                if all((a ^ b).is_empty() for a, b in zip(ours, theirs)):
                    copies.append("%s equals %s" % (name, kc.name))
                    break
    if copies:
        verdict("FAIL", "%d project cell(s) equal to kit cells: %s" % (len(copies), copies[0]))
    verdict("PASS", "%d project cells unlike all %d kit cells (%d same-size comparisons, as drawn and mirrored)"
            % (len(sys.argv) - 2, len(kitcells), compared))


if __name__ == "__main__":
    guard(main)
