"""Run the kit's KLayout DRC once over many slices and read it back per slice.

    python signoff/drc.py --out DIR --name NAME [--abut] [--expect-errors] CELL.gds...

Every slice is placed apart (10 um) in one top cell; with --abut the same
GDS also holds the abutment array (every slice beside every other slice and
itself, in rows flipped to share rails, with its mirror image and beside the
kit's sg13g2_inv_1, sg13g2_xor2_1 and sg13g2_dfrbpq_1 on both sides).  One run of run_drc.py --no_density (main and extra
rules) costs about what one small cell costs, so this is the cheap way to
sign off the whole library.  Markers are given to the slice (or the array)
whose area they fall in.  Results: DIR/NAME.tsv (item, rule, count) and
one build/results line per item (PASS when an item has zero markers, or,
with --expect-errors, when it has at least one: the planted-fault mode).
"""
import argparse
import os
import subprocess
import sys
import time

import klayout.db as db
import klayout.rdb as rdb

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_GDS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
RUN_DRC = os.path.join(PDK, "libs.tech/klayout/tech/drc/run_drc.py")
GAP = 10.0  # um between catalogue slices: far beyond any rule distance


def euler_sequence(n):
    """Cell indices such that every ordered pair (i, j), i == j included,
    appears once as neighbours (Hierholzer on the complete digraph)."""
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def frame(lay, cell):
    """The cell's placement frame: its prBoundary (189/4), as kit cells have."""
    li = lay.find_layer(189, 4)
    if li is not None:
        b = db.Region(cell.begin_shapes_rec(li)).bbox()
        if not b.empty():
            return b.to_dtype(lay.dbu)
    return cell.dbbox()


def marker_box(it):
    """The bounding box (um) of a report item's first shape, or None."""
    for v in it.each_value():
        if v.is_edge_pair():
            return v.edge_pair().bbox()
        if v.is_box():
            return v.box()
        if v.is_polygon():
            return v.polygon().bbox()
        if v.is_edge():
            return v.edge().bbox()
    return None


