# ----------------------------------------------------------------------------
# test_plot_layout.py   Layout PNG script on a small GDS case
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_layout.py"
MAKER = ROOT / "tests" / "cases" / "make_rule_cases.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def plot(gds, png):
    return subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), str(gds), str(png), "--width", "200", "--height", "150"],
                          capture_output=True, text=True)


def test_writes_png(tmp_path):
    subprocess.run([KLAYOUT_PYTHON, str(MAKER), str(tmp_path)], check=True)
    png = tmp_path / "m1_close.png"
    result = plot(tmp_path / "m1_close.gds", png)
    assert result.returncode == 0, result.stdout + result.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 200
    assert int.from_bytes(data[20:24], "big") == 150


def test_missing_gds_fails(tmp_path):
    result = plot(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert result.returncode != 0
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 4)
    result = plot(gds, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert not (tmp_path / "garbled.png").exists()
