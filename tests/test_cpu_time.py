# ----------------------------------------------------------------------------
# test_cpu_time.py   CPU time from ngspice logs
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cpu_time.py"


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_last_total_is_taken(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 18849\n"
                   "Total analysis time (seconds) = 12.5\n"
                   "supply_na = 54.9663\n"
                   "Total analysis time (seconds) = 201.25 \n"
                   "Total elapsed time (seconds) = 230.0\n")
    status, output = run(log)
    assert status == 0, output
    assert output.strip() == "cpu_s = 201.250"


def test_log_without_time_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 230.0\nsupply_na = 54.9663\n")
    status, output = run(log)
    assert status != 0
    assert "rusage time" in output


def test_garbled_time_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.2.3\n")
    status, output = run(log)
    assert status != 0


def test_missing_log_fails(tmp_path):
    status, output = run(tmp_path / "no_such.log")
    assert status != 0
    assert "can't be read" in output


def test_each_circuit_counts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt, 1.2 v, 27 c\n"
                   "Total analysis time (seconds) = 30.5\n"
                   "Total analysis time (seconds) = 90.25\n"
                   "Circuit: * expanded deck of * run at tt, 1.2 v, 27 c\n"
                   "Total analysis time (seconds) = 100.5\n"
                   "Total elapsed time (seconds) = 230.0\n")
    status, output = run(log)
    assert status == 0, output
    assert output.strip() == "cpu_s = 190.750"


def test_circuit_without_time_adds_nothing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: first\n"
                   "No. of Data Rows : 1\n"
                   "Circuit: second\n"
                   "Total analysis time (seconds) = 100.5\n")
    status, output = run(log)
    assert status == 0, output
    assert output.strip() == "cpu_s = 100.500"


def test_zero_time_of_any_circuit_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: first\n"
                   "Total analysis time (seconds) = 0\n"
                   "Circuit: second\n"
                   "Total analysis time (seconds) = 100.5\n")
    status, output = run(log)
    assert status != 0
