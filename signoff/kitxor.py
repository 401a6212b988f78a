"""No project cell is a kit cell: KLayout XOR of Activ, GatPoly and Metal1.

    python signoff/kitxor.py KIT_GDS CELL.gds...

Every project cell is compared with every cell of the kit's standard-cell
GDS whose placement frame (prBoundary) has the same size, as drawn and
mirrored (x, y and both).  A project cell whose Activ (1/0), GatPoly (5/0)
and Metal1 (8/0) all XOR to nothing against a kit cell is a copy.
Prints PASS or FAIL.
"""
import os
import sys

import klayout.db as db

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
    kit = db.Layout()
    kit.read(sys.argv[1])
    kitcells = []
    for c in kit.each_cell():
        if not c.name.startswith("sg13g2_"):
            continue
        f = frame(kit, c)
        kitcells.append((c, f))
    copies, compared = [], 0
    for path in sys.argv[2:]:
        ly = db.Layout()
        ly.read(path)
        name = os.path.splitext(os.path.basename(path))[0]
        cell = ly.cell(name) or ly.top_cell()
        f = frame(ly, cell)
        ours = regions(ly, cell, db.ICplxTrans(1.0, 0, False, -f.left, -f.bottom))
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
        print("FAIL %d project cell(s) equal to kit cells: %s" % (len(copies), copies[0]))
        sys.exit(1)
    print("PASS %d project cells unlike all %d kit cells (%d same-size comparisons, as drawn and mirrored)"
          % (len(sys.argv) - 2, len(kitcells), compared))


if __name__ == "__main__":
    main()
