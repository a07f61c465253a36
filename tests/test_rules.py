# ----------------------------------------------------------------------------
# test_rules.py   LU.b and wide-metal script on small GDS cases
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
MAKER = ROOT / "tests" / "cases" / "make_rule_cases.py"

# klayout.db lives in the EDA interpreter, which need not be the one running pytest.
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

LINE = re.compile(r"^(\S+)\s+(\S+)\s+violations = (\d+)\s+worst_um = (\S+)")

# Case, rule, violations, worst distance (um), tolerance (um)
KNOWN = [
    ("lu_clean",         "LU.b",   0, 16.971, 0.01),
    ("lu_far",           "LU.b",   1, 25.456, 0.01),
    ("m1_clean",         "M1.e",   0,  0.250, 0.002),
    ("m1_close",         "M1.e",   2,  0.200, 0.002),
    ("m2_clean",         "M2.e",   0,  0.240, 0.002),
    ("m2_close",         "M2.e",   1,  0.230, 0.002),
    ("m1_wide10_clean",  "M1.f",   0,  0.700, 0.002),
    ("m1_wide10_close",  "M1.f",   1,  0.500, 0.002),
    ("tm2_clean",        "TM2.bR", 0,  5.500, 0.002),
    ("tm2_close",        "TM2.bR", 1,  4.000, 0.002),
]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([KLAYOUT_PYTHON, str(MAKER), str(folder)], check=True)
    return folder


def run_rules(*paths, env=None):
    result = subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


def figures(output):
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            rule, cell, violations, worst = match.groups()
            found[(rule, cell)] = (int(violations), worst)
    return found


# ============================================================================
# Known answers
# ============================================================================
@pytest.mark.parametrize("mirror", [False, True], ids=["plain", "mirror"])
@pytest.mark.parametrize("case, rule, violations, worst, tolerance", KNOWN, ids=[k[0] for k in KNOWN])
def test_known_answer(cases, case, rule, violations, worst, tolerance, mirror):
    cell = f"{case}_mirror" if mirror else case
    code, output = run_rules(cases / f"{cell}.gds")
    found = figures(output)
    assert (rule, cell) in found, output
    count, measured = found[(rule, cell)]
    assert count == violations, output
    assert float(measured) == pytest.approx(worst, abs=tolerance), output
    assert code == (1 if violations else 0), output


def test_far_piece_is_located(cases):
    code, output = run_rules(cases / "lu_far.gds")
    assert code == 1
    assert re.search(r"N\+ at \(10\.7\d+, 10\.7\d+\) to \(20\.000, 20\.000\) um lies 25\.45\d um", output), output


def test_each_close_pair_is_listed(cases):
    code, output = run_rules(cases / "m1_close.gds")
    assert code == 1
    assert "space 0.200 um over 6.000 um" in output
    assert "space 0.210 um over 3.000 um" in output


def test_no_tie_fails_without_a_distance(cases):
    code, output = run_rules(cases / "lu_no_tie.gds")
    assert code == 1
    assert figures(output)[("LU.b", "lu_no_tie")] == (1, "none")


# ============================================================================
# Inputs that can't be measured
# ============================================================================
def test_missing_file_fails(cases):
    code, output = run_rules(cases / "lu_clean.gds", cases / "absent.gds")
    assert code == 1
    assert "absent.gds is missing" in output


def test_garbled_file_fails(cases):
    code, output = run_rules(cases / "garbled.gds")
    assert code == 1
    assert "can't be read" in output
    assert "violations" not in output


def test_file_without_cell_fails(cases):
    code, output = run_rules(cases / "no_cell.gds")
    assert code == 1
    assert "holds no top cell" in output


def test_cell_without_rule_layers_fails(cases):
    code, output = run_rules(cases / "no_rule_layers.gds")
    assert code == 1
    assert "LU.b    no_rule_layers  not measurable" in output
    assert "TM2.bR  no_rule_layers  not measurable" in output
    assert "violations" not in output


def test_cell_without_activ_has_no_latchup_to_judge(cases):
    code, output = run_rules(cases / "metal_only.gds")
    assert code == 0
    assert "LU.b    metal_only  nothing to judge: no Activ" in output
    assert "TM2.bR  metal_only  violations = 0" in output


def test_wrong_kit_fails(cases):
    env = dict(os.environ, PDK_ROOT=str(cases / "nokit"))
    code, output = run_rules(cases / "lu_clean.gds", env=env)
    assert code == 1
    assert "layer map" in output
    assert "violations" not in output


def test_no_argument_fails():
    code, _ = run_rules()
    assert code != 0
