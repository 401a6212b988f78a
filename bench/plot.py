"""Energy against delay per style at tt 1.20 V, one panel per function.

    python bench/plot.py POINTS.tsv OUT.png
"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

rows = list(csv.DictReader(open(sys.argv[1]), delimiter="\t"))
funcs = []
for r in rows:
    if r["function"] not in funcs:
        funcs.append(r["function"])
fig, axes = plt.subplots(1, len(funcs), figsize=(4.2 * len(funcs), 4.0), squeeze=False)
marker = {"min": "o", "le": "s", "-": "*"}
for ax, f in zip(axes[0], funcs):
    for r in rows:
        if r["function"] != f:
            continue
        x = float(r["avg_delay_s"]) * 1e12
        y = float(r["avg_energy_J"]) * 1e15
        ax.plot(x, y, marker.get(r["sizing"], "o"), ms=8 if r["sizing"] != "-" else 12)
        ax.annotate(r["cell"].replace("orv_", "").replace("sg13g2_", "kit "), (x, y),
                    fontsize=7, xytext=(4, 3), textcoords="offset points")
    ax.set_title(f.upper())
    ax.set_xlabel("average delay (ps)")
    ax.set_ylabel("average energy per transition (fJ)")
    ax.grid(True, alpha=0.3)
fig.suptitle("SG13G2, extracted, tt 25 C 1.20 V (o min, s logical effort, * kit)", fontsize=9)
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=110)
