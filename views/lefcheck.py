"""Every pin shape of a LEF lies on the layout's own shape of that pin.

    python views/lefcheck.py LEF GDSDIR CELL...

For each MACRO: every RECT of every PIN must be covered by the drawn layer
(Metal1 8/0, Metal2 10/0, Metal3 30/0) of the cell's GDS, and the drawn
polygon under it must carry the pin's own label (text on 8/25, 10/25,
30/25), or be connected on that layer to one that does.  Prints PASS or
FAIL (a checker line for tests/run.tcl).
"""
import sys

import klayout.db as db

LAYERS = {"Metal1": (8, 0, 25), "Metal2": (10, 0, 25), "Metal3": (30, 0, 25)}


def parse_lef(path):
    """{macro: {pin: [(layer, [x1, y1, x2, y2]), ...]}} of the PORT shapes."""
    macros, name, pin, layer = {}, None, None, None
    for line in open(path):
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            name, pin = w[1], None
            macros[name] = {}
        elif w[0] == "PIN" and name:
            pin = w[1]
            macros[name][pin] = []
        elif w[0] == "END" and len(w) > 1 and w[1] in (pin, name):
            if w[1] == name:
                name = None
            pin = None
        elif w[0] == "OBS":
            pin = None
        elif w[0] == "LAYER" and pin:
            layer = w[1]
        elif w[0] == "RECT" and pin:
            macros[name][pin].append((layer, [float(v) for v in w[1:5]]))
    return macros


def main():
    lef, gdsdir, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    macros = parse_lef(lef)
    bad = []
    n = 0
    for cell in cells:
        if cell not in macros:
            bad.append("%s: no MACRO" % cell)
            continue
        ly = db.Layout()
        ly.read("%s/%s.gds" % (gdsdir, cell))
        top = ly.cell(cell)
        dbu = ly.dbu
        for pin, rects in macros[cell].items():
            if not rects:
                bad.append("%s.%s: no shapes" % (cell, pin))
            for layer, (x1, y1, x2, y2) in rects:
                n += 1
                if layer not in LAYERS:
                    bad.append("%s.%s: layer %s" % (cell, pin, layer))
                    continue
                ln, dt, tt = LAYERS[layer]
                drawn = db.Region(top.begin_shapes_rec(ly.layer(ln, dt))).merged()
                box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                if not (box - drawn).is_empty():
                    bad.append("%s.%s: %s RECT %g %g %g %g is off the drawn %s" % (cell, pin, layer, x1, y1, x2, y2, layer))
                    continue
                # the drawn polygon under the rect must hold the pin's label
                poly = drawn.interacting(box)
                labelled = False
                it = top.begin_shapes_rec(ly.layer(ln, tt))
                while not it.at_end():
                    s = it.shape()
                    if s.is_text() and s.text.string == pin:
                        p = it.trans() * db.Point(s.text.x, s.text.y)
                        if not poly.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty():
                            labelled = True
                    it.next()
                if not labelled:
                    bad.append("%s.%s: %s RECT %g %g %g %g lies on a shape without label %s" % (cell, pin, layer, x1, y1, x2, y2, pin))
    if bad:
        print("FAIL %d of %d pin shapes: %s" % (len(bad), n, bad[0]))
        sys.exit(1)
    print("PASS %d pin shapes of %d macros on their labelled layout shapes" % (n, len(cells)))


if __name__ == "__main__":
    main()
