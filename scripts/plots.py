#!/usr/bin/env python3
"""The datasheet's curves, from the run folders that signoff leaves under build/signoff.

  doc/trim.png  imbalance at 2.4 GHz against trim code, each corner (trim bench, HALF off)
  doc/cal.png   trim code against time at tt: the first calibration (searches A and B),
                 then a wake after a one-clock RSTN pulse (wake bench), with SWAP and DONE

Reads build/signoff/<RUN>/spec/<bench>/<corner>/ (RUN: a `signoff run` folder such as
balun, or a `signoff sim` folder such as balun.sim.trim). The core is the drawn core extracted;
the other blocks are schematic.
Usage: python3 scripts/plots.py [--run balun]
"""
import argparse
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import balun_meas as m  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def find(run, bench, corner, name):
    """The file of bench at corner (nominal sample) in the run folder, or None."""
    for pat in (f"build/signoff/{run}/spec/{bench}/{corner}/{name}",
                f"build/signoff/{run}.sim.{bench}/spec/{bench}/{corner}/{name}"):
        hits = sorted(glob.glob(pat))
        if hits:
            return hits[0]
    return None


def code_trace(path):
    d = m.read_table(path, 39)
    t, vdd, done, swap, half = d[:, 0], d[:, 1], d[:, 3], d[:, 36], d[:, 38]
    hi = d[:, 5:36] > (vdd[:, None] / 2)
    return t, hi.sum(axis=1) + 0.5 * (half > vdd / 2), done > vdd / 2, swap > vdd / 2


def finish(fig, ax, xlabel, ylabel, title, path):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    print(f"wrote {path}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="balun")
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    drawn = 0
    for c in CORNERS:
        p = find(a.run, "trim", c, "trim_codes.txt")
        if p is None:
            print(f"plots: no trim run at {c}", file=sys.stderr)
            continue
        d = m.read_table(p, 8)
        vp = d[:, 2] + 1j * d[:, 3]
        vn = d[:, 4] + 1j * d[:, 5]
        ax.plot(d[:, 1], 20 * np.log10(abs(vn) / abs(vp)), ".-", ms=3, label=c)
        drawn += 1
    if not drawn:
        sys.exit("plots: no trim run found")
    ax.axhline(0, color="k", lw=0.5)
    finish(fig, ax, "trim code (HALF off)", "imbalance |OUTN|/|OUTP| (dB)",
           "Imbalance at 2.4 GHz against code, core extracted (trim bench)", "doc/trim.png")

    # the wake bench holds the first calibration from power-up, then a one-clock RSTN pulse
    # after DONE and the second calibration; the cal bench is its first part
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    p = find(a.run, "wake", "tt", "cal_slow.txt")
    if p is None:
        sys.exit("plots: no wake run at tt")
    t, code, done, swap = code_trace(p)
    ax.plot(t * 1e6, code, label="trim code (+ HALF as 0.5)")
    ax.plot(t * 1e6, swap * 4, ":", lw=0.8, label="SWAP (4 = high, search B)")
    ax.plot(t * 1e6, done * 2, "--", lw=0.8, label="DONE (2 = high)")
    finish(fig, ax, "time (us)", "trim code",
           "Calibration from power-up, then a wake, tt, core extracted (wake bench)", "doc/cal.png")


if __name__ == "__main__":
    main()
