"""balun_core with its trim array, drawn from the device lines of the two cells."""
import argparse
import re

import gdstk
import numpy as np

# FLOORPLAN, bottom up
#   VSS plate       met3..met5 under the gate bars, up over XMM alone; T0..T30, HALF on met1
#                   under it, down to y = 0
#   switch row      XMB*, XMH each under its strip, 0.27 um apart; their sources on li to
#                   their feet and down to the plate on met3 from there; XMM under R2M
#   R2 array        dummy, XRB0..15, XRM*, XRB16..30, XRH, dummy: bottoms aligned on the
#                   switches, so every branch node is as short as the others, and has no
#                   metal over it
#   OUTP rail       met1 over R2's top heads, met1..met3 over R2M's; M1's sources come
#                   down into it on met3
#   M1              XM1 in a p-tap guard ring; G leaves to the left on met2
#   OUTN rail       M1's drains and R1's bottom heads, met1..met4
#   R1 array        dummy, XR1*, dummy; its pfet (or VDD) over the top heads
#   VDD             plate over the pfet; straps: VDD right to XMM's gate, VSS left

# LAYERS (sky130 GDS layer, datatype)
L = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
     "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
     "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
     "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "nwell": (64, 20),
     "lvtn": (125, 44), "via4": (71, 44), "m5": (72, 20)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut from a metal to the next: name, size, space, margin inside both metals
CUT = {"li": ("mcon", 0.17, 0.19, 0.06), "m1": ("via1", 0.15, 0.17, 0.09),
       "m2": ("via2", 0.20, 0.20, 0.09), "m3": ("via3", 0.20, 0.20, 0.09),
       "m4": ("via4", 0.80, 0.80, 0.31)}

# SHEET AND CONTACT RESISTANCE (the kit's Magic tech file, extract style ngspice, typical)
RSQ = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
RCUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# RULES AND CHOICES (um)
GAP_R = 0.48        # poly resistor to poly resistor, as the kit's generator draws them
HEAD = 2.08         # resistor head: 2.0 um contact slot and 0.08 poly beyond it
SD = 0.29           # source/drain strip: licon 0.17 and 0.06 to the gate
TAPW = 0.41         # tap strips and rings: licon 0.17 and 0.12 each side
RAIL_VDD = 12.0     # met3/met4 of the VDD plate beyond the heads or the pfet
RAIL_OUT = 3.5      # OUTN rail below R1's heads; the pfet's drain plate above them
RAIL_VSS = 9.0      # VSS plate below the switch row's tap strip

cell = gdstk.Cell("balun_core")


def sn(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1, dt=None):
    x0, x1 = sorted((sn(x0), sn(x1)))
    y0, y1 = sorted((sn(y0), sn(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0],
                             datatype=L[layer][1] if dt is None else dt))
    return (x0, y0, x1, y1)


def cuts(cut, size, space, box, mx, my=None):
    """Fill a box with square cuts, centred, at least mx, my inside it; returns the count and
    the cuts' bounding box."""
    x0, y0, x1, y1 = box
    my = mx if my is None else my
    p = size + space
    nx = int((x1 - x0 - 2 * mx - size) / p + 1e-6) + 1
    ny = int((y1 - y0 - 2 * my - size) / p + 1e-6) + 1
    if x1 - x0 - 2 * mx < size - 1e-6 or y1 - y0 - 2 * my < size - 1e-6:
        raise SystemExit(f"draw_core: no room for {cut} in {box}")
    cx = sn((x0 + x1) / 2 - (nx - 1) * p / 2 - size / 2)
    cy = sn((y0 + y1) / 2 - (ny - 1) * p / 2 - size / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cut, cx + i * p, cy + j * p, cx + i * p + size, cy + j * p + size)
    return nx * ny, (cx, cy, cx + (nx - 1) * p + size, cy + (ny - 1) * p + size)


