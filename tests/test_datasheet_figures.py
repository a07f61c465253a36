# ----------------------------------------------------------------------------
# test_datasheet_figures.py   Datasheet figures on generated wrdata cases
# ----------------------------------------------------------------------------

import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "datasheet_figures.py"
MAKER = ROOT / "tests" / "cases" / "make_datasheet_cases.py"

sys.path.insert(0, str(ROOT / "benches"))
import datasheet_figures as figures  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet_cases")
    subprocess.run([sys.executable, str(MAKER), str(folder)], check=True)
    return folder


def run(bench, folder):
    result = subprocess.run([sys.executable, str(SCRIPT), bench, str(folder)], capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return result.returncode, found, result.stdout + result.stderr


def recovery_folder(cases, tmp_path, name):
    shutil.copy(cases / f"recovery_{name}.txt", tmp_path / "recovery.txt")
    return tmp_path


def band_pass_gain_db(frequency, f_lower, f_upper):
    response = 100 * (1j * frequency / f_lower) / (1 + 1j * frequency / f_lower) / (1 + 1j * frequency / f_upper)
    return 20 * math.log10(abs(response))


def exact_crossing(f_lower, f_upper, rising):
    """The -3 dB point below the peak of the analytic band-pass, by bisection."""
    peak_frequency = math.sqrt(f_lower * f_upper)
    level = band_pass_gain_db(peak_frequency, f_lower, f_upper) - 3
    low, high = (1e-3, peak_frequency) if rising else (peak_frequency, 1e6)
    for _ in range(200):
        middle = math.sqrt(low * high)
        above = band_pass_gain_db(middle, f_lower, f_upper) > level
        if above == rising:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# ============================================================================
# Linearity
# ============================================================================
def test_harmonics_known(cases):
    code, found, output = run("linearity", cases / "linearity_cases")
    assert code == 0, output
    assert found["hd3_pct_1mv"] == pytest.approx(0.25, rel=1e-3)
    assert found["hd3_pct_3mv"] == pytest.approx(2.25, rel=1e-3)
    assert found["hd3_pct_10mv"] == pytest.approx(25.0, rel=1e-3)
    assert found["hd2_pct_1mv"] == pytest.approx(0.05, rel=1e-3)
    assert found["hd2_pct_10mv"] == pytest.approx(0.4, rel=1e-3)


def test_one_percent_point(cases):
    # File names sort as 1, 10, 3, so the amplitudes must be sorted by value.
    code, found, output = run("linearity", cases / "linearity_cases")
    assert code == 0, output
    assert found["input_1pct_hd3_mv"] == pytest.approx(2.0, rel=1e-3)


def test_gain_and_peak_amplitude(cases):
    result = figures.harmonics(cases / "linearity_cases" / "linearity_3.txt")
    assert result["input_mv"] == pytest.approx(3.0, rel=1e-4)
    assert result["gain_db"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("points", [
    [(1.0, 0.25), (3.0, 2.25), (10.0, 25.0)],
    [(10.0, 25.0), (3.0, 2.25), (1.0, 0.25)],
])
def test_range_in_both_orders(points):
    assert figures.input_range_mv(points) == (pytest.approx(2.0, rel=1e-9), "at")


def test_range_first_crossing_counts():
    # HD3 dips under 1% again at 7 mV, but the range ends at the first crossing.
    value, word = figures.input_range_mv([(1.0, 0.5), (2.0, 2.0), (7.0, 0.9), (10.0, 3.0)])
    assert word == "at"
    assert value == pytest.approx(math.sqrt(2.0), rel=1e-9)


def test_range_above_and_below():
    assert figures.input_range_mv([(1.0, 0.1), (10.0, 0.9)]) == (None, "above")
    assert figures.input_range_mv([(1.0, 1.5), (10.0, 9.0)]) == (None, "below")


def test_range_said_plainly(cases, tmp_path):
    shutil.copy(cases / "linearity_cases" / "linearity_3.txt", tmp_path)
    shutil.copy(cases / "linearity_cases" / "linearity_10.txt", tmp_path)
    code, found, output = run("linearity", tmp_path)
    assert code == 0, output
    assert "input_1pct_hd3_mv" not in found
    assert "below 3 mV" in output


# ============================================================================
# Recovery
# ============================================================================
@pytest.mark.parametrize("name", ["rising", "falling"])
def test_recovery_known(cases, tmp_path, name):
    code, found, output = run("recovery", recovery_folder(cases, tmp_path, name))
    assert code == 0, output
    assert found["gain_before_step_db"] == pytest.approx(40.0, abs=0.01)
    assert found["gain_first_window_db"] == pytest.approx(20.0, abs=0.05)
    assert found["recovery_s"] == pytest.approx(0.3, abs=1e-6)
    assert found["gain_end_db"] == pytest.approx(40.0, abs=0.01)
    sign = "" if name == "rising" else "-"
    assert f"step of {sign}50.0 mV at 0.6000 s" in output


def test_recovery_must_stay(cases, tmp_path):
    code, found, output = run("recovery", recovery_folder(cases, tmp_path, "relapse"))
    assert code == 0, output
    assert found["recovery_s"] == pytest.approx(0.4, abs=1e-6)


def test_recovery_not_reached(cases, tmp_path):
    code, found, output = run("recovery", recovery_folder(cases, tmp_path, "stuck"))
    assert code == 0, output
    assert "recovery_s" not in found
    assert found["gain_end_db"] == pytest.approx(37.0, abs=0.01)
    assert "not recovered: the 10 Hz gain is 37.000 dB at the end of the run, 1.40 s after the step" in output


def test_recovery_needs_a_step(cases, tmp_path):
    text = (cases / "linearity_cases" / "linearity_1.txt").read_text()
    (tmp_path / "recovery.txt").write_text(text)
    code, _, output = run("recovery", tmp_path)
    assert code == 1
    assert "too short" in output or "no step" in output


# ============================================================================
# Curves
# ============================================================================
def test_corners_known(cases):
    code, found, output = run("ac_curves", cases / "ac_cases")
    assert code == 0, output
    for code_name, f_lower in {"00": 0.2, "01": 0.8, "10": 3.2, "11": 12.8}.items():
        assert found[f"f_lower_{code_name}_hz"] == pytest.approx(exact_crossing(f_lower, 400, True), rel=2e-3)
    assert found["f_upper_hz"] == pytest.approx(exact_crossing(0.2, 400, False), rel=2e-3)
    assert found["gain_20hz_db"] == pytest.approx(band_pass_gain_db(20, 0.2, 400), abs=1e-3)


def test_noise_known(cases):
    code, found, output = run("noise_density", cases / "noise_cases")
    assert code == 0, output
    assert found["vn_in_1hz_nv_rthz"] == pytest.approx(1000, rel=1e-3)
    assert found["vn_in_10hz_nv_rthz"] == pytest.approx(316.23, rel=1e-3)
    assert found["vn_in_100hz_nv_rthz"] == pytest.approx(100, rel=1e-3)


def test_noise_between_points(tmp_path):
    rows = [(1.0, 4e-6), (4.0, 1e-6), (16.0, 0.25e-6), (64.0, 1e-8), (256.0, 1e-8)]
    path = tmp_path / "noise_density.txt"
    path.write_text(" frequency inoise_spectrum\n" + "".join(f" {f:.6e} {d:.6e}\n" for f, d in rows))
    densities = figures.noise_density(tmp_path)
    # 1/f between 4 and 16 Hz, so log-log gives 0.4 uV/rtHz at 10 Hz
    assert densities[10.0] == pytest.approx(0.4e-6, rel=1e-6)


# ============================================================================
# Inputs that must fail
# ============================================================================
@pytest.mark.parametrize("bench", ["linearity", "recovery", "ac_curves", "noise_density"])
def test_missing_files_fail(tmp_path, bench):
    code, found, output = run(bench, tmp_path)
    assert code == 1, output
    assert found == {}
    assert "missing" in output or "holds no" in output


def test_missing_code_fails(cases, tmp_path):
    for path in (cases / "ac_cases").glob("gain_hpsel_*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "gain_hpsel_10.txt").unlink()
    code, _, output = run("ac_curves", tmp_path)
    assert code == 1
    assert "gain_hpsel_10.txt is missing" in output


@pytest.mark.parametrize("line, message", [
    (" 1.0e-02  nan  85.0", "not finite"),
    (" 1.0e-02  17.0  85.0  7", "fields"),
    ("Error: no such vector gain_db", "can't be read"),
    (" frequency gain phase_deg", "has no column gain_db"),
])
def test_garbled_curve_fails(cases, tmp_path, line, message):
    for path in (cases / "ac_cases").glob("gain_hpsel_*.txt"):
        shutil.copy(path, tmp_path)
    path = tmp_path / "gain_hpsel_00.txt"
    lines = path.read_text().splitlines()
    lines[0 if line.startswith(" frequency") else 5] = line
    path.write_text("\n".join(lines) + "\n")
    code, _, output = run("ac_curves", tmp_path)
    assert code == 1
    assert message in output


def test_empty_file_fails(tmp_path):
    (tmp_path / "noise_density.txt").write_text("")
    code, _, output = run("noise_density", tmp_path)
    assert code == 1
    assert "is empty" in output


def test_truncated_record_fails(cases, tmp_path):
    lines = (cases / "recovery_rising.txt").read_text().splitlines()
    (tmp_path / "recovery.txt").write_text("\n".join(lines[:300]) + "\n")
    code, found, output = run("recovery", tmp_path)
    assert code == 1
    assert "recovery_s" not in found


def test_same_amplitude_twice_fails(cases, tmp_path):
    shutil.copy(cases / "linearity_cases" / "linearity_3.txt", tmp_path / "linearity_3.txt")
    shutil.copy(cases / "linearity_cases" / "linearity_3.txt", tmp_path / "linearity_30.txt")
    code, found, output = run("linearity", tmp_path)
    assert code == 1
    assert found == {}
    assert "same whole millivolt" in output


def test_time_out_of_order_fails(cases, tmp_path):
    lines = (cases / "linearity_cases" / "linearity_1.txt").read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    (tmp_path / "linearity_1.txt").write_text("\n".join(lines) + "\n")
    code, _, output = run("linearity", tmp_path)
    assert code == 1
    assert "does not rise" in output


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "linearity"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


def test_unknown_bench_fails(tmp_path):
    code, _, output = run("tone", tmp_path)
    assert code == 2
    assert "usage" in output
