#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# array_samples.py   Channel gains and crosstalk from the ADC driver's samples
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cpu_time import TimeError, cpu_seconds  # noqa: E402

CHANNELS     = 10
LINES        = ("line0", "line1", "line2", "line3")
DRIVES       = tuple(f"drive{channel}" for channel in range(CHANNELS))
COLUMNS      = ("time", "supply", "strobe") + LINES + ("vout",) + DRIVES
LOGIC_LOW    = 0.2
LOGIC_HIGH   = 0.8
STEP_SHARE   = 1e-3

RECORD       = "scan_record.txt"

# The bench scans three frames with the clock stopped between them; a gap
# between two rises of SAMPLE longer than this parts them.
BURST_GAP_S  = 200e-6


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

    return found


def bursts(found, source="the record"):
    """The samples cut into the scanned frames, each in scan order and
    holding every channel. Only the first starts from reset, on channel 0."""
    groups = [[found[0]]]
    for sample in found[1:]:
        if sample["time"] - groups[-1][-1]["time"] > BURST_GAP_S:
            groups.append([])
        groups[-1].append(sample)

    for number, group in enumerate(groups, 1):
        channels = [sample["channel"] for sample in group]
        if number == 1 and channels[0] != 0:
            raise SampleError(f"{source}: the first sample reads CH {channels[0]}, not 0")
        for previous, current, sample in zip(channels, channels[1:], group[1:]):
            if current != (previous + 1) % CHANNELS:
                raise SampleError(f"{source}: the sample at {sample['time'] * 1e3:.5f} ms reads CH {current} "
                                  f"after {previous}, out of scan order")
        missing = sorted(set(range(CHANNELS)) - set(channels))
        if missing:
            raise SampleError(f"{source}: channel {', '.join(map(str, missing))} has no sample in frame {number}")
    return groups


def stepped_channels(group, largest):
    """Channels whose electrode is away from its rest over the whole frame."""
    result = []
    for channel in range(CHANNELS):
        levels = [abs(sample["drives"][channel]) for sample in group]
        if min(levels) > STEP_SHARE * largest:
            result.append(channel)
        elif max(levels) > STEP_SHARE * largest:
            raise SampleError(f"channel {channel}'s electrode steps inside the frame from "
                              f"{group[0]['time'] * 1e3:.4f} ms")
    return result


def phases(groups, source="the record"):
    """The quiet frame, the frame with one channel stepped alone and the frame
    with every channel stepped, in that order."""
    if len(groups) != 3:
        raise SampleError(f"{source} holds {len(groups)} scanned frames, not 3 (quiet, one alone, every channel)")
    largest = max(abs(value) for group in groups for sample in group for value in sample["drives"])
    if largest == 0:
        raise SampleError(f"no electrode is stepped in {source}")
    quiet, alone, stepped = groups
    if stepped_channels(quiet, largest):
        raise SampleError(f"{source}: the first frame is not quiet")
    single = stepped_channels(alone, largest)
    if len(single) != 1:
        raise SampleError(f"{source}: the second frame steps channels {', '.join(map(str, single)) or 'none'}, "
                          f"not one alone")
    if stepped_channels(stepped, largest) != list(range(CHANNELS)):
        raise SampleError(f"{source}: the third frame does not step every channel")
    return quiet, alone, stepped, single[0]


def means(group):
    """Mean output and drives of each channel's samples in a frame."""
    result = {}
    for channel in range(CHANNELS):
        own = [sample for sample in group if sample["channel"] == channel]
        result[channel] = (sum(sample["vout"] for sample in own) / len(own),
                           [sum(sample["drives"][k] for sample in own) / len(own) for k in range(CHANNELS)])
    return result


# ============================================================================
# Figures
# ============================================================================
def gains(quiet, alone, stepped, aggressor):
    """Gain of every channel from each of its samples in the first frame
    scanned after its step, over that step. The level it is taken from is the
    channel's mean in the frame before, where its electrode was at rest."""
    result = {}
    frames = ((alone, quiet, [aggressor]),
              (stepped, alone, [k for k in range(CHANNELS) if k != aggressor]))
    for group, before, channels in frames:
        base = means(before)
        for sample in group:
            channel = sample["channel"]
            if channel not in channels:
                continue
            level, drives = base[channel]
            step = sample["drives"][channel] - drives[channel]
            gain = (sample["vout"] - level) / step
            if gain <= 0:
                raise SampleError(f"channel {channel} has a gain of {gain:.4g}: its sample moved against its step")
            result.setdefault(channel, []).append(20 * math.log10(gain))
    return result


def crosstalk(quiet, alone, aggressor):
    """Largest change of an unstepped channel's sample over the stepped
    channel's mean change, from the quiet frame to the frame with one alone."""
    base = means(quiet)
    changes = {}
    for sample in alone:
        changes.setdefault(sample["channel"], []).append(sample["vout"] - base[sample["channel"]][0])
    own = sum(changes[aggressor]) / len(changes[aggressor])
    if own == 0:
        raise SampleError(f"channel {aggressor}'s samples do not move with its step")
    victim, change = max(((k, max(abs(value) for value in values)) for k, values in changes.items() if k != aggressor),
                         key=lambda item: item[1])
    return victim, 20 * math.log10(max(change / abs(own), 1e-12))


def figures(folder):
    folder = Path(folder)
    found = samples(read_columns(folder / RECORD), RECORD)
    quiet, alone, stepped, aggressor = phases(bursts(found, RECORD), RECORD)

    channel_gains = gains(quiet, alone, stepped, aggressor)
    weakest = min(channel_gains, key=lambda k: min(channel_gains[k]))
    strongest = max(channel_gains, key=lambda k: max(channel_gains[k]))
    victim, mux_db = crosstalk(quiet, alone, aggressor)

    for name, group in (("quiet", quiet), ("alone", alone), ("stepped", stepped)):
        print(f"{name} frame: {len(group)} samples from {group[0]['time'] * 1e3:.4f} to "
              f"{group[-1]['time'] * 1e3:.4f} ms")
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
        print(f"cpu_s = {cpu_seconds(os.path.join(folder, 'run.log')):.3f}")
    except (SampleError, TimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
