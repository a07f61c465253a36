#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_figures.py   Figures from the datasheet benches' wrdata files
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

TONE_HZ         = 10.0
HD3_LIMIT_PCT   = 1.0
WINDOW_PERIODS  = 1
RECOVERY_DB     = 1.0
CONFIRM_WINDOWS = 10
STEP_FRACTION   = 0.02
NOISE_POINTS_HZ = (1.0, 10.0, 100.0)
HPSEL_CODES     = ("00", "01", "10", "11")


class FigureError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def read_columns(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path} is empty")
    header = lines[0]
    for name in names:
        if name not in header:
            raise FigureError(f"{path} has no column {name} (header: {' '.join(header)[:80]})")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path}, line {number} can't be read: '{' '.join(fields)[:80]}'")
        if len(values) != len(header):
            raise FigureError(f"{path}, line {number} has {len(values)} fields, not {len(header)}")
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}, line {number} holds a value that is not finite")
        for name in names:
            columns[name].append(values[header.index(name)])
    if len(columns[names[0]]) < 4:
        raise FigureError(f"{path} holds {len(columns[names[0]])} rows, too few")
    scale = columns[names[0]]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise FigureError(f"{path}: {names[0]} does not rise on every row")
    return columns


# ============================================================================
# Least-squares tone fit
# ============================================================================
def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise FigureError("the tone fit is singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            for c in range(col, size + 1):
                rows[r][c] -= factor * rows[col][c]
    result = [0.0] * size
    for r in range(size - 1, -1, -1):
        total = rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))
        result[r] = total / rows[r][r]
    return result


def fit_tones(times, values, frequencies, drift_order=2):
    """Peak amplitude of each frequency, fitted with a polynomial drift of the given order."""
    if len(times) < 2 * len(frequencies) + drift_order + 2:
        raise FigureError(f"{len(times)} samples are too few for the tone fit")
    middle = (times[0] + times[-1]) / 2
    half = (times[-1] - times[0]) / 2 or 1.0

    def basis(time):
        x = (time - middle) / half
        row = [x ** k for k in range(drift_order + 1)]
        for frequency in frequencies:
            phase = 2 * math.pi * frequency * time
            row += [math.sin(phase), math.cos(phase)]
        return row

    size = drift_order + 1 + 2 * len(frequencies)
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for time, value in zip(times, values):
        row = basis(time)
        for i in range(size):
            right[i] += row[i] * value
            for j in range(size):
                normal[i][j] += row[i] * row[j]
    terms = solve(normal, right)
    start = drift_order + 1
    return [math.hypot(terms[start + 2 * k], terms[start + 2 * k + 1]) for k in range(len(frequencies))]


def whole_periods(times, frequency):
    """Samples over the largest whole number of periods from the first sample."""
    periods = math.floor((times[-1] - times[0]) * frequency * (1 + 1e-9))
    if periods < 1:
        raise FigureError(f"the record spans {times[-1] - times[0]:.4g} s, less than one period")
    end = times[0] + periods / frequency
    step = (times[-1] - times[0]) / (len(times) - 1)
    count = sum(1 for time in times if time < end - step / 2)
    return count


# ============================================================================
# Linearity
# ============================================================================
def harmonics(path):
    columns = read_columns(path, ["time", "vin", "vout"])
    count = whole_periods(columns["time"], TONE_HZ)
    times = columns["time"][:count]
    (vin,) = fit_tones(times, columns["vin"][:count], [TONE_HZ], drift_order=0)
    out = fit_tones(times, columns["vout"][:count], [TONE_HZ, 2 * TONE_HZ, 3 * TONE_HZ], drift_order=1)
    if vin <= 0 or out[0] <= 0:
        raise FigureError(f"{path} holds no 10 Hz tone")
    return {
        "input_mv": vin * 1e3,
        "gain_db":  20 * math.log10(out[0] / vin),
        "hd2_pct":  100 * out[1] / out[0],
        "hd3_pct":  100 * out[2] / out[0],
    }


def input_range_mv(points, limit=HD3_LIMIT_PCT):
    """Largest input with HD3 at or under the limit, in log-log, as (value, word)."""
    points = sorted(points)
    if len(points) < 2:
        raise FigureError("the input range needs at least two amplitudes")
    if points[0][1] > limit:
        return None, "below"
    for (a_low, h_low), (a_high, h_high) in zip(points, points[1:]):
        if h_high > limit:
            slope = (math.log(a_high) - math.log(a_low)) / (math.log(h_high) - math.log(h_low))
            return math.exp(math.log(a_low) + slope * (math.log(limit) - math.log(h_low))), "at"
    return None, "above"


