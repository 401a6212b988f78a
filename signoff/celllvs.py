"""The kit's KLayout LVS on one of our cells, as the kit checks its own.

    python signoff/celllvs.py OUT CELL.gds=CELL.spice[=SUBCKT]

The cell is the top, with the labels of its ports only (the .subckt's
ports; a label that names an internal net for the benches is taken away,
since the kit's LVS makes every top-level label a port), and its netlist
the schematic (the kit's MOS as devices, as a CDL names them).
run_lvs.py --run_mode=deep compares the two; its verdict is read from the
LVS database and its deck's log (a match in both), its exit code read
too (not 0: the run failed).  The deck pairs nets by
topology, names only a hint (two inputs' labels swapped still match), so a
match also needs every port's net to carry the port's name in the layout.  SUBCKT: the netlist's name for the cell when the layout's
differs (a damaged copy).  OUT: cell, verdict, detail (tab-separated).
A missing or unreadable GDS or netlist (a line the reader would skip, a
.subckt without .ends: signoff/kitcells.py check_netlist), and a run of
run_lvs.py that exits non-zero, leaves no readable LVS database or no
verdict in its deck's log (run_kit_lvs), are UNDECIDED: no OUT is written.
Prints one verdict line last (tests/run.tcl): PASS exit 0, FAIL exit 1,
UNDECIDED exit 2.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drc import Undecided, guard, read_gds, verdict  # noqa: E402
from kitcells import TEXT, bad_nets, check_netlist, read_text, run_kit_lvs, write_tsv  # noqa: E402


def fail(msg):
    verdict("FAIL", msg)


def main():
    if len(sys.argv) != 3 or "=" not in sys.argv[2]:
        raise Undecided("usage: celllvs.py OUT CELL.gds=CELL.spice[=SUBCKT]")
    out = sys.argv[1]
    gds, _, spice = sys.argv[2].partition("=")
    spice, _, sub = spice.partition("=")
    n = os.path.splitext(os.path.basename(gds))[0]
    d = out + ".d"
    # nothing of an earlier run stands as this one's
    subprocess.run(["rm", "-rf", d, out])
    lay = read_gds(gds, n)
    text = read_text(spice)
    os.makedirs(d)
    if sub:
        text = re.sub(r"^(\.(?:subckt|ends)\s+)%s\b" % re.escape(sub), lambda k: k.group(1) + n, text, flags=re.M | re.I)
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(n), text, re.M | re.I)
    if not m:
        raise Undecided("netlist %s has no .subckt %s with ports" % (spice, sub or n))
    ports = m.group(1).split()
    # xschem writes the kit's MOS as subcircuit calls (X...); a CDL names
    # them as devices (M...)
    text = re.sub(r"^X(\S+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_[np]mos\b)", r"M\1\2", text, flags=re.M | re.I)
    # read whole as the deck will read it (line for line the input's)
    check_netlist(spice, n, text)
    cell = lay.cell(n)
    dropped = []
    for t in TEXT:
        li = lay.find_layer(*t)
        if li is None:
            continue
        for s in list(cell.shapes(li).each()):
            if s.is_text() and s.text_string not in ports:
                dropped.append(s.text_string)
                cell.shapes(li).erase(s)
    lgds = os.path.join(d, n + ".gds")
    net = os.path.join(d, n + ".cdl")
    lay.write(lgds)
    with open(net, "w") as f:
        f.write(text)
    l2n, status, said = run_kit_lvs(lgds, net, n, os.path.join(d, "run"), os.path.join(d, "lvs.log"))
    lc = l2n.netlist().circuit_by_name(n)
    ldev = sum(1 for _ in lc.each_device()) if lc else 0
    st = status.get(n.lower())
    if st is None:
        row = [n, "no match", "not compared (%d layout devices)" % ldev]
    elif st[0] == "Match":
        # the deck matches nets by topology and takes names as hints: a port
        # must also carry its own name in the layout
        named = []
        for np in l2n.xref().each_net_pair(st[1]):
            la, sc = np.first(), np.second()
            if sc is not None and sc.name in ports and (la is None or la.name != sc.name):
                named.append("%s is %s in the layout" % (sc.name, la.name if la is not None else "missing"))
        if named:
            row = [n, "no match", "ports by name: " + ", ".join(sorted(named))]
        elif not said:
            row = [n, "no match", "the deck reports the netlists do not match (the top's ports; see %s)" % os.path.join(d, "lvs.log")]
        else:
            row = [n, "match", "%d devices, ports %s" % (ldev, " ".join(ports))]
    else:
        row = [n, "no match", "%s; nets %s (%d layout devices)" % (st[0], bad_nets(l2n, st[1]), ldev)]
    write_tsv(out, [row])
    if row[1] != "match":
        fail("kit LVS (deep) of %s: %s" % (n, row[2]))
    verdict("PASS", "kit LVS (deep) of %s: match, %s%s" % (n, row[2],
            "; internal labels left out: " + " ".join(sorted(set(dropped))) if dropped else ""))


if __name__ == "__main__":
    guard(main)
