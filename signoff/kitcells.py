"""The kit's own standard cells through our sign-off: the kit's DRC and LVS.

    python signoff/kitcells.py drc OUT [--gds KIT.gds] [--abut SLICE.gds...]
    python signoff/kitcells.py lvs OUT [--gds KIT.gds] [--cdl KIT.cdl]

drc: one run of the kit's run_drc.py --no_density (main and extra rules,
flat mode) over one top cell.  Without --abut it is the catalogue: every
cell of the kit's GDS placed apart; a marker belongs to the cell it falls
in (by position; a marker reported in a cell, as deep mode would, by that
cell).  OUT = cell, markers, rule:count... (tab-separated).
With --abut it is the abutment array: per kit cell K a row
    K K K(MY) K S1 K S2 ... Sn K
(itself, its mirror image on both sides, every slice on both sides) and a
stack K / K(MX) / K (flipped: sharing VDD, then VSS).  A marker belongs
to the abutting pair whose shared edge lies nearest; a marker inside a
cell of the array (not at its edge) is that cell's own.  OUT = pair,
markers, rule:count... (pairs without markers are left out; the first
line counts the pairs).

lvs: one run of the kit's run_lvs.py (deep) over one top cell holding
every kit cell placed apart; each instance's pin labels are repeated at
the top (named PIN_index, VSS joined: the substrate joins them), and the
schematic top instantiates every CDL cell on those nets.  Deep LVS then
compares every cell as a circuit of its own: a cell's verdict is its
circuit pair's status.  A cell with no device on either side has no
circuit to compare ("empty").  OUT = cell, verdict, detail.

Either mode writes OUT only from a run that finished as it must: both
KLayout runs of run_drc.py (main, extra rules) ended and their merged
report read (signoff/drc.py run_kit_drc); run_lvs.py exited 0 with a
verdict in its deck's log and a readable LVS database (run_kit_lvs), on a
CDL read whole (check_netlist).  Otherwise it prints an UNDECIDED line
naming the input or the run, writes no OUT and exits 2.
"""
import argparse
import os
import re
import subprocess
import sys
import time

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drc import KIT_GDS, PDK, Undecided, frame, guard, marker_box, read_gds, run_kit_drc  # noqa: E402

