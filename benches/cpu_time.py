#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_time.py   CPU time of an ngspice run from its log
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

# ngspice's "rusage time" counts the CPU time of every analysis so far, so
# the last line is the whole run.
LINE = re.compile(r"^Total analysis time \(seconds\) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")


class TimeError(Exception):
    pass


def cpu_seconds(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimeError(f"{path} can't be read: {error.strerror}")
    values = [float(match.group(1)) for match in map(LINE.match, text.splitlines()) if match]
    if not values:
        raise TimeError(f"{path} holds no 'Total analysis time' line; the deck must run 'rusage time'")
    if values[-1] <= 0.0:
        raise TimeError(f"{path} gives an analysis time of {values[-1]} s")
    return values[-1]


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
