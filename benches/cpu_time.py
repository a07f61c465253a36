#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_time.py   CPU time of an ngspice run from its log
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

# ngspice's "rusage time" counts the CPU time of every analysis of the
# circuit loaded so far, so a circuit's last line is its whole time. A deck
# that loads a circuit again (reset or source, each announced by a line
# "Circuit: <title>") starts the count again, so the run's time is the sum
# of each circuit's last line.
LINE = re.compile(r"^Total analysis time \(seconds\) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
CIRCUIT = re.compile(r"^Circuit: .*$", re.MULTILINE)


class TimeError(Exception):
    pass


def cpu_seconds(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimeError(f"{path} can't be read: {error.strerror}")
    circuits = [LINE.findall(part) for part in CIRCUIT.split(text)]
    lasts = [float(values[-1]) for values in circuits if values]
    if not lasts:
        raise TimeError(f"{path} holds no 'Total analysis time' line; the deck must run 'rusage time'")
    for value in lasts:
        if value <= 0.0:
            raise TimeError(f"{path} gives an analysis time of {value} s")
    return sum(lasts)


def main():
    if len(sys.argv) > 2:
        print("usage: cpu_time.py [RUN_LOG]", file=sys.stderr)
        return 2
    if len(sys.argv) == 2:
        path = sys.argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("cpu_time: give RUN_LOG or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    try:
        seconds = cpu_seconds(path)
    except TimeError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