KIT_CDL = os.path.join(PDK, "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
DECK = os.path.join(PDK, "libs.tech/klayout/tech")
GAP = 10.0    # um between catalogue cells: beyond any rule distance but latch-up's
PAIRGAP = 8.0  # um between the rows of the abutment array
TEXT = [(8, 25), (10, 25)]  # pin label layers (Metal1, Metal2 text)


def write_tsv(path, rows):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        for r in rows:
            f.write("\t".join(str(x) for x in r) + "\n")
    os.replace(tmp, path)


def kit_layout(gds):
    lay = read_gds(gds)
    cells = sorted(c.name for c in lay.top_cells() if c.name.startswith("sg13g2_"))
    if not cells:
        raise Undecided("%s holds no sg13g2_ cell" % gds)
    return lay, cells


def place(top, lay, name, x, y, how):
    """Place cell `name` with its frame's lower left at (x, y): how '' as
    drawn, 'MY' mirrored left-right, 'MX' flipped upside down.  Returns the
    frame's width."""
    c = lay.cell(name)
    b = frame(lay, c)
    if how == "MY":
        t = db.DTrans(db.DTrans.M90, db.DVector(x + b.right, y - b.bottom))
    elif how == "MX":
        t = db.DTrans(db.DTrans.M0, db.DVector(x - b.left, y + b.top))
    else:
        t = db.DTrans(db.DVector(x - b.left, y - b.bottom))
    top.insert(db.DCellInstArray(c.cell_index(), t))
    return b.width(), b.height(), t


def run_drc(gds, topname, run, logname):
    # flat: the deck's latch-up rules grow the ties in hundreds of small
    # steps, which deep mode repeats per cell; flat checks the same shapes
    # in a quarter of the time (and reports every marker at the top)
    return run_kit_drc(gds, topname, run, logname, args=["--run_mode=flat"])


def markers(r, topname):
    """Every marker of report r as (rule, cell name or None, box in top
    coordinates or None): a marker in a cell (its own error) keeps that
    cell's name; one in a context variant of a cell is brought to the top
    through the variant's references and counted as the top's."""
    out = []
    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        cell = r.cell_by_id(it.cell_id())
        box = marker_box(it)
        if cell.name() == topname:
            out.append((rule, None, box))
        elif not cell.variant():
            out.append((rule, cell.name(), box))
        else:
            refs = list(cell.each_reference())
            for ref in refs or [None]:
                out.append((rule, None, ref.trans * box if ref is not None and box is not None else None))
    return out


def count_rows(counts, order):
    rows = []
    for k in order:
        rules = counts.get(k, {})
        rows.append([k, sum(rules.values()), " ".join("%s:%d" % kv for kv in sorted(rules.items()))])
    return rows


def catalogue(a, lay, cells):
    top = lay.create_cell("orv_kit_catalogue")
    regions = []
    x = 0.0
    for n in cells:
        w, h, _ = place(top, lay, n, x, 0.0, "")
        regions.append((n, db.DBox(x - 1.0, -1.0, x + w + 1.0, h + 1.0)))
        x += w + GAP
    gds = os.path.join(a.dir, "catalogue.gds")
    lay.write(gds)
    print("orvane: kit DRC (run_drc.py --no_density) over %d kit cells placed apart" % len(cells))
    ms = markers(run_drc(gds, top.name, os.path.join(a.dir, "catalogue.run"), os.path.join(a.dir, "catalogue.log")), top.name)
    counts = {}
    for rule, cell, box in ms:
        item = cell if cell in cells else None
        if item is None and box is not None:
            p = box.center()
            item = next((n for n, r in regions if r.contains(p)), None)
        item = item or "(outside every cell)"
        counts.setdefault(item, {})
        counts[item][rule] = counts[item].get(rule, 0) + 1
    order = cells + sorted(k for k in counts if k not in cells)
    write_tsv(a.out, count_rows(counts, order))
    print("orvane: kit catalogue: %d markers on %d of %d cells" % (
        sum(sum(v.values()) for v in counts.values()), len(counts), len(cells)))


def array(a, lay, cells):
    slices = []
    for g in a.abut:
        n = os.path.splitext(os.path.basename(g))[0]
        if lay.cell(n) is not None:
            raise Undecided("cell %s read twice (%s)" % (n, g))
        read_gds(g, n)  # alone first: a broken file never reaches the array
        lay.read(g)
        slices.append(n)
    top = lay.create_cell("orv_kit_abutment")
    # edges: (kind, position, lo, hi, pair name); kind 'v' a shared vertical
    # edge at x = position over y in [lo, hi], 'h' a shared rail at y
    edges = []
    own = []  # (cell name, box) of every placement
    y = 0.0
    for k in cells:
        row = [(k, ""), (k, ""), (k, "MY"), (k, "")]
        for s in slices:
            row += [(s, ""), (k, "")]
        x = 0.0
        prev = None
        for n, how in row:
            w, h, _ = place(top, lay, n, x, y, how)
            own.append((n, db.DBox(x, y, x + w, y + h)))
            if prev:
                edges.append(("v", x, y, y + h, "%s | %s" % (prev, n + ("(MY)" if how else ""))))
            prev = n + ("(MY)" if how else "")
            x += w
        # the stack: K, K flipped above it (sharing VDD), K above that (sharing VSS)
        w, h, _ = place(top, lay, k, 0.0, y + h, "MX")
        own.append((k, db.DBox(0.0, y + h, w, y + 2 * h)))
        place(top, lay, k, 0.0, y + 2 * h, "")
        own.append((k, db.DBox(0.0, y + 2 * h, w, y + 3 * h)))
        edges.append(("h", y + h, 0.0, w, "%s / %s(MX) on VDD" % (k, k)))
        edges.append(("h", y + 2 * h, 0.0, w, "%s(MX) / %s on VSS" % (k, k)))
        y += 3 * h + PAIRGAP
    gds = os.path.join(a.dir, "abutment.gds")
    lay.write(gds)
    print("orvane: kit DRC (run_drc.py --no_density) over the abutment array: %d kit cells, %d slices, %d pairs"
          % (len(cells), len(slices), len(edges)))
    ms = markers(run_drc(gds, top.name, os.path.join(a.dir, "abutment.run"), os.path.join(a.dir, "abutment.log")), top.name)
    counts = {}
    for rule, cell, box in ms:
        if cell is not None:
            item = "%s (own)" % cell
        elif box is None:
            item = "(no position)"
        else:
            p = box.center()
            best, item = None, None
            for kind, pos, lo, hi, name in edges:
                along, across = (p.y, p.x) if kind == "v" else (p.x, p.y)
                if lo - 0.5 <= along <= hi + 0.5:
                    d = abs(across - pos)
                    if best is None or d < best:
                        best, item = d, name
            if item is None or best > 2.0:
                inside = next((n for n, b in own if b.contains(p)), None)
                item = "%s (own)" % inside if inside else "(outside every pair)"
        counts.setdefault(item, {})
        counts[item][rule] = counts[item].get(rule, 0) + 1
    rows = [["pairs", len(edges), "kit %d slices %d" % (len(cells), len(slices))]]
    rows += count_rows(counts, sorted(counts))
    write_tsv(a.out, rows)
    print("orvane: kit abutment array: %d markers on %d of %d pairs" % (
        sum(sum(v.values()) for v in counts.values()), len(counts), len(edges)))


# the dot commands a netlist for the kit's LVS may hold
DOTS = {".subckt", ".ends", ".end", ".global", ".param", ".include", ".inc", ".lib", ".option", ".options", ".model"}
# the elements KLayout's SPICE reader makes devices or subcircuits of, and
# the fewest words each takes (name, terminals, model)
ELEMENTS = {"M": 6, "X": 2, "R": 3, "C": 3, "D": 4, "Q": 5, "L": 3}


def read_text(path):
    """A netlist's text; Undecided when it is missing or no UTF-8 text."""
    if not os.path.isfile(path):
        raise Undecided("no netlist %s" % path)
    try:
        return open(path, "rb").read().decode("utf-8")
    except UnicodeDecodeError as e:
        raise Undecided("netlist %s is not text (byte %d)" % (path, e.start))


def check_netlist(path, top=None, text=None):
    """Undecided unless the netlist at path (or its text, when given) is one
    the kit's LVS reads whole: KLayout's SPICE reader skips a line it cannot
    parse with a warning, closes a .subckt the file never ends and makes an
    empty circuit of a subcircuit it never defines, each of which would
    turn a damaged netlist into a mismatch.  So: every line a comment, a
    known dot command or an element with its words; every .subckt ended;
    every called subcircuit defined (unless the file includes others);
    .subckt TOP present when TOP is given; a final newline (a file cut
    short mostly ends mid-line)."""
    if text is None:
        text = read_text(path)
    if "\0" in text:
        raise Undecided("netlist %s holds a NUL byte at line %d" % (path, text[:text.index("\0")].count("\n") + 1))
    if not text.strip():
        raise Undecided("netlist %s is empty" % path)
    if not text.endswith("\n"):
        raise Undecided("netlist %s ends mid-line (no final newline: cut short?)" % path)

    def bad(n, why, line):
        raise Undecided("netlist %s line %d: %s: '%s'" % (path, n, why, line[:80]))
    logical = []
    for n, ln in enumerate(text.split("\n"), 1):
        s = ln.strip()
        if s.startswith("+"):
            if not logical or logical[-1][1].startswith("*"):
                bad(n, "a continuation of no line", s)
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s[1:])
        elif s:
            logical.append((n, s))
    defined, calls, cur, includes = {}, [], None, False
    for n, s in logical:
        if s.startswith("*"):
            continue
        w = s.split()
        k = w[0].lower()
        if k.startswith("."):
            if k not in DOTS:
                bad(n, "a dot command the LVS reader does not take", s)
            if k == ".subckt":
                if len(w) < 2:
                    bad(n, ".subckt without a name", s)
                if cur is not None:
                    bad(n, ".subckt inside .subckt %s (no .ends)" % cur, s)
                if w[1].lower() in defined:
                    bad(n, "a second .subckt %s (the first at line %d)" % (w[1], defined[w[1].lower()]), s)
                cur = w[1]
                defined[cur.lower()] = n
            elif k == ".ends":
                if cur is None:
                    bad(n, ".ends outside any .subckt", s)
                if len(w) > 1 and w[1].lower() != cur.lower():
                    bad(n, ".ends %s closes .subckt %s" % (w[1], cur), s)
                cur = None
            elif k == ".end":
                break
            elif k in (".include", ".inc", ".lib"):
                includes = True
            continue
        e = s[0].upper()
        if e not in ELEMENTS:
            bad(n, "no element, comment or dot command", s)
        for t in w[1:]:
            if not re.match(r"^[^\s=]+(=[^\s=]+)?$", t):
                bad(n, "a word the reader cannot take ('%s')" % t, s)
        words = [t for t in w if "=" not in t and t != "/"]
        if len(words) < ELEMENTS[e]:
            bad(n, "%s element with %d words, fewer than %d" % (e, len(words), ELEMENTS[e]), s)
        if e == "X":
            calls.append((n, words[-1]))
    if cur is not None:
        raise Undecided("netlist %s ends inside .subckt %s (no .ends: cut short?)" % (path, cur))
    if not defined:
        raise Undecided("netlist %s defines no .subckt" % path)
    if not includes:
        for n, c in calls:
            if c.lower() not in defined:
                raise Undecided("netlist %s line %d calls subcircuit %s, which it does not define" % (path, n, c))
    if top is not None and top.lower() not in defined:
        raise Undecided("netlist %s has no .subckt %s" % (path, top))
    return text


