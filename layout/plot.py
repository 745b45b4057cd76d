import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer: (colour, alpha), drawn bottom to top
LAYERS = {
    (1, 0): ("#2e7d32", 0.6),    # Activ
    (5, 0): ("#c62828", 0.7),    # GatPoly
    (31, 0): ("#fff59d", 0.25),  # NWell
    (8, 0): ("#1565c0", 0.35),   # Metal1
    (10, 0): ("#6a1b9a", 0.3),   # Metal2
    (30, 0): ("#00838f", 0.35),  # Metal3
    (50, 0): ("#ef6c00", 0.35),  # Metal4
    (67, 0): ("#5d4037", 0.25),  # Metal5
    (36, 0): ("#9e9e9e", 0.5),   # MIM
    (126, 0): ("#ad1457", 0.2),  # TopMetal1
}

src, out = sys.argv[1], sys.argv[2]
cell = gdstk.read_gds(src).top_level()[0]
polys = cell.get_polygons()
fig, ax = plt.subplots(figsize=(6.5, 8), dpi=110)
for key, (colour, alpha) in LAYERS.items():
    shapes = [p.points for p in polys if (p.layer, p.datatype) == key]
    ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
(x0, y0), (x1, y1) = cell.bounding_box()
ax.set_xlim(x0, x1)
ax.set_ylim(y0, y1)
ax.set_aspect("equal")
ax.set_xlabel("um")
ax.set_title(f"int1, {x1 - x0:.0f} x {y1 - y0:.0f} um")
fig.tight_layout()
fig.savefig(out)
