"""Tests of the logic bench (rtl/logic.sh): known answers on the logic and on broken copies of it."""
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def copy(tmp_path):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    return tmp_path


def run(root):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    p = subprocess.run(["bash", "rtl/logic.sh"], cwd=root, env=env,
                       capture_output=True, text=True, timeout=300)
    figs = dict((m[0], int(m[1])) for m in re.findall(r"^(\w+) = (\d+)$", p.stdout, re.M))
    return p.returncode, figs, p.stdout


def test_logic_as_built(tmp_path):
    rc, figs, out = run(copy(tmp_path))
    assert rc == 0, out
    assert figs["failures"] == 0 and figs["reset_unknowns"] == 0
    assert figs["checks"] > 10000


def test_output_left_out_of_reset_is_unknown(tmp_path):
    root = copy(tmp_path)
    rtl = root / "rtl" / "balun_cal.sv"
    text = rtl.read_text()
    line = "      DET_EN  <= 1'b1;\n"
    assert text.count(line) == 1
    rtl.write_text(text.replace(line, ""))
    rc, figs, out = run(root)
    assert rc == 0, out
    assert figs["reset_unknowns"] > 0
    assert "UNKNOWN" in out and "DET_EN" in out


def test_missing_model_fails(tmp_path):
    root = copy(tmp_path)
    os.remove(root / "rtl" / "balun_model.sv")
    rc, figs, out = run(root)
    assert rc != 0
    assert "failures" not in figs and "reset_unknowns" not in figs


def test_garbled_logic_fails(tmp_path):
    root = copy(tmp_path)
    rtl = root / "rtl" / "balun_cal.sv"
    text = rtl.read_text()
    rtl.write_text(text[: len(text) // 2])
    rc, figs, out = run(root)
    assert rc != 0
    assert "does not compile" in out
    assert "failures" not in figs


def test_bench_without_end_marker_fails(tmp_path):
    root = copy(tmp_path)
    tb = root / "rtl" / "balun_cal_tb.sv"
    text = tb.read_text()
    line = '    $display("balun_cal_tb: end");\n'
    assert text.count(line) == 1
    tb.write_text(text.replace(line, ""))
    rc, figs, out = run(root)
    assert rc != 0
    assert "did not reach its end" in out
