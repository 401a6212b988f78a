"""Every pin shape of a LEF lies on the layout's own shape of that pin.

    python views/lefcheck.py LEF GDSDIR CELL...
    python views/lefcheck.py LEF LIBRARY.gds CELL...

The layout of CELL is GDSDIR/CELL.gds, or the cell of that name in one
GDS library (the kit's cells).

For each MACRO: every RECT of every PIN must be covered by the drawn layer
(Metal1 8/0, Metal2 10/0, Metal3 30/0, Via1 19/0, Via2 29/0) of the cell's GDS, and the drawn
polygon under it must carry the pin's own label (text on 8/25, 10/25,
30/25), or be connected to one that does (on that layer, or through
Via1/Via2 to the metal above or below).  The MACRO's
SIZE must equal the placement boundary (prBoundary 189/4) of the GDS cell
and its ORIGIN be 0 0 with the boundary's lower left at the origin.
The LEF is read whole, statement by statement: a word no LEF statement of
its place begins with, a number that is none, a block not ended (a file
cut short: no END LIBRARY) make it UNDECIDED, naming the file and line, as
does a missing LEF or a GDS that is missing or cannot be read (a
truncated stream).  Prints one verdict line last (tests/run.tcl): PASS
exit 0, FAIL exit 1, UNDECIDED exit 2.
"""
import os
import re
import sys

import klayout.db as db

# the checkers' shared pieces (signoff/drc.py): the three outcomes, a
# layout read or refused
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff"))
from drc import Undecided, guard, read_gds, verdict  # noqa: E402

LAYERS = {"Metal1": (8, 0, 25), "Metal2": (10, 0, 25), "Metal3": (30, 0, 25),
          "Via1": (19, 0, None), "Via2": (29, 0, None)}
# the stack a pin's shape may reach its label through
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def labelled(ly, top, layer, box, pin):
    """Whether the drawn shape under box, followed up and down the metal
    stack through the vias, carries a text `pin` on a metal's text layer."""
    drawn = {l: db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[l][:2]))).merged() for l in STACK}
    net = {l: db.Region() for l in STACK}
    net[layer] = drawn[layer].interacting(box)
    for _ in range(len(STACK)):
        for i, l in enumerate(STACK):
            for j in (i - 1, i + 1):
                if 0 <= j < len(STACK) and not net[STACK[j]].is_empty():
                    net[l] = net[l] + drawn[l].interacting(net[STACK[j]])
            net[l] = net[l].merged()
    for l in STACK:
        tt = LAYERS[l][2]
        if tt is None or net[l].is_empty():
            continue
        it = top.begin_shapes_rec(ly.layer(LAYERS[l][0], tt))
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text.string == pin:
                p = it.trans() * db.Point(s.text.x, s.text.y)
                if not net[l].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty():
                    return True
            it.next()
    return False


# the statements (ended by ';') each block may hold; ANTENNA* are taken
# in a PIN, PROPERTY anywhere in a MACRO or PIN
TOP_STMTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID",
             "CLEARANCEMEASURE", "USEMINSPACING", "FIXEDMASK"}
MACRO_STMTS = {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "PROPERTY", "EEQ", "SOURCE",
               "FIXEDMASK", "DENSITY"}
