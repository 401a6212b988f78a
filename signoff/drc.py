"""Run the kit's KLayout DRC once over many slices and read it back per slice.

    python signoff/drc.py --out DIR --name NAME --results RESULTS [--check CHECK]
        [--abut] [--drc-dir DIR] CELL.gds...

Every slice is placed apart (10 um) in one top cell; with --abut the same
GDS also holds the abutment array (every slice beside every other slice and
itself, in rows flipped to share rails, with its mirror image and beside the
kit's sg13g2_inv_1, sg13g2_xor2_1 and sg13g2_dfrbpq_1 on both sides).  One run of run_drc.py --no_density (main and extra
rules) costs about what one small cell costs, so this is the cheap way to
sign off the whole library.  Markers are given to the slice (or the array)
whose area they fall in; markers outside every slice go to the array.
Results: DIR/NAME.tsv (item, rule, count) and one build/results line per
item, "PASS|FAIL|UNDECIDED seconds {detail}" as tests/result.tcl writes it:
PASS when an item has zero markers, FAIL when it has some, its rules
listed (a planted fault's rule is matched there by tests/run.tcl, through
tests/drcitem.tcl).  An item whose
GDS is missing or cannot be read is UNDECIDED (naming the file), and so is
the array that lacks it; every item is UNDECIDED when the kit's run did not
finish as it must (run_kit_drc).  --drc-dir: the folder holding run_drc.py
and its rule decks, the kit's own unless a damaged copy is given.  Exits 0
once every item's outcome is recorded.
"""
import argparse
import os
import re
import subprocess
import sys
import time

import klayout.db as db
import klayout.rdb as rdb

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_GDS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_DRC = os.path.join(PDK, "libs.tech/klayout/tech/drc")
EXTRA = "sg13g2_maximal"  # run_drc.py's extra rules deck (rule_decks/sg13g2_maximal.drc)
GAP = 10.0  # um between catalogue slices: far beyond any rule distance


class Undecided(Exception):
    """A check that could not decide: the message names the input and what
    was wrong with it."""


def verdict(status, detail):
    """The checker's last line (tests/run.tcl): PASS 0, FAIL 1, UNDECIDED 2."""
    sys.stdout.flush()
    sys.stderr.flush()
    print("%s %s" % (status, detail), flush=True)
    sys.exit({"PASS": 0, "FAIL": 1, "UNDECIDED": 2}[status])


def guard(main):
    """Run main; any exception it lets through is an UNDECIDED line (no
    traceback after the verdict)."""
    try:
        main()
    except Undecided as e:
        verdict("UNDECIDED", str(e))
    except SystemExit:
        raise
    except BaseException as e:  # noqa: B902 - a crash must not read as a verdict
        verdict("UNDECIDED", "%s: %s" % (type(e).__name__, str(e).strip().replace("\n", " ")))


def read_gds(path, cell=None):
    """The layout in path, read by KLayout; Undecided when the file is
    missing or empty, cannot be read (a truncated stream), or lacks the
    cell named `cell`."""
    if not os.path.isfile(path):
        raise Undecided("no layout %s" % path)
    if os.path.getsize(path) == 0:
        raise Undecided("layout %s is empty" % path)
    lay = db.Layout()
    try:
        lay.read(path)
    except Exception as e:
        raise Undecided("cannot read layout %s: %s" % (path, str(e).strip().replace("\n", " ")))
    if cell is not None and lay.cell(cell) is None:
        raise Undecided("layout %s holds no cell %s" % (path, cell))
    return lay


def decks(drc_dir, args):
    """The KLayout runs run_drc.py --no_density makes, by the name of each
    one's log: the main deck (`main`) or, with --mp above 1, one run per
    table of its rule decks (named as run_drc.py names them), and the extra
    rules."""
    mp = [a.split("=", 1)[1] for a in args if a.startswith("--mp=")]
    if not mp or mp[-1] == "1":
        return {"main", EXTRA}
    out = {EXTRA}
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        d = os.path.join(drc_dir, "rule_decks", sub)
        for f in os.listdir(d) if os.path.isdir(d) else []:
            if f.endswith(".drc"):
                parts = f[:-4].split("_")
                out.add("_".join(parts[2:]) if len(parts) >= 3 else f[:-4])
    return out


