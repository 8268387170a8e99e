#!/usr/bin/env python3
"""The model bench: block runs at the corner, one calibration of the whole IP, the model beside it."""
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import balun_meas as meas  # noqa: E402
import balun_model as bm  # noqa: E402
import decks  # noqa: E402

W0 = 2 * math.pi * bm.F0
A0 = 0.088            # model_det.sp: ahi, its equal inputs (V peak)
A_LO = 0.060          # alo, its second amplitude, for the detector law
STEP = 1e-3           # its amplitude steps
N_CYCLES = 24         # transient window, as benches/lin_post.py
GM_MATCH = 0.005      # replica's gm against M1's in place, relative
C_NOISE = 0.5e-15     # a coupling below minus this: replica and M1 differ


class BenchError(Exception):
    """An input is missing or cannot be read."""


# INPUTS

def environment():
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        v = os.environ.get(key)
        if not v:
            raise BenchError(f"{key} not set")
        env[key] = v
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{key}: no file {env[key]}")
    return env


def phasor(row, k):
    return row[k] + 1j * row[k + 1]


def per_code(path, ncols):
    d = meas.read_table(path, ncols)
    if len(d) != bm.CODES or [int(round(c)) for c in d[:, 1]] != list(range(bm.CODES)):
        raise BenchError(f"{path}: not one row a code, 0..31 in order")
    return d


def one_row(path, ncols):
    d = meas.read_table(path, ncols)
    if len(d) != 1:
        raise BenchError(f"{path}: {len(d)} rows, not one")
    return d[0]


def echoed(log, names):
    """Figures a deck echoed as 'name = number'; every one must be there, once."""
    found = {}
    with open(log) as f:
        for ln in f:
            parts = ln.split("=")
            if len(parts) == 2 and parts[0].strip() in names:
                try:
                    value = float(parts[1])
                except ValueError:
                    raise BenchError(f"{log}: {ln.strip()!r} is not a number") from None
                if parts[0].strip() in found or not math.isfinite(value):
                    raise BenchError(f"{log}: {ln.strip()!r} twice or not finite")
                found[parts[0].strip()] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{log}: no {', '.join(missing)}")
    return found


def printed(text, names):
    """Figures of a post script's output, 'name = number' each."""
    found = {}
    for ln in text.splitlines():
        parts = ln.split("=")
        if len(parts) == 2:
            found[parts[0].strip()] = parts[1].strip()
    try:
        return {n: float(found[n]) for n in names}
    except KeyError as e:
        raise BenchError(f"post script printed no {e}") from None
    except ValueError as e:
        raise BenchError(f"post script printed a figure that is not a number: {e}") from None


# BLOCK RUNS

def couplings(m1, vn, ip_n, vg, ip_g, in_g):
    """Wiring outside M1 (cgp, cgn, cpn) from the currents out of the outputs into their
    grounds, in place: ip_n out of OUTP with V(OUTN) = vn driven; ip_g, in_g out of OUTP and
    OUTN with V(G) = vg driven. Each is M1's term plus the wiring's; M1's is the replica's."""
    to_p, to_n, p_from_n = ip_g / vg, in_g / vg, ip_n / vn
    if abs(to_p.real / m1["gm"] - 1) > GM_MATCH or abs(-to_n.real / m1["gm"] - 1) > GM_MATCH:
        raise BenchError(f"gm in place {to_p.real * 1e3:.3f} and {-to_n.real * 1e3:.3f} mS, "
                         f"replica {m1['gm'] * 1e3:.3f} mS: the replica is not M1")
    c = {"cgp": to_p.imag / W0 - m1["cgs"], "cgn": to_n.imag / W0 - m1["cgd"],
         "cpn": p_from_n.imag / W0 - m1["cds"]}
    for key, v in c.items():
        if v < -C_NOISE:
            raise BenchError(f"coupling {key} {v * 1e15:.2f} fF negative: the replica is not M1")
    return c


