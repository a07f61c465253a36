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
TAU      = 2e-6

# The scan bench's three frames (quiet, channel 0 alone, every channel), each
# a frame and a slot, and the times at which the electrodes step
FRAMES   = [1.55e-3, 4.25e-3, 6.95e-3]
STEP_ONE = 2.15e-3
STEP_ALL = 4.85e-3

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


def record(path, frames, steps, slots=CHANNELS + 1, channels=None, drift=0.5):
    """A scan of three frames of the given slots: CH, SAMPLE and the driver's
    output, which settles to each channel's value after SEL moves and drifts
    by the given share of it after the rising edge of SAMPLE. Each frame is
    (start, first channel, values); the frames after the first go on from the
    slot after the last one scanned, and steps are (time, step of each
    electrode)."""
    scans = []
    first = 0
    for start, values in frames:
        order = channels or [(first + slot) % CHANNELS for slot in range(slots)]
        scans.append((start, order, values))
        first = (order[-1] + 1) % CHANNELS

    times = {0.0}
    for when, _ in steps:
        times.update({when - 1e-6, when, when + 1e-6})
    for start, order, _ in scans:
        times.update({start - 1e-6})
        for slot in range(len(order)):
            begin = start + slot * SLOT
            for offset in (0, EDGE, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 30e-6, TO_RISE - 1e-6, TO_RISE,
                           TO_RISE + EDGE / 2, TO_RISE + EDGE, TO_RISE + 1e-6, TO_RISE + 5e-6, SLOT - 1e-6):
                times.add(begin + offset)
        end = start + len(order) * SLOT
        times.update({end, end + EDGE, end + 5e-6})

    rows = []
    for time in sorted(times):
        drive = [0.0] * CHANNELS
        for when, sizes in steps:
            for k in range(CHANNELS):
                drive[k] += smooth(time, when, 0.0, sizes[k], 1e-6)

        # The frame that is scanned or was scanned last, and where it stands
        index = max([i for i, (start, _, _) in enumerate(scans) if time >= start] or [0])
        start, order, values = scans[index]
        end = start + len(order) * SLOT
        slot = min(max(math.floor((time - start) / SLOT), 0), len(order) - 1)
        begin = start + slot * SLOT
        channel = order[slot]
        if slot > 0:
            previous = order[slot - 1]
        elif index > 0:
            previous = scans[index - 1][1][-1]
        else:
            previous = channel

        # Lines move on a 5 ns edge at the start of each slot and hold
        # between the frames
        lines = []
        for bit in range(4):
            old = VDD * ((previous >> bit) & 1)
            new = VDD * ((channel >> bit) & 1)
            lines.append(smooth(time, begin, old, new) if time >= start else old)

        # SAMPLE rises 37.5 us into the slot and falls as the slot ends
        if start <= time < end + EDGE:
            strobe = smooth(time, begin + TO_RISE, 0.0, VDD) - smooth(time, begin + SLOT, 0.0, VDD)
        else:
            strobe = 0.0

        # Output settles from the last channel, then drifts after the sample
        target = values[channel]
        if time < start:
            vout = values[previous]
        else:
            old = values[previous]
            vout = target + (old - target) * math.exp(-(time - begin) / TAU)
            vout += drift * target * smooth(time, begin + TO_RISE + EDGE, 0.0, 1.0, SLOT - TO_RISE - EDGE)
        rows.append([time, VDD, strobe] + lines + [vout] + drive)

    with open(path, "w") as handle:
        handle.write(" " + "".join(name.ljust(18) for name in COLUMNS) + "\n")
        for row in rows:
            handle.write(" " + "".join(f"{value: .10e}".ljust(18) for value in row) + "\n")


def scan_set(folder, gains=GAINS, crosstalk=CROSSTALK, slots=CHANNELS + 1, channels=None, alone=(0,)):
    """The scan bench's record: a quiet frame, a frame with the channels in
    alone stepped (channel 0 alone in the bench), and a frame with every
    electrode stepped."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first = [STEPS[k] if k in alone else 0.0 for k in range(CHANNELS)]
    rest = [0.0 if k in alone else STEPS[k] for k in range(CHANNELS)]
    own = gains[0] * STEPS[0]
    single = [LEVELS[k] + (gains[k] * STEPS[k] if k in alone else crosstalk.get(k, 0.0) * own)
              for k in range(CHANNELS)]
    every = [single[k] + (0.0 if k in alone else gains[k] * STEPS[k]) for k in range(CHANNELS)]
    frames = [(FRAMES[0], LEVELS), (FRAMES[1], single), (FRAMES[2], every)]
    record(folder / "scan_record.txt", frames, [(STEP_ONE, first), (STEP_ALL, rest)], slots, channels)
    # ngspice's closing 'rusage time' line, from which the bench reads its CPU time
    (folder / "run.log").write_text("Total analysis time (seconds) = 1234.5\n")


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

    # Two channels stepped in the frame meant for one alone
    scan_set(folder / "two_alone", alone=(0, 3))


if __name__ == "__main__":
    main(sys.argv[1])