def run_kit_lvs(layout, netlist, top, run, logname):
    """One run of the kit's run_lvs.py --run_mode=deep.  Returns the LVS
    database, its circuits' status by lower-case name (status, circuit
    pair), and whether the deck's log says the netlists match.  Undecided
    when run_lvs.py exits non-zero (a KLayout run that failed), leaves no
    LVS database or an unreadable one, or its deck's log holds neither
    verdict."""
    script = os.path.join(DECK, "lvs/run_lvs.py")
    subprocess.run(["rm", "-rf", run])
    os.makedirs(run)
    with open(logname, "w") as log:
        p = subprocess.run([sys.executable, script, "--layout=" + layout, "--netlist=" + netlist, "--topcell=" + top,
                            "--run_dir=" + run, "--run_mode=deep"], stdout=log, stderr=subprocess.STDOUT)
    see = "(see %s)" % logname
    if p.returncode < 0:
        raise Undecided("run_lvs.py was killed by signal %d %s" % (-p.returncode, see))
    if p.returncode != 0:
        raise Undecided("run_lvs.py exited %d %s" % (p.returncode, see))
    # run_lvs.py names its outputs by the layout's name up to its first dot
    stem = os.path.basename(layout).split(".")[0]
    path = os.path.join(run, stem + ".lvsdb")
    dlog = os.path.join(run, stem + ".log")
    if not os.path.isfile(path):
        raise Undecided("run_lvs.py wrote no LVS database %s %s" % (path, see))
    body = open(dlog, errors="replace").read() if os.path.isfile(dlog) else ""
    if "Congratulations! Netlists match." in body:
        said = True
    elif "ERROR : Netlists don't match" in body:
        said = False
    else:
        raise Undecided("the LVS deck's log %s holds no verdict (match or not) %s" % (dlog, see))
    l2n = db.LayoutVsSchematic()
    try:
        l2n.read(path)
    except Exception as e:
        raise Undecided("cannot read the LVS database %s: %s" % (path, str(e).strip().replace("\n", " ")))
    if l2n.xref() is None or l2n.netlist() is None:
        raise Undecided("the LVS database %s holds no comparison %s" % (path, see))
    status = {}
    for cp in l2n.xref().each_circuit_pair():
        c = cp.first() or cp.second()
        status[c.name.lower()] = (str(cp.status()), cp)
    return l2n, status, said