def core_figures(d):
    """M1, R1, C1, R2, C2, the couplings and the trim map from model_core.sp's files in d."""
    op = per_code(os.path.join(d, "model_op.txt"), 6)
    rf = per_code(os.path.join(d, "model_rf.txt"), 22)
    yp = per_code(os.path.join(d, "model_yp.txt"), 4)
    yn = one_row(os.path.join(d, "model_yn.txt"), 6)
    yg = one_row(os.path.join(d, "model_yg.txt"), 8)
    k = bm.RESET_CODE
    # replicas: drain current into M1 is minus the ammeter's, source current out of M1 the
    # ammeter's
    m1 = []
    for r in rf:
        cds = r[19] / W0
        m1.append({"gm": -r[10], "cgd": r[11] / W0, "cgs": r[13] / W0,
                   "gmb": -r[14], "gds": -r[16], "cds": cds, "cm": -r[21] / W0 + cds})
    for key in ("gm", "gmb", "gds"):
        if not all(p[key] > 0 for p in m1):
            raise BenchError(f"replica {key} not positive: M1 not biased")
    y_p = 1 / np.array([phasor(r, 2) for r in yp])
    y_n = 1 / phasor(yn, 2)
    r2 = np.array([1 / (y.real - p["gmb"] - p["gds"]) for y, p in zip(y_p, m1)])
    c2 = y_p.imag / W0
    r1 = 1 / (y_n.real - m1[k]["gds"])
    c1 = y_n.imag / W0
    if not (r1 > 0 and c1 > 0 and np.all(r2 > 0) and np.all(c2 > 0)):
        raise BenchError("a load of M1 came out negative")
    vp = np.array([phasor(r, 2) for r in rf])
    vn = np.array([phasor(r, 4) for r in rf])
    vg = np.array([phasor(r, 8) for r in rf])
    imb = np.array([bm.imbalance_db(n, p) for n, p in zip(vn, vp)])
    half = one_row(os.path.join(d, "model_half.txt"), 9)
    deton = one_row(os.path.join(d, "model_deton.txt"), 9)
    wires = couplings(m1[k], phasor(yn, 2), phasor(yn, 4), phasor(yg, 2), phasor(yg, 4),
                      phasor(yg, 6))
    return {"op": op[k], "m1": m1, "r1": r1, "c1": c1, "r2": r2, "c2": c2, "wires": wires,
            "vp": vp, "vn": vn, "vg": vg, "imb": imb,
            "half_db": bm.imbalance_db(phasor(half, 3), phasor(half, 1)) - imb[k],
            "deton_db": bm.imbalance_db(phasor(deton, 3), phasor(deton, 1)) - imb[k]}


def tran_figures(path, vp16, vn16, drive):
    """Fundamental and 2nd harmonic of both outputs at 150 mV peak (last 24 cycles)."""
    d = meas.read_table(path, 4)
    t = d[:, 0]
    t0 = t[-1] - N_CYCLES / bm.F0 - 1e-12
    h = {}
    for name, col in (("p", 1), ("n", 2)):
        h[name] = (meas.fundamental(t, d[:, col], bm.F0, t0, N_CYCLES),
                   meas.fundamental(t, d[:, col], 2 * bm.F0, t0, 2 * N_CYCLES))
    p2p = {k: bm.p2p_factor(*h[k]) for k in h}
    comp = {"p": abs(h["p"][0]) / (drive * abs(vp16)), "n": abs(h["n"][0]) / (drive * abs(vn16))}
    return {"h2_pct": 100 * max(abs(h[k][1]) / abs(h[k][0]) for k in h),
            "imb_db": bm.imbalance_db(h["n"][0], h["p"][0]),
            "p2p_db": 20 * math.log10(p2p["n"] / p2p["p"]),
            "scale": (comp["p"] * p2p["p"], comp["n"] * p2p["n"])}


def chain_from(w):
    """The detector pair from model_det.sp's windows (comparator offset 0: not measured)."""
    g88 = (w["det_w2"] - w["det_w1"]) / STEP
    g60 = (w["det_w5"] - w["det_w4"]) / STEP
    if not (g88 > 0 and g60 > 0):
        raise BenchError("detector slope at 60 or 88 mV not positive")
    law = 1 + math.log(g88 / g60) / math.log(A0 / A_LO)
    return bm.Chain(A0, law,
                    w["det_w1"], g88, (w["det_w1"] - w["det_w3"]) / STEP,
                    w["det_w6"], (w["det_w6"] - w["det_w7"]) / STEP, (w["det_w8"] - w["det_w6"]) / STEP)


def cal_drive(root):
    """Amplitude (V peak) of the RF source in the cal fixture, VRF ... SIN(offset amplitude
    frequency), its frequency checked against the model's."""
    path = os.path.join(root, "benches", "cal_fixture.spice")
    with open(path) as f:
        for ln in f:
            m = re.match(r"\s*VRF\s.*SIN\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)", ln, re.IGNORECASE)
            if m:
                amp, freq = float(m.group(2)), float(m.group(3))
                if abs(freq - bm.F0) > 1e3 or not 0 < amp < 1:
                    raise BenchError(f"{path}: RF source {amp} V at {freq} Hz, not the model's")
                return amp
    raise BenchError(f"{path}: no RF source VRF with a SIN")