def stack(box, lo, hi):
    """Metals lo..hi over one box, joined by cut arrays; returns the cut count per layer."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    n = {}
    for k in range(i0, i1 + 1):
        rect(METALS[k], *box)
        if k < i1:
            c, size, space, margin = CUT[METALS[k]]
            n[c] = cuts(c, size, space, box, margin)[0]
    return n


def label(text, layer, x, y, w):
    b = (x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    rect(layer, *b)
    rect(layer, *b, dt=16)
    cell.add(gdstk.Label(text, (sn(x), sn(y)), layer=L[layer][0], texttype=16))


# CELLS' DEVICE LINES
def devices(path, name):
    text = re.sub(r"\n\+", " ", open(path).read())
    out, inside = {}, False
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == name
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "xX":
            pos = [t for t in tok[1:] if "=" not in t]
            par = {k: float(v) for k, v in (t.split("=") for t in tok[1:] if "=" in t)}
            out[tok[0]] = {"nodes": pos[:-1], "model": pos[-1], "nf": 1, **par}
    if not out:
        raise SystemExit(f"draw_core: no devices of {name} in {path}")
    return out


def pick(dev, pattern):
    names = [k for k in dev if re.fullmatch(pattern, k)]
    return [dev[k] for k in sorted(names, key=lambda k: int(re.sub(r"\D", "", k) or 0))]


# DEVICES
def fet(x0, y0, d, gate, m1w=0.26, feet=False):
    """MOSFET of device line d (nfet_01v8, or pfet_01v8 with its nwell): diff from (x0, y0),
    gates vertical, gate bar below or above, source/drain strips m1w wide on met1 (with feet,
    the sources' met1 only over their bottom 0.4 um). Returns the met1 box of each source/drain
    strip (even ones are sources) and the gate bar's met1 box."""
    nf, wf, l = int(d["nf"]), sn(d["w"] / d["nf"]), d["l"]
    wx = (nf + 1) * SD + nf * l
    rect("diff", x0, y0, x0 + wx, y0 + wf)
    pch = "pfet" in d["model"]
    rect("psdm" if pch else "nsdm", x0 - 0.125, y0 - 0.125, x0 + wx + 0.125, y0 + wf + 0.125)
    if d["model"].endswith("_lvt"):
        rect("lvtn", x0 - 0.18, y0 - 0.18, x0 + wx + 0.18, y0 + wf + 0.18)
    gb = (y0 - 0.53, y0 - 0.2) if gate == "bottom" else (y0 + wf + 0.2, y0 + wf + 0.53)
    strips = []
    for j in range(nf + 1):
        sx = x0 + j * (SD + l)
        xc = sx + SD / 2
        if j < nf:
            rect("poly", sx + SD, min(y0 - 0.13, gb[0]), sx + SD + l, max(y0 + wf + 0.13, gb[1]))
        _, lc = cuts("licon", 0.17, 0.17, (xc - 0.085, y0, xc + 0.085, y0 + wf), 0.0, 0.06)
        li = rect("li", lc[0], lc[1] - 0.08, lc[2], lc[3] + 0.08)
        if feet and j % 2 == 0:
            li = (li[0], li[1], li[2], li[1] + 0.37)
        cuts("mcon", 0.17, 0.19, li, 0.0, 0.03)
        strips.append(rect("m1", xc - m1w / 2, li[1] - 0.03, xc + m1w / 2, li[3] + 0.03))
    bx = (x0 + SD - 0.09, x0 + wx - SD + 0.09) if nf == 1 else (x0 + SD, x0 + wx - SD)
    bar = (bx[0], gb[0], bx[1], gb[1])
    rect("poly", *bar)
    rect("npc", bx[0] - 0.05, gb[0] - 0.05, bx[1] + 0.05, gb[1] + 0.05)
    cuts("licon", 0.17, 0.17, bar, 0.05, 0.08)
    rect("li", *bar)
    cuts("mcon", 0.17, 0.19, bar, 0.06)
    rect("m1", *bar)
    return strips, bar


def strip(xc, yb, w, l):
    """A res_high_po strip, body from yb - l to yb: the met1 boxes of its top and bottom heads
    and the mcon count of one head."""
    xa, xb = sn(xc - w / 2), sn(xc - w / 2) + sn(w)
    rect("poly", xa, yb - l - HEAD, xb, yb + HEAD)
    rect("polyres", xa, yb - l, xb, yb)
    ns = max(1, int((w - 0.16 + 0.17) / 0.36 + 1e-6))
    nc = max(1, int((w - 0.16 + 0.19) / 0.36 + 1e-6))
    heads, nm = [], 0
    for y0, s in ((yb, 1), (yb - l, -1)):
        for i in range(ns):
            x = xc - (ns - 1) * 0.18 + i * 0.36
            rect("licon", x - 0.095, y0, x + 0.095, y0 + s * 2.0)
        rect("li", xa, y0 - s * 0.08, xb, y0 + s * HEAD)
        nm = 0
        for i in range(nc):
            x = xc - (nc - 1) * 0.18 + i * 0.36
            b = (x - 0.085, min(y0 - s * 0.08, y0 + s * HEAD), x + 0.085,
                 max(y0 - s * 0.08, y0 + s * HEAD))
            nm += cuts("mcon", 0.17, 0.19, b, 0.0, 0.06)[0]
        heads.append(rect("m1", xa + 0.05, y0 - s * 0.055, xb - 0.05,
                          y0 + s * (HEAD - 0.03)))
    return heads, nm


def tap(box, metal=True):
    """p-tap strip with licons and li (and met1); VSS."""
    x0, y0, x1, y1 = box
    rect("tap", *box)
    rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", 0.17, 0.17, box, 0.12)
    rect("li", *box)
    if metal:
        cuts("mcon", 0.17, 0.19, box, 0.06)
        rect("m1", *box)


def ring(x0, y0, x1, y1):
    """p-tap guard ring inside the given box; VSS on li and met1."""
    t = TAPW
    for b in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0 + t, x0 + t, y1 - t),
              (x1 - t, y0 + t, x1, y1 - t)):
        tap(b)


