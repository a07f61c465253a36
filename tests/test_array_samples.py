# ----------------------------------------------------------------------------
# test_array_samples.py   Array sample measurement on generated scan records
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "array_samples.py"
MAKER = ROOT / "tests" / "cases" / "make_array_cases.py"

sys.path.insert(0, str(ROOT / "benches"))
import array_samples as measure  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
RECORD = "scan_record.txt"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array_cases")
    subprocess.run([sys.executable, str(MAKER), str(folder)], check=True)
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return result.returncode, found, result.stdout + result.stderr


def copy_case(cases, name, tmp_path):
    shutil.copy(cases / name / RECORD, tmp_path / RECORD)
    shutil.copy(cases / name / "run.log", tmp_path / "run.log")
    return tmp_path


def db(value):
    return 20 * math.log10(value)


# ============================================================================
# Known answers
# ============================================================================
def test_gains_known(cases):
    # The output drifts by half its value after each rising edge of SAMPLE,
    # so a read at the falling edge is 3.5 dB off.
    code, found, output = run(cases / "known")
    assert code == 0, output
    assert found["gain_min_db"] == pytest.approx(db(95.0), abs=0.01)
    assert found["gain_max_db"] == pytest.approx(db(105.0), abs=0.01)
    assert found["cpu_s"] == pytest.approx(1234.5)
    assert "weakest channel 1, strongest channel 4" in output


def test_every_channel_known(cases):
    result = measure.figures(cases / "known")
    expected = [100.0, 95.0, 102.0, 98.0, 105.0, 99.0, 101.0, 97.0, 103.0, 100.0]
    assert sorted(result["gains"]) == list(range(10))
    for channel, gain in enumerate(expected):
        for value in result["gains"][channel]:
            assert value == pytest.approx(db(gain), abs=0.01)
    # Each frame is a frame and a slot: channel 0 steps alone, and channel 2
    # is sampled twice in the frame with every channel stepped
    assert len(result["gains"][0]) == 1
    assert len(result["gains"][2]) == 2


def test_crosstalk_known(cases):
    code, found, output = run(cases / "known")
    assert code == 0, output
    assert found["mux_crosstalk_db"] == pytest.approx(-60.0, abs=0.05)
    assert "from channel 0 on channel 1" in output


# ============================================================================
# Worst picked in both orders
# ============================================================================
def test_gains_swapped(cases):
    code, found, output = run(cases / "swapped")
    assert code == 0, output
    assert found["gain_min_db"] == pytest.approx(db(95.0), abs=0.01)
    assert found["gain_max_db"] == pytest.approx(db(105.0), abs=0.01)
    assert "weakest channel 4, strongest channel 1" in output


def test_crosstalk_swapped(cases):
    code, found, output = run(cases / "swapped")
    assert code == 0, output
    assert found["mux_crosstalk_db"] == pytest.approx(-60.0, abs=0.05)
    assert "from channel 0 on channel 5" in output


# ============================================================================
# Inputs that must fail
# ============================================================================
def test_inverted_channel_fails(cases):
    code, found, output = run(cases / "inverted")
    assert code == 1
    assert "gain_min_db" not in found
    assert "channel 3 has a gain of" in output


def test_channel_without_sample_fails(cases):
    code, found, output = run(cases / "short")
    assert code == 1
    assert found == {}
    assert "channel 9 has no sample in frame 1" in output


def test_scan_order_fails(cases):
    code, found, output = run(cases / "skipped")
    assert code == 1
    assert found == {}
    assert "at 1.73750 ms reads CH 4 after 2, out of scan order" in output


def test_missing_record_fails(cases, tmp_path):
    code, found, output = run(tmp_path)
    assert code == 1
    assert found == {}
    assert f"{RECORD} is missing" in output


@pytest.mark.parametrize("row, line, message", [
    (40, None, "not finite"),
    (40, "Error: no such vector vout", "can't be read"),
    (40, " 2.3e-03  1.2  0.0", "fields"),
    (0, " time supply strobe line0 line1 line2 line3 drive0", "has no column vout"),
])
def test_garbled_record_fails(cases, tmp_path, row, line, message):
    copy_case(cases, "known", tmp_path)
    path = tmp_path / RECORD
    lines = path.read_text().splitlines()
    if line is None:
        fields = lines[row].split()
        fields[lines[0].split().index("vout")] = "nan"
        line = " ".join(fields)
    lines[row] = line
    path.write_text("\n".join(lines) + "\n")
    code, found, output = run(tmp_path)
    assert code == 1
    assert found == {}
    assert message in output


def test_empty_record_fails(cases, tmp_path):
    copy_case(cases, "known", tmp_path)
    (tmp_path / RECORD).write_text("")
    code, found, output = run(tmp_path)
    assert code == 1
    assert f"{RECORD} is empty" in output


def test_no_sample_rise_fails(cases, tmp_path):
    copy_case(cases, "known", tmp_path)
    path = tmp_path / RECORD
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("strobe")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0.0"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    code, found, output = run(tmp_path)
    assert code == 1
    assert "holds no rising edge of SAMPLE" in output


def test_ch_between_levels_fails(cases, tmp_path):
    copy_case(cases, "known", tmp_path)
    path = tmp_path / RECORD
    lines = path.read_text().splitlines()
    header = lines[0].split()
    columns = [header.index(name) for name in ("line1", "strobe")]
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if float(fields[columns[1]]) > 0:
            fields[columns[0]] = "0.6"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    code, found, output = run(tmp_path)
    assert code == 1
    assert "CH1 is at 0.600 V, no logic level" in output


def test_two_channels_alone_fails(cases):
    code, found, output = run(cases / "two_alone")
    assert code == 1
    assert found == {}
    assert "the second frame steps channels 0, 3, not one alone" in output


def test_missing_frame_fails(cases, tmp_path):
    # The record cut before the third frame
    copy_case(cases, "known", tmp_path)
    path = tmp_path / RECORD
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 6.5e-3]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    code, found, output = run(tmp_path)
    assert code == 1
    assert found == {}
    assert "holds 2 scanned frames, not 3" in output


def test_missing_run_log_fails(cases, tmp_path):
    # The figures come out, but the run's CPU time can't be read.
    copy_case(cases, "known", tmp_path)
    (tmp_path / "run.log").unlink()
    code, found, output = run(tmp_path)
    assert code != 0
    assert "cpu_s" not in found
    assert "run.log can't be read" in output


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr
