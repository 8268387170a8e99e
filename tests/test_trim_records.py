"""Tests of the record scripts: scripts/trim_mismatch.py (figures, statistics) and
scripts/crossings.py (sorting signoff's printed lines)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings as cr  # noqa: E402
import trim_mismatch as tm  # noqa: E402

POST = "core_ma = 4.4\nspan_db = 3.0501\nstep_max_db = 0.1034\nbalance_code = 16\n"


def test_figures_known():
    f = tm.read_figures(POST)
    assert f == {"step_max_db": 0.1034, "span_db": 3.0501}


@pytest.mark.parametrize("text", [
    "span_db = 3.05\n",                                  # step_max_db missing
    "span_db = 3.05\nstep_max_db = n/a\n",               # garbled
    "span_db = 3.05\nstep_max_db = 0.1\nstep_max_db = 0.2\n",   # twice
    "span_db = nan\nstep_max_db = 0.1\n",
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(tm.RecordError):
        tm.read_figures(text)


def test_stats_known_and_order():
    xs = [0.101, 0.099, 0.105, 0.097, 0.103]
    for seq in (xs, xs[::-1]):
        s = tm.stats(seq)
        assert s["min"] == 0.097 and s["max"] == 0.105
        assert s["median"] == pytest.approx(0.101)
        assert s["mean"] == pytest.approx(0.101)
        assert s["sigma"] == pytest.approx(0.0031623, rel=1e-4)   # n - 1
    assert tm.quantile([1.0, 2.0, 3.0, 4.0, 5.0], 0.1) == pytest.approx(1.4)
    assert tm.quantile([5.0, 1.0], 0.9) == pytest.approx(4.6)


def test_stats_too_few():
    with pytest.raises(tm.RecordError):
        tm.stats([0.1])
    with pytest.raises(tm.RecordError):
        tm.quantile([], 0.5)


def test_histogram_bins_and_ends():
    n = tm.histogram([0.0949, 0.0955, 0.0999, 0.1001, 0.2], 0.095, 0.115, 20)
    assert len(n) == 20 and sum(n) == 5
    assert n[0] == 2 and n[4] == 1 and n[5] == 1 and n[19] == 1
    with pytest.raises(tm.RecordError):
        tm.histogram([0.1], 0.1, 0.1, 5)


OUT = """trim ss_hot vdd=1.98: core_ma=4.4, span_db=3.007, step_max_db=0.0979
startup ss_hot vdd=1.98 tramp=1e-06: core_ma=5.1
row trim_span, met on the schematic: 3.007 dB (at least 3) at ss_hot vdd=1.98
row cmp_static, not measured: cmp_static_ua is 0.0006 against at most 1 uA
SIGNOFF ERROR: something
Not a sign-off. Schematic of balun_bias
"""


def test_sort_lines():
    figures, rows, errors, missing = cr.sort_lines(OUT, ["trim", "det", "startup"])
    assert figures == OUT.splitlines()[:2]
    assert rows == OUT.splitlines()[2:4]
    assert errors == ["SIGNOFF ERROR: something"]
    assert missing == ["det"]


def test_verdict():
    assert cr.verdict(OUT.splitlines()[2]) == ("trim_span", "met on the schematic")
    assert cr.verdict(OUT.splitlines()[3]) == ("cmp_static", "not measured")
    for bad in ("row trim_span met", "trim tt: a=1", "row , x: y"):
        with pytest.raises(ValueError):
            cr.verdict(bad)
