# ----------------------------------------------------------------------------
# test_noise_shares.py   Noise shares by device group on small cases
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_shares.py"
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "noise_shares_small.txt"

ROW = re.compile(r"^(.+?)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")

# Group, sources, total, flicker, non-flicker (uVrms), share (%)
KNOWN = [
    ("input pair bottom", 2, 4.2426, 3.3941, 2.5456, 73.33),
    ("input pair top",    2, 1.4142, 0.8485, 1.1314,  8.15),
    ("loads",             2, 2.0616, 2.0224, 0.4000, 17.32),
    ("CMFB",              2, 0.2236, 0.2236, 0.0000,  0.20),
    ("pseudo-resistors",  1, 0.4000, 0.0004, 0.4000,  0.65),
    ("bias",              2, 0.0707, 0.0707, 0.0000,  0.02),
    ("source resistors",  3, 0.2828, 0.0000, 0.2828,  0.33),
]


def run_shares(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def rows(output):
    found = {}
    for line in output.splitlines():
        match = ROW.match(line)
        if match and match.group(1) != "group":
            found[match.group(1)] = (int(match.group(2)), *map(float, match.groups()[2:]))
    return found


def edited(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "noise_shares.txt"
    path.write_text(text.replace(old, new))
    return path


# ============================================================================
# Known answer
# ============================================================================
@pytest.mark.parametrize("group, sources, total, flicker, rest, share", KNOWN, ids=[k[0] for k in KNOWN])
def test_group_shares(group, sources, total, flicker, rest, share):
    code, output = run_shares(SMALL)
    assert code == 0, output
    found = rows(output)[group]
    assert found[0] == sources
    assert found[1] == pytest.approx(total, rel=2e-3)
    assert found[2] == pytest.approx(flicker, rel=2e-3, abs=1e-4)
    assert found[3] == pytest.approx(rest, rel=2e-3, abs=1e-4)
    assert found[4] == pytest.approx(share, abs=0.01)


def test_sum_matches_total():
    code, output = run_shares(SMALL)
    assert code == 0
    assert re.search(r"^sum of sources\s+16\s+4\.9543$", output, re.MULTILINE), output
    assert "NOISE SHARES PASS" in output


# ============================================================================
# Inputs that must fail
# ============================================================================
def test_renamed_devices_fail():
    code, output = run_shares(CASES / "noise_shares_extracted.txt")
    assert code == 1
    assert "no noise in group input pair bottom, input pair top, loads" in output
    assert "PASS" not in output


def test_missing_file_fails(tmp_path):
    code, output = run_shares(tmp_path / "noise_shares.txt")
    assert code == 1
    assert "is missing" in output


def test_empty_file_fails(tmp_path):
    path = tmp_path / "noise_shares.txt"
    path.write_text("")
    code, output = run_shares(path)
    assert code == 1
    assert "holds no vectors" in output


def test_garbled_line_fails(tmp_path):
    path = edited(tmp_path, "inoise_total_rsp = 2.0000000000e-07",
                  "inoise_total_rsp = 2.0000000000e-07\nError: no such vector inoise_total_xq")
    code, output = run_shares(path)
    assert code == 1
    assert "can't be read" in output


def test_dropped_source_fails(tmp_path):
    path = edited(tmp_path, "inoise_total_n.xdut.xota.xinp_b.nsg13_hv_pmos = 3.0000000000e-06\n", "")
    code, output = run_shares(path)
    assert code == 1
    assert "add up to" in output


def test_missing_total_fails(tmp_path):
    path = edited(tmp_path, "inoise_total = 4.9542912e-06\n", "")
    code, output = run_shares(path)
    assert code == 1
    assert "inoise_total appears 0 times" in output


def test_silent_group_fails(tmp_path):
    path = edited(tmp_path, "inoise_total_n.xdut.xpr.xrn1.nsg13_hv_pmos = 4.0000000000e-07",
                  "inoise_total_n.xdut.xpr.xrn1.nsg13_hv_pmos = 0.0000000000e+00")
    path.write_text(path.read_text().replace("inoise_total = 4.9542912e-06", "inoise_total = 4.9381e-06"))
    code, output = run_shares(path)
    assert code == 1
    assert "no noise in group pseudo-resistors" in output
