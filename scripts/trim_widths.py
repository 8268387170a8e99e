#!/usr/bin/env python3
"""Resistor strips and switches of the RF core's loads, trim and bias replica, typed out as
netlist lines for cells/balun_core.spice, cells/balun_trim.spice and cells/balun_bias.spice.

The step is geometry: ratios of strips of one width and of switches of one finger width.

  G(n) = G0 * q_0 * ... * q_(n-1)      R2's conductance at code n, G0 = 1/R2M
  G_k  = G(k) * (q_k - 1)              thermometer branch k (strip + switch)
  G_H  = G(16) * (sqrt(q_16) - 1)      HALF, half a step at the reset code
  q_k  = 10**(STEP_DB * c_k / 20)
  c_k  = C0 + C1*(k - 15) + C2*(k - 15)**2
                                       pre-distortion for what 2.4 GHz takes off each step
                                       (omega*R2*C2, the off branches' capacitance), fitted to
                                       the trim bench at tt (--fit) for steps of
                                       STEP_DB*(1 + TILT*(k - 15)) there

TILT: that loss scales with R^2 over the resistor corner, so the steps' slope over the codes
changes sign between res low and res high; a slight rise at tt keeps the largest step at the
res-low corners as far from 0.100 dB as the smallest span (res high) is from 3.0 dB.

Resistors: res_high_po, width W_U, one orientation. R1 and R2M are strips of one unit length in
parallel (R1/R2M a count); NM makes the unit about as long as the middle branch, so R2M and
the branches carry the same head share (head TC 0, body +514 ppm/K); each branch is one strip.
  R(w, l) = 345.8312/(weff + 0.1558) + RSH*(l + 0.247)/weff,  weff = w - 0.001 - 0.0672*(0.69 - w)
  (kit model at tt, 27 C; lengths solved from it)

Switches: nfet_01v8_lvt, L = 0.15, at the VSS end. Every switch (branches, HALF, R2M's always-on
XMM, the bias replica's XMRS) takes the share SHARE of its branch's resistance, so R_on's drift
leaves the ratios alone and every switch sits at the same V_DS; all fingers lie in the model's
0.42 to 1.0 um bin and the always-on ones at the branches' middle finger, since R_on drifts
differently with finger width. Branch switches are two fingers on a shared drain.
  R_on*w(wf): table RON_W, interpolated in 1/wf (benches/trim_ron.sp, tt)

R1's pfet XMPT (gate at VSS) takes about the switches' share of R1 (the strips are a whole
count, the pfet takes the rest of R1), so R1/R2 follows R_on over the resistor corner and the
supply; R1 itself centres the balance code on 16 over the corners and crossings.

Usage: python3 scripts/trim_widths.py --part trim|core|replica   (lines between the marks)
       python3 scripts/trim_widths.py --part trim|core|replica --write   (and put them there,
                                                      in the part's cell, CELLS)
       python3 scripts/trim_widths.py --fit RUNDIR   (new C0, C1, C2 from RUNDIR/trim_codes.txt
                                                      of a trim run at tt)
"""
import argparse
import math
import os

import numpy as np

W_U = 0.35             # um, every resistor strip
RSH = 325.0            # ohm/sq, res_high_po body, tt
RHEAD = 345.8312       # ohm*um, res_high_po head
TC1, TC2 = 0.514e-3, 0.122e-5   # body, tnom 30 C
STEP_DB = 0.0995       # dB a code at 2.4 GHz, tt
TILT = 0.0             # relative rise of the tt steps a code
C0, C1, C2 = 1.06062, -0.001678, 0.00001876
R2M = 60.0             # ohm, strips plus switch
NM = 74                # R2M's unit strips
R1 = 49.65             # ohm, strips plus pfet: centres the balance code
SHARE = 0.12           # switch share of R2M, every branch, HALF and the replica's load
SHARE_P = 0.125        # pfet share of R1
NR = 4                 # unit strips of the replica's source load (22 x R2 at the reset code)
RON_W = [(0.45, 895.4), (0.55, 859.3), (0.65, 836.6), (0.75, 820.9), (0.85, 809.4), (0.95, 800.6),
         (0.999, 796.9)]
