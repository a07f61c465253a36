#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_array_cases.py   Small scan records for the array's sample measurement
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

CHANNELS = 10
VDD      = 1.2
EDGE     = 5e-9
SLOT     = 50e-6
TO_RISE  = 37.5e-6
SCAN     = 2.3e-3 + 6.25e-6 + 2 * 12.5e-6
STEP_AT  = 0.2e-3
TAU      = 2e-6

# Steps of the scan bench, gains and output levels with no step
STEPS   = [0.30e-3, -0.38e-3, 0.46e-3, -0.54e-3, 0.62e-3, -0.70e-3, 0.78e-3, -0.86e-3, 0.94e-3, -1.00e-3]
GAINS   = [100.0, 95.0, 102.0, 98.0, 105.0, 99.0, 101.0, 97.0, 103.0, 100.0]
LEVELS  = [(k - 4.5) * 1.5e-3 for k in range(CHANNELS)]

# Change of each unstepped channel's sample over channel 0's when it steps
# alone: -60 dB on the channel after it, -70 dB on channel 5
CROSSTALK = {1: 1e-3, 5: -10 ** -3.5}

COLUMNS = ["time", "supply", "strobe", "line0", "line1", "line2", "line3", "vout"] + \
          [f"drive{k}" for k in range(CHANNELS)]


def smooth(time, start, before, after, width=EDGE):
    """A ramp of the given width from before to after, starting at start."""
    share = min(max((time - start) / width, 0.0), 1.0)
    return before + share * (after - before)


def record(path, drives, values, slots=CHANNELS + 1, channels=None, drift=0.5):
    """A scan of the given slots: CH, SAMPLE and the driver's output, which
    settles to each channel's value after SEL moves and drifts by the given
    share of it after the rising edge of SAMPLE."""
    channels = channels or [slot % CHANNELS for slot in range(slots)]
    times = {0.0, STEP_AT - 1e-6, STEP_AT, STEP_AT + 1e-6, 1e-3, SCAN - 1e-6}
    for slot in range(len(channels)):
        start = SCAN + slot * SLOT
        for offset in (0, EDGE, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 30e-6, TO_RISE - 1e-6, TO_RISE,
                       TO_RISE + EDGE / 2, TO_RISE + EDGE, TO_RISE + 1e-6, TO_RISE + 5e-6, SLOT - 1e-6):
            times.add(start + offset)
    end = SCAN + len(channels) * SLOT
    times.update({end, end + EDGE, end + 5e-6})

    rows = []
    for time in sorted(times):
        drive = [smooth(time, STEP_AT, 0.0, step, 1e-6) for step in drives]
        slot = min(max(math.floor((time - SCAN) / SLOT), 0), len(channels) - 1)
        start = SCAN + slot * SLOT
        channel = channels[slot]
        previous = channels[slot - 1] if slot > 0 else channel

        # Lines move on a 5 ns edge at the start of each slot
        lines = []
        for bit in range(4):
            old = VDD * ((previous >> bit) & 1)
            new = VDD * ((channel >> bit) & 1)
            lines.append(smooth(time, start, old, new) if time >= SCAN else VDD * ((channels[0] >> bit) & 1))

        # SAMPLE rises 37.5 us into the slot and falls as the slot ends
        if SCAN <= time < end + EDGE:
            strobe = smooth(time, start + TO_RISE, 0.0, VDD) - smooth(time, start + SLOT, 0.0, VDD)
        else:
            strobe = 0.0

        # Output settles from the last channel, then drifts after the sample
        target = values[channel]
        if time < SCAN:
            vout = values[channels[0]]
        else:
            old = values[previous]
            vout = target + (old - target) * math.exp(-(time - start) / TAU)
            vout += drift * target * smooth(time, start + TO_RISE + EDGE, 0.0, 1.0, SLOT - TO_RISE - EDGE)
        rows.append([time, VDD, strobe] + lines + [vout] + drive)

    with open(path, "w") as handle:
        handle.write(" " + "".join(name.ljust(18) for name in COLUMNS) + "\n")
        for row in rows:
            handle.write(" " + "".join(f"{value: .10e}".ljust(18) for value in row) + "\n")


def scan_set(folder, gains=GAINS, crosstalk=CROSSTALK, slots=CHANNELS + 1, channels=None):
    """The three runs of the scan bench: every electrode stepped, channel 0
    stepped alone, and no step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stepped = [LEVELS[k] + gains[k] * STEPS[k] for k in range(CHANNELS)]
    own = gains[0] * STEPS[0]
    alone = [LEVELS[k] + (own if k == 0 else crosstalk.get(k, 0.0) * own) for k in range(CHANNELS)]
    alone_steps = [STEPS[0]] + [0.0] * (CHANNELS - 1)
    record(folder / "scan_stepped.txt", STEPS, stepped, slots, channels)
    record(folder / "scan_alone.txt", alone_steps, alone, slots, channels)
    record(folder / "scan_quiet.txt", [0.0] * CHANNELS, LEVELS, slots, channels)


def main(folder):
    folder = Path(folder)
    scan_set(folder / "known")

    # Weakest and strongest channels swapped, and the crosstalk victims too
    swapped = list(GAINS)
    swapped[1], swapped[4] = swapped[4], swapped[1]
    scan_set(folder / "swapped", gains=swapped, crosstalk={1: -10 ** -3.5, 5: 1e-3})

    # Channel 3 inverted
    inverted = list(GAINS)
    inverted[3] = -inverted[3]
    scan_set(folder / "inverted", gains=inverted)

    # Nine slots only, and a slot that reads the wrong channel
    scan_set(folder / "short", slots=CHANNELS - 1)
    scan_set(folder / "skipped", channels=[0, 1, 2, 4, 5, 6, 7, 8, 9, 0, 1])


if __name__ == "__main__":
    main(sys.argv[1])
