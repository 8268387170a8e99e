"""Tests of scripts/merge_fingers.py on small netlists with known answers."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import merge_fingers as mf  # noqa: E402

HEAD = ".subckt cell A B G VSS\n"
TAIL = "C0 A VSS 1.5f\n.ends cell\n"
N = "sky130_fd_pr__nfet_01v8"


def fets(text):
    return [f for f in (mf.parse_fet(l, merged=True) for l in mf.logical_lines(text)) if f]


def test_flipped_fingers_take_their_areas_along():
    text = (HEAD
            + f"X1 A G B VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=5 l=0.15\n"
            + f"X2 B G A VSS {N} ad=0.2 pd=3 as=0.7 ps=4\n+ w=5 l=0.15\n"
            + TAIL)
    out, before, after = mf.merge(text)
    assert (before, after) == (2, 1)
    (name, nets, model, p), = fets(out)
    assert nets == ["A", "G", "B", "VSS"] and model == N
    assert float(p["w"]) == pytest.approx(5) and p["m"] == "2" and p["mult"] == "2"
    assert float(p["ad"]) == pytest.approx(0.5)   # (0.3 on A, and X2's source area on A) / 2
    assert float(p["as"]) == pytest.approx(0.15)
    assert float(p["pd"]) == pytest.approx(3)
    assert float(p["ps"]) == pytest.approx(2)
    assert "C0 A VSS 1.5f" in out


def test_different_gate_width_or_nets_stay_apart():
    text = (HEAD
            + f"X1 A G B VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=5 l=0.15\n"
            + f"X2 A B B VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=5 l=0.15\n"
            + f"X3 A G B VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=4 l=0.15\n"
            + f"X4 A G VSS VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=5 l=0.15\n"
            + f"X5 B G A VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=5 l=0.15\n"
            + TAIL)
    out, before, after = mf.merge(text)
    assert (before, after) == (5, 4)
    widths = sorted((float(p["w"]), int(p.get("m", 1))) for _, _, _, p in fets(out))
    assert widths == [(4, 1), (5, 1), (5, 1), (5, 2)]


def test_resistors_and_capacitors_are_kept():
    text = HEAD + "X9 A B VSS sky130_fd_pr__res_high_po_0p35 l=2.96\n" + TAIL
    out, before, after = mf.merge(text)
    assert (before, after) == (0, 0)
    assert "X9 A B VSS sky130_fd_pr__res_high_po_0p35 l=2.96" in out


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        mf.merge(HEAD + f"X1 A G B VSS {N} ad=0.3 pd=2 as=0.1 w=5 l=0.15\n" + TAIL)
    with pytest.raises(ValueError):
        mf.merge(HEAD + f"X1 A G B VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=5 l=0.15 junk\n" + TAIL)
    script = os.path.join(os.path.dirname(mf.__file__), "merge_fingers.py")
    bad = tmp_path / "bad.spice"
    bad.write_text("no netlist here\n")
    for src in (tmp_path / "missing.spice", bad):
        p = subprocess.run([sys.executable, script, str(src), str(tmp_path / "out.spice")],
                           capture_output=True, text=True)
        assert p.returncode != 0