def array(cols, ybot):
    """Resistor columns (dummies included), bodies' bottoms at ybot; RPM, PSDM and NPC over each
    column at least 1.4 um wide, so that they merge into one region that follows the lengths."""
    for c in cols:
        c["heads"], c["mcon"] = strip(c["x"], ybot + c["l"], c["w"], c["l"])
    for i, c in enumerate(cols):
        nb = [cols[j]["x"] for j in (i - 1, i + 1) if 0 <= j < len(cols)]
        hw = max(0.7, max(abs(x - c["x"]) for x in nb) / 2 + 0.01, c["w"] / 2 + 0.29)
        y1 = ybot + c["l"] + HEAD
        for layer, e in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
            xa, xb = c["x"] - hw, c["x"] + hw
            if i == 0:
                xa = c["x"] - c["w"] / 2 - e - (0.18 if layer == "rpm" else 0)
            if i == len(cols) - 1:
                xb = c["x"] + c["w"] / 2 + e + (0.18 if layer == "rpm" else 0)
            rect(layer, xa, ybot - HEAD - e, xb, y1 + e)
    x0 = min(c["x"] - c["w"] / 2 for c in cols)
    x1 = max(c["x"] + c["w"] / 2 for c in cols)
    return (x0, ybot - HEAD, x1, max(ybot + c["l"] + HEAD for c in cols))