def result(resdir, check, item, ok, seconds, detail):
    d = os.path.join(resdir, check)
    os.makedirs(d, exist_ok=True)
    tmp = os.path.join(d, item + ".res.tmp")
    with open(tmp, "w") as f:
        # Tcl list of three words, the same line tests/result.tcl writes
        f.write("%s %.1f {%s}\n" % ("PASS" if ok else "FAIL", seconds, detail))
    os.replace(tmp, os.path.join(d, item + ".res"))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--name", required=True)
    ap.add_argument("--results", required=True)
    ap.add_argument("--check", default="drc")
    ap.add_argument("--abut", action="store_true")
    ap.add_argument("--expect-errors", action="store_true")
    ap.add_argument("--mp", default="", help="run_drc.py --mp (per-table processes; slower for small layouts)")
    ap.add_argument("gds", nargs="+", help="CELL.gds, or CELL.gds=RULE with --expect-errors: a marker of RULE must be among the slice's markers")
    a = ap.parse_args()
    t0 = time.time()
    os.makedirs(a.out, exist_ok=True)

    lay = db.Layout()
    lay.dbu = 0.001
    names = []
    expect = {}
    for g in a.gds:
        g, _, rule = g.partition("=")
        if rule:
            expect[os.path.splitext(os.path.basename(g))[0]] = rule
        if not os.path.exists(g):
            sys.exit("orvane: no layout %s" % g)
        name = os.path.splitext(os.path.basename(g))[0]
        before = {c.name for c in lay.each_cell()}
        lay.read(g)
        if lay.cell(name) is None:
            sys.exit("orvane: %s holds no cell %s" % (g, name))
        clash = before & {name}
        if clash:
            sys.exit("orvane: cell %s read twice" % name)
        names.append(name)
    top = lay.create_cell("orv_drc_" + a.name)
    regions = []  # (item, DBox)
    x = 0.0
    for n in names:
        c = lay.cell(n)
        bb = frame(lay, c)
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x - bb.left, 0)))
        regions.append((n, db.DBox(x - 1.0, bb.bottom - 1.0, x + bb.width() + 1.0, bb.top + 1.0)))
        x += bb.width() + GAP
    if a.abut:
        kit = db.Layout()
        kit.read(KIT_GDS)
        # the kit's cells a row cell meets: an inverter, the XOR2 it stands
        # in for, a flip-flop (the largest neighbour of a datapath row)
        kits = {}
        for k in ("sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_dfrbpq_1"):
            kc = lay.create_cell(k)
            kc.copy_tree(kit.cell(k))
            kits[k] = kc
        invc = kits["sg13g2_inv_1"]
        cells = [lay.cell(n) for n in names]
        H = frame(lay, cells[0]).height()
        y0 = 20.0
        rows = []
        seq = euler_sequence(len(cells))
        # row 0: every ordered pair, upright; row 1: the same, flipped (MX) to
        # share VDD; row 2: upright, shares VSS with row 1: each cell beside
        # its mirror image (MY) and beside each of the kit cells on both sides
        rows.append([(invc, False)] + [(cells[i], False) for i in seq] + [(invc, False)])
        rows.append([(invc, False)] + [(cells[i], False) for i in reversed(seq)] + [(invc, False)])
        r2 = [(invc, False)]
        for c in cells:
            r2 += [(c, False), (c, True), (invc, False), (c, False), (kits["sg13g2_xor2_1"], False),
                   (c, False), (kits["sg13g2_dfrbpq_1"], False), (c, False), (invc, False)]
        rows.append(r2)
        width = 0.0
        for ri, row in enumerate(rows):
            xx = 0.0
            for c, mirror in row:
                w = frame(lay, c).width()
                if ri == 1:
                    t = db.DTrans(db.DTrans.M0, db.DVector(xx, y0 + 2 * H))
                else:
                    yy = y0 + 2 * H if ri == 2 else y0
                    t = db.DTrans(db.DVector(xx, yy))
                    if mirror:
                        t = db.DTrans(db.DTrans.M90, db.DVector(xx + w, yy))
                top.insert(db.DCellInstArray(c.cell_index(), t))
                xx += w
            width = max(width, xx)
        regions.append(("abutment", db.DBox(-1.0, y0 - 1.0, width + 1.0, y0 + 3 * H + 1.0)))
    gds = os.path.join(a.out, a.name + ".gds")
    lay.write(gds)

    run = os.path.join(a.out, a.name + ".run")
    subprocess.run(["rm", "-rf", run])
    log = open(os.path.join(a.out, a.name + ".drc.log"), "w")
    cmd = [sys.executable, RUN_DRC, "--path=" + gds, "--topcell=" + top.name,
           "--run_dir=" + run, "--no_density"] + (["--mp=" + a.mp] if a.mp else [])
    subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT)
    dbs = [f for f in os.listdir(run) if f.endswith(".lyrdb")] if os.path.isdir(run) else []
    if not dbs:
        sys.exit("orvane: run_drc.py wrote no report in %s (see %s)" % (run, log.name))
    counts = {item: {} for item, _ in regions}
    stray = {}
    for f in dbs:
        r = rdb.ReportDatabase()
        r.load(os.path.join(run, f))
        for it in r.each_item():
            rule = r.category_by_id(it.category_id()).name()
            # deep-mode markers sit in the cell where they were found, in
            # that cell's coordinates: a slice's own error belongs to it
            cname = r.cell_by_id(it.cell_id()).name()
            if cname in counts:
                counts[cname][rule] = counts[cname].get(rule, 0) + 1
                continue
            if cname != top.name:
                counts.setdefault("abutment", {})
                counts["abutment"][rule] = counts["abutment"].get(rule, 0) + 1
                continue
            where = marker_box(it)
            item = None
            if where is not None:
                p = where.center()
                for n, box in regions:
                    if box.contains(p):
                        item = n
                        break
            tgt = counts[item] if item else stray
            tgt[rule] = tgt.get(rule, 0) + 1
    dt = time.time() - t0
    with open(os.path.join(a.out, a.name + ".tsv"), "w") as f:
        for item, rules in counts.items():
            f.write("%s\t%d\t%s\n" % (item, sum(rules.values()), " ".join("%s:%d" % kv for kv in sorted(rules.items()))))
        if stray:
            f.write("(outside)\t%d\t%s\n" % (sum(stray.values()), " ".join("%s:%d" % kv for kv in sorted(stray.items()))))
    per = dt / max(1, len(regions))
    for item, rules in counts.items():
        n = sum(rules.values())
        detail = "%d markers" % n + (" (%s)" % ", ".join("%s x%d" % kv for kv in sorted(rules.items())) if n else "")
        if a.expect_errors:
            want = expect.get(item)
            ok = n > 0 and (want is None or any(k == want for k in rules))
            if want and not ok:
                detail += "; no %s marker" % want
        else:
            ok = n == 0
        result(a.results, a.check, item, ok, per, detail)
    if stray and not a.expect_errors:
        result(a.results, a.check, "outside", False, per, "markers outside every slice: %s" % stray)
    print("orvane: %s DRC of %d items in %.0f s: %s" % (a.name, len(regions), dt,
          ", ".join("%s=%d" % (k, sum(v.values())) for k, v in counts.items())))


if __name__ == "__main__":
    main()
