#!/usr/bin/env python3
"""Writes the measurement test cases in tests/cases/ (generated files, committed with this
generator): synthetic waveforms with known answers, in the column layout of the benches.

  tone.txt      time, OUTP, OUTN, RFIN: 2.4 GHz, OUTP 88 mV at 0 deg, OUTN 80 mV at 176 deg,
                RFIN 150 mV; DC levels, a 2nd harmonic and uneven time steps on top
  calwave.txt   time, RSTN, DONE, cumulative supply charge: RSTN rises at 0.5 us, DONE at
                2.25 us, 6.0 mA drawn from 0.5 us on (2.0 mA before)
  garbled.txt   a tone file with one cell spoilt
Run: python3 tests/cases/make_cases.py (from the project root).
"""
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
F0 = 2.4e9


def tone():
    rng = np.random.default_rng(7)
    dt = rng.uniform(1e-12, 4e-12, size=5000)       # uneven steps, like a variable-step solver
    t = np.concatenate([[0.0], np.cumsum(dt)])
    w = 2 * math.pi * F0
    outp = 0.25 + 0.088 * np.cos(w * t) + 0.004 * np.cos(2 * w * t + 0.3)
    outn = 1.55 + 0.080 * np.cos(w * t + math.radians(176.0)) - 0.004 * np.cos(2 * w * t + 0.3)
    rfin = 0.150 * np.cos(w * t + math.radians(-2.0))
    return np.column_stack([t, outp, outn, rfin])


def calwave():
    t = np.arange(0, 2.6e-6, 1e-9)
    vdd = 1.8
    rstn = vdd / (1 + np.exp(np.clip(-(t - 0.5e-6) / 0.2e-9, -50, 50)))
    done = vdd / (1 + np.exp(np.clip(-(t - 2.25e-6) / 0.2e-9, -50, 50)))
    i = np.where(t < 0.5e-6, 2.0e-3, 6.0e-3)
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return np.column_stack([t, rstn, done, q])


def main():
    np.savetxt(os.path.join(HERE, "tone.txt"), tone(), fmt="%.7e")
    np.savetxt(os.path.join(HERE, "calwave.txt"), calwave(), fmt="%.7e")
    lines = open(os.path.join(HERE, "tone.txt")).read().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    with open(os.path.join(HERE, "garbled.txt"), "w") as f:
        f.write("\n".join(lines[:2000]) + "\n")


if __name__ == "__main__":
    main()
