"""The kit's KLayout DRC or LVS on one layout, verdict read from its reports.

    python signoff/kit.py drc GDS TOPCELL RUNDIR [--drc-dir DIR]
    python signoff/kit.py lvs GDS TOPCELL RUNDIR NETLIST

drc: run_drc.py --no_density (main and extra rules) in the deck's flat mode
(on a routed block less than half the CPU of its deep mode, the same
markers); PASS when the merged report holds no marker, FAIL naming the
rules when it holds some, UNDECIDED when either of its KLayout runs (main,
extra rules) did not finish as it must (signoff/drc.py run_kit_drc).
--drc-dir: the folder of run_drc.py and its rule decks, the kit's own
unless a damaged copy is given.
lvs: run_lvs.py --run_mode=deep; PASS when it exits 0, its deck reports
that the netlists match and its LVS database says every circuit matches;
FAIL when they do not match; UNDECIDED when it exits non-zero, leaves no
readable database or no verdict (signoff/kitcells.py run_kit_lvs), or the
netlist is not one it can read whole (a line it would skip, a .subckt
without .ends, no .subckt TOPCELL).
A missing or unreadable GDS is UNDECIDED.  Prints one verdict line last
(tests/run.tcl): PASS exit 0, FAIL exit 1, UNDECIDED exit 2.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drc import KIT_DRC, Undecided, guard, read_gds, run_kit_drc, verdict  # noqa: E402
from kitcells import check_netlist, run_kit_lvs  # noqa: E402

USAGE = "usage: kit.py drc GDS TOPCELL RUNDIR [--drc-dir DIR] | kit.py lvs GDS TOPCELL RUNDIR NETLIST"


def fresh(run):
    """RUNDIR emptied: nothing of an earlier run is read as this one's."""
    subprocess.run(["rm", "-rf", run])
    os.makedirs(run)


def drc(gds, top, run, drc_dir):
    read_gds(gds, top)
    fresh(run)
    r = run_kit_drc(gds, top, os.path.join(run, "run"), os.path.join(run, "kit.log"), drc_dir, ["--run_mode=flat"])
    rules = {}
    for it in r.each_item():
        name = r.category_by_id(it.category_id()).name()
        rules[name] = rules.get(name, 0) + 1
    n = sum(rules.values())
    if n:
        verdict("FAIL", "%d DRC markers: %s" % (n, ", ".join("%s x%d" % kv for kv in sorted(rules.items()))))
    verdict("PASS", "kit DRC (no density): 0 markers on %s" % top)


def lvs(gds, top, run, netlist):
    read_gds(gds, top)
    check_netlist(netlist, top)
    fresh(run)
    lvsdb, status, said = run_kit_lvs(gds, netlist, top, os.path.join(run, "run"), os.path.join(run, "kit.log"))
    bad, n = [], 0
    for cp in lvsdb.xref().each_circuit_pair():
        n += 1
        if str(cp.status()) != "Match":
            a, b = cp.first(), cp.second()
            bad.append("%s/%s %s" % (a.name if a else "-", b.name if b else "-", cp.status()))
    if n == 0:
        raise Undecided("kit LVS compared no circuit (%s against %s)" % (gds, netlist))
    if bad:
        verdict("FAIL", "kit LVS: %d of %d circuits do not match, first %s" % (len(bad), n, bad[0]))
    if not said:
        verdict("FAIL", "kit LVS: every circuit pair matches, but the deck reports the netlists do not match "
                "(the top's ports, see %s)" % os.path.join(run, "kit.log"))
    verdict("PASS", "kit LVS (deep): all %d circuits match" % n)


def main():
    args = sys.argv[1:]
    drc_dir = KIT_DRC
    if "--drc-dir" in args:
        i = args.index("--drc-dir")
        if i + 1 >= len(args):
            raise Undecided(USAGE)
        drc_dir = args[i + 1]
        del args[i:i + 2]
    if len(args) < 4:
        raise Undecided(USAGE)
    mode, gds, top, run = args[:4]
    if mode == "drc" and len(args) == 4:
        drc(gds, top, run, drc_dir)
    elif mode == "lvs" and len(args) == 5:
        lvs(gds, top, run, args[4])
    raise Undecided(USAGE)


if __name__ == "__main__":
    guard(main)
