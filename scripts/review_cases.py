#!/usr/bin/env python3
"""Review cases of the calibration on transistors, each in a test copy of the project.

Each case copies the project to build/review/CASE/, plants its stimulus there (never in the
product: an offset source in series with the comparator's INP in the copy's balun_top, a kit
resistor on one output in the copy's benches, or an earlier reset release), runs `trim` and
`cal` at tt through `signoff sim` in the copy, and sets the result beside what the plan
predicts. Writes doc/review-cases.md (generated; failures are recorded, not hidden).

  offset_p12, offset_m12  comparator offset of about +-12 codes: the two searches end 2D
                          apart and their mean lands within half a step of the balance, less
                          the curvature of R16 (-0.004 D^2 codes)
  overrun                 offset of about 21 codes: both searches clip at 0 and 31, the mean
                          is code 16 whatever the offset (R15)
  bit3_edge               balance moved to 0.3 code above the bit-3 threshold at code 8 (R14)
  half_up, half_down      balance moved by +-1/2 step (R5: the mean rounds)
  r2m_off                 balance moved by about 0.5 dB (5 codes, R7)
  rstn_at_vdd             RSTN released at 100 ns, as VDD becomes valid (R11)

Usage: python3 scripts/review_cases.py [-j N] [CASE ...]   (default: all, 2 at once; one
ngspice a case)
"""
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import balun_meas as m  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from trim_widths import STEP_DB, l_strip  # noqa: E402
OUT = os.path.join(ROOT, "doc", "review-cases.md")


def copy_project(name):
    dst = os.path.join(ROOT, "build", "review", name)
    shutil.rmtree(dst, ignore_errors=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True,
                           text=True).stdout.split()
    for f in files:
        os.makedirs(os.path.dirname(os.path.join(dst, f)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, f), os.path.join(dst, f))
    for built in ("rtl/balun_cal.so", "layout/balun_core.gds"):
        os.makedirs(os.path.join(dst, "build", os.path.dirname(built)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, "build", built), os.path.join(dst, "build", built))
    return dst


def edit(path, old, new):
    s = open(path).read()
    if old not in s:
        raise RuntimeError(f"{path}: '{old}' not found")
    open(path, "w").write(s.replace(old, new, 1))


def sim(copy, bench):
    r = subprocess.run(["signoff", "sim", "signoff/balun.toml", bench, "--corner", "tt",
                        "--samples", "0", "-j", "1"], cwd=copy, capture_output=True, text=True)
    line = next((ln for ln in r.stdout.splitlines() if ln.startswith(f"{bench} tt:")), None)
    if line is None:
        raise RuntimeError(f"{bench} in {copy} printed no figures:\n{r.stdout[-2000:]}")
    try:
        figs = dict(kv.split("=", 1) for kv in line.split(":", 1)[1].replace(" ", "").split(","))
        return {k: float(v) for k, v in figs.items()}
    except ValueError:
        raise RuntimeError(f"{bench} in {copy}: {line}") from None


def balance(copy):
    """Balance x (fractional code, HALF off) and imbalance(code) from the copy's trim run."""
    d = m.read_table(os.path.join(copy, "build", "signoff", "balun.sim.trim", "spec", "trim",
                                  "tt", "trim_codes.txt"), 8)
    imb = [m.imbalance_db(complex(r[4], r[5]), complex(r[2], r[3])) for r in d]
    for c in range(31):
        if imb[c] <= 0.0 < imb[c + 1]:
            return c + (0.0 - imb[c]) / (imb[c + 1] - imb[c]), imb
    raise RuntimeError(f"{copy}: imbalance(code) does not cross zero")


def load_resistor(copy, node, ohms):
    """A kit resistor from an output to its supply rail, in the copy's trim and cal benches."""
    rail = "0" if node == "OUTP" else "VDD"
    # wide for the few-code loads, narrow above 3 kohm: at w = 5 a half-step load (134 um of
    # poly) moved the balance by codes, not half a step, and the fit ran away
    width = 5.0 if ohms < 3000.0 else 0.35
    try:
        length = l_strip(ohms, width)
    except ValueError:
        length = 0.5
    line = (f"\n* review case: load on {node}\n"
            f"XRVW {node} {rail} 0 sky130_fd_pr__res_high_po w={width} l={length:.3f}\n")
    for f in ("benches/trim.sp", "benches/cal_fixture.spice"):
        p = os.path.join(copy, f)
        s = open(p).read()
        s = re.sub(r"\n\* review case: load on .*\nXRVW .*\n", "\n", s)
        open(p, "w").write(s + line)


def move_balance(copy, target):
    """Move the balance to `target` codes with a resistor on OUTP (down) or OUTN (up)."""
    sim(copy, "trim")
    x0, imb = balance(copy)
    g_code = 1.0 / 50.0 * (10 ** (STEP_DB / 20) - 1)          # conductance of one code
    node = "OUTP" if target < x0 else "OUTN"
    ohms = 1.0 / (abs(target - x0) * g_code)
    x = x0
    for _ in range(4):
        load_resistor(copy, node, ohms)
        sim(copy, "trim")
        x, imb = balance(copy)
        if abs(x - target) < 0.03:
            break
        ohms *= abs(x - x0) / abs(target - x0) if abs(x - x0) > 1e-6 else 0.5
    return x, imb


def plant_offset(copy, mv):
    edit(os.path.join(copy, "cells", "balun_top.spice"),
         "XCMP VDD VSS DN DP CMP_CLK Q balun_cmp",
         f"XCMP VDD VSS DNO DP CMP_CLK Q balun_cmp\n* review case: offset at INP\n"
         f"VOFF DNO DN DC {mv}m")


