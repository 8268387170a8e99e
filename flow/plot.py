"""Picture of the routed calibration logic (doc/flow.png) from a flow/run.sh run folder."""
import argparse
import io
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from PIL import Image  # noqa: E402

# LAYERS (sky130 GDS numbers): cell outlines, then metals bottom up
SHOW = [("cells", (236, 0), "#909090", 0.6),
        ("m1", (68, 20), "#6a5acd", 0.35), ("m2", (69, 20), "#e377c2", 0.45),
        ("m3", (70, 20), "#17becf", 0.45), ("m4", (71, 20), "#bcbd22", 0.45),
        ("m5", (72, 20), "#8c564b", 0.35)]
PINS = {(69, 5), (70, 5)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", help="run folder of flow/run.sh")
    ap.add_argument("png")
    args = ap.parse_args()
    gds = f"{args.run}/results/sky130hd/balun_cal/base/6_final.gds"
    top = [c for c in gdstk.read_gds(gds).top_level() if c.name == "balun_cal"]
    if len(top) != 1:
        sys.exit(f"plot: no single balun_cal in {gds}")
    flat = top[0].copy("flat").flatten()
    shapes = {}
    for p in flat.polygons:
        shapes.setdefault((p.layer, p.datatype), []).append(p.points)
    for path in flat.paths:
        for p in path.to_polygons():
            shapes.setdefault((p.layer, p.datatype), []).append(p.points)
    if not shapes.get((68, 20)):
        sys.exit(f"plot: no metal 1 in {gds}")

    fig, ax = plt.subplots(figsize=(6, 6), dpi=90)
    for name, key, colour, alpha in SHOW:
        polys = shapes.get(key, [])
        face = "#e8e8e8" if name == "cells" else colour
        ax.add_collection(PolyCollection(polys, facecolors=face, edgecolors=colour,
                                         linewidths=0.3, alpha=alpha, label=name))
    for lab in top[0].labels:
        if (lab.layer, lab.texttype) in PINS:
            ax.annotate(lab.text, lab.origin, fontsize=4, ha="center", va="center")
    (x0, y0), (x1, y1) = top[0].bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("balun_cal routed, sky130hd (flow/run.sh, flow/plot.py)", fontsize=9)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=6, fontsize=7, frameon=False)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    # 64 colours keep the file small
    Image.open(buf).convert("RGB").quantize(64).save(args.png, optimize=True)


if __name__ == "__main__":
    main()
