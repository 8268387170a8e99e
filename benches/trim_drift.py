#!/usr/bin/env python3
"""The trim's drift terms (review finding R13): the copies that benches/trim_drift.sp
simulates, its figures, and the table over the corners.

  --cells DIR OUT         writes the copies of DIR's balun_core and balun_trim, each with one
                          cause left real and the rest frozen at tt, 27 C, and its
                          balun_bias and balun_det as they are (hd_* subcircuits)
  (no option)             figures of one run from $SIGNOFF_DIR/drift.txt
  --table DIR ...         the terms at every corner, drift from the first DIR (tt)

Frozen elements: a res_high_po strip becomes an ideal resistor of its tt value at 27 C, head
plus body (scripts/trim_widths.py r_strip); a switch, a resistor or a conductance that its
gate's level turns on, of its tt R_on (R_on*w from RON_W, benches/trim_ron.sp); R1's pfet, a
resistor of RONP_W/w.

Span S = imbalance at code 31 minus code 0, 2.4 GHz unless 10 MHz is said. Terms:
  a  switches' R_on          S of the array alone, strips ideal, switches real, 10 MHz;
                             af, through the frequency terms: S(2.4 GHz) - S(10 MHz) of the
                             bench less the same of the bench with c's switches
  b  strip head against body S of the array alone, strips real, switches ideal, 10 MHz
  c  switches' capacitance   S(2.4 GHz) - S(10 MHz) of the bench whose switches are ideal with
                             the real switch held off beside each, less the same with ideal
                             switches: cr of the off branches' conduction (Re Y of the array
                             alone, less its strips' own), ci of the capacitance added to C2
  d  frequency terms         S(2.4 GHz) - S(10 MHz) of the bench with ideal switches, R2 real:
                             dm of M1's capacitances and the strips' own (the same bench
                             without loads), dl of the detector, mixer loads and wires
  e  R1's pfet               S of the bench less S of the bench with the pfet ideal, 10 MHz
                             (its R_on follows the core current, which the code moves)
Each term's drift is its value less its value at tt; what is left of the bench's drift is res
(a with b, the bench's other DC terms). Balance: imbalance at code 16, 10 MHz, of the R1 leg
over the array, and its parts from the pfet and from the switches, each made ideal alone.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import trim_widths as tw  # noqa: E402

# columns of drift.txt after the frequency: code, then re, im of each of these. Benches (OUTP,
# OUTN): f as drawn, p pfet ideal, c switches ideal with their capacitance, d switches ideal,
# e switches ideal and no loads. Lone loads: a, ar (strips ideal), as (switches ideal) R2;
# l, lp (pfet ideal) R1.
PROBES = ["fp", "fn", "pp", "pn", "cp", "cn", "dp", "dn", "ep", "en", "a", "ar", "as", "l", "lp"]


def _geometry(line):
    return {k: float(v) for k, v in re.findall(r"\b(w|l|nf)=([\d.]+)", line)}


def _strip(line):
    name, a, b = line.split()[:3]
    g = _geometry(line)
    return f"R{name[1:]} {a} {b} {tw.r_strip(g['l'], g['w']):.4f}"


def _ron(line):
    g = _geometry(line)
    return tw.ron_w(g["w"] / g.get("nf", 1)) / g["w"]


def _switch(line):
    name, d, gate, s = line.split()[:4]
    if gate.upper() == "VDD":
        return f"R{name[1:]} {d} {s} {_ron(line):.4f}"
    # a conductance the gate's DC level sets (ngspice's sw keeps a stale state in .ac)
    return f"B{name[1:]} {d} {s} I = v({d},{s}) * (v({gate}) > 0.8 ? {1 / _ron(line):.6e} : 1e-12)"


def _off(line):
    """the switch itself held off (gate at its source): its capacitance alone"""
    w = line.split()
    return " ".join([w[0] + "O", w[1], w[3], *w[3:]])


def _pfet(line):
    name, d, _, s = line.split()[:4]
    return f"R{name[1:]} {s} {d} {tw.RONP_W / _geometry(line)['w']:.4f}"


def _devices(text):
    lines = re.sub(r"\n\+", " ", text).split("\n")
    return [ln for ln in lines if ln[:1].upper() == "X"]


def cells(folder, out):
    core, trim = (os.path.join(folder, f"balun_{c}.spice") for c in ("core", "trim"))
    core_x, trim_x = _devices(open(core).read()), _devices(open(trim).read())
    head = re.search(r"(?m)^\.subckt balun_trim (.*)$", re.sub(r"\n\+", " ", open(trim).read()))[1]
    ports = head.split()[2:]           # T0 .. T30 HALF
    res = [ln for ln in core_x if "res_high_po" in ln]
    r1 = [ln for ln in res if " OUTN " in ln]
    r2m = [ln for ln in res if " OUTP " in ln]
    m1 = [ln for ln in core_x if ln.split()[0] == "XM1"]
    mpt = [ln for ln in core_x if "pfet_01v8 " in ln]
    mm = [ln for ln in core_x if "nfet_01v8_lvt" in ln]
    if len(m1) != 1 or len(mpt) != 1 or len(mm) != 1 or not r1 or not r2m:
        raise SystemExit(f"{core}: want XM1, one pfet, one lvt switch, R1 and R2M strips")
    strips = [ln for ln in trim_x if "res_high_po" in ln]
    sws = [ln for ln in trim_x if "nfet_01v8_lvt" in ln]
    t = " ".join(ports)
    tr = {"real": strips + sws, "r": [_strip(x) for x in strips] + sws,
          "s": strips + [_switch(x) for x in sws],
          "c": strips + [f"{_switch(x)}\n{_off(x)}" for x in sws]}
    rm = {"real": r2m + mm, "r": [_strip(x) for x in r2m] + mm,
          "s": r2m + [_switch(x) for x in mm]}
    rm["c"] = rm["s"]
    o = [f"* copies of the cells in {folder} for benches/trim_drift.sp (benches/trim_drift.py)"]
    for c in ("bias", "det"):
        text = open(os.path.join(folder, f"balun_{c}.spice")).read()
        o.append(re.sub(rf"(?m)^(\.subckt|\.ends) balun_{c}\b", rf"\1 hd_{c}", text).strip())
    for k, body in tr.items():
        o += [f".subckt hd_trim_{k} S VSS {t}", *body, f".ends hd_trim_{k}"]
    for k in ("real", "r", "s"):
        arr = [ln.replace(" OUTP ", " S ") for ln in rm[k]]
        o += [f".subckt hd_arr_{k} S VSS VDD {t}", *arr, f"XT S VSS {t} hd_trim_{k}",
              f".ends hd_arr_{k}"]
    for k, pf in (("real", mpt), ("p", [_pfet(x) for x in mpt])):
        o += [f".subckt hd_r1_{k} VDD VSS O", *pf, *[x.replace(" OUTN ", " O ") for x in r1],
              f".ends hd_r1_{k}"]
    for k, pf, rk in (("real", mpt, "real"), ("p", [_pfet(x) for x in mpt], "real"),
                      ("s", mpt, "s"), ("c", mpt, "c")):
        o += [f".subckt hd_core_{k} VDD VSS G OUTP OUTN {t}", *m1, *pf, *r1, *rm[rk],
              f"XT OUTP VSS {t} hd_trim_{rk}", f".ends hd_core_{k}"]
    with open(out, "w") as f:
        f.write("\n".join(o) + "\n")
    w = [f"{_geometry(x)['w']:.3f}" for x in sws]
    print(f"{out}: switches {w[0]} .. {w[-1]} um, pfet {_geometry(mpt[0])['w']} um, "
          f"XMM {_geometry(mm[0])['w']} um")


def _load(run):
    d = np.loadtxt(os.path.join(run, "drift.txt"))
    if d.shape != (64, 2 + 2 * len(PROBES)):
        raise SystemExit(f"{run}/drift.txt: want 32 codes at 2.4 GHz and 10 MHz")
    v = {p: d[:, 2 + 2 * i] + 1j * d[:, 3 + 2 * i] for i, p in enumerate(PROBES)}
    return {f: {p: x[j::2] for p, x in v.items()} for j, f in enumerate(("g", "m"))}


def _db(x):
    return 20 * np.log10(np.abs(x))


def _span(x):
    return float(x[31] - x[0])


def _bench(v, b):
    """imbalance of bench b over the codes"""
    return _db(v[b + "n"] / v[b + "p"])


def _lone(v, p):
    """imbalance over the codes that a lone R2 would give (|Z2| falls as the code rises)"""
    return -_db(v[p])


def _re(v, p):
    """span of Re(Y2) of a lone R2"""
    return float(_db((1 / v[p][31]).real / (1 / v[p][0]).real))


def figures(run):
    v = _load(run)
    g, m = v["g"], v["m"]

    def freq(b):
        return _span(_bench(g, b)) - _span(_bench(m, b))

    def bal(r1, r2):
        return float(_db(m[r1][16] / m[r2][16]))

    imb = _bench(g, "f")
    y = [(1 / x["a"][c]).real for x in (g, m) for c in (0, 31)]    # Re Y2 at 0, 31; 2.4G, 10M
    f = {"span_db": _span(imb), "step_max_db": float(np.max(np.abs(np.diff(imb)))),
         "balance_code": int(np.argmin(np.abs(imb))), "imb16_db": float(imb[16]),
         "span_10m_db": _span(_bench(m, "f")),
         "a_db": _span(_lone(m, "ar")),
         "b_db": _span(_lone(m, "as")),
         "af_db": freq("f") - freq("c"),
         "c_db": freq("c") - freq("d"),
         "cr_db": _re(g, "a") - _re(m, "a") - _re(g, "as") + _re(m, "as"),
         "d_db": freq("d"),
         "dm_db": freq("e"),
         "e_db": _span(_bench(m, "f")) - _span(_bench(m, "p")),
         "arr_10m_db": _span(_lone(m, "a")),
         "bal_db": bal("l", "a"),
         "bal_p_db": bal("l", "a") - bal("lp", "a"),
         "bal_s_db": bal("lp", "a") - bal("lp", "as")}
    f["off_re_pct"] = 100 * (y[0] - y[2]) / (y[3] - y[2])         # off branches, of all on
    f["dl_db"] = f["d_db"] - f["dm_db"]
    f["ci_db"] = f["c_db"] - f["cr_db"]
    return f


def table(runs):
    rows = [(os.path.basename(os.path.normpath(r)), figures(r)) for r in runs]
    t0 = rows[0][1]
    spans = [f["span_db"] for _, f in rows]
    spread = max(spans) - min(spans)
    terms = ["a_db", "af_db", "b_db", "cr_db", "ci_db", "dm_db", "dl_db", "e_db"]
    print(f"span spread {spread:.4f} dB ({100 * spread / t0['span_db']:.2f} % of the tt span), "
          f"terms as drift from {rows[0][0]}, dB and (% of the spread)")
    print(f"{'corner':18s} {'span':>7s} {'step':>7s} {'mean':>7s} {'tilt%':>5s} {'dspan':>7s} "
          + " ".join(f"{t[:-3]:>14s}" for t in terms) + f" {'res':>14s} {'off%':>5s} {'bal':>3s} "
          f"{'dbal':>7s} {'pfet':>7s} {'sw':>7s}")
    for name, f in rows:
        ds = f["span_db"] - t0["span_db"]
        d = [f[t] - t0[t] for t in terms]
        cells_ = [f"{x:+.4f}({100 * x / spread:+4.0f})" for x in d + [ds - sum(d)]]
        print(f"{name:18s} {f['span_db']:7.4f} {f['step_max_db']:7.4f} {f['span_db'] / 31:7.5f} "
              f"{100 * (31 * f['step_max_db'] / f['span_db'] - 1):5.2f} "
              f"{ds:+7.4f} " + " ".join(cells_) + f" {f['off_re_pct']:5.2f} {f['balance_code']:3d} "
              f"{f['bal_db'] - t0['bal_db']:+7.4f} {f['bal_p_db'] - t0['bal_p_db']:+7.4f} "
              f"{f['bal_s_db'] - t0['bal_s_db']:+7.4f}")
    print("term spreads (max - min over the corners), % of the span spread: " + ", ".join(
        f"{t[:-3]} {100 * (max(f[t] for _, f in rows) - min(f[t] for _, f in rows)) / spread:.0f}"
        for t in terms))
    ds = np.array([f["span_db"] - t0["span_db"] for _, f in rows])
    share = {t: np.array([f[t] - t0[t] for _, f in rows]) @ ds / (ds @ ds) for t in terms}
    print("shares of the drift (each term projected on dspan over the corners), %: " + ", ".join(
        f"{t[:-3]} {100 * x:.0f}" for t, x in share.items())
        + f", res {100 * (1 - sum(share.values())):.0f}")
    print("tt values, dB: " + ", ".join(f"{k} {v:.4f}" for k, v in t0.items()))


def main():
    if sys.argv[1:2] == ["--cells"] and len(sys.argv) == 4:
        return cells(*sys.argv[2:])
    if sys.argv[1:2] == ["--table"]:
        return table(sys.argv[2:])
    for k, x in figures(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{k} = {x:.5f}" if isinstance(x, float) else f"{k} = {x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
