#!/usr/bin/env python3
"""Figures of the lin bench from lin_150.txt and lin_15.txt in $SIGNOFF_DIR, last 24 cycles.

  compression_db      gain at 15 mV minus gain at 150 mV peak (against the RFIN pin), at the
                      output that compresses more (larger magnitude, sign kept)
  compression_p_db, compression_n_db   the same at each output
  h2_pct              second harmonic over fundamental at 150 mV, the larger output, per cent
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import balun_meas as m  # noqa: E402

F0 = 2.4e9
N = 24


def gains(path):
    d = m.read_table(path, 4)
    t = d[:, 0]
    t0 = t[-1] - N / F0 - 1e-12
    r = m.fundamental(t, d[:, 3], F0, t0, N)
    out = {}
    for name, col in (("p", 1), ("n", 2)):
        h1 = m.fundamental(t, d[:, col], F0, t0, N)
        h2 = m.fundamental(t, d[:, col], 2 * F0, t0, 2 * N)
        out[name] = (20 * math.log10(abs(h1) / abs(r)), 100 * abs(h2) / abs(h1))
    return out


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    big = gains(os.path.join(run, "lin_150.txt"))
    small = gains(os.path.join(run, "lin_15.txt"))
    comp = [small[k][0] - big[k][0] for k in ("p", "n")]
    worse = max(comp, key=abs)
    print(f"compression_db = {worse:.4f}")
    print(f"compression_p_db = {comp[0]:.4f}")
    print(f"compression_n_db = {comp[1]:.4f}")
    print(f"h2_pct = {max(big['p'][1], big['n'][1]):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except m.MeasureError as e:
        print(f"lin_post: {e}", file=sys.stderr)
        sys.exit(1)
