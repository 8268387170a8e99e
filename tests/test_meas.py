"""Tests of the bench measurements (benches/balun_meas.py) on the cases in tests/cases/."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import balun_meas as m  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F0 = 2.4e9


def tone():
    d = m.read_table(os.path.join(CASES, "tone.txt"), 4)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3]


def test_fundamental_known_tone():
    t, p, n, r = tone()
    vp = m.fundamental(t, p, F0, 1e-9, 20)
    vn = m.fundamental(t, n, F0, 1e-9, 20)
    vr = m.fundamental(t, r, F0, 1e-9, 20)
    assert abs(vp) == pytest.approx(0.088, rel=2e-3)      # peak, not peak-to-peak or rms
    assert abs(vn) == pytest.approx(0.080, rel=2e-3)
    assert abs(vr) == pytest.approx(0.150, rel=2e-3)
    assert m.imbalance_db(vn, vp) == pytest.approx(20 * math.log10(80 / 88), abs=0.02)
    assert m.imbalance_db(vp, vn) == pytest.approx(-20 * math.log10(80 / 88), abs=0.02)
    assert m.phase_deg(vn, vp) == pytest.approx(176.0, abs=0.2)
    assert m.phase_deg(vp, vn) == pytest.approx(184.0, abs=0.2)   # order matters
    assert 20 * math.log10(abs(vp) / abs(vr)) == pytest.approx(20 * math.log10(88 / 150), abs=0.02)


def test_fundamental_window_not_covered():
    t, p, _, _ = tone()
    with pytest.raises(m.MeasureError):
        m.fundamental(t, p, F0, t[-1] - 1e-9, 24)
    with pytest.raises(m.MeasureError):
        m.fundamental(t[::-1], p, F0, 1e-9, 2)


def test_garbled_and_missing_files_fail():
    with pytest.raises(m.MeasureError):
        m.read_table(os.path.join(CASES, "garbled.txt"), 4)
    with pytest.raises(m.MeasureError):
        m.read_table(os.path.join(CASES, "no_such_file.txt"), 4)
    with pytest.raises(m.MeasureError):
        m.read_table(os.path.join(CASES, "tone.txt"), 3)


def test_cal_time_and_mean_current():
    d = m.read_table(os.path.join(CASES, "calwave.txt"), 4)
    t, rstn, done, q = d.T
    t0 = m.crossing(t, rstn, 0.9, rising=True)
    t1 = m.crossing(t, done, 0.9, rising=True, after=t0)
    assert (t1 - t0) * 1e6 == pytest.approx(1.75, abs=1e-3)
    assert m.mean_current(t, q, t0, t1) * 1e3 == pytest.approx(6.0, rel=1e-3)
    # a falling edge is not a rising one
    with pytest.raises(m.MeasureError):
        m.crossing(t, done, 0.9, rising=False)
    with pytest.raises(m.MeasureError):
        m.mean_current(t, q, t1, t0)


def test_crossings_in_turn():
    # a pulse train with rising edges at 1, 3 and 5 us (mid-sample): each search from the
    # last edge found must give the next one, and none is left after the third
    t = np.linspace(0.0, 6e-6, 6001)
    v = np.where((np.floor(t / 1e-6 - 0.0005) % 2) == 1, 1.8, 0.0)
    found, after = [], None
    while True:
        try:
            after = m.crossing(t, v, 0.9, rising=True, after=after)
        except m.MeasureError:
            break
        found.append(after)
        assert len(found) < 10
    assert found == pytest.approx([1.0005e-6, 3.0005e-6, 5.0005e-6], abs=2e-9)


def trim_case():
    d = m.read_table(os.path.join(CASES, "trim_steps.txt"), 2)
    return d[:, 0], d[:, 1]


def test_trim_span_and_worst_step_both_orders():
    codes, imb = trim_case()
    span, step = m.trim_figures(codes, imb)
    assert span == pytest.approx(0.098 * 29 + 0.104 + 0.091, abs=1e-6)
    assert step == pytest.approx(0.104, abs=1e-6)            # largest step early in the codes
    # the same steps in the other order: the largest step now comes late
    rev = np.concatenate([[imb[0]], imb[0] + np.cumsum(np.diff(imb)[::-1])])
    span2, step2 = m.trim_figures(codes, rev)
    assert span2 == pytest.approx(span, abs=1e-9)
    assert step2 == pytest.approx(0.104, abs=1e-6)
    # a trim working backwards has a negative span, and a negative step still counts
    span3, step3 = m.trim_figures(codes, -imb)
    assert span3 == pytest.approx(-span, abs=1e-9)
    assert step3 == pytest.approx(0.104, abs=1e-6)


def test_trim_missing_code_fails():
    codes, imb = trim_case()
    with pytest.raises(m.MeasureError):
        m.trim_figures(codes[:-1], imb[:-1])
    with pytest.raises(m.MeasureError):
        m.trim_figures(codes[::-1], imb)


def test_thermometer_code():
    lv = np.array([1.8] * 17 + [0.0] * 14)
    assert m.thermometer_code(lv, 1.8) == 17
    bad = lv.copy()
    bad[3] = 0.0
    with pytest.raises(m.MeasureError):
        m.thermometer_code(bad, 1.8)
    with pytest.raises(m.MeasureError):
        m.thermometer_code(lv[:30], 1.8)


def test_search_end_both_states():
    # last trial 17: Q = 1 with SWAP low means too high -> 16; SWAP high inverts it
    assert m.search_end(17, 1.8, 1.8, swapped=False) == 16
    assert m.search_end(17, 0.0, 1.8, swapped=False) == 17
    assert m.search_end(17, 1.8, 1.8, swapped=True) == 17
    assert m.search_end(17, 0.0, 1.8, swapped=True) == 16
    assert m.search_end(1, 1.62, 1.62, swapped=False) == 0
    assert m.search_end(31, 0.0, 1.62, swapped=False) == 31


def test_search_end_refuses_bad_input():
    with pytest.raises(m.MeasureError):
        m.search_end(16, 1.8, 1.8, swapped=False)      # bit 0 not on trial
    with pytest.raises(m.MeasureError):
        m.search_end(17, 0.9, 1.8, swapped=False)      # Q undecided


def test_in_place_off_pct_known_answer_and_garbled():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
    import trim_post
    # rest of OUTP 16 mS at 10 MHz, 16.05 mS at 2.4 GHz off (array 50 uS), 24 mS on
    rows = [[2.4e9, 16.05e-3, 1e-3], [1e7, 16.0e-3, 1e-5], [2.4e9, 24.0e-3, 1e-3], [1e7, 24.0e-3, 1e-5]]
    assert trim_post.in_place_off_pct(rows) == pytest.approx(100 * 0.05 / 8.0)
    with pytest.raises(m.MeasureError):
        trim_post.in_place_off_pct(rows[:3])
    with pytest.raises(m.MeasureError):
        trim_post.in_place_off_pct([rows[0], rows[1], [2.4e9, 15.0e-3, 0], rows[3]])
