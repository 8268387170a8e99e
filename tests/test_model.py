"""Tests of the model of errors and noise (model/balun_model.py) and of its bench and record inputs."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import balun_meas as meas  # noqa: E402
import balun_model as bm  # noqa: E402
import bench  # noqa: E402
import decks  # noqa: E402
import records  # noqa: E402

S0 = 2j * math.pi * bm.F0
# a design point near the core's at tt: gm, gmb, R1, C1, R2, C2
CORE = dict(gm=40e-3, gmb=4.9e-3, r1=48.8, c1=245e-15, r2=48.3, c2=255e-15)


# SMALL SIGNAL: the paper's worked example, (9), (31), (34)-(36)

def test_source_pole_of_the_worked_example():
    assert bm.pole_p_approx_hz(20e-3, 2e-3, 33.33e-15) / 1e9 == pytest.approx(105.05, abs=0.01)


def test_drain_pole_of_the_worked_example():
    assert bm.pole_n_approx_hz(20e-3, 2e-3, 33.33e-15, 33.33e-15) / 1e9 == pytest.approx(52.53, abs=0.01)


def test_poles_keep_their_terms():
    # (7) adds 1/R2 to (8): 22 mS + 10 mS over 33.33 fF
    assert bm.pole_p_hz(20e-3, 2e-3, 100.0, 33.33e-15) / 1e9 == pytest.approx(152.80, abs=0.01)
    # (28) at R1 = R2 = 100 ohm, C1 = C2 = 33.33 fF: 3.2 / (2 * 3.333 ps + 7.333 ps), by hand
    assert bm.pole_n_est_hz(20e-3, 2e-3, 100.0, 33.33e-15, 100.0, 33.33e-15) / 1e9 \
        == pytest.approx(36.38, abs=0.01)
    # the drain's own pole in (22): 1 / (2 pi 50 ohm 100 fF)
    assert bm.pole_n_hz(50.0, 100e-15) / 1e9 == pytest.approx(31.83, abs=0.01)


def test_balanced_attenuation():
    assert bm.balanced_attenuation(2.0, 0.1) == pytest.approx(0.625, abs=1e-12)
    # (32), (33) at gm = 20 mS, gmb = 2 mS, R1 = R2 = 100 ohm: the same, with the drain inverting
    assert bm.attenuation_p(20e-3, 2e-3, 100.0) == pytest.approx(0.625, abs=1e-12)
    assert bm.attenuation_n(20e-3, 2e-3, 100.0, 100.0) == pytest.approx(-0.625, abs=1e-12)
    # R1 sets the drain's gain alone, R2 both
    assert bm.attenuation_n(20e-3, 2e-3, 200.0, 100.0) == pytest.approx(-1.25, abs=1e-12)


def test_factored_drain_gain_equals_expanded_with_the_product():
    a = bm.gain_n(S0, **CORE)
    b = bm.gain_n_expanded(S0, **CORE, erratum=True)
    assert abs(b / a - 1) < 1e-12


def test_expanded_drain_gain_as_printed_is_far_off():
    a = bm.gain_n(S0, **CORE)
    b = bm.gain_n_expanded(S0, **CORE, erratum=False)
    # the sum of two time constants in the s^2 term, in s^2 units, swamps the denominator
    assert 20 * math.log10(abs(b / a)) < -100


def test_gains_at_low_frequency_are_32_and_33():
    p = CORE
    assert bm.gain_p(0, p["gm"], p["gmb"], p["r2"], p["c2"]) == pytest.approx(
        bm.attenuation_p(p["gm"], p["gmb"], p["r2"]))
    assert bm.gain_n(0, **p) == pytest.approx(bm.attenuation_n(p["gm"], p["gmb"], p["r1"], p["r2"]))


def test_hybrid_reduces_to_the_paper_and_ro_lowers_the_gains():
    p = CORE
    vs, vd = bm.gains_hybrid(S0, **p)
    assert abs(vs / bm.gain_p(S0, p["gm"], p["gmb"], p["r2"], p["c2"]) - 1) < 1e-12
    assert abs(vd / bm.gain_n(S0, **p) - 1) < 1e-12
    vs2, vd2 = bm.gains_hybrid(S0, **p, gds=2e-3)
    assert abs(vd2) < abs(vd) and abs(vs2) < abs(vs)


def test_transcapacitance_turns_outn_forward():
    # cm alone (no C1, C2): vs = gm*R2 / (1 + (gm + gmb)*R2) = 0.6097, and the drain's current
    # gm/(1 + (gm + gmb)*R2) = 12.62 mS gains s*cm*vs = j0.368 mS at 40 fF: OUTN leads 180 by
    # atan(0.02913) = 1.669 degrees, by hand
    p = dict(CORE, c1=0.0, c2=0.0)
    vs, vd = bm.gains_hybrid(S0, **p, cm=40e-15)
    assert abs(vs) == pytest.approx(0.60972, abs=1e-4)
    assert bm.phase_deg(vd, vs) == pytest.approx(181.669, abs=0.005)


def m1_circuit(cgp=2.3e-15, cgn=3.6e-15, cpn=18.6e-15):
    """A small-signal circuit near the core's at tt: each node's row of currents into the
    network per volt at (G, S, D), M1's and the whole circuit's, and gmb."""
    s, gm, gmb, gds = S0, 40e-3, 4.9e-3, 2.0e-3
    # M1: the drain's charge per gate and source volt is not the gate's per drain volt
    m1 = {"sg": -gm - s * 64e-15, "ss": gm + gmb + gds + s * 106e-15, "sd": -gds - s * 1.6e-15,
          "dg": gm - s * 53e-15, "ds": -(gm + gmb + gds) + s * 38e-15, "dd": gds + s * 54e-15}
    whole = dict(m1)
    whole["sg"] -= s * cgp
    whole["ss"] += 1 / 48.3 + s * 150e-15 + s * (cgp + cpn)
    whole["sd"] -= s * cpn
    whole["dg"] -= s * cgn
    whole["ds"] -= s * cpn
    whole["dd"] += 1 / 48.8 + s * 150e-15 + s * (cgn + cpn)
    return m1, whole, gmb


def taken_as_the_bench_takes_them(m1, whole, gmb):
    """gm, ..., R1, C1, R2, C2 and the couplings as model/bench.py takes them."""
    w = 2 * math.pi * bm.F0
    rep = {"gm": m1["dg"].real, "gds": m1["dd"].real, "cgs": -m1["sg"].imag / w,
           "cgd": -m1["dg"].imag / w, "cds": -m1["sd"].imag / w}
    rep["cm"] = m1["ds"].imag / w + rep["cds"]
    y_p = whole["ss"] + whole["sg"]           # gate following OUTP, OUTN grounded
    y_n = whole["dd"]                         # gate and OUTP grounded
    loads = {"r2": 1 / (y_p.real - gmb - rep["gds"]), "c2": y_p.imag / w,
             "r1": 1 / (y_n.real - rep["gds"]), "c1": y_n.imag / w}
    # currents out of the outputs into their grounds: OUTN driven at 1 V, then the gate at 1 V
    wires = bench.couplings(rep, 1.0, -whole["sd"], 1.0, -whole["sg"], -whole["dg"])
    return rep, loads, wires


def test_nodal_gives_back_the_circuit_its_terms_were_taken_from():
    m1, whole, gmb = m1_circuit()
    rep, loads, wires = taken_as_the_bench_takes_them(m1, whole, gmb)
    assert wires["cgp"] == pytest.approx(2.3e-15, rel=1e-9)
    assert wires["cgn"] == pytest.approx(3.6e-15, rel=1e-9)
    assert wires["cpn"] == pytest.approx(18.6e-15, rel=1e-9)
    m = np.array([[whole["ss"], whole["sd"]], [whole["ds"], whole["dd"]]])
    want_p, want_n = np.linalg.solve(m, -np.array([whole["sg"], whole["dg"]]))
    terms = {k: rep[k] for k in ("gds", "cgs", "cgd", "cds", "cm")}
    got_p, got_n = bm.gains_hybrid(S0, rep["gm"], gmb, **loads, **terms, **wires)
    assert abs(got_p / want_p - 1) < 1e-9 and abs(got_n / want_n - 1) < 1e-9
    # without cm and the couplings (the form before): OUTN over a degree behind, 0.02 dB low
    old = {k: rep[k] for k in ("gds", "cgs", "cgd")}
    old_p, old_n = bm.gains_hybrid(S0, rep["gm"], gmb, **loads, **old)
    assert bm.phase_deg(old_n, old_p) - bm.phase_deg(want_n, want_p) < -1.0
    assert 20 * math.log10(abs(old_n / want_n)) < -0.01


def test_couplings_refuse_a_replica_that_is_not_m1():
    m1, whole, gmb = m1_circuit()
    rep, _, _ = taken_as_the_bench_takes_them(m1, whole, gmb)
    with pytest.raises(bench.BenchError):
        bench.couplings(dict(rep, gm=rep["gm"] * 1.02), 1.0, -whole["sd"], 1.0, -whole["sg"],
                        -whole["dg"])
    with pytest.raises(bench.BenchError):
        bench.couplings(dict(rep, cgd=rep["cgd"] + 5e-15), 1.0, -whole["sd"], 1.0, -whole["sg"],
                        -whole["dg"])
    # OUTP's and OUTN's currents swapped: gm's sign is wrong on both
    with pytest.raises(bench.BenchError):
        bench.couplings(rep, 1.0, -whole["sd"], 1.0, -whole["dg"], -whole["sg"])


def test_imbalance_and_phase_signs():
    p = CORE
    ap = bm.gain_p(S0, p["gm"], p["gmb"], p["r2"], p["c2"])
    an = bm.gain_n(S0, **p)
    # at low frequency |OUTN/OUTP| = R1/R2, whatever gm
    assert bm.imbalance_db(bm.gain_n(0, **p), bm.gain_p(0, p["gm"], p["gmb"], p["r2"], p["c2"])) \
        == pytest.approx(20 * math.log10(p["r1"] / p["r2"]), abs=1e-9)
    assert bm.imbalance_db(an, ap) == pytest.approx(-bm.imbalance_db(ap, an))
    # the source's zero leads the drain's pole: OUTN ahead of 180 degrees here
    expect = 180 + math.degrees(math.atan(2 * math.pi * bm.F0 * p["c2"] * p["r2"])
                                - math.atan(2 * math.pi * bm.F0 * p["c1"] * p["r1"]))
    assert bm.phase_deg(an, ap) == pytest.approx(expect, abs=1e-6)
    assert bm.phase_deg(ap, an) == pytest.approx(360 - expect, abs=1e-6)


# NOISE

def test_noise_figure_against_closed_form():
    gm, gmb, r1, r2, rs, gamma, t = 40e-3, 5e-3, 50.0, 40.0, 50.0, 2 / 3, 27.0
    kt4 = 4 * bm.K_B * (t + 273.15)
    g = gm + gmb
    a = -gm * (r1 + r2) / (1 + g * r2)              # OUTN - OUTP over the gate, (32), (33)
    s_r1 = kt4 * r1
    s_r2 = kt4 / r2 * ((g * r1 - 1) / (1 / r2 + g)) ** 2
    s_m1 = kt4 * gamma * gm * ((r1 / r2 + 1) / (1 / r2 + g)) ** 2
    expect = 10 * math.log10(1 + (s_r1 + s_r2 + s_m1) / (kt4 * rs * a * a))
    got = bm.nf_db(gm, gmb, r1, 1e-30, r2, 1e-30, r_s=rs, gamma=gamma, temp_c=t, f=1e3)
    assert got == pytest.approx(expect, abs=1e-6)
    assert bm.nf_db(gm, gmb, r1, 1e-30, r2, 1e-30, gamma=2 * gamma, f=1e3) > got


# TRIM MAP AND SECOND HARMONIC

def test_trim_map_balance_and_half():
    t = bm.TrimMap.linear(0.1, 15.42)
    assert t.balance() == pytest.approx(15.42, abs=1e-9)
    assert t.span_db() == pytest.approx(3.1)
    assert t.calibrated(15, 1) == pytest.approx(0.1 * (15.5 - 15.42))
    assert t.calibrated(15, 0) == pytest.approx(0.1 * (15 - 15.42))
    assert bm.TrimMap.linear(0.1, 33.0).balance() == pytest.approx(33.0)
    assert bm.TrimMap.linear(0.1, -2.0).balance() == pytest.approx(-2.0)


def test_trim_map_refuses_bad_input():
    t = bm.TrimMap.linear(0.1, 15.0)
    with pytest.raises(bm.ModelError):
        bm.TrimMap(t.imb[:31], t.amp_p[:31], t.amp_n[:31], 0.05)
    with pytest.raises(bm.ModelError):
        bm.TrimMap(-t.imb, t.amp_p, t.amp_n, 0.05)                 # trim working backwards
    with pytest.raises(bm.ModelError):
        bm.TrimMap(t.imb, -t.amp_p, t.amp_n, 0.05)
    with pytest.raises(bm.ModelError):
        t.calibrated(32, 0)


def test_p2p_cancels_the_second_harmonic_to_first_order():
    assert bm.p2p_factor(1.0, 0.0) == pytest.approx(1.0)
    # in phase, a positive-peak reading would be 1.1; peak to peak stays 1
    assert bm.p2p_factor(1.0, 0.1) == pytest.approx(1.0, abs=1e-6)
    assert bm.p2p_factor(1.0, -0.1) == pytest.approx(1.0, abs=1e-6)
    # in quadrature, second order: about 2*h2^2
    assert bm.p2p_factor(1.0, 0.1j) == pytest.approx(1.0191, abs=1e-3)
    assert bm.p2p_factor(2.0, 0.2j) == pytest.approx(bm.p2p_factor(1.0, 0.1j), abs=1e-6)


# SEARCHES

def test_search_arithmetic_known_cases():
    assert bm.search_floor(15.7, 0.0) == (15, 15)
    assert bm.search_floor(15.7, 3.2) == (12, 18)
    assert bm.search_floor(15.7, -3.2) == (18, 12)
    assert bm.mean_code(15, 15) == (15, 1)
    assert bm.mean_code(12, 18) == (15, 1)
    assert bm.mean_code(12, 19) == (16, 0)
    # overruns past code 0 and past 31: both clipped searches give 16
    assert bm.search_floor(15.7, 20.0) == (0, 31)
    assert bm.search_floor(15.7, -20.0) == (31, 0)
    assert bm.mean_code(0, 31) == (16, 0)
    # balance at 12, offset 20 codes: the error is |x - 16|, within |x - 16| + 1/2
    assert bm.search_floor(12.0, 20.0) == (0, 31)
    # one side clipped: x = 2.3, e = 4 -> floor(-1.7) = 0 and floor(6.3) = 6
    assert bm.search_floor(2.3, 4.0) == (0, 6)
    assert bm.mean_code(0, 6) == (3, 1)


def test_bitwise_search_is_the_floor():
    for x in np.arange(-2.0, 34.0, 0.37):
        for e in (-7.1, -0.4, 0.0, 0.4, 7.1):
            a = bm.search(lambda c: c > x - e)
            b = bm.search(lambda c: c > x + e)
            assert (a, b) == bm.search_floor(x, e)


def test_search_starts_at_the_reset_code():
    seen = []
    bm.search(lambda c: seen.append(c) or False)
    assert seen == [16, 24, 28, 30, 31]


# CHAIN AND CALIBRATION

def chain(off=0.0, law=1.78, g=0.364):
    return bm.Chain(0.088, law, off, g, g, off, g, g)


def test_calibration_without_offset_rounds_to_half_a_step():
    for x in np.arange(1.0, 30.0, 0.13):
        t = bm.TrimMap.linear(0.0984, x, amp=0.56, amp_per_code=0.0021)
        r = bm.calibrate(t, chain(), 0.15)
        assert abs(r["imbalance_db"]) <= 0.0984 / 2 + 1e-3, x


def test_offset_moves_the_searches_apart_both_signs():
    t = bm.TrimMap.linear(0.0984, 15.7, amp=0.56, amp_per_code=0.0)
    up = bm.calibrate(t, chain(off=+0.364 * 3e-3), 0.15)
    down = bm.calibrate(t, chain(off=-0.364 * 3e-3), 0.15)
    assert up["code_a"] < 15 < up["code_b"]
    assert down["code_b"] < 15 < down["code_a"]
    for r in (up, down):
        assert abs(r["imbalance_db"]) <= 0.0984 / 2 + 0.01
    # the offset as an imbalance: 3 mV of amplitude difference at 88 mV, about 0.3 dB
    assert chain(off=0.364 * 3e-3).flip_db(False) == pytest.approx(-20 * math.log10(89.5 / 86.5), abs=2e-3)
    assert chain(off=0.364 * 3e-3).flip_db(True) == pytest.approx(+20 * math.log10(89.5 / 86.5), abs=2e-3)


def test_overrun_both_ways_ends_on_16():
    t = bm.TrimMap.linear(0.0984, 13.0, amp=0.56)
    for off in (+0.364 * 40e-3, -0.364 * 40e-3):
        r = bm.calibrate(t, chain(off=off), 0.15)
        assert sorted((r["code_a"], r["code_b"])) == [0, 31]
        assert (r["code"], r["half"]) == (16, 0)
        assert r["imbalance_db"] == pytest.approx(0.0984 * 3.0)


def test_curvature_of_the_swap_average_has_one_sign():
    # review R16: the detector law and the common amplitude's drift pull both ends down
    t = bm.TrimMap.linear(0.0984, 15.5, amp=0.56, amp_per_code=0.0021)
    for off in (+0.364 * 5e-3, -0.364 * 5e-3):
        r = bm.calibrate(t, chain(off=off), 0.15)
        assert r["code_a"] + r["code_b"] + 1 < 2 * 15.5 + 1


def test_chain_refuses_a_wrong_sign():
    with pytest.raises(bm.ModelError):
        bm.Chain(0.088, 1.78, 0.0, 0.364, -0.364, 0.0, 0.364, 0.364)
    with pytest.raises(bm.ModelError):
        bm.Chain(0.088, 0.2, 0.0, 0.364, 0.364, 0.0, 0.364, 0.364)


def test_draws_fixed_seed_and_bounded_by_the_balance():
    t = bm.TrimMap.linear(0.0984, 16.0, amp=0.56, amp_per_code=0.0021)
    a = bm.draws(t, chain(), 0.15, 300, 7, 0.0, 0.019, 1e-4, 0.003)
    b = bm.draws(t, chain(), 0.15, 300, 7, 0.0, 0.019, 1e-4, 0.003)
    assert np.array_equal(a, b)
    # balance at 16: whatever the raw offset, within half a step and the curvature
    assert np.max(np.abs(a)) < 0.0984 / 2 + 0.05
    c = bm.draws(bm.TrimMap.linear(0.0984, 12.0, amp=0.56), chain(), 0.15, 300, 7, 0.0, 0.019, 1e-4, 0.0)
    assert np.max(np.abs(c)) > 0.3        # overruns reach |x - 16| with the balance at 12


# BENCH INPUTS: missing or garbled must fail

def write(path, text):
    with open(path, "w") as f:
        f.write(text)
    return str(path)


def test_per_code_table_missing_short_or_garbled(tmp_path):
    with pytest.raises(meas.MeasureError):
        bench.per_code(str(tmp_path / "none.txt"), 4)
    rows = "".join(f"2.4e9 {c} 1.0 2.0\n" for c in range(32))
    assert len(bench.per_code(write(tmp_path / "ok.txt", rows), 4)) == 32
    with pytest.raises(bench.BenchError):
        bench.per_code(write(tmp_path / "short.txt", rows.split("\n", 1)[1]), 4)
    with pytest.raises(meas.MeasureError):
        bench.per_code(write(tmp_path / "bad.txt", rows.replace("1.0 2.0", "1.0 nan", 1)), 4)
    with pytest.raises(meas.MeasureError):
        bench.per_code(write(tmp_path / "cols.txt", rows.replace("1.0 2.0", "1.0", 1)), 4)


def test_echoed_figures_missing_or_garbled(tmp_path):
    log = write(tmp_path / "a.log", "det_w1 = 1e-3\ndet_w2 = 2E-3\n")
    assert bench.echoed(log, ["det_w1", "det_w2"]) == {"det_w1": 1e-3, "det_w2": 2e-3}
    with pytest.raises(bench.BenchError):
        bench.echoed(log, ["det_w1", "det_w3"])
    with pytest.raises(bench.BenchError):
        bench.echoed(write(tmp_path / "b.log", "det_w1 = abc\n"), ["det_w1"])
    with pytest.raises(bench.BenchError):
        bench.printed("code = 15\n", ["code", "half"])


def test_cal_drive_read_from_the_fixture():
    assert bench.cal_drive(ROOT) == pytest.approx(0.15)


def test_cal_drive_missing(tmp_path):
    os.makedirs(tmp_path / "benches")
    write(tmp_path / "benches" / "cal_fixture.spice", "* no source\n")
    with pytest.raises(bench.BenchError):
        bench.cal_drive(str(tmp_path))


def test_m1_replica_from_netlists(tmp_path):
    net = write(tmp_path / "n.spice", ".subckt balun_core VDD VSS G OUTP OUTN\n"
                "X1 OUTN G OUTP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                "X2 OUTP G OUTN VSS sky130_fd_pr__nfet_01v8 w=5\n+ l=0.15\n"
                "X3 OUTP G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                ".ends\n.subckt other D G S B\nX9 OUTN G OUTP VSS sky130_fd_pr__nfet_01v8 w=9 l=1\n.ends\n")
    rep = decks.m1_devices(net)
    assert "XR0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15" in rep
    assert "XR1 S G D B sky130_fd_pr__nfet_01v8 w=5 l=0.15" in rep
    assert "XR2" not in rep and "w=9" not in rep
    with pytest.raises(decks.DeckError):
        decks.m1_devices(write(tmp_path / "e.spice", ".subckt balun_core A B\n.ends\n"))


def test_deck_expansion(tmp_path):
    os.makedirs(tmp_path / "cells")
    write(tmp_path / "cells" / "a.spice", ".subckt cell_a X\n.ends cell_a\n")
    write(tmp_path / "cells" / "b.spice", ".subckt cell_b X\nR1 X 0 1\n.ends cell_b\n")
    write(tmp_path / "d.sp", "title\n.include cells/a.spice\n.include cells/b.spice\n"
          ".include beside.spice\n.param vdd=1.8 amp=0.1\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    text = decks.expand("d.sp", str(tmp_path), {"cell_a"}, {"vdd": 1.62})
    assert ".subckt cell_a" not in text and ".subckt cell_b" in text
    assert ".include beside.spice" in text
    assert ".param vdd=1.62 amp=0.1" in text
    assert f"{tmp_path}/x.so" in text
    with pytest.raises(decks.DeckError):
        decks.expand("none.sp", str(tmp_path), set(), {})


def test_fatal_ngspice_lines():
    for ln in ("Error: no such vector foo", "doAnalyses: TRAN:  Timestep too small",
               "tran simulation(s) aborted", "Error on line 12"):
        assert decks.FATAL.search(ln)
    for ln in ("Warning: Nfactor = -3.68 is negative.", "No. of Data Rows : 1"):
        assert not decks.FATAL.search(ln)


def test_bench_without_its_environment_exits_non_zero():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], env=env,
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0
    assert "cal_error_db" not in r.stdout


# RECORD INPUTS


def test_record_values_missing_or_garbled(tmp_path):
    os.makedirs(tmp_path / "spec")
    head = "row,where,value,unit,netlist\n"
    good = (head + 'detcmp_offset_raw,"tt, sigma of 30 samples",19.1,mV,schematic\n'
            'detcmp_residual,"tt, sigma of 30 samples",0.11,mV,schematic\n'
            "imbalance_mismatch,tt sample 1,-0.02,dB,schematic\n"
            "imbalance_mismatch,tt sample 2,0.05,dB,schematic\n")
    write(tmp_path / "spec" / "values.csv", good)
    raw, resid, cal = records.values(str(tmp_path))
    assert raw == pytest.approx(19.1e-3) and resid == pytest.approx(0.11e-3)
    assert list(cal) == [-0.02, 0.05]
    write(tmp_path / "spec" / "values.csv", good.replace("detcmp_residual", "other"))
    with pytest.raises(records.RecordError):
        records.values(str(tmp_path))
    write(tmp_path / "spec" / "values.csv", good.replace("0.05", "x"))
    with pytest.raises(records.RecordError):
        records.values(str(tmp_path))
    with pytest.raises(records.RecordError):
        records.values(str(tmp_path / "none"))


def test_record_trim_inputs_missing_or_short(tmp_path):
    with pytest.raises(meas.MeasureError):
        records.trim_map(str(tmp_path))
    with pytest.raises(records.RecordError):
        records.balance_spread(str(tmp_path), bm.TrimMap.linear(0.1, 15.0))
    with pytest.raises(records.RecordError):
        records.detcmp_samples(str(tmp_path))
