#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_datasheet_cases.py   Small wrdata cases for the datasheet figures
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

HEADER_TRAN  = " time              vin               vout\n"
HEADER_AC    = " frequency         gain_db           phase_deg\n"
HEADER_NOISE = " frequency         inoise_spectrum   onoise_spectrum\n"


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header)
        for row in rows:
            handle.write(" " + "  ".join(f"{value: .10e}" for value in row) + "\n")


# ============================================================================
# Linearity
# ============================================================================
def tone(amplitude_mv, hd2_pct, hd3_pct, gain=100.0, start=0.3, stop=0.5, step=1e-4):
    """A 10 Hz input and an output with the given harmonics and a slow drift."""
    rows = []
    count = round((stop - start) / step)
    for index in range(count + 1):
        time = start + index * step
        phase = 2 * math.pi * 10 * time
        vin = amplitude_mv * 1e-3 * math.sin(phase)
        fundamental = gain * amplitude_mv * 1e-3
        vout = (fundamental * math.sin(phase)
                + fundamental * hd2_pct / 100 * math.cos(2 * phase)
                - fundamental * hd3_pct / 100 * math.sin(3 * phase + 0.4)
                + 2e-3 + 5e-3 * (time - start))
        rows.append((time, vin, vout))
    return rows


# HD3 rises as the square of the amplitude, from 0.25% at 1 mV, so the 1%
# point lies at exactly 2 mV.
LINEARITY = [(1, 0.05, 0.25), (3, 0.2, 2.25), (10, 0.4, 25.0)]


# ============================================================================
# Recovery
# ============================================================================
def recovery(step_v, gain_db_after, start=0.2, stop=2.0, step_s=0.6, step=2e-4):
    """1 mV tone at 40 dB, a step at step_s with a 1 ms edge, and a gain that
    returns by 0.1 s windows as listed, with a decaying output offset."""
    rows = []
    count = round((stop - start) / step)
    for index in range(count + 1):
        time = start + index * step
        phase = 2 * math.pi * 10 * time
        edge = min(max((time - step_s) / 1e-3, 0.0), 1.0)
        vin = 1e-3 * math.sin(phase) + step_v * edge
        gain_db = 40.0
        if time >= step_s:
            window = int((time - step_s) / 0.1 + 1e-9)
            gain_db = gain_db_after[window] if window < len(gain_db_after) else 40.0
        offset = 0.0 if time < step_s else 0.3 * math.copysign(1, step_v) * math.exp(-(time - step_s) / 1.2)
        vout = 10 ** (gain_db / 20) * 1e-3 * math.sin(phase) + offset
        rows.append((time, vin, vout))
    return rows


# Window gains after the step, dB: back within 1 dB from the third window on
RECOVERING = [20.0, 38.5, 39.5]
# Back in the second window, out again in the third, back from the fourth on
RELAPSE = [20.0, 39.5, 38.5, 39.5]
# Never back: 37 dB to the end of the run
STUCK = [20.0] + [37.0] * 20


# ============================================================================
# Curves
# ============================================================================
def band_pass(f_lower, f_upper, gain=100.0):
    """First-order high and low pass, 40 points a decade from 0.01 Hz to 100 kHz."""
    rows = []
    for index in range(7 * 40 + 1):
        frequency = 0.01 * 10 ** (index / 40)
        high = complex(0, frequency / f_lower) / complex(1, frequency / f_lower)
        low = 1 / complex(1, frequency / f_upper)
        response = gain * high * low
        rows.append((frequency, 20 * math.log10(abs(response)), math.degrees(math.atan2(response.imag, response.real))))
    return rows


# Input density of 1 uV/rtHz at 1 Hz falling as 1/sqrt(f), 20 points a decade
def noise():
    rows = []
    for index in range(3 * 20 + 1):
        frequency = 10 ** (index / 20)
        rows.append((frequency, 1e-6 / math.sqrt(frequency), 1e-4 / math.sqrt(frequency)))
    return rows


F_LOWER = {"00": 0.2, "01": 0.8, "10": 3.2, "11": 12.8}
F_UPPER = 400.0


def main(folder):
    folder = Path(folder)
    for sub in ("linearity_cases", "ac_cases", "noise_cases"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    for amplitude, hd2, hd3 in LINEARITY:
        write(folder / f"linearity_cases/linearity_{amplitude}.txt", HEADER_TRAN, tone(amplitude, hd2, hd3))
    write(folder / "recovery_rising.txt", HEADER_TRAN, recovery(0.05, RECOVERING))
    write(folder / "recovery_falling.txt", HEADER_TRAN, recovery(-0.05, RECOVERING))
    write(folder / "recovery_relapse.txt", HEADER_TRAN, recovery(0.05, RELAPSE))
    write(folder / "recovery_stuck.txt", HEADER_TRAN, recovery(0.05, STUCK))
    for code, f_lower in F_LOWER.items():
        write(folder / f"ac_cases/gain_hpsel_{code}.txt", HEADER_AC, band_pass(f_lower, F_UPPER))
    write(folder / "noise_cases/noise_density.txt", HEADER_NOISE, noise())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