def predict(x, e, curvature=0.004):
    """The plan's searches: A ends on floor(x - e), B on floor(x + e), each clipped to 0..31,
    with R16's curvature pulling both ends down by 0.004 e^2 codes; the mean in half steps."""
    ca = min(max(math.floor(x - e - curvature * e * e), 0), 31)
    cb = min(max(math.floor(x + e - curvature * e * e), 0), 31)
    return ca, cb, (ca + cb + 1) / 2


CASES = {
    "offset_p12": ("comparator offset of about +12 codes", "offset", +12),
    "offset_m12": ("comparator offset of about -12 codes", "offset", -12),
    "overrun": ("comparator offset of about +21 codes: both searches clip", "offset", +21),
    "bit3_edge": ("balance 0.3 code above the bit-3 threshold (code 8.3)", "move", 8.3),
    "half_up": ("balance moved up by half a step", "shift", +0.5),
    "half_down": ("balance moved down by half a step", "shift", -0.5),
    "r2m_off": ("balance moved by 0.5 dB (about 5 codes)", "shift", +5.0),
    "rstn_at_vdd": ("RSTN released at 100 ns, as VDD becomes valid", "rstn", None),
}


def run_case(name, mv_per_code):
    about, kind, arg = CASES[name]
    copy = copy_project(name)
    sim(copy, "trim")
    x, imb = balance(copy)
    planted = ""
    e = 0.0
    if kind == "offset":
        mv = arg * mv_per_code
        plant_offset(copy, f"{mv:.3f}")
        planted = f"{mv:+.2f} mV at the comparator's INP"
        e = arg
    elif kind in ("move", "shift"):
        target = arg if kind == "move" else x + arg
        x, imb = move_balance(copy, target)
        planted = f"kit resistor on an output, balance {target:.2f}"
    elif kind == "rstn":
        deck = os.path.join(copy, "benches", "cal.sp")
        edit(deck, "VRS RSS 0 PWL(0 0 500n 0 501n {vdd})", "VRS RSS 0 PWL(0 0 100n 0 101n {vdd})")
        # the window before reset moves with it (VDD still ramping: its figure means nothing)
        edit(deck, "mean(time lt 470n)", "mean(time lt 70n)")
        edit(deck, "mean(time lt 495n)", "mean(time lt 95n)")
        planted = "RSTN released at 100 ns"
    cal = sim(copy, "cal")
    ca, cb, final = predict(x, e)
    c = min(int(final), 31)
    pred_db = imb[c] + (final - c) * STEP_DB if final <= 31 else imb[31]
    return dict(name=name, about=about, planted=planted, x=x, e=e, ca_pred=ca, cb_pred=cb,
                pred_db=pred_db, cal=cal)


def main():
    args = sys.argv[1:]
    jobs = 2
    if args[:1] == ["-j"]:
        jobs, args = int(args[1]), args[2:]
    names = args or list(CASES)
    tree = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    for n in names:
        if n not in CASES:
            sys.exit(f"review_cases: no case {n}")
    det = sim(ROOT, "det")
    # one code's step of DN - DP at the comparator: detector gain times the amplitude change
    mv_per_code = det["det_gain"] * 88.0 * (10 ** (STEP_DB / 20) - 1)
    results, failed = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(run_case, n, mv_per_code): n for n in names}
        for f in concurrent.futures.as_completed(futs):
            try:
                results.append(f.result())
            except Exception as ex:  # noqa: BLE001 - recorded as a failed case
                failed.append((futs[f], str(ex).splitlines()[0]))
    lines = ["# Review cases of the calibration (generated)", "",
             f"Written by `scripts/review_cases.py` (`make review-cases`) on the tree at {tree}; do not edit. Each case ran",
             "in a test copy of the project under build/review/, with its stimulus planted in the",
             "copy only; `signoff sim` of `trim` and `cal` at tt in that copy: the drawn core extracted, "
             "the other blocks schematic.",
             f"One code's step of DN - DP at the comparator: {mv_per_code:.3f} mV (`det` at tt:",
             f"det_gain {det['det_gain']:.3f} times 88 mV times one step).", "",
             "| case | planted | balance x (trim) | searches A, B: planned | measured | final code | "
             "imbalance planned (dB) | measured (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    rows = {}
    for r in results:
        c = r["cal"]
        rows[r["name"]] = (
            f"| {r['name']}: {r['about']} | {r['planted']} | {r['x']:.2f} | "
            f"{r['ca_pred']}, {r['cb_pred']} | {int(c['code_a'])}, {int(c['code_b'])} | "
            f"{int(c['code'])}{' + HALF' if c['half'] else ''} | {r['pred_db']:+.3f} | "
            f"{c['imbalance_db']:+.4f} |")
    for n, why in failed:
        rows[n] = f"| {n}: {CASES[n][0]} | run failed: {why} | | | | | | |"
    lines += [rows[n] for n in CASES if n in rows]
    lines += ["", "Planned: A ends on floor(x - e - 0.004 e^2), B on floor(x + e - 0.004 e^2), each "
              "clipped to 0..31 (architecture, *Calibration*; review findings R15, R16); the "
              "planned imbalance is the trim bench's imbalance at their mean (HALF as half a step).",
              ""]
    open(OUT, "w").write("\n".join(lines))
    print(f"wrote {OUT}: {len(results)} cases run, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
