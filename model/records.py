#!/usr/bin/env python3
"""Record from the model: calibrated imbalance over seeded mismatch draws beside the transistors' samples."""
import argparse
import csv
import glob
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import balun_meas as meas  # noqa: E402
import balun_model as bm  # noqa: E402
import bench  # noqa: E402

SEED = 20261226
PLANTED_MV = (4.60, -4.60, 8.05)   # offset_p12, offset_m12, overrun
A0, A_LO = 0.088, 0.060


class RecordError(Exception):
    """An input is missing or cannot be read."""


# INPUTS

def trim_map(folder):
    """Trim map of a trim bench run (phasors per volt of source), HALF step and the shift
    when the detectors are on, as benches/trim_post.py reads them."""
    d = meas.read_table(os.path.join(folder, "trim_codes.txt"), 8)
    if [int(round(c)) for c in d[:, 1]] != list(range(bm.CODES)):
        raise RecordError(f"{folder}/trim_codes.txt: not codes 0..31")
    vp, vn = d[:, 2] + 1j * d[:, 3], d[:, 4] + 1j * d[:, 5]
    imb = np.array([bm.imbalance_db(n, p) for n, p in zip(vn, vp)])
    h = meas.read_table(os.path.join(folder, "trim_half.txt"), 5)
    oo = meas.read_table(os.path.join(folder, "trim_onoff.txt"), 5)
    if len(h) != 1 or len(oo) != 2:
        raise RecordError(f"{folder}: trim_half.txt or trim_onoff.txt not as trim.sp writes them")
    off = bm.imbalance_db(oo[0, 3] + 1j * oo[0, 4], oo[0, 1] + 1j * oo[0, 2])
    on = bm.imbalance_db(oo[1, 3] + 1j * oo[1, 4], oo[1, 1] + 1j * oo[1, 2])
    half = bm.imbalance_db(h[0, 3] + 1j * h[0, 4], h[0, 1] + 1j * h[0, 2]) - off
    return bm.TrimMap(imb, np.abs(vp), np.abs(vn), half), on - off


def detcmp_samples(run):
    names = ["det_gain", "det_gain_60", "det_gain_b", "detcmp_offset_raw_mv", "detcmp_offset_b_mv"]
    logs = sorted(glob.glob(os.path.join(run, "spec", "detcmp", "tt_sample_*", "run.log")))
    if not logs:
        raise RecordError(f"{run}: no detcmp samples")
    rows = []
    for log in logs:
        try:
            rows.append(bench.echoed(log, names))
        except bench.BenchError as e:
            raise RecordError(str(e)) from None
    return {n: np.array([r[n] for r in rows]) for n in names}


def values(run):
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path) as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e}") from None
    out = {}
    for r in rows:
        try:
            out.setdefault(r["row"], []).append((r["where"], float(r["value"])))
        except (KeyError, ValueError):
            raise RecordError(f"{path}: a line that is not row, where, value") from None
    for key in ("detcmp_offset_raw", "detcmp_residual", "imbalance_mismatch"):
        if key not in out:
            raise RecordError(f"{path}: no row {key}")
    for key in ("detcmp_offset_raw", "detcmp_residual"):
        if len(out[key]) != 1 or "sigma" not in out[key][0][0]:
            raise RecordError(f"{path}: row {key} is not one sigma")
    cal = [(w, v) for w, v in out["imbalance_mismatch"] if re.fullmatch(r"tt sample \d+", w)]
    if len(cal) != len(out["imbalance_mismatch"]) or not cal:
        raise RecordError(f"{path}: imbalance_mismatch rows are not tt samples")
    return out["detcmp_offset_raw"][0][1] * 1e-3, out["detcmp_residual"][0][1] * 1e-3, \
        np.array([v for _, v in cal])


