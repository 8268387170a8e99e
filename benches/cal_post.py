#!/usr/bin/env python3
"""Figures of the cal and wake benches from the files they write in $SIGNOFF_DIR.

  imbalance_pre_db  OUTN over OUTP at the reset code, 24 cycles ending 10 ns before RSTN rises
  cal_time_us       last RSTN rise to the DONE rise after it, both at vdd/2
  idd_cal_ma        mean supply current of the IP over that interval (from the charge)
  gain_p_db, gain_n_db, imbalance_db, phase_deg, phase_err_deg
                    24 whole RF cycles from 100 ns after DONE, against the RFIN pin
  code, half        the trim code then, counted from the thermometer lines, and HALF (0 or 1)
  code_a, code_b    the codes searches A and B ended on (last trial code and Q, 5 ns before
                    SWAP rises and before DONE rises)
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import balun_meas as m  # noqa: E402

F0 = 2.4e9
N = 24


def window(path, t0):
    d = m.read_table(path, 4)
    t = d[:, 0]
    return [m.fundamental(t, d[:, c], F0, t0, N) for c in (1, 2, 3)]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    s = m.read_table(os.path.join(run, "cal_slow.txt"), 39)
    t, vdd, rstn, done, q = s[:, 0], s[:, 1], s[:, 2], s[:, 3], s[:, 4]
    vh = vdd[-1] / 2
    # the last release of reset, and the DONE that follows it
    rises = []
    after = None
    while True:
        try:
            after = m.crossing(t, rstn, vh, rising=True, after=after)
        except m.MeasureError:
            break
        rises.append(after)
    if not rises:
        raise m.MeasureError("RSTN never rises")
    t_rst = rises[-1]
    t_done = m.crossing(t, done, vh, rising=True, after=t_rst)
    print(f"cal_time_us = {(t_done - t_rst) * 1e6:.4f}")
    print(f"idd_cal_ma = {m.mean_current(t, q, t_rst, t_done) * 1e3:.4f}")

    pp, pn, _ = window(os.path.join(run, "cal_pre.txt"), rises[0] - 10e-9 - N / F0)
    print(f"imbalance_pre_db = {m.imbalance_db(pn, pp):.4f}")

    t_win = t_done + 100e-9
    vp, vn, vr = window(os.path.join(run, "cal_post.txt"), t_win)
    print(f"gain_p_db = {20 * math.log10(abs(vp) / abs(vr)):.3f}")
    print(f"gain_n_db = {20 * math.log10(abs(vn) / abs(vr)):.3f}")
    print(f"imbalance_db = {m.imbalance_db(vn, vp):.4f}")
    ph = m.phase_deg(vn, vp)
    print(f"phase_deg = {ph:.3f}")
    print(f"phase_err_deg = {abs(ph - 180.0):.3f}")
    i = int(np.searchsorted(t, t_win))
    if i >= len(t):
        raise m.MeasureError("no trim levels at the window")
    print(f"code = {m.thermometer_code(s[i, 5:36], vdd[i])}")
    print(f"half = {int(s[i, 38] > vdd[i] / 2)}")
    t_swap = m.crossing(t, s[:, 36], vh, rising=True, after=t_rst)
    for name, t_end, swapped in (("code_a", t_swap, False), ("code_b", t_done, True)):
        j = int(np.searchsorted(t, t_end - 5e-9))
        trial = m.thermometer_code(s[j, 5:36], vdd[j])
        print(f"{name} = {m.search_end(trial, s[j, 37], vdd[j], swapped)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except m.MeasureError as e:
        print(f"cal_post: {e}", file=sys.stderr)
        sys.exit(1)