def run_kit_drc(gds, top, run, logname, drc_dir=KIT_DRC, args=()):
    """One run of the kit's run_drc.py --no_density over `top` in gds: its
    main deck, then its extra rules (rule_decks/sg13g2_maximal.drc), each a
    KLayout run of its own, merged into one report.  Returns the report
    database; raises Undecided unless both runs finished.  run_drc.py exits
    1 for markers and for a KLayout run that failed alike, leaves the main
    report behind when the extra rules' run fails, and with --mp logs a
    failed run and merges the rest: so its exit must be 0 or 1 and agree
    with its verdict and the report, its log must hold no error but the
    markers' banner, every KLayout run it makes (decks(): the extra rules
    among them) must have logged its end, and the merged report must be
    there (no partial report left unmerged) and readable."""
    script = os.path.join(drc_dir, "run_drc.py")
    if not os.path.isfile(script):
        raise Undecided("no run_drc.py in %s" % drc_dir)
    subprocess.run(["rm", "-rf", run])
    with open(logname, "w") as log:
        p = subprocess.run([sys.executable, script, "--path=" + gds, "--topcell=" + top, "--run_dir=" + run,
                            "--no_density"] + list(args), stdout=log, stderr=subprocess.STDOUT)
    rc = p.returncode
    text = open(logname, errors="replace").read()
    see = "(see %s)" % logname
    if rc < 0:
        raise Undecided("run_drc.py was killed by signal %d %s" % (-rc, see))
    # a KLayout run that exited non-zero: run_drc.py's check_call names its deck
    for m in re.finditer(r"Command '[^']*-r '([^']+)'.*?returned non-zero exit status (\d+)", text):
        raise Undecided("the KLayout run of %s exited %s, run_drc.py %d %s" % (m.group(1), m.group(2), rc, see))
    errs = [ln.strip() for ln in text.splitlines()
            if ("| ERROR " in ln and not re.search(r"={5}|KLayout DRC Check Failed|Violated rules are", ln))
            or ln.startswith(("Traceback", "ERROR:")) or "generated an exception" in ln]
    if errs:
        raise Undecided("run_drc.py exited %d with the error '%s' %s" % (rc, errs[0][:200], see))
    if rc not in (0, 1):
        raise Undecided("run_drc.py exited %d %s" % (rc, see))
    stem = os.path.splitext(os.path.basename(gds))[0]
    for d in sorted(decks(drc_dir, args)):
        dlog = os.path.join(run, "%s_%s_%s.log" % (stem, top, d))
        body = open(dlog, errors="replace").read() if os.path.isfile(dlog) else None
        if body is None:
            raise Undecided("the %s run of run_drc.py left no log %s %s" % (d, dlog, see))
        if not re.search(r"KLayout DRC run for .* completed in", body):
            raise Undecided("the %s run of run_drc.py did not finish (its log %s ends unfinished) %s" % (d, dlog, see))
    said = "pass" if "KLayout DRC Check Passed" in text else "fail" if "Violations were detected" in text else None
    if (rc, said) not in ((0, "pass"), (1, "fail")):
        raise Undecided("run_drc.py exited %d without its verdict for that exit %s" % (rc, see))
    full = os.path.join(run, "%s_%s_full.lyrdb" % (stem, top))
    left = sorted(f for f in os.listdir(run) if f.endswith(".lyrdb") and os.path.join(run, f) != full)
    if not os.path.isfile(full):
        raise Undecided("run_drc.py wrote no merged report %s (reports left: %s) %s" % (full, " ".join(left) or "none", see))
    if left:
        raise Undecided("run_drc.py left reports unmerged in %s: %s %s" % (run, " ".join(left), see))
    r = rdb.ReportDatabase()
    try:
        r.load(full)
    except Exception as e:
        raise Undecided("cannot read the report %s: %s" % (full, str(e).strip().replace("\n", " ")))
    n = sum(1 for _ in r.each_item())
    if (n > 0) != (rc == 1):
        raise Undecided("run_drc.py exited %d but its report %s holds %d markers" % (rc, full, n))
    return r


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


def result(resdir, check, item, status, seconds, detail):
    """One line as tests/result.tcl writes it: a Tcl list of three words."""
    assert status in ("PASS", "FAIL", "UNDECIDED")
    d = os.path.join(resdir, check)
    os.makedirs(d, exist_ok=True)
    tmp = os.path.join(d, item + ".res.tmp")
    # a braced Tcl word: no brace or backslash inside, one line
    detail = re.sub(r"[{}\\]", "", " ".join(str(detail).split()))
    with open(tmp, "w") as f:
        f.write("%s %.1f {%s}\n" % (status, seconds, detail))
    os.replace(tmp, os.path.join(d, item + ".res"))


def build(a, lay, names):
    """The top cell: the slices apart, and with --abut the array.  Returns
    the top and the regions [(item, DBox)]."""
    top = lay.create_cell("orv_drc_" + a.name)
    regions = []
    x = 0.0
    for n in names:
        c = lay.cell(n)
        bb = frame(lay, c)
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x - bb.left, 0)))
        regions.append((n, db.DBox(x - 1.0, bb.bottom - 1.0, x + bb.width() + 1.0, bb.top + 1.0)))
        x += bb.width() + GAP
    if a.abut and names:
        kit = read_gds(KIT_GDS)
        # the kit's cells a row cell meets: an inverter, the XOR2 it stands
        # in for, a flip-flop (the largest neighbour of a datapath row)
        kits = {}
        for k in ("sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_dfrbpq_1"):
            if kit.cell(k) is None:
                raise Undecided("the kit's layout %s holds no cell %s" % (KIT_GDS, k))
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
    return top, regions