def balance_spread(trim_run, nominal):
    """Sigma (dB) of the imbalance at the reset code over the trim mismatch samples: how far
    mismatch moves the map (in dB) against the nominal map's."""
    folders = sorted(glob.glob(os.path.join(trim_run, "spec", "trim", "tt_sample_*")))
    if len(folders) < 10:
        raise RecordError(f"{trim_run}: {len(folders)} trim mismatch samples, fewer than 10")
    moved = [trim_map(f)[0].imb[bm.RESET_CODE] - nominal.imb[bm.RESET_CODE] for f in folders]
    return float(np.std(moved, ddof=1)), len(folders)


# RECORD

def main():
    ap = argparse.ArgumentParser(description=__doc__, epilog=(
        "RUN: a `signoff run` folder of signoff/balun.toml (its trim bench at tt, the detcmp "
        "mismatch samples' logs, values.csv: detcmp_offset_raw, detcmp_residual, "
        "imbalance_mismatch). TRIM: the folder of `make trim-mismatch` (its samples' "
        "trim_codes.txt give the balance's spread). Writes model.md and model_draws.png."))
    ap.add_argument("run", help="signoff run folder, e.g. build/signoff/balun")
    ap.add_argument("trim", help="trim mismatch run folder, e.g. build/trim_mismatch")
    ap.add_argument("--label-run", default=None, help="how doc/model.md names RUN")
    ap.add_argument("--label-trim", default=None, help="how doc/model.md names TRIM")
    ap.add_argument("--draws", type=int, default=10000)
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"))
    a = ap.parse_args()

    trim, deton = trim_map(os.path.join(a.run, "spec", "trim", "tt"))
    det = detcmp_samples(a.run)
    sigma_raw, sigma_resid, cal = values(a.run)
    sigma_bal, n_trim = balance_spread(a.trim, trim)
    g88 = float(np.mean(det["det_gain"]))
    law = 1 + math.log(g88 / float(np.mean(det["det_gain_60"]))) / math.log(A0 / A_LO)
    # the two detectors' slope ratio in each sample: search A's against search B's
    ratio = det["det_gain"] / -det["det_gain_b"]
    sigma_gain = float(np.std(ratio, ddof=1))
    chain = bm.Chain(A0, law, 0.0, g88, g88, 0.0, g88, g88)
    drive = bench.cal_drive(ROOT)
    d = bm.draws(trim, chain, drive, a.draws, SEED, sigma_bal, sigma_raw, sigma_resid,
                 sigma_gain, deton)
    nominal = bm.calibrate(trim, chain, drive, deton)
    # the review cases' offsets at the comparator's pins (doc/review-cases.md): the two searches'
    # ends and the curvature of their mean (R16), and both searches clipped (R15)
    planted = []
    for mv in PLANTED_MV:
        chain.cmp_v = mv * 1e-3
        planted.append((mv, bm.calibrate(trim, chain, drive, deton)))
    chain.cmp_v = 0.0

    os.makedirs(a.out, exist_ok=True)
    png = os.path.join(a.out, "model_draws.png")
    plot(d, cal, png)
    label_run = a.label_run or a.run
    label_trim = a.label_trim or a.trim
    pct = lambda q: float(np.percentile(d, q))  # noqa: E731
    lines = [
        "# Calibrated imbalance over mismatch: the model beside the transistors",
        "",
        "Generated by `model/records.py` from the **model** (`model/balun_model.py`); do not edit. "
        f"Inputs read: the sign-off run {label_run}: its trim bench at tt, the "
        f"{len(det['det_gain'])} mismatch samples of `detcmp` and the {len(cal)} of `cal` (core "
        f"extracted, other blocks schematic); the trim mismatch run {label_trim}: {n_trim} "
        f"samples (core extracted). {a.draws} draws, numpy seed {SEED}.",
        "",
        "Each draw moves the tt trim map by a balance error, gives the detector pair and "
        "comparator a raw offset (search A), search B the negative of it plus twice a residual, "
        "and the two detectors a slope ratio; the two searches, their rounded mean and HALF run "
        "as `rtl/balun_cal.sv` runs them, clipped at codes 0 and 31. Left out: the 2nd "
        "harmonic (second order after peak-to-peak detection), compression at 150 mV and "
        "mismatch of the step itself.",
        "",
        "| input | value | from |",
        "|---|---|---|",
        f"| balance spread at code 16 | {sigma_bal:.4f} dB sigma | trim mismatch samples |",
        f"| raw offset of pair and comparator, search A | {sigma_raw * 1e3:.3f} mV sigma "
        "at 88 mV | values.csv, detcmp_offset_raw |",
        f"| residual after the swap-and-average | {sigma_resid * 1e3:.4f} mV sigma | "
        "values.csv, detcmp_residual |",
        f"| detectors' slope ratio | {100 * sigma_gain:.3f} % sigma | detcmp samples, "
        "det_gain over -det_gain_b |",
        f"| detector slope, law | {g88:.4f} V/V at 88 mV, A^{law:.3f} | detcmp samples, mean |",
        f"| mean step, span, balance | {trim.span_db() / 31:.4f} dB, {trim.span_db():.4f} dB, "
        f"code {trim.balance():.2f} | trim bench at tt |",
        "",
        "| calibrated imbalance | n | mean | sigma | min | 0.1 % | 99.9 % | max | over 1 dB |",
        "|---|---|---|---|---|---|---|---|---|",
        f"| model draws | {len(d)} | {np.mean(d):.4f} | {np.std(d, ddof=1):.4f} | {d.min():.4f} | "
        f"{pct(0.1):.4f} | {pct(99.9):.4f} | {d.max():.4f} | {int(np.sum(np.abs(d) > 1))} |",
        f"| transistors, `cal` mismatch samples | {len(cal)} | {np.mean(cal):.4f} | "
        f"{np.std(cal, ddof=1):.4f} | {cal.min():.4f} | | | {cal.max():.4f} | "
        f"{int(np.sum(np.abs(cal) > 1))} |",
        "",
        f"The model without mismatch ends on code {nominal['code']} with HALF {nominal['half']} "
        f"({nominal['imbalance_db']:.4f} dB, small signal). All figures in dB.",
        "",
        "![calibrated imbalance, model draws and transistor samples](model_draws.png)",
        "",
        "Offsets planted at the comparator's pins, as the review cases of `doc/review-cases.md` "
        "plant them, no other mismatch:",
        "",
        "| offset at the pins (mV) | search A | search B | code | HALF | imbalance (dB) |",
        "|---|---|---|---|---|---|",
    ] + [f"| {mv:+.2f} | {r['code_a']} | {r['code_b']} | {r['code']} | {r['half']} | "
         f"{r['imbalance_db']:+.4f} |" for mv, r in planted] + [""]
    with open(os.path.join(a.out, "model.md"), "w") as f:
        f.write("\n".join(lines))
    print(f"model.md: {len(d)} draws, sigma {np.std(d, ddof=1):.4f} dB, max |x| "
          f"{np.max(np.abs(d)):.4f} dB; transistors {len(cal)} samples, max |x| {np.max(np.abs(cal)):.4f} dB")
    return 0


def plot(d, cal, path):
    """Cumulative share of each set against the imbalance: 16 samples beside 10000 draws."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for x, style, label in ((d, dict(color="0.4", lw=1.5), f"model, {len(d)} draws"),
                            (cal, dict(color="C3", lw=1.5, marker="o", ms=3),
                             f"transistors, {len(cal)} cal samples")):
        xs = np.sort(x)
        ax.step(xs, np.arange(1, len(xs) + 1) / len(xs), where="post", label=label, **style)
    ax.set_xlabel("imbalance after calibration at tt (dB)")
    ax.set_ylabel("share of draws or samples")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, bench.BenchError, meas.MeasureError, bm.ModelError, OSError, ValueError) as e:
        print(f"records: {e}", file=sys.stderr)
        sys.exit(1)
