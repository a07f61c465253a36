#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py   Input-referred density of a model noise record
# ----------------------------------------------------------------------------

import cmath
import math
import sys
from pathlib import Path

NAMES = (
    "cin", "cf", "c_fb", "cp", "a0", "gm", "c_load",
    "r_pr_00", "r_pr_01", "r_pr_10", "r_pr_11",
    "in_pr_00", "in_pr_01", "in_pr_10", "in_pr_11",
    "en_white", "en_flicker", "vout_cm", "vout_offset", "vout_offset_sigma",
    "idd_ref", "idd_bias", "idd_ota", "idd_cmfb", "idd_pr",
)

SEGMENT = 4096
MIN_SEGMENTS = 2
BAND_HZ = (1.0, 200.0)


class SpectrumError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"parameter file {path} is missing")
    params = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise SpectrumError(f"{path}, line {number} is not 'name = value': {text}")
        if name not in NAMES:
            raise SpectrumError(f"{path}, line {number} names an unknown parameter '{name}'")
        if name in params:
            raise SpectrumError(f"{path}, line {number} repeats '{name}'")
        try:
            params[name] = float(value)
        except ValueError:
            raise SpectrumError(f"{path}, line {number}, value of '{name}' can't be read: '{value}'") from None
        if not math.isfinite(params[name]):
            raise SpectrumError(f"{path}, line {number}, value of '{name}' is not finite")
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise SpectrumError(f"{path} gives no {', '.join(missing)}")
    return params


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"record {path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise SpectrumError(f"{path}, line {number} is not 'time value': '{text[:80]}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise SpectrumError(f"{path}, line {number} holds a value that is not finite")
        times.append(time)
        values.append(value)

    needed = SEGMENT + (MIN_SEGMENTS - 1) * SEGMENT // 2
    if len(values) < needed:
        raise SpectrumError(f"{path} holds {len(values)} samples, at least {needed} are needed")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0.0:
        raise SpectrumError(f"{path}: time does not advance")
    for index in range(1, len(times)):
        if abs(times[index] - times[index - 1] - step) > 0.01 * step:
            raise SpectrumError(f"{path}: the time step is not uniform near t = {times[index]:g} s")
    rate = 1.0 / step
    if rate < 2.0 * BAND_HZ[1]:
        raise SpectrumError(f"{path}: a rate of {rate:g} Hz can't hold the band up to {BAND_HZ[1]:g} Hz")
    return rate, values


# ============================================================================
# Channel transfer, HPSEL 00
# ============================================================================
def transfer(params):
    cin, cp, a0 = params["cin"], params["cp"], params["a0"]
    cf_eff = params["cf"] + params["c_fb"]
    for name in ("cin", "cf", "a0", "gm", "c_load", "r_pr_00"):
        if params[name] <= 0.0:
            raise SpectrumError(f"{name} must be above zero")
    gain = (cin / cf_eff) / (1.0 + (cin + cf_eff + cp) / (cf_eff * a0))
    beta = cf_eff / (cin + cf_eff + cp)
    c_total = params["c_load"] + cf_eff * (cin + cp) / (cin + cf_eff + cp)
    f_upper = beta * params["gm"] / (2.0 * math.pi * c_total)
    f_lower = 1.0 / (2.0 * math.pi * params["r_pr_00"] * cf_eff)

    def magnitude(f):
        x_lower = f / f_lower
        x_upper = f / f_upper
        return gain * x_lower / math.sqrt(1.0 + x_lower ** 2) / math.sqrt(1.0 + x_upper ** 2)

    return magnitude


# ============================================================================
# Welch average
# ============================================================================
def fft(values):
    size = len(values)
    bits = size.bit_length() - 1
    data = [complex(values[int(f"{index:0{bits}b}"[::-1], 2)]) for index in range(size)]
    width = 2
    while width <= size:
        half = width // 2
        turn = [cmath.exp(-2j * math.pi * k / width) for k in range(half)]
        for start in range(0, size, width):
            for k in range(half):
                top = data[start + k]
                bottom = data[start + k + half] * turn[k]
                data[start + k] = top + bottom
                data[start + k + half] = top - bottom
        width *= 2
    return data


def welch(values, rate):
    """One-sided density (V^2/Hz) on bins 0 .. SEGMENT/2, and the segment count."""
    window = [0.5 - 0.5 * math.cos(2.0 * math.pi * n / SEGMENT) for n in range(SEGMENT)]
    scale = 1.0 / (rate * sum(w * w for w in window))
    density = [0.0] * (SEGMENT // 2 + 1)
    count = 0
    for start in range(0, len(values) - SEGMENT + 1, SEGMENT // 2):
        segment = values[start:start + SEGMENT]
        mean = sum(segment) / SEGMENT
        spectrum = fft([(v - mean) * w for v, w in zip(segment, window)])
        for k in range(len(density)):
            one_sided = 1.0 if k in (0, SEGMENT // 2) else 2.0
            density[k] += one_sided * abs(spectrum[k]) ** 2 * scale
        count += 1
    return [d / count for d in density], count


# ============================================================================
# Input-referred density and its integral
# ============================================================================
def input_referred(record_path, params_path):
    rate, values = read_record(record_path)
    magnitude = transfer(read_params(params_path))
    density, segments = welch(values, rate)
    spacing = rate / SEGMENT

    rows = []
    power = 0.0
    low, high = BAND_HZ
    for k in range(1, len(density)):
        f = k * spacing
        if f - spacing / 2.0 > high:
            break
        referred = density[k] / magnitude(f) ** 2
        rows.append((f, math.sqrt(referred)))
        overlap = min(f + spacing / 2.0, high) - max(f - spacing / 2.0, low)
        if overlap > 0.0:
            power += referred * overlap
    return rows, math.sqrt(power), segments, rate


def main(argv):
    if len(argv) != 4:
        raise SpectrumError("usage: spectrum.py RECORD PARAMS OUTPUT")
    record_path, params_path, output_path = argv[1:]
    rows, rms, segments, rate = input_referred(record_path, params_path)

    lines = [
        f"# Written by model/spectrum.py from {record_path} and {params_path}",
        f"# Welch average of {segments} Hann segments of {SEGMENT} samples at {rate:g} Hz, "
        "divided by |H(f)| of the model at HPSEL 00",
        "# frequency_hz  density_v_per_rthz",
    ]
    lines += [f"{f:.6f} {d:.6e}" for f, d in rows if f <= BAND_HZ[1]]
    Path(output_path).write_text("\n".join(lines) + "\n")
    print(f"record_noise_uvrms = {rms * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        sys.exit(1)