def count(r, top, regions):
    """Markers per item {item: {rule: n}} and those outside every item."""
    counts = {item: {} for item, _ in regions}
    stray = {}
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
    return counts, stray


def listing(rules):
    n = sum(rules.values())
    return "%d markers" % n + (" (%s)" % ", ".join("%s x%d" % kv for kv in sorted(rules.items())) if n else "")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--name", required=True)
    ap.add_argument("--results", required=True)
    ap.add_argument("--check", default="drc")
    ap.add_argument("--abut", action="store_true")
    ap.add_argument("--mp", default="", help="run_drc.py --mp (per-table processes; slower for small layouts)")
    ap.add_argument("--drc-dir", default=KIT_DRC, help="the folder of run_drc.py and its rule decks (the kit's)")
    ap.add_argument("gds", nargs="+", help="CELL.gds, each holding its cell CELL")
    a = ap.parse_args()
    t0 = time.time()
    os.makedirs(a.out, exist_ok=True)

    items, why = [], {}  # why: item -> the reason it is undecided
    lay = db.Layout()
    lay.dbu = 0.001
    names = []
    for g in a.gds:
        name = os.path.splitext(os.path.basename(g))[0]
        if name in items:
            why[name] = "%s given twice" % name
            continue
        items.append(name)
        try:
            read_gds(g, name)  # read alone first: a broken file never reaches the run's layout
            lay.read(g)
            names.append(name)
        except Undecided as e:
            why[name] = str(e)
        except Exception as e:
            why[name] = "cannot read layout %s: %s" % (g, e)
    if a.abut:
        items.append("abutment")
        lacks = [n for n in items if n in why]
        if lacks:
            why["abutment"] = "the array lacks %s (undecided: %s)" % (", ".join(lacks), why[lacks[0]])

    run_why, counts, stray = None, {}, {}
    try:
        if not names:
            raise Undecided("no layout could be read")
        top, regions = build(a, lay, names)
        gds = os.path.join(a.out, a.name + ".gds")
        lay.write(gds)
        r = run_kit_drc(gds, top.name, os.path.join(a.out, a.name + ".run"), os.path.join(a.out, a.name + ".drc.log"),
                        a.drc_dir, ["--mp=" + a.mp] if a.mp else [])
        counts, stray = count(r, top, regions)
    except Undecided as e:
        run_why = str(e)
    except Exception as e:
        run_why = "the DRC run stopped: %s: %s" % (type(e).__name__, e)
    # markers outside every item (none expected): the array's, the item
    # the whole library's run answers for
    if stray and "abutment" in counts:
        for k, v in stray.items():
            counts["abutment"][k] = counts["abutment"].get(k, 0) + v
    dt = time.time() - t0
    with open(os.path.join(a.out, a.name + ".tsv"), "w") as f:
        for item in items:
            rules = counts.get(item, {})
            f.write("%s\t%s\t%s\n" % (item, sum(rules.values()) if item in counts else "undecided",
                                      " ".join("%s:%d" % kv for kv in sorted(rules.items()))))
        if stray:
            f.write("(outside)\t%d\t%s\n" % (sum(stray.values()), " ".join("%s:%d" % kv for kv in sorted(stray.items()))))
    per = dt / max(1, len(items))
    tally = {"PASS": 0, "FAIL": 0, "UNDECIDED": 0}
    for item in items:
        rules = counts.get(item, {})
        n = sum(rules.values())
        detail = listing(rules)
        if item == "abutment" and stray:
            detail += "; %d of them outside every slice" % sum(stray.values())
        if item not in counts:
            st, detail = "UNDECIDED", why.get(item) or run_why
            if item in why and run_why:
                detail += "; the run: " + run_why
        elif item in why:
            # the array without some slices: its markers are faults, no
            # marker decides nothing
            st = "FAIL" if n else "UNDECIDED"
            detail = "%s; %s" % (detail, why[item])
        else:
            st = "PASS" if n == 0 else "FAIL"
        tally[st] += 1
        result(a.results, a.check, item, st, per, detail)
    if stray and "abutment" not in counts:
        tally["FAIL"] += 1
        result(a.results, a.check, "outside", "FAIL", per, "markers outside every slice: " + listing(stray))
    print("orvane: %s DRC of %d items in %.0f s: %s" % (a.name, len(items), dt,
          ", ".join("%s=%s" % (k, sum(counts[k].values()) if k in counts else "undecided") for k in items)))
    if run_why:
        print("orvane: %s DRC undecided: %s" % (a.name, run_why))
    print("orvane: %s: %d passed, %d failed, %d undecided (%s/%s)" % (
        a.name, tally["PASS"], tally["FAIL"], tally["UNDECIDED"], a.results, a.check))


if __name__ == "__main__":
    main()