PIN_STMTS = {"DIRECTION", "USE", "SHAPE", "NETEXPR", "PROPERTY", "MUSTJOIN", "TAPERRULE",
             "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "CAPACITANCE"}
PORT_STMTS = {"LAYER", "RECT", "POLYGON", "VIA", "WIDTH", "CLASS"}


def lef_tokens(path):
    """The words of a LEF with their line numbers (comments dropped, a
    quoted string one word)."""
    if not os.path.isfile(path):
        raise Undecided("no LEF %s" % path)
    try:
        text = open(path, "rb").read().decode("utf-8")
    except UnicodeDecodeError as e:
        raise Undecided("LEF %s is not text (byte %d)" % (path, e.start))
    if "\0" in text:
        raise Undecided("LEF %s holds a NUL byte at line %d" % (path, text[:text.index("\0")].count("\n") + 1))
    if text.strip() and not text.endswith("\n"):
        raise Undecided("LEF %s ends mid-line (no final newline: cut short?)" % path)
    toks = []
    for n, line in enumerate(text.split("\n"), 1):
        for m in re.finditer(r'"[^"]*"|#.*|;|[^\s;"]+', line):
            t = m.group(0)
            if t.startswith("#"):
                break
            toks.append((t, n))
    if not toks:
        raise Undecided("LEF %s is empty" % path)
    return toks


def parse_lef(path):
    """{macro: {pin: [(layer, [x1, y1, x2, y2]), ...]}} of the PORT shapes,
    and {macro: (size x, size y, origin x, origin y)}, read statement by
    statement; Undecided at the first one that does not parse."""
    toks = lef_tokens(path)
    i = 0

    def bad(n, why):
        raise Undecided("LEF %s line %d: %s" % (path, n, why))

    def statement():
        """The words up to the next ';' (the ';' consumed)."""
        nonlocal i
        j = i
        while j < len(toks) and toks[j][0] != ";":
            j += 1
        if j >= len(toks):
            bad(toks[i][1], "'%s' never ended by ';' (the file cut short?)" % toks[i][0])
        w = [t for t, _ in toks[i:j]]
        i = j + 1
        return w

    def nums(w, k, n):
        try:
            return [float(x) for x in w[k:k + n]] if len(w) >= k + n else bad(line, "%s needs %d numbers" % (w[0], n))
        except ValueError:
            bad(line, "%s with a word that is no number: %s" % (w[0], " ".join(w)))

    def word():
        nonlocal i
        if i >= len(toks):
            bad(toks[-1][1], "the file ends inside a block (cut short: no END LIBRARY)")
        t = toks[i]
        return t

    def end(name):
        """At END [name]: consume it, checking the name."""
        nonlocal i
        w, n = word()
        i += 1
        got = toks[i][0] if name is not None and i < len(toks) else None
        if name is not None:
            if got != name:
                bad(n, "END %s where END %s belongs" % (got, name))
            i += 1

    line = 0

    def entries(endname):
        """The first word of each statement of a block, up to its END
        (consumed, its name checked; None: an END without a name)."""
        nonlocal line
        while True:
            t, line = word()
            if t == "END":
                end(endname)
                return
            yield t

    macros, sizes = {}, {}
    done = False
    while i < len(toks) and not done:
        w, line = word()
        if w in TOP_STMTS:
            statement()
        elif w in ("UNITS", "PROPERTYDEFINITIONS"):
            i += 1
            for _ in entries(w):
                statement()
        elif w == "SITE":
            name = toks[i + 1][0] if i + 1 < len(toks) else bad(line, "SITE without a name")
            i += 2
            for _ in entries(name):
                statement()
        elif w == "MACRO":
            name = toks[i + 1][0] if i + 1 < len(toks) else bad(line, "MACRO without a name")
            if name in macros:
                bad(line, "a second MACRO %s" % name)
            i += 2
            macros[name], sizes[name] = {}, [None, None, 0.0, 0.0]
            for t in entries(name):
                if t == "PIN":
                    pin = toks[i + 1][0] if i + 1 < len(toks) else bad(line, "PIN without a name")
                    i += 2
                    shapes = macros[name].setdefault(pin, [])
                    for t in entries(pin):
                        if t == "PORT":
                            i += 1
                            layer = None
                            for t in entries(None):
                                if t not in PORT_STMTS:
                                    bad(line, "'%s' is no statement of a PORT" % t)
                                st = statement()
                                if t == "LAYER":
                                    layer = st[1] if len(st) > 1 else bad(line, "LAYER without a name")
                                elif t == "RECT":
                                    k = 3 if len(st) > 1 and st[1] == "MASK" else 1
                                    shapes.append((layer, nums(st, k, 4)))
                        elif t in PIN_STMTS or t.startswith("ANTENNA"):
                            statement()
                        else:
                            bad(line, "'%s' is no statement of a PIN" % t)
                elif t == "OBS":
                    i += 1
                    for t in entries(None):
                        if t not in PORT_STMTS:
                            bad(line, "'%s' is no statement of an OBS" % t)
                        statement()
                elif t in MACRO_STMTS:
                    st = statement()
                    if t == "SIZE":
                        if len(st) != 4 or st[2] != "BY":
                            bad(line, "SIZE is not 'SIZE w BY h': %s" % " ".join(st))
                        sizes[name][0:2] = [nums(st, 1, 1)[0], nums(st, 3, 1)[0]]
                    elif t == "ORIGIN":
                        sizes[name][2:4] = nums(st, 1, 2)
                else:
                    bad(line, "'%s' is no statement of a MACRO" % t)
        elif w == "END":
            if i + 1 < len(toks) and toks[i + 1][0] == "LIBRARY":
                i += 2
                done = True
            else:
                bad(line, "END %s outside any block" % (toks[i + 1][0] if i + 1 < len(toks) else ""))
        else:
            bad(line, "'%s' is no LEF statement" % w)
    if not done:
        raise Undecided("LEF %s ends without END LIBRARY (cut short?)" % path)
    if i < len(toks):
        bad(toks[i][1], "'%s' after END LIBRARY" % toks[i][0])
    if not macros:
        raise Undecided("LEF %s holds no MACRO" % path)
    return macros, sizes


def size_errors(cell, ly, top, size):
    """SIZE against the placement boundary; ORIGIN 0 0 at its lower left."""
    sx, sy, ox, oy = size
    li = ly.find_layer(189, 4)
    if li is None or db.Region(top.begin_shapes_rec(li)).is_empty():
        return ["%s: no placement boundary (189/4) in the GDS" % cell]
    b = db.Region(top.begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    out = []
    if sx is None:
        out.append("%s: no SIZE" % cell)
    elif abs(sx - b.width()) > 1e-4 or abs(sy - b.height()) > 1e-4:
        out.append("%s: SIZE %g BY %g, boundary %g BY %g" % (cell, sx, sy, b.width(), b.height()))
    if abs(ox) > 1e-4 or abs(oy) > 1e-4 or abs(b.left) > 1e-4 or abs(b.bottom) > 1e-4:
        out.append("%s: ORIGIN %g %g, boundary lower left %g %g" % (cell, ox, oy, b.left, b.bottom))
    return out


def main():
    if len(sys.argv) < 4:
        raise Undecided("usage: lefcheck.py LEF GDSDIR|LIBRARY.gds CELL...")
    lef, gdsdir, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    macros, sizes = parse_lef(lef)
    bad = []
    n = 0
    lib = None
    if gdsdir.endswith(".gds"):
        lib = read_gds(gdsdir)
    elif not os.path.isdir(gdsdir):
        raise Undecided("no layout folder %s" % gdsdir)
    for cell in cells:
        if cell not in macros:
            bad.append("%s: no MACRO" % cell)
            continue
        if lib is not None:
            ly = lib
        else:
            ly = read_gds("%s/%s.gds" % (gdsdir, cell), cell)
        top = ly.cell(cell)
        if top is None:
            # a library without it: a finding on the library
            bad.append("%s: no such cell in the GDS" % cell)
            continue
        dbu = ly.dbu
        bad += size_errors(cell, ly, top, sizes[cell])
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
                # the drawn polygon under the rect (or one it connects to
                # through vias) must hold the pin's label
                if not labelled(ly, top, layer, box, pin):
                    bad.append("%s.%s: %s RECT %g %g %g %g lies on a shape without label %s" % (cell, pin, layer, x1, y1, x2, y2, pin))
    for b in bad:
        print("orvane: lefcheck: " + b)
    if bad:
        verdict("FAIL", "%d of %d pin shapes: %s" % (len(bad), n, bad[0]))
    verdict("PASS", "%d pin shapes of %d macros on their labelled layout shapes" % (n, len(cells)))


if __name__ == "__main__":
    guard(main)