def plate(cols, extra, core=None):
    """met1..met4 over a row's top heads, bottom of the lowest to top of the highest, extra um
    more of met3/met4 beyond; with core = (x0, x1, metal), met1 alone but for met1..metal over
    x0..x1. A head more than 1 um above the others' median joins it by its own stack and a
    met2 stub. Returns the met1 part."""
    tops = sorted(c["heads"][0][3] for c in cols)
    y1 = max(t for t in tops if t <= tops[len(tops) // 2] + 1.0)
    p = (min(c["heads"][0][0] for c in cols), min(c["heads"][0][1] for c in cols),
         max(c["heads"][0][2] for c in cols), y1)
    if core:
        stack(p, "m1", "m1")
        stack((max(p[0], core[0]), p[1], min(p[2], core[1]), p[3]), "m1", core[2])
    else:
        stack(p, "m1", "m4")
    if extra:
        stack((p[0], p[3], p[2], p[3] + extra), "m3", "m4")
    for c in cols:
        h = c["heads"][0]
        if h[3] > y1:
            x, hw = (h[0] + h[2]) / 2, max((h[2] - h[0]) / 2, 0.2)
            stack((x - hw, h[1], x + hw, h[3]), "m1", "m2")
            rect("m2", x - hw, y1 - 0.5, x + hw, h[3])
            stack((x - hw, y1 - 0.5, x + hw, y1), "m1", "m2")
    return p


def row(items, centre):
    """Columns of the given pitches side by side, those that centre() picks centred on x = 0."""
    x, out = 0.0, []
    for p, t in items:
        out.append((x, x + p, t))
        x += p
    c0 = [o for o in out if centre(o[2])] or out
    mid = (c0[0][0] + c0[-1][1]) / 2
    return [(sn((a + b) / 2 - mid), t) for a, b, t in out]


# RESISTANCE OF A RAIL
def taps(cols, g):
    """Where a row's strips meet their rail: one tap per contact slot, the strip's conductance
    shared among them."""
    out = []
    for c, gi in zip(cols, g):
        ns = max(1, int((c["w"] - 0.16 + 0.17) / 0.36 + 1e-6))
        out += [(c["x"] - (ns - 1) * 0.18 + i * 0.36, gi / ns) for i in range(ns)]
    return out


def rail_ohms(tp, xfeed, layers):
    """Series resistance that a rail adds: taps (x, conductance to ground), fed at xfeed; the
    rail is layers [(metal, height)] or [(metal, height, x0, x1)] for a layer that covers only
    x0..x1, its segments between taps dx / sum(height / Rsq). The network is solved with and
    without the rail; returns that difference and the rail's squares (of its tallest layer in
    each segment) from the feed to the farthest tap."""
    layers = [(ly[0], ly[1], *(ly[2:] or (-1e9, 1e9))) for ly in layers]
    xs = np.array([t[0] for t in tp] + [xfeed])
    g = np.array([t[1] for t in tp] + [0.0])
    o = np.argsort(xs, kind="stable")
    xs, g = xs[o], g[o]
    k = int(np.nonzero(o == len(o) - 1)[0][0])
    A = np.diag(g)
    sq = [0.0, 0.0]
    for i in range(len(xs) - 1):
        dx, xm = max(xs[i + 1] - xs[i], 1e-3), (xs[i] + xs[i + 1]) / 2
        on = [(m, h) for m, h, x0, x1 in layers if x0 <= xm <= x1]
        gs = sum(h / RSQ[m] for m, h in on) / dx
        A[i:i + 2, i:i + 2] += [[gs, -gs], [-gs, gs]]
        sq[int(xm > xfeed)] += dx / max(h for _, h in on)
    b = np.zeros(len(xs))
    b[k] = 1.0
    r = np.linalg.solve(A, b)[k] - 1.0 / g.sum()
    return r, max(sq)


def res_g(d):
    """Conductance of a res_high_po (the kit model's body and heads, nominal)."""
    return 1.0 / (325.0 * d["l"] / d["w"] + 345.8 / (d["w"] + 0.156))


def picture(path):
    """The drawn layers, cuts and implants left out, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    show = [("tap", "#2e8b57", 1.0), ("diff", "#3cb371", 1.0), ("poly", "#d62728", 1.0),
            ("polyres", "#7f1010", 1.0), ("li", "#8fa8c8", 0.8), ("m1", "#6a5acd", 0.45),
            ("m2", "#e377c2", 0.35), ("m3", "#17becf", 0.3), ("m4", "#bcbd22", 0.25),
            ("m5", "#8c564b", 0.15)]
    fig, ax = plt.subplots(figsize=(9, 4.2), dpi=110)
    for name, colour, alpha in show:
        polys = [p.points for p in cell.polygons if (p.layer, p.datatype) == L[name]]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                         alpha=alpha, label=name))
    for lb in cell.labels:
        if lb.text in ("VDD", "VSS", "G", "OUTP", "OUTN"):
            ax.annotate(lb.text, lb.origin, fontsize=7, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.legend(loc="upper left", fontsize=6, ncol=10, frameon=False)
    ax.set_title("balun_core with its trim array (layout/draw_core.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--core", default="cells/balun_core.spice")
    ap.add_argument("--trim", default="cells/balun_trim.spice")
    ap.add_argument("--out", default="build/layout/balun_core.gds")
    ap.add_argument("--png", help="also a picture of the layout (doc/layout.png)")
    args = ap.parse_args()
    core = devices(args.core, "balun_core")
    trim = devices(args.trim, "balun_trim")

    m1, mm = core["XM1"], core["XMM"]
    r1, rm = pick(core, r"XR1(_\d+)?"), pick(core, r"XRM(_\d+)?")
    n1 = ({n for d in r1 for n in d["nodes"][:2]} - {"OUTN"}).pop() if r1 else None
    mp = [d for d in core.values() if "fet" in d["model"] and d is not m1 and d is not mm
          and sorted(d["nodes"][:3:2]) == sorted([n1, "VDD"])]
    if m1["nodes"][:3] != ["OUTN", "G", "OUTP"] or not r1 or not rm or \
            any(sorted(d["nodes"][:2]) != sorted(["OUTN", n1]) for d in r1) or \
            (n1 != "VDD" and (len(mp) != 1 or mp[0]["nodes"][1] != "VSS"
                              or "pfet_01v8" not in mp[0]["model"])) or \
            any(sorted(d["nodes"][:2]) != ["OUTP", "nm"] for d in rm) or \
            mm["nodes"][1] != "VDD" or sorted(mm["nodes"][:3:2]) != ["VSS", "nm"]:
        raise SystemExit("draw_core: balun_core is not M1, XR1* from OUTN to VDD (or to a pfet "
                         "with its gate on VSS), XRM* OUTP-nm, XMM nm-VSS with its gate on VDD")
    br = []
    for k in [str(i) for i in range(31)] + ["H"]:
        r, s = (trim["XRH"], trim["XMH"]) if k == "H" else (trim[f"XRB{k}"], trim[f"XMB{k}"])
        mid = "nh" if k == "H" else f"nb{k}"
        if sorted(r["nodes"][:2]) != sorted(["S", mid]) or \
                sorted(s["nodes"][:3:2]) != sorted([mid, "VSS"]):
            raise SystemExit(f"draw_core: branch {k} is not S, resistor, {mid}, switch, VSS: "
                             f"{r['nodes']} {s['nodes']}")
        br.append({"w": r["w"], "l": r["l"], "r": r, "sw": s, "gate": s["nodes"][1]})
    if m1["model"] != "sky130_fd_pr__nfet_01v8" or any(
            d["model"] not in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
            for d in [mm] + [b["sw"] for b in br]):
        raise SystemExit("draw_core: M1 is an nfet_01v8, the switches nfet_01v8 or its _lvt")
    if any(d["model"] != "sky130_fd_pr__res_high_po" for d in r1 + rm + [b["r"] for b in br]):
        raise SystemExit("draw_core: every resistor of the core is a res_high_po")

    def swx(d):
        return (d["nf"] + 1) * SD + d["nf"] * d["l"]

    # PLACEMENT IN X: R2's row and R1's row, both centred on M1
    mmx = swx(mm)
    grp = sum(d["w"] + GAP_R for d in rm)
    pad = max(0.0, (mmx + 1.0 - grp) / 2)
    def pitch(b):       # the switch's first drain sits under its strip; diffs 0.27 apart
        return max(b["w"] + GAP_R, 2 * max(1.5 * SD + b["sw"]["l"],
                                           swx(b["sw"]) - 1.5 * SD - b["sw"]["l"]) + 0.27)

    items = [(br[0]["w"] + GAP_R, "dummy")]
    items += [(pitch(b), ("br", b)) for b in br[:16]]
    items += [(pad, "rm")] + [(d["w"] + GAP_R, ("rm", d)) for d in rm] + [(pad, "rm")]
    items += [(pitch(b), ("br", b)) for b in br[16:]]
    items += [(br[-1]["w"] + GAP_R, "dummy")]
    cols = []
    for x, t in row([i for i in items if i[0] > 0], lambda t: t == "rm" or t[0] == "rm"):
        if t == "dummy":
            cols.append({"x": x, "w": br[0]["w"], "l": br[0]["l"], "dummy": True})
        elif t != "rm":
            cols.append({"x": x, "w": t[1]["w"], "l": t[1]["l"], t[0]: t[1]})
    items1 = ([(r1[0]["w"] + GAP_R, "dummy")] + [(d["w"] + GAP_R, ("r1", d)) for d in r1]
              + [(r1[-1]["w"] + GAP_R, "dummy")])
    cols1 = []
    for x, t in row(items1, lambda t: t != "dummy"):
        cols1.append({"x": x, "w": r1[0]["w"], "l": r1[0]["l"], "dummy": True} if t == "dummy"
                     else {"x": x, "w": t[1]["w"], "l": t[1]["l"]})
    xr = max(cols[-1]["x"], cols1[-1]["x"]) + 5.0       # VDD strap, right of everything
    xl = min(cols[0]["x"], cols1[0]["x"]) - 5.0         # G, left of everything

    # SWITCH ROW (diffs' tops at y_d) AND R2 ARRAY (strips' bottoms 0.7 um above them)
    hsw = max([sn(b["sw"]["w"] / b["sw"]["nf"]) for b in br] + [sn(mm["w"] / mm["nf"])])
    y_tap = 5.0                                         # the VSS plate reaches below it
    y_d = y_tap + TAPW + 0.4 + 0.53 + hsw
    box2 = array(cols, y_d + 0.7 + HEAD)
    tx = (box2[0] - 2.0, box2[2] + 2.0)                 # tap columns' centres
    # VSS plate, met3..met5: under the gate bars, and up over XMM alone, so that no VSS metal
    # lies over or beside a branch node
    vss = (tx[0] - 0.5, y_tap - RAIL_VSS, tx[1] + 0.5, y_tap + TAPW + 0.4)
    vmm = (sn(-mmx / 2) - 0.3, vss[3], sn(mmx / 2) + 0.3, y_d + 0.2)
    stack(vss, "m3", "m5")
    rect("m3", *vmm)
    rect("m4", *vmm)
    cuts("via3", 0.2, 0.2, (vmm[0], vmm[1] + 0.15, vmm[2], vmm[3]), 0.09)
    rect("nsdm", box2[0], y_d - hsw - 0.125, box2[2], y_d + 0.125)
    if any(d["model"].endswith("_lvt") for d in [mm] + [b["sw"] for b in br]):
        if not all(d["model"].endswith("_lvt") for d in [mm] + [b["sw"] for b in br]):
            raise SystemExit("draw_core: the switch row is all nfet_01v8 or all _lvt")
        rect("lvtn", box2[0], y_d - hsw - 0.18, box2[2], y_d + 0.18)
    label("VSS", "m5", 0.0, (vss[1] + vss[3]) / 2, 2.0)

    def to_plate(s):    # a source strip into the met3 plate over its row
        v1 = cuts("via1", 0.15, 0.17, s, 0.055, 0.09)[0]
        m2 = rect("m2", s[0] - 0.03, s[1] + 0.03, s[2] + 0.03, s[3] - 0.03)
        v2 = cuts("via2", 0.2, 0.2, m2, 0.04, 0.09)[0]
        return RCUT["via1"] / v1 + RCUT["via2"] / v2

    def to_foot(s):     # a branch switch's source strip from its foot down to the plate
        f = (s[0] - 0.03, s[1], s[2] + 0.03, s[1] + 0.4)
        cuts("via1", 0.15, 0.17, (s[0], f[1], s[2], f[3]), 0.055, 0.09)
        rect("m2", *f)
        cuts("via2", 0.2, 0.2, f, 0.04, 0.09)
        x = (s[0] + s[2]) / 2
        rect("m3", x - 0.165, vss[3] - 0.3, x + 0.165, f[3])
        feet.append((x, f[3]))

    # a source's met1 beside the drain is capacitance on the branch node: li carries the
    # source current (50 uA) down to the foot
    feet = []
    for c in cols:
        if "br" not in c:
            continue
        s = c["br"]["sw"]
        x0 = c["x"] - 1.5 * SD - s["l"]                  # first drain under the strip
        strips, bar = fet(x0, y_d - sn(s["w"] / s["nf"]), s, "bottom", feet=True)
        for b in strips[::2]:
            to_foot(b)
        dr = strips[1::2]
        rect("m1", dr[0][0], dr[0][3], dr[-1][2], dr[0][3] + 0.3)
        for b in dr:
            rect("m1", *b[:3], b[3] + 0.3)
        rect("m1", c["x"] - 0.13, dr[0][3], c["x"] + 0.13, c["heads"][1][1] + 0.3)
        gx = (bar[0] + bar[2]) / 2
        rect("m1", gx - 0.14, 0.0, gx + 0.14, bar[3])
        label(c["br"]["gate"], "m1", gx, 0.25, 0.28)
    feet.sort()
    for (xa, ya), (xb, yb) in zip(feet, feet[1:]):      # neighbours' feet, closer than m3's space
        if xb - xa < 0.33 + 0.3:
            rect("m3", xa, vss[3] - 0.3, xb, min(ya, yb))
    for x, y in feet:                                   # and feet beside XMM's wide met3
        if 0 < vmm[0] - (x + 0.165) < 0.4:
            rect("m3", x, vss[3] - 0.3, vmm[0], y)
        if 0 < (x - 0.165) - vmm[2] < 0.4:
            rect("m3", vmm[2], vss[3] - 0.3, x, y)

    # R2M: bottom heads on the nm bar, XMM under them; its gate bar on met2 to the VDD strap
    rmc = [c for c in cols if "rm" in c]
    nm = (min(c["heads"][1][0] for c in rmc), min(c["heads"][1][1] for c in rmc),
          max(c["heads"][1][2] for c in rmc), max(c["heads"][1][3] for c in rmc))
    strips, gmm = fet(sn(-mmx / 2), y_d - sn(mm["w"] / mm["nf"]), mm, "bottom")
    nm = (min(nm[0], strips[1][0]), nm[1], max(nm[2], strips[1::2][-1][2]), nm[3])
    rect("m1", *nm)
    r_mm = []
    for j, b in enumerate(strips):
        if j % 2:
            rect("m1", b[0], b[1], b[2], nm[3])
        else:
            r_mm.append(to_plate(b))
    cuts("via1", 0.15, 0.17, gmm, 0.09)
    rect("m2", gmm[0], gmm[1], xr + 2.0, gmm[3])

    # tap strip under the gate pads, tap columns beyond the dummies, dummies on VSS
    tap((tx[0] + TAPW / 2, y_tap, tx[1] - TAPW / 2, y_tap + TAPW), metal=False)
    for x in tx:
        tap((x - TAPW / 2, y_tap, x + TAPW / 2, box2[3] + 1.0))
        stack((x - TAPW / 2, y_tap, x + TAPW / 2, min(vss[3], gmm[1] - 0.2)), "m1", "m3")
    for c, x in ((cols[0], tx[0]), (cols[-1], tx[1])):
        for h in c["heads"]:
            rect("m1", min(h[0], x), h[1], max(h[2], x), h[3])

    # OUTP RAIL: every layer of it adds its edges' fringe to the substrate over the whole row, so
    # met1 alone joins the branches' heads, where the current is small, and met1..met3 the rest
    act = [c for c in cols if "dummy" not in c]
    core = (min(c["heads"][0][0] for c in rmc) - 0.3, max(c["heads"][0][2] for c in rmc) + 0.3,
            "m3")
    op = plate(act, 0, core)
    label("OUTP", "m3", 0.0, (op[1] + op[3]) / 2, 1.0)

    # M1 IN ITS GUARD RING; drains up and sources down on met2 from their strips' ends
    m1x = swx(m1)
    top2 = max([op[3]] + [c["heads"][0][3] for c in cols              # heads under M1's ring
                          if abs(c["x"]) < m1x / 2 + 4.0])
    y_m1 = top2 + 0.9 + TAPW + 1.0
    strips, bar = fet(sn(-m1x / 2), y_m1, m1, "top", 0.23)   # drains beside sources: narrow
    ext = (bar[0] - 0.8, bar[1], bar[0], bar[3])         # gate bar's contact end, left
    rect("poly", *ext)
    rect("npc", ext[0] - 0.05, ext[1] - 0.05, ext[2], ext[3] + 0.05)
    cuts("licon", 0.17, 0.17, ext, 0.08)
    stack(ext, "li", "m2")
    rect("m2", xl, ext[1], ext[2], ext[3])
    label("G", "m2", xl + 0.3, (ext[1] + ext[3]) / 2, 0.3)
    rg = (strips[0][0] - 2.2, top2 + 0.9, strips[-1][2] + 1.4, bar[3] + 1.4)
    ring(*rg)

    # OUTN RAIL, R1 ARRAY, VDD RAIL
    box1 = array(cols1, rg[3] + 0.8 + RAIL_OUT + HEAD)
    a1 = [c for c in cols1 if "dummy" not in c]
    on = (min(c["heads"][1][0] for c in a1), min(c["heads"][1][1] for c in a1),
          max(c["heads"][1][2] for c in a1), max(c["heads"][1][3] for c in a1))
    if on[0] > strips[0][0] or on[2] < strips[-1][2]:
        raise SystemExit("draw_core: M1 is wider than R1's strips; its drains miss the OUTN rail")
    stack(on, "m1", "m4")
    stack((on[0], rg[3] + 0.8, on[2], on[1]), "m2", "m4")
    label("OUTN", "m4", 0.0, (on[1] + on[3]) / 2, 1.0)
    for j, b in enumerate(strips):
        x = (b[0] + b[2]) / 2
        end = rect("m1", x - 0.13, b[3] - 0.9, x + 0.13, b[3]) if j % 2 else \
            rect("m1", x - 0.13, b[1], x + 0.13, b[1] + 0.9)
        cuts("via1", 0.15, 0.17, end, 0.055, 0.09)
        if j % 2:
            rect("m2", end[0], end[1], end[2], on[1] + 0.3)
        else:           # sources cross the ring on met3, into the rail's met3
            pad = rect("m2", x - 0.15, end[1], x + 0.15, end[3])
            cuts("via2", 0.2, 0.2, pad, 0.05, 0.09)
            rect("m3", x - 0.165, top2, x + 0.165, end[3])
    rect("m3", strips[0][0], op[3] - 0.5, strips[-1][2], top2 + 0.3)
    if n1 == "VDD":
        vd = plate(a1, RAIL_VDD)
        label("VDD", "m4", 0.0, (vd[1] + vd[3]) / 2, 1.0)
        vd = (vd[0], vd[1], vd[2], vd[3] + RAIL_VDD)
        gp = None
    else:               # R1's pfet: its drains down to a plate over R1's top heads
        d = mp[0]
        y_p = box1[3] + 0.2 + 1.0 + 0.18 + RAIL_OUT
        np1 = (on[0], a1[0]["heads"][0][1], on[2], y_p - 0.5)
        stack(np1, "m1", "m4")
        strips_p, gp = fet(sn(-swx(d) / 2), y_p, d, "top")
        if strips_p[0][0] < np1[0] or strips_p[-1][2] > np1[2]:
            raise SystemExit("draw_core: R1's pfet is wider than R1's strips")
        r_p = []
        for j, b in enumerate(strips_p):
            if j % 2:
                rect("m1", b[0], np1[3] - 0.3, b[2], b[3])
            else:
                r_p.append(to_plate(b))
        nt = (gp[0], gp[3] + 0.4, gp[2], gp[3] + 0.4 + TAPW)          # n-tap, VDD
        rect("tap", *nt)
        rect("nsdm", nt[0] - 0.125, nt[1] - 0.125, nt[2] + 0.125, nt[3] + 0.125)
        cuts("licon", 0.17, 0.17, nt, 0.12)
        stack(nt, "li", "m3")
        rect("nwell", strips_p[0][0] - 0.33, y_p - 0.18, strips_p[-1][2] + 0.33, nt[3] + 0.18)
        vd = (gp[0] - 1.0, y_p + 0.05, gp[2] + 1.0, nt[3] + RAIL_VDD)
        stack(vd, "m3", "m4")
        label("VDD", "m4", 0.0, (vd[1] + vd[3]) / 2, 1.0)
        cuts("via1", 0.15, 0.17, gp, 0.09)
        rect("m2", xl - 2.0, gp[1], gp[2], gp[3])                       # gate to the VSS strap
        stack((xl - 2.0, gp[1] - 0.5, xl, gp[3]), "m2", "m4")
    rect("m4", vd[2], vd[3] - 2.0, xr + 2.0, vd[3])                 # VDD strap to XMM's gate
    rect("m4", xr, gmm[1] - 1.0, xr + 2.0, vd[3])
    stack((xr, gmm[1] - 1.0, xr + 2.0, gmm[3]), "m2", "m4")
    t1 = (box1[0] - 2.0, box1[2] + 2.0)
    for x in t1:
        tap((x - TAPW / 2, rg[3] - TAPW, x + TAPW / 2, box1[3] + 1.0))
    rect("m1", t1[0] - TAPW / 2, rg[3] - TAPW, t1[1] + TAPW / 2, rg[3])  # VSS bridge to R1
    stack((t1[0] - 1.0, rg[3] + 0.5, t1[0] + TAPW / 2, rg[3] + 2.5), "m1", "m4")  # VSS, left
    rect("m4", xl - 2.0, rg[3] + 0.5, t1[0] + TAPW / 2, rg[3] + 2.5)
    rect("m4", xl - 2.0, vss[1], xl, rg[3] + 2.5 if gp is None else gp[3])
    rect("m4", xl - 2.0, vss[1], vss[0] + 1.0, vss[3])
    for c, x in ((cols1[0], t1[0]), (cols1[-1], t1[1])):
        for h in c["heads"]:
            rect("m1", min(h[0], x), h[1], max(h[2], x), h[3])

    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell)
    lib.write_gds(args.out)
    if args.png:
        picture(args.png)

    # WIRING RESISTANCE from this geometry
    def four(h):
        return [(m, h) for m in ("m1", "m2", "m3", "m4")]
    t1 = taps(a1, [res_g(d) for d in r1])
    if gp is None:
        rv, sqv = rail_ohms(t1, 0.0, four(vd[3] - vd[1] - RAIL_VDD)
                            + [("m3", RAIL_VDD), ("m4", RAIL_VDD)])
        vdd_part = f"VDD rail {sqv:.2f} sq to the far strip, {rv:.4f} ohm"
    else:               # VDD plate to the pfet's sources, then its drains' plate to the strips
        ts = [((b[0] + b[2]) / 2, 1.0) for b in strips_p[::2]]
        ra, sqa = rail_ohms(ts, 0.0, [("m3", vd[3] - vd[1]), ("m4", vd[3] - vd[1])])
        rb, sqb = rail_ohms(t1, 0.0, four(np1[3] - np1[1]))
        rc = 1 / sum(1 / r for r in r_p)
        rv = ra + rb + rc
        vdd_part = (f"VDD plate {sqa:.2f} sq to the far source, {ra:.4f} ohm; sources' vias "
                    f"{rc:.4f} ohm; the pfet's drains to the far strip {sqb:.2f} sq, "
                    f"{rb:.4f} ohm")
    ro, sqo = rail_ohms(t1, 0.0, four(on[3] - on[1]) + [(m, RAIL_OUT) for m in ("m2", "m3", "m4")])
    head1 = RCUT["mcon"] / a1[0]["mcon"] * 2 / len(a1)
    t2 = taps(act, [res_g(c["rm"] if "rm" in c else c["br"]["r"]) for c in act])
    rp, sqp = rail_ohms(t2, 0.0, [("m1", op[3] - op[1])]
                        + [(m, op[3] - op[1], core[0], core[1]) for m in ("m2", "m3")])
    rv2, sqv2 = rail_ohms(t2, 0.0, [(m, vss[3] - vss[1]) for m in ("m3", "m4", "m5")]
                          + [(m, vmm[3] - vss[3], vmm[0], vmm[2]) for m in ("m3", "m4")])
    print(f"R1 leg: {vdd_part}; OUTN rail {sqo:.2f} sq, {ro:.4f} ohm; the strips' head "
          f"contacts {head1:.4f} ohm; total {rv + ro + head1:.4f} ohm (budget 0.1)")
    print(f"R2 common path: OUTP rail {sqp:.2f} sq to the far strip, {rp:.4f} ohm; VSS rail "
          f"{sqv2:.2f} sq, {rv2:.4f} ohm; total {rp + rv2:.4f} ohm (budget 0.1)")
    print(f"r1_leg_ohm = {rv + ro + head1:.4f}")
    print(f"r2_common_ohm = {rp + rv2:.4f}")
    print(f"R2M alone (not common): its strips' head contacts "
          f"{2 * RCUT['mcon'] / rmc[0]['mcon'] / len(rmc):.4f} ohm, XMM's sources to the VSS "
          f"plate {1 / sum(1 / r for r in r_mm):.4f} ohm")


if __name__ == "__main__":
    main()
