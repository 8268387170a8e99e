"""Tests of scripts/ci_times.py on run folders with set file times."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import ci_times  # noqa: E402


def run_folder(root, bench, corner, start, end):
    d = root / "spec" / bench / corner
    d.mkdir(parents=True)
    for name, t in (("cells.spice", start), ("run.log", end)):
        (d / name).write_text("x\n")
        os.utime(d / name, (t, t))


def test_known_times(tmp_path):
    run_folder(tmp_path, "cal", "tt", 1000, 1500)
    run_folder(tmp_path, "cal", "ss_hot", 1010, 1210)
    run_folder(tmp_path, "trim", "tt", 1600, 1610)
    rs = ci_times.runs(str(tmp_path))
    lines = ci_times.table(rs)
    assert lines[2] == "| cal | 2 | 700 | 500 (tt) | 0 | 500 |"
    assert lines[3] == "| trim | 1 | 10 | 10 (tt) | 600 | 610 |"
    assert lines[-1] == "| all | 3 | 710 | | 0 | 610 |"


def test_missing_start_or_folder_fails(tmp_path):
    script = os.path.join(os.path.dirname(ci_times.__file__), "ci_times.py")
    (tmp_path / "spec" / "cal" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "cal" / "tt" / "run.log").write_text("x\n")
    for folder in (tmp_path, tmp_path / "nothing"):
        p = subprocess.run([sys.executable, script, str(folder)], capture_output=True, text=True)
        assert p.returncode != 0
    with pytest.raises(SystemExit):
        ci_times.runs(str(tmp_path))
