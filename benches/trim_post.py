#!/usr/bin/env python3
"""Figures of the trim bench from the files benches/trim.sp writes in $SIGNOFF_DIR.

  core_ma                   core current; under 1 mA nothing else (a core that did not bias
                            is not a trim)
  span_db, step_max_db      imbalance at code 31 minus code 0, largest |step| between
                            adjacent codes, 2.4 GHz
  balance_code              code nearest balance; there gain_p_db, gain_n_db (against the
                            RFIN pin) and phase_deg
  span_10m_db               the span at 10 MHz
  det_onoff_db              imbalance at code 16, detectors on minus off (small signal)
  half_step_db, half_ratio  imbalance at code 16, HALF on minus off; that over the step from
                            code 16 to 17
  array_off_re_pct          real admittance of the array all off, per cent of all on
  array_off_c_ff            its capacitance, all off
  array_off_core_pct        the same in place, in a second core with M1 off (the drawn array
                            when the core is extracted); reads high by R2M's and M1's share
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import balun_meas as m  # noqa: E402


def phasors(path):
    d = m.read_table(path, 8)        # frequency, code, OUTP re/im, OUTN re/im, RFIN re/im
    codes = d[:, 1]
    vp = d[:, 2] + 1j * d[:, 3]
    vn = d[:, 4] + 1j * d[:, 5]
    vr = d[:, 6] + 1j * d[:, 7]
    return codes, vp, vn, vr


def in_place_off_pct(rows):
    """Off array's real admittance in per cent of all on, from the second core's admittance at
    OUTP: rows all off at 2.4 GHz and 10 MHz, then all on at both (real, imaginary). The off
    array conducts nothing at 10 MHz, so its real part at 2.4 GHz is the rise from 10 MHz."""
    if len(rows) != 4:
        raise m.MeasureError("trim_core2.txt: want all off and all on, each at 2.4 GHz and 10 MHz")
    off_rf, off_lf, on_rf = rows[0][1], rows[1][1], rows[2][1]
    x = off_rf - off_lf
    on = on_rf - off_rf + x
    if on <= 0:
        raise m.MeasureError("trim_core2.txt: the array all on adds no conductance")
    return 100 * x / on


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    core_a = m.read_table(os.path.join(run, "trim_op.txt"), 3)[0, 1]
    core_ma = core_a * 1e3
    print(f"core_ma = {core_ma:.4f}")
    codes, vp, vn, vr = phasors(os.path.join(run, "trim_codes.txt"))
    imb = [m.imbalance_db(n, p) for n, p in zip(vn, vp)]
    if core_ma < 1.0:
        print("trim: core current under 1 mA, no span or step", file=sys.stderr)
        return 1
    span, step = m.trim_figures(codes, imb)
    print(f"span_db = {span:.4f}")
    print(f"step_max_db = {step:.4f}")
    k = min(range(32), key=lambda c: abs(imb[c]))
    print(f"balance_code = {k}")
    print(f"gain_p_db = {20 * math.log10(abs(vp[k]) / abs(vr[k])):.3f}")
    print(f"gain_n_db = {20 * math.log10(abs(vn[k]) / abs(vr[k])):.3f}")
    print(f"phase_deg = {m.phase_deg(vn[k], vp[k]):.2f}")
    c10, p10, n10, _ = phasors(os.path.join(run, "trim_codes_10m.txt"))
    span10, _ = m.trim_figures(c10, [m.imbalance_db(n, p) for n, p in zip(n10, p10)])
    print(f"span_10m_db = {span10:.4f}")
    oo = m.read_table(os.path.join(run, "trim_onoff.txt"), 5)
    if len(oo) != 2:
        raise m.MeasureError("trim_onoff.txt: want the detectors off, then on")
    imb_oo = [m.imbalance_db(r[3] + 1j * r[4], r[1] + 1j * r[2]) for r in oo]
    print(f"det_onoff_db = {imb_oo[1] - imb_oo[0]:.4f}")
    h = m.read_table(os.path.join(run, "trim_half.txt"), 5)
    if len(h) != 1:
        raise m.MeasureError("trim_half.txt: want code 16 with HALF on")
    half = m.imbalance_db(h[0, 3] + 1j * h[0, 4], h[0, 1] + 1j * h[0, 2]) - imb_oo[0]
    print(f"half_step_db = {half:.4f}")
    print(f"half_ratio = {half / (imb[17] - imb[16]):.3f}")
    y = m.read_table(os.path.join(run, "trim_array.txt"), 3)
    if len(y) != 2:
        raise m.MeasureError("trim_array.txt: want the all-off and the all-on admittance")
    yoff, yon = y[0, 1] + 1j * y[0, 2], y[1, 1] + 1j * y[1, 2]
    print(f"array_off_re_pct = {100 * yoff.real / yon.real:.3f}")
    print(f"array_off_c_ff = {yoff.imag / (2 * math.pi * 2.4e9) * 1e15:.2f}")
    rows = m.read_table(os.path.join(run, "trim_core2.txt"), 3)
    print(f"array_off_core_pct = {in_place_off_pct(rows):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except m.MeasureError as e:
        print(f"trim_post: {e}", file=sys.stderr)
        sys.exit(1)
