#!/usr/bin/env python3
"""Branch sizes of the geometric trim array balun_trim, typed out as netlist lines.

The design equations (names as in cells/balun_trim.spice):
  G(n)  = G0 * r_0 * ... * r_(n-1)   R2's conductance at code n, G0 = 1/R2M
  G_k   = G(k) * (r_k - 1)            conductance of thermometer branch k (resistor + switch)
  r_k   = 10**(d_k/20),  d_k = STEP_DB / sens(k)
        sens(k) = SENS0 + SENS1*k is the 2.4 GHz step over the DC-designed step, fitted to the
        .ac of the core with its loads at tt (x = omega*R2*C2 shrinks each step by 1/(1+x**2),
        and an off branch still passes ~1 % of its conductance): the branch values are
        pre-distorted so that the steps at 2.4 GHz, not at DC, are equal (STEP_DB each)
  G_H   = G(16) * (10**(d_16/40) - 1)  HALF: half a step at mid code (on after calibration, so
                                      the truncating search rounds)
Every branch, R2M's always-on one included, gives the same share s of its resistance to its
switch (switch width proportional to branch conductance), so the switches' on-resistance drift
over supply and temperature leaves the ratios alone. All resistors share one length L_RES, so
head and body keep nearly the same share in every branch.

res_high_po as the kit's model computes it (libs.tech/combined, models_resistors.spice):
  weff = w - 0.001 - 0.0672*max(0.69 - w, 0)
  R    = 345.8312/(weff + 0.1558) + RSH*(L + 0.247)/weff,   RSH = 325 ohm/sq at tt
The width for a wanted R is found by bisection on that formula.

Usage: python3 scripts/trim_widths.py --part trim|core   (lines pasted between the marks of
       cells/balun_trim.spice and cells/balun_core.spice)
"""
import argparse
import math

RSH = 325.0            # ohm/sq, res_high_po body, tt
RHEAD = 345.8312       # ohm*um, head
L_RES = 4.5            # um, every resistor of the core
L_HALF = 8.0           # um, the half-step branch alone
RON_W = 767.0          # ohm*um, nfet_01v8 L=0.15 at VGS=1.8 V, VDS=10 mV, tt (ngspice .op)
R2M = 60.0             # ohm, always-on branch, resistor plus switch
SHARE = 0.12           # switch share of each branch's resistance
STEP_DB = 0.0984       # dB a code at 2.4 GHz: centre of the 0.0968 .. 0.100 window
# sens(k) fit: .ac at 2.4 GHz against the DC design (q = 0.0984 dB flat), core with stand-in
# loads (40 fF detector, two mixer gates per output), tt; max fit error 0.17 %
SENS0 = 0.9526
SENS1 = 0.000905


def r_of_w(w, length=L_RES):
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    return RHEAD / (weff + 0.1558) + RSH * (length + 0.247) / weff


def w_of_r(r, length=L_RES):
    lo, hi = 0.35, 500.0
    if r > r_of_w(lo, length):
        raise ValueError(f"{r:.1f} ohm needs less than the minimum width")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if r_of_w(mid, length) > r:
            lo = mid
        else:
            hi = mid
    return round(0.5 * (lo + hi), 3)


def switch_lines(name, drain, gate, w):
    """nfet_01v8 switch at the VSS end; one finger up to 5 um, else equal fingers."""
    nf = max(1, math.ceil(w / 5.0))
    wf = w / nf
    # junctions: 0.29 um diffusion strips; shared strips inside a multi-finger device
    nd = math.ceil(nf / 2)
    ns = nf // 2 + 1
    ad = round(nd * wf * 0.29, 3)
    as_ = round(ns * wf * 0.29, 3)
    pd = round(nd * (2 * wf + 0.58), 3)
    ps = round(ns * (2 * wf + 0.58), 3)
    return (f"XM{name} {drain} {gate} VSS VSS sky130_fd_pr__nfet_01v8 w={w:.3f} l=0.15 nf={nf} "
            f"ad={ad} as={as_} pd={pd} ps={ps}")


def branch(name, gate, g, wsw0, length=L_RES):
    rres = (1 - SHARE) / g
    wr = w_of_r(rres, length)
    wsw = round(wsw0 * g * R2M, 3)
    node = f"n{name.lower()}"
    return [f"* {name}: G = {g * 1e3:.5f} mS, resistor {rres:.1f} ohm, switch {SHARE * 100:.0f} % of the branch",
            f"XR{name} S {node} VSS sky130_fd_pr__res_high_po w={wr} l={length}",
            switch_lines(name, node, gate, wsw)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--part", choices=["trim", "core"], default="trim",
                    help="trim: the branch lines of balun_trim; core: R2M and R1 of balun_core")
    ap.add_argument("--r1", type=float, default=50.0, help="R1, ohm")
    a = ap.parse_args()
    g0 = 1.0 / R2M
    wsw0 = RON_W / (SHARE * R2M)      # um, R2M's switch
    print(f"* typed out by scripts/trim_widths.py --part {a.part}: {STEP_DB} dB a code at 2.4 GHz,"
          f" R2M = {R2M} ohm, switch share {SHARE}, L = {L_RES} um")
    if a.part == "core":
        for ln in branch("M", "VDD", g0, wsw0):
            print(ln.replace(" S ", " OUTP "))
        print(f"XR1 VDD OUTN VSS sky130_fd_pr__res_high_po w={w_of_r(a.r1)} l={L_RES}")
        return
    g = g0
    for k in range(31):
        d = STEP_DB / (SENS0 + SENS1 * k)
        r = 10 ** (d / 20)
        if k == 16:
            gh = g * (10 ** (d / 40) - 1)
        for ln in branch(f"B{k}", f"T{k}", g * (r - 1), wsw0):
            print(ln)
        g *= r
    # HALF is too small a conductance for L_RES at the minimum width: it is longer (its own
    # head share only moves the half step, by well under 0.01 dB)
    for ln in branch("H", "HALF", gh, wsw0, L_HALF):
        print(ln)


if __name__ == "__main__":
    main()