WF_MAX = 0.999         # um, the bin's top
RONP_W = 3422.6        # ohm*um, pfet_01v8 L = 0.15, 5 um fingers, V_SG = 1.8 V, 30 mV (trim_ron.sp)
WF_P = 5.0             # um
CELLS = {"trim": "cells/balun_trim.spice", "core": "cells/balun_core.spice",
         "replica": "cells/balun_bias.spice"}
MARKS = ("* ---- begin typed out", "* ---- end typed out")


def weff(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def r_strip(length, w=W_U, temp=27.0):
    body = RSH * (length + 0.247) / weff(w) * (1 + TC1 * (temp - 30) + TC2 * (temp - 30) ** 2)
    return RHEAD / (weff(w) + 0.1558) + body


def l_strip(r, w=W_U):
    k = RSH / weff(w) * (1 + TC1 * (27.0 - 30) + TC2 * 9.0)
    length = (r - RHEAD / (weff(w) + 0.1558)) / k - 0.247
    if length < 0.5:
        raise ValueError(f"{r:.1f} ohm needs a strip shorter than 0.5 um")
    return length


def ron_w(wf):
    for (w0, r0), (w1, r1) in zip(RON_W, RON_W[1:]):
        if w0 <= wf <= w1:
            return r0 + (1 / wf - 1 / w0) / (1 / w1 - 1 / w0) * (r1 - r0)
    raise ValueError(f"finger {wf:.3f} um outside the table")


def finger(ron, nf):
    wf = 0.75
    for _ in range(50):
        wf = ron_w(wf) / ron / nf
    return wf


def diffusion(nf, wf):
    """ad, as, pd, ps: 0.29 um strips, the inner ones shared; drain strips (nf+1)//2."""
    nd, ns = (nf + 1) // 2, nf // 2 + 1
    return nd * wf * 0.29, ns * wf * 0.29, nd * (2 * wf + 0.58), ns * (2 * wf + 0.58)


def switch(name, drain, gate, ron, nf=None):
    """lvt switch of on-resistance ron: nf fingers, else fingers of the branches' middle."""
    if nf is None:
        g = [b[2] for b in branches()[:31]]
        wm = math.sqrt(finger(SHARE / g[0], 2) * finger(SHARE / g[-1], 2))
        nf = max(1, round(ron_w(wm) / ron / wm))
    wf = finger(ron, nf)
    if not 0.42 <= wf <= WF_MAX:
        raise ValueError(f"{name}: finger {wf:.3f} um outside the bin")
    ad, as_, pd, ps = diffusion(nf, wf)
    return (f"X{name} {drain} {gate} VSS VSS sky130_fd_pr__nfet_01v8_lvt w={nf * wf:.3f} l=0.15 "
            f"nf={nf} ad={ad:.3f} as={as_:.3f} pd={pd:.3f} ps={ps:.3f}")


def unit():
    r = NM * (1 - SHARE) * R2M
    return r, round(l_strip(r), 3)


def c_k(k):
    return C0 + C1 * (k - 15) + C2 * (k - 15) ** 2


def branches():
    g, out, gh = 1.0 / R2M, [], None
    for k in range(31):
        q = 10 ** (STEP_DB * c_k(k) / 20)
        if k == 16:
            gh = g * (math.sqrt(q) - 1)
        out.append((f"B{k}", f"T{k}", g * (q - 1)))
        g *= q
    out.append(("H", "HALF", gh))
    return out


def branch_lines(name, gate, g):
    rr = (1 - SHARE) / g
    node = f"n{name.lower()}"
    return [f"* {name}: {1e3 * g:.5f} mS, strip {rr:.1f} ohm",
            f"XR{name} S {node} VSS sky130_fd_pr__res_high_po w={W_U} l={l_strip(rr):.3f}",
            switch(f"M{name}", node, gate, SHARE / g, 1 if name == "H" else 2)]


def fit(rundir):
    d = np.loadtxt(os.path.join(rundir, "trim_codes.txt"))
    if d.shape != (32, 8):
        raise SystemExit(f"{rundir}/trim_codes.txt: want 32 codes")
    imb = 20 * np.log10(np.abs(d[:, 4] + 1j * d[:, 5]) / np.abs(d[:, 2] + 1j * d[:, 3]))
    k = np.arange(31) - 15
    want = STEP_DB * (1 + TILT * k)
    a2, a1, a0 = np.polyfit(k, c_k(k + 15) * want / np.diff(imb), 2)
    print(f"C0, C1, C2 = {a0:.5f}, {a1:.6f}, {a2:.8f}")


def typed(part):
    """The lines of one part, as they stand between the marks."""
    ru, lu = unit()
    out = [f"* typed out by scripts/trim_widths.py --part {part}: W_U = {W_U} um, unit strip "
           f"{lu} um ({ru:.0f} ohm), switch share {SHARE}"]
    if part == "trim":
        for name, gate, g in branches():
            out += branch_lines(name, gate, g)
    elif part == "core":
        n1 = round(ru / ((1 - SHARE_P) * R1))
        rp = R1 - ru / n1
        nf = max(1, round(RONP_W / rp / WF_P))
        wf = RONP_W / rp / nf
        ad, as_, pd, ps = diffusion(nf, wf)
        out.append(f"* R1: pfet {rp:.2f} ohm ({100 * rp / R1:.1f} %) and {n1} unit strips, "
                   f"{ru / n1:.2f} ohm")
        out.append(f"XMPT nt VSS VDD VDD sky130_fd_pr__pfet_01v8 w={nf * wf:.3f} l=0.15 nf={nf} "
                   f"ad={ad:.3f} as={as_:.3f} pd={pd:.3f} ps={ps:.3f}")
        out += [f"XR1_{i} nt OUTN VSS sky130_fd_pr__res_high_po w={W_U} l={lu}"
                for i in range(1, n1 + 1)]
        out.append(f"* R2M: {NM} unit strips, {ru / NM:.2f} ohm, and its switch, "
                   f"{SHARE * R2M:.2f} ohm")
        out += [f"XRM_{i} OUTP nm VSS sky130_fd_pr__res_high_po w={W_U} l={lu}"
                for i in range(1, NM + 1)]
        out.append(switch("MM", "nm", "VDD", SHARE * R2M))
    else:
        rrep = ru / NR / (1 - SHARE)
        out.append(f"* source load: {NR} unit strips and a switch, {rrep:.0f} ohm")
        out += [f"XRR_{i} SR SW VSS sky130_fd_pr__res_high_po w={W_U} l={lu}"
                for i in range(1, NR + 1)]
        out.append(switch("MRS", "SW", "VDD", SHARE * rrep))
    return out


def write(part):
    """Replace the lines between the marks of the part's cell."""
    path = CELLS[part]
    lines = open(path).read().split("\n")
    try:
        i, j = lines.index(MARKS[0]), lines.index(MARKS[1])
    except ValueError:
        raise SystemExit(f"{path}: no marks '{MARKS[0]}' and '{MARKS[1]}'")
    if j < i:
        raise SystemExit(f"{path}: the end mark comes before the begin mark")
    new = typed(part)
    with open(path, "w") as f:
        f.write("\n".join(lines[:i + 1] + new + lines[j:]))
    print(f"{path}: {j - i - 1} typed-out lines replaced by {len(new)}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--part", choices=["trim", "core", "replica"])
    ap.add_argument("--write", action="store_true", help="into the part's cell, between the marks")
    ap.add_argument("--fit", metavar="RUNDIR")
    a = ap.parse_args()
    if a.fit:
        return fit(a.fit)
    if not a.part:
        ap.error("--part or --fit")
    if a.write:
        return write(a.part)
    print("\n".join(typed(a.part)))


if __name__ == "__main__":
    main()
