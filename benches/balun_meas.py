"""Measurements of the balun benches (tests/test_meas.py).

Every function raises MeasureError on input it cannot measure (a missing or garbled file, a
window the data does not cover, a crossing that never happens): a bench that cannot be
measured prints no figure and fails, never a zero.
"""
import math

import numpy as np


class MeasureError(Exception):
    """The input cannot be measured."""


def read_table(path, ncols):
    """Numeric table written by ngspice's wrdata (or a case file): exactly ncols columns."""
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    try:
        data = np.array([[float(x) for x in r] for r in rows if len(r) == ncols])
    except ValueError as e:
        raise MeasureError(f"{path}: not a number: {e}") from None
    if len(data) != len(rows):
        raise MeasureError(f"{path}: a line without {ncols} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    return data


def _check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("too few samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t


def fundamental(t, v, f0, t0, ncycles, per_cycle=128):
    """Complex peak amplitude A*exp(j*phi) of v at f0 over ncycles whole cycles from t0,
    so that v ~ A*cos(2*pi*f0*(t - t0) + phi). The waveform is resampled on a uniform grid
    (linear interpolation of the simulator's variable steps) and projected on cos and sin."""
    t = _check_time(t)
    v = np.asarray(v, dtype=float)
    if len(v) != len(t):
        raise MeasureError("time and value lengths differ")
    if f0 <= 0 or ncycles < 1:
        raise MeasureError("bad frequency or cycle count")
    t1 = t0 + ncycles / f0
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s not covered by {t[0]:.4g}..{t[-1]:.4g} s")
    n = ncycles * per_cycle
    tu = t0 + np.arange(n) / (per_cycle * f0)
    vu = np.interp(tu, t, v)
    ph = 2 * math.pi * f0 * (tu - t0)
    return 2.0 / n * np.sum(vu * np.exp(-1j * ph))


def imbalance_db(vn, vp):
    """20*log10(|V(OUTN)| / |V(OUTP)|), signed."""
    if abs(vp) == 0 or abs(vn) == 0:
        raise MeasureError("zero amplitude")
    return 20 * math.log10(abs(vn) / abs(vp))


def phase_deg(vn, vp):
    """Phase of OUTN relative to OUTP, in [0, 360)."""
    if abs(vp) == 0 or abs(vn) == 0:
        raise MeasureError("zero amplitude")
    return math.degrees(np.angle(vn / vp)) % 360.0


def crossing(t, v, level, rising=True, after=None):
    """First time after `after` at which v crosses level upwards (rising) or downwards."""
    t = _check_time(t)
    v = np.asarray(v, dtype=float)
    if len(v) != len(t):
        raise MeasureError("time and value lengths differ")
    s = (v - level) if rising else (level - v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])
    if after is not None:
        tc = tc[tc > after]
    if len(tc) == 0:
        raise MeasureError("no such crossing")
    return tc[0]


def mean_current(t, charge, t0, t1):
    """Mean current between t0 and t1 from the cumulative charge drawn from a supply."""
    t = _check_time(t)
    charge = np.asarray(charge, dtype=float)
    if len(charge) != len(t):
        raise MeasureError("time and charge lengths differ")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("interval not inside the data")
    q0, q1 = np.interp([t0, t1], t, charge)
    return (q1 - q0) / (t1 - t0)


def thermometer_code(levels, vdd):
    """Code from the levels of T0..T30; they must be a thermometer (T0..T(n-1) high)."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) != 31:
        raise MeasureError(f"{len(levels)} trim lines, not 31")
    hi = levels > vdd / 2
    if np.any(np.abs(levels - vdd / 2) < 0.1 * vdd):
        raise MeasureError("a trim line sits between the levels")
    n = int(np.sum(hi))
    if not np.all(hi[:n]) or np.any(hi[n:]):
        raise MeasureError("trim lines are not a thermometer")
    return n


def search_end(trial_code, q_level, vdd, swapped):
    """Code a search ends on: its last trial code (bit 0 set) less one when the last decision
    was "too high": Q = 1 (OUTN larger) with SWAP low, Q = 0 with SWAP high (inverted)."""
    if trial_code % 2 != 1 or not 1 <= trial_code <= 31:
        raise MeasureError(f"{trial_code} is no last trial code of a search")
    if abs(q_level - vdd / 2) < 0.1 * vdd:
        raise MeasureError("Q sits between the levels")
    too_high = (q_level > vdd / 2) != bool(swapped)
    return trial_code - int(too_high)


def trim_figures(codes, imb):
    """Span (imbalance at code 31 minus code 0, signed: a trim working backwards gives a
    negative span) and the largest |step| between adjacent codes, in dB."""
    codes = [int(round(c)) for c in codes]
    if codes != list(range(32)):
        raise MeasureError("codes are not 0..31 in order")
    imb = np.asarray(imb, dtype=float)
    if len(imb) != 32 or not np.all(np.isfinite(imb)):
        raise MeasureError("imbalance missing or not finite")
    return imb[31] - imb[0], float(np.max(np.abs(np.diff(imb))))
