"""Draws doc/plots/layout_cdac.png from the output of `make layout` (build/layout/zeboc_cdac.gds
and its placement map zeboc_cdac.map): on the left the placement of every unit by side and
group, on the right the layout's lower-left corner (buses under their met3 shield, the VSS
sheet, the dummy ring, the TOPP spine and the first units), rendered by KLayout.
Run: python3 layout/plot_cdac.py [out.png]   (needs matplotlib and the klayout module)
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402
from plot_leaf import render, small_png  # noqa: E402

GDS, MAP = "build/layout/zeboc_cdac.gds", "build/layout/zeboc_cdac.map"
OUT = sys.argv[1] if len(sys.argv) > 1 else "doc/plots/layout_cdac.png"
GROUPS = ["11", "10", "9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "A", "B", "V"]
LABELS = ["480", "256", "136", "72", "40", "22", "12", "6", "4", "2", "1", "1'", "A", "B",
          "on VSS"]
COLOURS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2",
           "#7f7f7f", "#bcbd22", "#17becf", "#000000", "#555555", "#f5d76e", "#a6d96a",
           "#ff00ff"]

rows = [line.split() for line in open(MAP) if not line.startswith("#")]
grid = np.array([[GROUPS.index(t[1:]) for t in row] for row in rows])
side = np.array([[t[0] == "N" for t in row] for row in rows])

# KLayout render of the lower-left corner.
CORNER_LAYERS = [((68, 20), 0x3060ff, 0), ((69, 20), 0x909090, 5), ((70, 20), 0x30a030, 9),
                 ((89, 44), 0xe0a000, 0), ((71, 20), 0xd02020, 3)]
whole = render(GDS, CORNER_LAYERS,
               lambda w: db.DBox(w.left + 9.0, w.bottom, w.left + 27.0, w.bottom + 15.0),
               720, 600, OUT)
render = plt.imread(OUT)

fig, (a, b) = plt.subplots(1, 2, figsize=(13, 5.6), gridspec_kw={"width_ratios": [1.1, 1]})
a.imshow(grid, cmap=ListedColormap(COLOURS), vmin=-0.5, vmax=len(GROUPS) - 0.5,
         interpolation="nearest", aspect=3.5 / 2.5)
ys, xs = np.nonzero(side)
a.scatter(xs, ys, s=1.5, c="white", marker=".", linewidths=0)
a.set_title(f"placement: {grid.shape[1]} x {grid.shape[0]} units (white dot: N side), P rows in "
            "two blocks round the N block,\nunits mirrored through the centre", fontsize=9)
a.set_xticks([]), a.set_yticks([])
handles = [plt.Rectangle((0, 0), 1, 1, color=c) for c in COLOURS]
a.legend(handles, LABELS, ncol=8, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.01),
         frameon=False)
b.imshow(render)
b.set_title("lower-left corner, 18 x 15 um: met3 shield over the buses, met2 VSS sheet, "
            "dummy ring,\nTOPP spine (met4), first units (capm, plate on met3, strip on met4)",
            fontsize=8)
b.set_xticks([]), b.set_yticks([])
fig.suptitle(f"zeboc_cdac, {whole.width():.1f} x {whole.height():.1f} um (make layout)",
             fontsize=10)
fig.tight_layout()
fig.savefig(OUT, dpi=80)
small_png(OUT, 192)
print(f"wrote {OUT}")