def linearity(folder):
    files = sorted(Path(folder).glob("linearity_*.txt"))
    if not files:
        raise FigureError(f"{folder} holds no linearity_*.txt")
    results = [harmonics(path) for path in files]
    results.sort(key=lambda result: result["input_mv"])

    print(f"{'input_mv':>9} {'gain_db':>8} {'hd2_pct':>9} {'hd3_pct':>9}")
    for result in results:
        print(f"{result['input_mv']:9.3f} {result['gain_db']:8.3f} {result['hd2_pct']:9.4f} {result['hd3_pct']:9.4f}")
    labels = [f"{result['input_mv']:.0f}mv" for result in results]
    if len(set(labels)) != len(labels):
        raise FigureError(f"two amplitudes round to the same whole millivolt: {', '.join(labels)}")
    for label, result in zip(labels, results):
        print(f"hd3_pct_{label} = {result['hd3_pct']:.5g}")
        print(f"hd2_pct_{label} = {result['hd2_pct']:.5g}")

    value, word = input_range_mv([(r["input_mv"], r["hd3_pct"]) for r in results])
    least = results[0]["input_mv"]
    most = results[-1]["input_mv"]
    if word == "at":
        print(f"input_1pct_hd3_mv = {value:.4g}")
    elif word == "below":
        print(f"HD3 exceeds {HD3_LIMIT_PCT:g}% at every amplitude: the 1% input is below {least:.3g} mV")
    else:
        print(f"HD3 stays at or under {HD3_LIMIT_PCT:g}% up to {most:.3g} mV: the 1% input is above {most:.3g} mV")
    return results, value, word


# ============================================================================
# Recovery after a step
# ============================================================================
def step_time(times, vin):
    """Start of the input step, where the input leaves the tone of its first period."""
    period = 1 / TONE_HZ
    first = sum(1 for time in times if time < times[0] + period - 1e-9)
    if first < 16 or times[-1] - times[0] < 3 * period:
        raise FigureError("the record is too short to find the step")
    terms = tone_terms(times[:first], vin[:first])
    residue = [value - terms(time) for time, value in zip(times, vin)]
    last = [value for time, value in zip(times, residue) if time > times[-1] - period]
    height = sum(last) / len(last)
    tone = max(abs(value) for value in vin[:first])
    if abs(height) < 5 * tone:
        raise FigureError("the input holds no step above its tone")
    # The step starts at the last sample still on the tone, so that no sample
    # of the edge falls into the window before it.
    for index, value in enumerate(residue):
        if abs(value) > STEP_FRACTION * abs(height):
            if index < first:
                raise FigureError("the input steps within its first period")
            return times[index - 1], height
    raise FigureError("the input step can't be found")


def tone_terms(times, values):
    """Offset and 10 Hz sine and cosine of a record, as a function of time."""
    size = 3
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for time, value in zip(times, values):
        phase = 2 * math.pi * TONE_HZ * time
        row = [1.0, math.sin(phase), math.cos(phase)]
        for i in range(size):
            right[i] += row[i] * value
            for j in range(size):
                normal[i][j] += row[i] * row[j]
    offset, sine, cosine = solve(normal, right)
    return lambda time: offset + sine * math.sin(2 * math.pi * TONE_HZ * time) + cosine * math.cos(2 * math.pi * TONE_HZ * time)


def window_gains(times, vin, vout, start, stop, length):
    """10 Hz gain of vout over vin in each whole window from start to stop."""
    gains = []
    index = 0
    begin = start
    while begin + length <= stop + 1e-9:
        end = begin + length
        while index < len(times) and times[index] < begin - 1e-9:
            index += 1
        last = index
        while last < len(times) and times[last] < end - 1e-9:
            last += 1
        if last - index < 16:
            raise FigureError(f"the window at {begin:.3f} s holds {last - index} samples")
        window_times = times[index:last]
        (tone_in,) = fit_tones(window_times, vin[index:last], [TONE_HZ], drift_order=1)
        (tone_out,) = fit_tones(window_times, vout[index:last], [TONE_HZ], drift_order=2)
        offset = sum(vout[index:last]) / (last - index)
        gains.append((begin, tone_out, tone_in, offset))
        begin = end
    return gains


def recovery_from_columns(columns):
    times, vin, vout = columns["time"], columns["vin"], columns["vout"]
    length = WINDOW_PERIODS / TONE_HZ
    start, height = step_time(times, vin)

    before = window_gains(times, vin, vout, start - length, start, length)
    if not before or before[0][0] < times[0] - 1e-9:
        raise FigureError("the record holds no whole window before the step")
    _, out_before, in_before, _ = before[-1]
    gain_before = 20 * math.log10(out_before / in_before)

    # The input amplitude comes from the window before the step, because a
    # window holding the edge would read the step as tone.
    after = window_gains(times, vin, vout, start, times[-1], length)
    if not after:
        raise FigureError("the record holds no whole window after the step")
    windows = [(begin - start, 20 * math.log10(out / in_before), offset) for begin, out, _, offset in after]

    inside = [abs(gain - gain_before) <= RECOVERY_DB for _, gain, _ in windows]
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return {
        "step_s": start,
        "step_v": height,
        "gain_before_db": gain_before,
        "windows": windows,
        "recovered_index": first if first < len(windows) else None,
        "window_s": length,
    }