def bad_nets(l2n, cp):
    """The first nets of a circuit pair that do not match (layout/schematic)."""
    bad = []
    for np in l2n.xref().each_net_pair(cp):
        if str(np.status()) != "Match":
            na, nb = np.first(), np.second()
            bad.append("%s/%s" % (na.expanded_name() if na else "-", nb.expanded_name() if nb else "-"))
    return ", ".join(bad[:4]) or "-"


def lvs(a, lay, cells):
    cdl = check_netlist(a.cdl)
    ports = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.SUBCKT\s+(\S+)[ \t]*(.*)$", cdl, re.M | re.I)}
    bodies = {m.group(1): m.group(2) for m in re.finditer(r"^\.SUBCKT\s+(\S+)[^\n]*\n(.*?)^\.ENDS", cdl, re.M | re.I | re.S)}
    top = lay.create_cell("orv_kit_lvs")
    texts = [lay.find_layer(*t) for t in TEXT]
    sch = [".SUBCKT %s" % top.name]
    x = 0.0
    listed = []
    for i, n in enumerate(cells):
        if n not in ports:
            continue
        listed.append(n)
        w, h, t = place(top, lay, n, x, 0.0, "")
        for li in texts:
            if li is None:
                continue
            for s in lay.cell(n).shapes(li).each():
                if s.is_text():
                    tx = s.dtext.transformed(t)
                    # VSS: the substrate joins every cell's ground
                    tx.string = tx.string if tx.string == "VSS" else "%s_%d" % (tx.string, i)
                    top.shapes(li).insert(tx)
        sch.append("X%d %s %s" % (i, " ".join(p if p == "VSS" else "%s_%d" % (p, i) for p in ports[n]), n))
        x += w + GAP
    sch.append(".ENDS")
    gds = os.path.join(a.dir, "lvs.gds")
    net = os.path.join(a.dir, "lvs.cdl")
    lay.write(gds)
    with open(net, "w") as f:
        f.write(cdl + "\n" + "\n".join(sch) + "\n")
    check_netlist(net, top.name)
    print("orvane: kit LVS (run_lvs.py --run_mode=deep) of %d kit cells against %s" % (len(listed), os.path.basename(a.cdl)))
    # the top's verdict is not asked: the kit's cells need not all match
    l2n, status, _ = run_kit_lvs(gds, net, top.name, os.path.join(a.dir, "lvs.run"), os.path.join(a.dir, "lvs.log"))
    rows = []
    for n in cells:
        if n not in ports:
            rows.append([n, "not in CDL", "the CDL has no subcircuit %s" % n])
            continue
        lc = l2n.netlist().circuit_by_name(n)
        ldev = sum(1 for _ in lc.each_device()) if lc else 0
        sdev = len(re.findall(r"^[MDXRCQ]", bodies.get(n, ""), re.M | re.I))
        st = status.get(n.lower())
        if st is None:
            if ldev == 0 and sdev == 0:
                rows.append([n, "empty", "no device on either side (no circuit to compare)"])
            else:
                rows.append([n, "no match", "not compared: %d layout / %d schematic devices" % (ldev, sdev)])
        elif st[0] == "Match":
            rows.append([n, "match", "%d/%d devices" % (ldev, sdev)])
        else:
            rows.append([n, "no match", "%s; nets %s (%d/%d devices)" % (st[0], bad_nets(l2n, st[1]), ldev, sdev)])
    topst = status.get(top.name.lower(), ("missing",))[0]
    write_tsv(a.out, rows)
    ok = sum(1 for r in rows if r[1] == "match")
    print("orvane: kit LVS: %d of %d cells match (top %s)" % (ok, len(rows), topst))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["drc", "lvs"])
    ap.add_argument("out")
    ap.add_argument("--gds", default=KIT_GDS)
    ap.add_argument("--cdl", default=KIT_CDL)
    ap.add_argument("--abut", nargs="*", default=None)
    a = ap.parse_args()
    a.dir = a.out + ".d"
    # nothing of an earlier run stands as this one's
    subprocess.run(["rm", "-rf", a.dir, a.out])
    os.makedirs(a.dir)
    t0 = time.time()
    lay, cells = kit_layout(a.gds)
    if a.mode == "lvs":
        lvs(a, lay, cells)
    elif a.abut:
        array(a, lay, cells)
    else:
        catalogue(a, lay, cells)
    print("orvane: %s in %.0f s" % (a.out, time.time() - t0))


if __name__ == "__main__":
    guard(main)
