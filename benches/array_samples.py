#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# array_samples.py   Channel gains and crosstalk from the ADC driver's samples
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

CHANNELS     = 10
LINES        = ("line0", "line1", "line2", "line3")
DRIVES       = tuple(f"drive{channel}" for channel in range(CHANNELS))
COLUMNS      = ("time", "supply", "strobe") + LINES + ("vout",) + DRIVES
LOGIC_LOW    = 0.2
LOGIC_HIGH   = 0.8
STEP_SHARE   = 1e-3
TIME_MATCH_S = 1e-6

STEPPED = "scan_stepped.txt"
ALONE   = "scan_alone.txt"
QUIET   = "scan_quiet.txt"


class SampleError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def read_columns(path, names=COLUMNS):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SampleError(f"{path} is empty")
    header = lines[0]
    for name in names:
        if name not in header:
            raise SampleError(f"{path} has no column {name} (header: {' '.join(header)[:80]})")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SampleError(f"{path}, line {number} can't be read: '{' '.join(fields)[:80]}'")
        if len(values) != len(header):
            raise SampleError(f"{path}, line {number} has {len(values)} fields, not {len(header)}")
        if not all(math.isfinite(value) for value in values):
            raise SampleError(f"{path}, line {number} holds a value that is not finite")
        for name in names:
            columns[name].append(values[header.index(name)])
    if len(columns["time"]) < 4:
        raise SampleError(f"{path} holds {len(columns['time'])} rows, too few")
    times = columns["time"]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise SampleError(f"{path}: time does not rise on every row")
    return columns


# ============================================================================
# Samples at the rising edges of SAMPLE
# ============================================================================
def at(columns, name, index, share):
    values = columns[name]
    return values[index - 1] + share * (values[index] - values[index - 1])


def decode(columns, index, share, time):
    """Channel number from the four CH lines, each at a clean logic level."""
    supply = at(columns, "supply", index, share)
    channel = 0
    for bit, name in enumerate(LINES):
        level = at(columns, name, index, share) / supply
        if LOGIC_LOW < level < LOGIC_HIGH:
            raise SampleError(f"CH{bit} is at {level * supply:.3f} V, no logic level, at the SAMPLE rise at {time * 1e3:.5f} ms")
        if level >= LOGIC_HIGH:
            channel |= 1 << bit
    return channel


def samples(columns, source="the record"):
    """One sample at each rising edge of SAMPLE: time, channel, output and drives."""
    found = []
    strobe = columns["strobe"]
    supply = columns["supply"]
    for index in range(1, len(strobe)):
        before = strobe[index - 1] - supply[index - 1] / 2
        after = strobe[index] - supply[index] / 2
        if before < 0 <= after:
            share = -before / (after - before)
            time = at(columns, "time", index, share)
            found.append({
                "time": time,
                "channel": decode(columns, index, share, time),
                "vout": at(columns, "vout", index, share),
                "drives": [at(columns, name, index, share) for name in DRIVES],
            })
    if not found:
        raise SampleError(f"{source} holds no rising edge of SAMPLE")

    # Scan order
    channels = [sample["channel"] for sample in found]
    if channels[0] != 0:
        raise SampleError(f"{source}: the first sample reads CH {channels[0]}, not 0")
    for position, (previous, current) in enumerate(zip(channels, channels[1:]), 2):
        if current != (previous + 1) % CHANNELS:
            raise SampleError(f"{source}: sample {position} reads CH {current} after {previous}, out of scan order")
    missing = sorted(set(range(CHANNELS)) - set(channels))
    if missing:
        raise SampleError(f"{source}: channel {', '.join(map(str, missing))} has no sample")
    return found


