# ----------------------------------------------------------------------------
# test_spectrum.py   Input-referred density of model records on known signals
# ----------------------------------------------------------------------------

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "spectrum.py"
CASES = ROOT / "tests" / "cases"
UNITY = CASES / "spectrum_unity.params"
GAIN2 = CASES / "spectrum_gain2.params"
CORNERS = CASES / "spectrum_corners.params"

RATE = 1000.0
SECONDS = 20.0
SEED = 4242
BAND = 199.0
TOLERANCE = 0.10

FIGURE = re.compile(r"^record_noise_uvrms = (\S+)$", re.M)


def write_record(path, signal, seconds=SECONDS, rate=RATE):
    lines = ["# test record", "# time_s  vout_diff_v"]
    lines += [f"{n / rate:.5f} {signal(n / rate):.9e}" for n in range(1, int(seconds * rate) + 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def white(density, seed=SEED, rate=RATE):
    draw = random.Random(seed)
    spread = density * math.sqrt(rate / 2.0)
    return lambda t: draw.gauss(0.0, spread)


def run(record, params, output):
    result = subprocess.run([sys.executable, str(SCRIPT), str(record), str(params), str(output)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def noise_uvrms(record, params, output):
    code, out, err = run(record, params, output)
    assert code == 0, err
    match = FIGURE.search(out)
    assert match, out
    return float(match.group(1))


def read_spectrum(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        frequency, density = map(float, line.split())
        rows.append((frequency, density))
    return rows


def close(measured, expected):
    return abs(measured - expected) <= TOLERANCE * expected


# ============================================================================
# Known answers
# ============================================================================
def test_white_density_and_band_noise(tmp_path):
    density = 2e-6
    record = write_record(tmp_path / "white.txt", white(density))
    output = tmp_path / "spectrum.txt"
    rms = noise_uvrms(record, UNITY, output)
    assert close(rms, density * math.sqrt(BAND) * 1e6), rms

    text = output.read_text()
    assert text.startswith("# Written by model/spectrum.py")
    rows = read_spectrum(output)
    in_band = sorted(d for f, d in rows if 1.0 <= f <= 200.0)
    assert close(in_band[len(in_band) // 2], density)
    assert rows[-1][0] <= 200.0


def test_sine_amplitude(tmp_path):
    amplitude = 100e-6
    noise = white(1e-7)
    record = write_record(tmp_path / "sine.txt",
                          lambda t: amplitude * math.sin(2 * math.pi * 37.3 * t) + noise(t))
    rms = noise_uvrms(record, UNITY, tmp_path / "spectrum.txt")
    expected = math.sqrt(amplitude ** 2 / 2 + (1e-7) ** 2 * BAND) * 1e6
    assert close(rms, expected), rms


def test_gain_of_two_halves_the_density(tmp_path):
    density = 2e-6
    record = write_record(tmp_path / "white.txt", white(density))
    unity = noise_uvrms(record, UNITY, tmp_path / "unity.txt")
    halved = noise_uvrms(record, GAIN2, tmp_path / "gain2.txt")
    assert close(halved, density * math.sqrt(BAND) * 1e6 / 2), halved
    assert close(unity / halved, 2.0)


# A sine at each corner reads at its input amplitude only when both corners
# are divided out, each at its own frequency.
@pytest.mark.parametrize("frequency", [5.0, 50.0])
def test_corners_are_divided_out(tmp_path, frequency):
    amplitude = 50e-6
    gain = 10.0
    x_lower = frequency / 5.0
    x_upper = frequency / 50.0
    magnitude = gain * x_lower / math.sqrt(1 + x_lower ** 2) / math.sqrt(1 + x_upper ** 2)
    record = write_record(tmp_path / "corner.txt",
                          lambda t: amplitude * magnitude * math.sin(2 * math.pi * frequency * t))
    rms = noise_uvrms(record, CORNERS, tmp_path / "spectrum.txt")
    assert close(rms, amplitude / math.sqrt(2) * 1e6), rms


# ============================================================================
# Inputs that must fail
# ============================================================================
def failing(tmp_path, record, params, words):
    output = tmp_path / "spectrum.txt"
    code, out, err = run(record, params, output)
    assert code != 0
    assert words in err, err
    assert "record_noise_uvrms" not in out
    assert not output.exists()


def test_missing_record(tmp_path):
    failing(tmp_path, tmp_path / "none.txt", UNITY, "is missing")


def test_missing_params(tmp_path):
    record = write_record(tmp_path / "white.txt", white(1e-6))
    failing(tmp_path, record, tmp_path / "none.params", "is missing")


def test_garbled_params(tmp_path):
    record = write_record(tmp_path / "white.txt", white(1e-6))
    failing(tmp_path, record, CASES / "model_garbled.params", "value of 'cp' can't be read")


def test_params_without_a_name(tmp_path):
    record = write_record(tmp_path / "white.txt", white(1e-6))
    params = tmp_path / "short.params"
    params.write_text("".join(line + "\n" for line in UNITY.read_text().splitlines()
                              if not line.startswith("gm")))
    failing(tmp_path, record, params, "gives no gm")


def test_garbled_record_line(tmp_path):
    record = write_record(tmp_path / "white.txt", white(1e-6))
    lines = record.read_text().splitlines()
    lines[500] = "0.49800 1.2e-6x"
    record.write_text("\n".join(lines) + "\n")
    failing(tmp_path, record, UNITY, "is not 'time value'")


def test_short_record(tmp_path):
    record = write_record(tmp_path / "short.txt", white(1e-6), seconds=5.0)
    failing(tmp_path, record, UNITY, "at least")


def test_uneven_time_step(tmp_path):
    record = write_record(tmp_path / "white.txt", white(1e-6))
    lines = record.read_text().splitlines()
    del lines[3000]
    record.write_text("\n".join(lines) + "\n")
    failing(tmp_path, record, UNITY, "not uniform")


def test_slow_record(tmp_path):
    record = write_record(tmp_path / "slow.txt", white(1e-6, rate=300.0), seconds=40.0, rate=300.0)
    failing(tmp_path, record, UNITY, "can't hold the band")