def nf_from_noise(path, temp_c):
    """As benches/noise_post.py: input-referred density against the 50 ohm source's."""
    s_in = one_row(path, 3)[1] ** 2
    return 10 * math.log10(s_in / (4 * bm.K_B * (temp_c + 273.15) * 50.0))


# RUN

def main():
    env = environment()
    run = env["SIGNOFF_DIR"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    dirs = {k: os.path.join(run, k) for k in ("core", "det", "cal")}
    for d in dirs.values():
        os.makedirs(d, exist_ok=True)
    args = (ROOT, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    with open(os.path.join(dirs["core"], "m1_replica.spice"), "w") as f:
        f.write(decks.m1_devices(env["SIGNOFF_NETLIST"]))
    decks.run_deck("benches/model_core.sp", *args, dirs["core"], "model_core", {"vdd": vdd})
    core = core_figures(dirs["core"])
    k = bm.RESET_CODE
    decks.run_deck("benches/model_det.sp", *args, dirs["det"], "model_det",
                   {"vdd": vdd, "vpdc": core["op"][5], "vndc": core["op"][4]})
    chain = chain_from(echoed(os.path.join(dirs["det"], "model_det.log"),
                              [f"det_w{i}" for i in range(1, 9)]))
    decks.run_deck("benches/cal.sp", *args, dirs["cal"], "cal", {"vdd": vdd})
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cal_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=dirs["cal"]), capture_output=True, text=True)
    if post.returncode != 0:
        raise BenchError(f"cal_post failed: {post.stderr.strip()}")
    cal = printed(post.stdout, ["imbalance_db", "code", "half", "code_a", "code_b"])

    # MODEL AT THE RESET CODE (gains over the gate)
    m1 = core["m1"][k]
    gm, gmb, gds, cgs, cgd = m1["gm"], m1["gmb"], m1["gds"], m1["cgs"], m1["cgd"]
    r1, c1, r2, c2 = core["r1"], core["c1"], core["r2"][k], core["c2"][k]
    terms = dict(gds=gds, cgs=cgs, cgd=cgd, cds=m1["cds"], cm=m1["cm"], **core["wires"])
    s = 1j * W0
    a_p = bm.gain_p(s, gm, gmb, r2, c2)
    a_n = bm.gain_n(s, gm, gmb, r1, c1, r2, c2)
    h_p, h_n = bm.gains_hybrid(s, gm, gmb, r1, c1, r2, c2, **terms)
    vg = core["vg"][k]
    ac_p, ac_n = core["vp"][k] / vg, core["vn"][k] / vg
    phase_err = (bm.phase_deg(h_n, h_p) - bm.phase_deg(ac_n, ac_p) + 180) % 360 - 180
    # the equations' trim map: R2 and C2 per code, R1 and C1 as at the reset code
    imb_eq = [bm.imbalance_db(bm.gain_n(s, p["gm"], p["gmb"], r1, c1, r, c),
                              bm.gain_p(s, p["gm"], p["gmb"], r, c))
              for p, r, c in zip(core["m1"], core["r2"], core["c2"])]

    # CALIBRATION
    drive = cal_drive(ROOT)
    tran = tran_figures(os.path.join(dirs["core"], "model_tran.txt"), core["vp"][k], core["vn"][k],
                        drive)
    trim = bm.TrimMap(core["imb"], np.abs(core["vp"]), np.abs(core["vn"]), core["half_db"])
    res = bm.calibrate(trim, chain, drive, core["deton_db"], tran["scale"])
    ls_shift = tran["imb_db"] - core["imb"][k]
    model_imb = res["imbalance_db"] + ls_shift
    # the same on the equations' map: gains (6) and (22) per code, over the source
    a_eq = [(bm.gain_p(s, p["gm"], p["gmb"], r, c) * g, bm.gain_n(s, p["gm"], p["gmb"], r1, c1, r, c) * g)
            for p, r, c, g in zip(core["m1"], core["r2"], core["c2"], core["vg"])]
    trim_eq = bm.TrimMap(imb_eq, [abs(a[0]) for a in a_eq], [abs(a[1]) for a in a_eq],
                         core["half_db"])
    res_eq = bm.calibrate(trim_eq, chain, drive, core["deton_db"], tran["scale"])

    figures = [
        ("cal_error_db", model_imb - cal["imbalance_db"], 4),
        ("model_imbalance_db", model_imb, 4),
        ("cal_imbalance_db", cal["imbalance_db"], 4),
        ("model_code", res["code"], 0), ("model_half", res["half"], 0),
        ("model_code_a", res["code_a"], 0), ("model_code_b", res["code_b"], 0),
        ("cal_code", cal["code"], 0), ("cal_half", cal["half"], 0),
        ("cal_code_a", cal["code_a"], 0), ("cal_code_b", cal["code_b"], 0),
        ("cal_eq_error_db", res_eq["imbalance_db"] + ls_shift - cal["imbalance_db"], 4),
        ("model_eq_code", res_eq["code"], 0), ("model_eq_half", res_eq["half"], 0),
        ("model_balance_code", trim.balance(), 3), ("model_eq_balance_code", trim_eq.balance(), 3),
        ("model_flip_a_db", chain.flip_db(False), 4), ("model_flip_b_db", chain.flip_db(True), 4),
        ("det_gain", chain.slope[False][0], 4), ("det_law", chain.law, 3),
        ("det_offset_mv", chain.off[False] / chain.slope[False][0] * 1e3, 4),
        ("gm_ms", gm * 1e3, 3), ("gmb_ms", gmb * 1e3, 3), ("gds_ms", gds * 1e3, 3),
        ("cgs_ff", cgs * 1e15, 2), ("cgd_ff", cgd * 1e15, 2),
        ("cds_ff", m1["cds"] * 1e15, 2), ("cm_ff", m1["cm"] * 1e15, 2),
        ("cgp_ff", core["wires"]["cgp"] * 1e15, 2), ("cgn_ff", core["wires"]["cgn"] * 1e15, 2),
        ("cpn_ff", core["wires"]["cpn"] * 1e15, 2),
        ("r1_ohm", r1, 3), ("r2_ohm", r2, 3), ("c1_ff", c1 * 1e15, 2), ("c2_ff", c2 * 1e15, 2),
        ("r2_code0_ohm", core["r2"][0], 3), ("r2_code31_ohm", core["r2"][-1], 3),
        ("pole_p_ghz", bm.pole_p_hz(gm, gmb, r2, c2) / 1e9, 2),
        ("pole_p_approx_ghz", bm.pole_p_approx_hz(gm, gmb, c2) / 1e9, 2),
        ("pole_n_ghz", bm.pole_n_hz(r1, c1) / 1e9, 2),
        ("pole_n_est_ghz", bm.pole_n_est_hz(gm, gmb, r1, c1, r2, c2) / 1e9, 2),
        ("pole_n_approx_ghz", bm.pole_n_approx_hz(gm, gmb, c1, c2) / 1e9, 2),
        ("attenuation_p", bm.attenuation_p(gm, gmb, r2), 4),
        ("attenuation_n", bm.attenuation_n(gm, gmb, r1, r2), 4),
        ("gain_p_db", 20 * math.log10(abs(a_p)), 3), ("gain_n_db", 20 * math.log10(abs(a_n)), 3),
        ("phase_deg", bm.phase_deg(a_n, a_p), 2),
        ("gain_p_hybrid_db", 20 * math.log10(abs(h_p)), 3),
        ("gain_n_hybrid_db", 20 * math.log10(abs(h_n)), 3),
        ("phase_hybrid_deg", bm.phase_deg(h_n, h_p), 2),
        ("ac_gain_p_db", 20 * math.log10(abs(ac_p)), 3), ("ac_gain_n_db", 20 * math.log10(abs(ac_n)), 3),
        ("ac_phase_deg", bm.phase_deg(ac_n, ac_p), 2),
        ("gain_p_err_db", 20 * math.log10(abs(h_p / ac_p)), 4),
        ("gain_n_err_db", 20 * math.log10(abs(h_n / ac_n)), 4),
        ("phase_err_model_deg", phase_err, 3),
        ("imbalance_eq_db", imb_eq[k], 4), ("ac_imbalance_db", core["imb"][k], 4),
        ("span_eq_db", imb_eq[-1] - imb_eq[0], 4), ("span_db", trim.span_db(), 4),
        ("step_max_db", float(np.max(np.abs(trim.steps()))), 4),
        ("half_step_db", core["half_db"], 4), ("det_onoff_db", core["deton_db"], 4),
        ("h2_pct", tran["h2_pct"], 3), ("det_h2_db", tran["p2p_db"], 4),
        ("large_signal_db", ls_shift, 4),
        ("nf_db_est", nf_from_noise(os.path.join(dirs["core"], "model_noise.txt"), temp), 3),
        ("nf_eq_db", bm.nf_db(gm, gmb, r1, c1, r2, c2, temp_c=temp, **terms), 3),
    ]
    for name, value, digits in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {round(value, digits) + 0.0:.{digits}f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, decks.DeckError, meas.MeasureError, bm.ModelError, OSError,
            ValueError, np.linalg.LinAlgError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