def paired(run, quiet, run_name, quiet_name):
    """Samples of a run beside the quiet run's samples of the same slots."""
    if len(run) != len(quiet):
        raise SampleError(f"{run_name} holds {len(run)} samples and {quiet_name} {len(quiet)}")
    for sample, base in zip(run, quiet):
        if sample["channel"] != base["channel"] or abs(sample["time"] - base["time"]) > TIME_MATCH_S:
            raise SampleError(f"the sample at {sample['time'] * 1e3:.5f} ms of {run_name} has no match in {quiet_name}")
    return list(zip(run, quiet))


# ============================================================================
# Figures
# ============================================================================
def gains(stepped, quiet):
    """Gain of every channel from each of its samples, over its own step."""
    result = {}
    for sample, base in paired(stepped, quiet, STEPPED, QUIET):
        channel = sample["channel"]
        step = sample["drives"][channel] - base["drives"][channel]
        if step == 0:
            raise SampleError(f"channel {channel} is not stepped")
        gain = (sample["vout"] - base["vout"]) / step
        if gain <= 0:
            raise SampleError(f"channel {channel} has a gain of {gain:.4g}: its sample moved against its step")
        result.setdefault(channel, []).append(20 * math.log10(gain))
    return result


def crosstalk(alone, quiet):
    """Largest change of an unstepped channel's sample over the stepped channel's."""
    pairs = paired(alone, quiet, ALONE, QUIET)
    steps = [max(abs(sample["drives"][k] - base["drives"][k]) for sample, base in pairs) for k in range(CHANNELS)]
    largest = max(steps)
    if largest == 0:
        raise SampleError(f"no electrode is stepped in {ALONE}")
    stepped = [k for k in range(CHANNELS) if steps[k] > STEP_SHARE * largest]
    if len(stepped) != 1:
        raise SampleError(f"{ALONE} steps channels {', '.join(map(str, stepped))}, not one alone")
    aggressor = stepped[0]

    changes = {}
    for sample, base in pairs:
        changes.setdefault(sample["channel"], []).append(sample["vout"] - base["vout"])
    own = sum(changes[aggressor]) / len(changes[aggressor])
    if own == 0:
        raise SampleError(f"channel {aggressor}'s samples do not move with its step")
    victim, change = max(((k, max(abs(value) for value in values)) for k, values in changes.items() if k != aggressor),
                         key=lambda item: item[1])
    return aggressor, victim, 20 * math.log10(max(change / abs(own), 1e-12))


def figures(folder):
    folder = Path(folder)
    stepped = samples(read_columns(folder / STEPPED), STEPPED)
    alone = samples(read_columns(folder / ALONE), ALONE)
    quiet = samples(read_columns(folder / QUIET), QUIET)

    channel_gains = gains(stepped, quiet)
    weakest = min(channel_gains, key=lambda k: min(channel_gains[k]))
    strongest = max(channel_gains, key=lambda k: max(channel_gains[k]))
    aggressor, victim, mux_db = crosstalk(alone, quiet)

    print(f"{len(stepped)} samples from {stepped[0]['time'] * 1e3:.4f} to {stepped[-1]['time'] * 1e3:.4f} ms")
    for channel in sorted(channel_gains):
        values = ", ".join(f"{value:.4f}" for value in channel_gains[channel])
        print(f"channel {channel}: gain {values} dB")
    print(f"weakest channel {weakest}, strongest channel {strongest}")
    print(f"largest crosstalk from channel {aggressor} on channel {victim}")
    print(f"gain_min_db = {min(channel_gains[weakest]):.5g}")
    print(f"gain_max_db = {max(channel_gains[strongest]):.5g}")
    print(f"mux_crosstalk_db = {mux_db:.4g}")
    return {
        "gains": channel_gains,
        "weakest": weakest,
        "strongest": strongest,
        "aggressor": aggressor,
        "victim": victim,
        "mux_crosstalk_db": mux_db,
    }


# ============================================================================
# Command line
# ============================================================================
def main(arguments):
    if len(arguments) > 1:
        print("usage: array_samples.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures(folder)
    except SampleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
