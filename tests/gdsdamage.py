"""Damaged copies for the kit's DRC (in build/faults, never committed).

    python tests/gdsdamage.py IN OUT
        a copy of a GDS with a 0.10 x 0.10 um Metal1 square (M1.a 0.16) in
        the top cell, at its lower left, 2 um inside
    python tests/gdsdamage.py --extra-rules KIT_DRC_DIR OUTDIR
        a copy of the kit's DRC folder (run_drc.py and its rule decks) in
        OUTDIR/tech/drc whose extra rules deck (rule_decks/sg13g2_maximal.drc)
        stops with an error after its first rules: the extra rules' run
        fails after the main deck's report is written.  OUTDIR/python
        links the kit's python folder, where run_drc.py finds the rule
        values (../../python from its own folder), so that the main deck
        runs as the kit's does.  signoff/drc.py --drc-dir OUTDIR/tech/drc
        runs it.
"""
import os
import re
import shutil
import sys

BUG = """# deliberate test bug: a damaged copy of the kit's sg13g2_maximal.drc
# (tests/gdsdamage.py --extra-rules), never the kit's own.  The run stops
# with an error after its first rules, as an extra rules' run that fails
# would: the sign-off must be undecided, never pass on the main report.
"""


def extra_rules(kit, out):
    deck = os.path.join(out, "tech", "drc")
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(kit, deck, symlinks=False)
    os.symlink(os.path.abspath(os.path.join(kit, "..", "..", "python")), os.path.join(out, "python"))
    path = os.path.join(deck, "rule_decks", "sg13g2_maximal.drc")
    text = open(path).read()
    # after the deck's first rule (its first `.output(` line), at the top level
    m = re.search(r"^end\.\(\)\.output\([^\n]*\n", text, re.M)
    if not m:
        sys.exit("orvane: %s has no rule to stop after" % path)
    stop = 'raise "deliberate test bug: the extra rules\' run stops here"\n'
    with open(path, "w") as f:
        f.write(BUG + text[:m.end()] + stop + text[m.end():])
    with open(os.path.join(out, "bug.txt"), "w") as f:
        f.write("deliberate test bug (tests/gdsdamage.py --extra-rules): %s stops after its first rule\n" % path)
    print("orvane: planted %s: the extra rules deck stops after its first rule" % path)


def metal1_square(src, dst):
    import klayout.db as db
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    b = top.bbox()
    x, y = b.left + int(2.0 / ly.dbu), b.bottom + int(2.0 / ly.dbu)
    top.shapes(ly.layer(8, 0)).insert(db.Box(x, y, x + int(0.1 / ly.dbu), y + int(0.1 / ly.dbu)))
    ly.write(dst)
    print("orvane: planted %s: a 0.10 um Metal1 square in %s" % (dst, top.name))


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--extra-rules":
        extra_rules(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 3:
        metal1_square(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: gdsdamage.py IN OUT | gdsdamage.py --extra-rules KIT_DRC_DIR OUTDIR")
