#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py   Datasheet plots from the datasheet runs
# ----------------------------------------------------------------------------

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_figures as figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES   = ("00", "01", "10", "11")
SOURCE  = "drawn macro extracted, ngspice"
MODEL_RECORD = ROOT / "build" / "records" / "noise_60s_spectrum.txt"

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


class PlotError(Exception):
    pass


# ============================================================================
# Run folders
# ============================================================================
def run_folder(runs, bench, corner):
    folder = Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run make datasheet first")
    return folder


def columns(path, names):
    try:
        return {name: np.array(values) for name, values in figures.read_columns(path, names).items()}
    except figures.FigureError as error:
        raise PlotError(str(error))


def read_model_record(path):
    """Frequency and density of the model's noise record, '#' lines skipped."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise PlotError(f"{path}: '{line[:60]}' can't be read")
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# ============================================================================
# Figure helpers
# ============================================================================
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=rows > 1)
    return figure, axes


def save(figure, path):
    # A 64-colour palette keeps every plot well under 100 kB.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path}")


# ============================================================================
# Plots
# ============================================================================
def gain_corners(runs, out, source=SOURCE):
    figure, axis = new_figure()
    for corner in CORNERS:
        data = columns(run_folder(runs, "ac_curves", corner) / "gain_hpsel_00.txt", ["frequency", "gain_db"])
        axis.semilogx(data["frequency"], data["gain_db"], label=corner)
    axis.set(xlabel="Frequency (Hz)", ylabel="Differential gain (dB)", ylim=(0, 45),
             title=f"Gain at HPSEL 00 ({source})")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out / "datasheet_gain_corners.png")


def gain_codes(runs, out, source=SOURCE):
    figure, axis = new_figure()
    folder = run_folder(runs, "ac_curves", "tt")
    for code in CODES:
        data = columns(folder / f"gain_hpsel_{code}.txt", ["frequency", "gain_db"])
        axis.semilogx(data["frequency"], data["gain_db"], label=f"HPSEL {code}")
    axis.set(xlabel="Frequency (Hz)", ylabel="Differential gain (dB)", ylim=(0, 45),
             title=f"Gain at the four HPSEL codes, tt ({source})")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out / "datasheet_gain_codes.png")


def noise(runs, out, model_record, source=SOURCE):
    figure, axis = new_figure()
    for corner in CORNERS:
        data = columns(run_folder(runs, "noise_density", corner) / "noise_density.txt",
                       ["frequency", "inoise_spectrum"])
        axis.loglog(data["frequency"], data["inoise_spectrum"] * 1e9, label=f"{corner} (.noise)")
    title = f"Input-referred noise density ({source})"
    if model_record.is_file():
        frequency, density = read_model_record(model_record)
        axis.loglog(frequency, density * 1e9, "k--", label="model, 60 s record, tt parameters")
    else:
        title += ", no model record"
        print(f"no model record at {model_record}, the noise plot goes without it")
    axis.set(xlabel="Frequency (Hz)", ylabel="Density (nV/rtHz)", title=title)
    axis.set_yticks([100, 200, 500, 1000, 2000], labels=["100", "200", "500", "1000", "2000"])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out / "datasheet_noise.png")


def tone(runs, out, source=SOURCE):
    data = columns(run_folder(runs, "tone_trace", "tt") / "tone_trace.txt",
                   ["time", "vinp", "vinn", "voutp", "voutn"])
    figure, (upper, lower) = new_figure(rows=2)
    upper.plot(data["time"], data["vinp"] * 1e3, label="INP")
    upper.plot(data["time"], data["vinn"] * 1e3, label="INN")
    upper.set(ylabel="Input (mV)", title=f"Tone transient, tt ({source})")
    lower.plot(data["time"], data["voutp"], label="OUTP")
    lower.plot(data["time"], data["voutn"], label="OUTN")
    lower.set(xlabel="Time (s)", ylabel="Output (V)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right")
    save(figure, out / "datasheet_tone.png")


def distortion(runs, out, source=SOURCE):
    figure, axis = new_figure()
    for corner in CORNERS:
        files = sorted(run_folder(runs, "linearity", corner).glob("linearity_*.txt"))
        if not files:
            raise PlotError(f"the linearity run at {corner} holds no linearity_*.txt")
        try:
            results = sorted((figures.harmonics(path) for path in files), key=lambda r: r["input_mv"])
        except figures.FigureError as error:
            raise PlotError(str(error))
        axis.loglog([r["input_mv"] for r in results], [r["hd3_pct"] for r in results], "o-", label=corner)
    axis.axhline(figures.HD3_LIMIT_PCT, color="grey", linestyle=":", label="1%")
    axis.set(xlabel="Differential input, peak (mV)", ylabel="HD3 (%)",
             title=f"Third harmonic at 10 Hz, HPSEL 00 ({source})")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out / "datasheet_hd3.png")


def recovery(runs, out, source=SOURCE):
    figure, axis = new_figure()
    for corner in CORNERS:
        try:
            data = figures.read_columns(run_folder(runs, "recovery", corner) / "recovery.txt", ["time", "vin", "vout"])
            result = figures.recovery_from_columns(data)
        except figures.FigureError as error:
            raise PlotError(str(error))
        times = [begin + result["window_s"] / 2 for begin, _, _ in result["windows"]]
        axis.plot(times, [gain for _, gain, _ in result["windows"]], ".-", label=corner)
    axis.set(xlabel="Time after the step, window centre (s)", ylabel="10 Hz gain (dB)",
             title=f"10 Hz gain after a 50 mV input step, 0.1 s windows ({source})")
    axis.set_xscale("log")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out / "datasheet_recovery.png")


# ============================================================================
# Command line
# ============================================================================
def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from build/sheet")
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--model-record", type=Path, default=MODEL_RECORD)
    parser.add_argument("--source", default=SOURCE, help="what the runs simulated, for the titles")
    options = parser.parse_args(arguments)
    if not options.out.is_dir():
        print(f"error: {options.out} is not a folder", file=sys.stderr)
        return 1
    try:
        gain_corners(options.runs, options.out, options.source)
        gain_codes(options.runs, options.out, options.source)
        noise(options.runs, options.out, options.model_record, options.source)
        tone(options.runs, options.out, options.source)
        distortion(options.runs, options.out, options.source)
        recovery(options.runs, options.out, options.source)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
