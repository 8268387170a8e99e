#!/usr/bin/env python3
"""Noise figure of the RF path (output V(OUTN, OUTP)) from noise_in.txt in $SIGNOFF_DIR.

  NF = 10*log10(S_in / (4*k*T*R_S))

S_in the input-referred density, the 50 ohm source's own noise included; T the simulation
temperature (SIGNOFF_TEMP, deg C); R_S = 50 ohm. An estimate from .noise.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import balun_meas as m  # noqa: E402

K_B = 1.380649e-23
R_S = 50.0


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise m.MeasureError("SIGNOFF_TEMP not set")
    d = m.read_table(os.path.join(run, "noise_in.txt"), 3)
    s_in = d[0, 1] ** 2
    nf = 10 * math.log10(s_in / (4 * K_B * (float(temp) + 273.15) * R_S))
    print(f"nf_db = {nf:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (m.MeasureError, ValueError) as e:
        print(f"noise_post: {e}", file=sys.stderr)
        sys.exit(1)