def recovery(folder):
    columns = read_columns(Path(folder) / "recovery.txt", ["time", "vin", "vout"])
    result = recovery_from_columns(columns)
    windows = result["windows"]
    gain_before = result["gain_before_db"]

    print(f"step of {result['step_v'] * 1e3:.1f} mV at {result['step_s']:.4f} s, windows of {result['window_s']:.2f} s")
    print(f"{'from_step_s':>11} {'gain_db':>8} {'change_db':>9} {'vout_mean_mv':>12}")
    for begin, gain, offset in windows:
        print(f"{begin:11.2f} {gain:8.3f} {gain - gain_before:9.3f} {offset * 1e3:12.2f}")
    print(f"gain_before_step_db = {gain_before:.4f}")
    print(f"gain_first_window_db = {windows[0][1]:.4f}")
    print(f"gain_end_db = {windows[-1][1]:.4f}")
    print(f"vout_mean_end_mv = {windows[-1][2] * 1e3:.4g}")

    index = result["recovered_index"]
    run_after = windows[-1][0] + result["window_s"]
    if index is None:
        print(f"not recovered: the 10 Hz gain is {windows[-1][1]:.3f} dB at the end of the run, "
              f"{run_after:.2f} s after the step, {windows[-1][1] - gain_before:+.3f} dB from before it")
    elif len(windows) - index < CONFIRM_WINDOWS:
        print(f"not confirmed: the 10 Hz gain is back within {RECOVERY_DB:g} dB only over the last "
              f"{len(windows) - index} windows, from {windows[index][0]:.2f} s after the step")
    else:
        # The figure is the end of the first window from which every window
        # holds, an upper bound with a resolution of one window.
        print(f"recovery_s = {windows[index][0] + result['window_s']:.4g}")
    return result


# ============================================================================
# Curves
# ============================================================================
def log_interpolate(x_values, y_values, x, log_y=False):
    for (x_low, y_low), (x_high, y_high) in zip(zip(x_values, y_values), zip(x_values[1:], y_values[1:])):
        if x_low <= x <= x_high:
            share = (math.log(x) - math.log(x_low)) / (math.log(x_high) - math.log(x_low))
            if log_y:
                if y_low <= 0 or y_high <= 0:
                    raise FigureError(f"a value near {x:g} is not positive")
                return math.exp(math.log(y_low) + share * (math.log(y_high) - math.log(y_low)))
            return y_low + share * (y_high - y_low)
    raise FigureError(f"{x:g} lies outside {x_values[0]:g} to {x_values[-1]:g}")


def crossing(frequencies, gains, level, rising):
    """Frequency where the gain crosses level, interpolated in log frequency."""
    pairs = list(zip(zip(frequencies, gains), zip(frequencies[1:], gains[1:])))
    if not rising:
        peak = gains.index(max(gains))
        pairs = pairs[peak:]
    for (f_low, g_low), (f_high, g_high) in pairs:
        if rising and g_low < level <= g_high or not rising and g_low >= level > g_high:
            share = (level - g_low) / (g_high - g_low)
            return math.exp(math.log(f_low) + share * (math.log(f_high) - math.log(f_low)))
    return None


def corners(path):
    columns = read_columns(path, ["frequency", "gain_db"])
    frequencies, gains = columns["frequency"], columns["gain_db"]
    peak = max(gains)
    lower = crossing(frequencies, gains, peak - 3, rising=True)
    upper = crossing(frequencies, gains, peak - 3, rising=False)
    if lower is None or upper is None:
        raise FigureError(f"{path}: the gain does not fall 3 dB below its peak on both sides")
    return {"peak_db": peak, "gain_20hz_db": log_interpolate(frequencies, gains, 20.0),
            "f_lower_hz": lower, "f_upper_hz": upper}


def ac_curves(folder):
    results = {}
    for code in HPSEL_CODES:
        results[code] = corners(Path(folder) / f"gain_hpsel_{code}.txt")
    for code, result in results.items():
        print(f"f_lower_{code}_hz = {result['f_lower_hz']:.4g}")
    print(f"f_upper_hz = {results['00']['f_upper_hz']:.4g}")
    print(f"gain_20hz_db = {results['00']['gain_20hz_db']:.4f}")
    return results


def noise_density(folder):
    columns = read_columns(Path(folder) / "noise_density.txt", ["frequency", "inoise_spectrum"])
    densities = {}
    for frequency in NOISE_POINTS_HZ:
        density = log_interpolate(columns["frequency"], columns["inoise_spectrum"], frequency, log_y=True)
        densities[frequency] = density
        print(f"vn_in_{frequency:.0f}hz_nv_rthz = {density * 1e9:.4g}")
    return densities


# ============================================================================
# Command line
# ============================================================================
BENCHES = {
    "linearity":     linearity,
    "recovery":      recovery,
    "ac_curves":     ac_curves,
    "noise_density": noise_density,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: datasheet_figures.py {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](folder)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
