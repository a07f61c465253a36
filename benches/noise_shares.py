#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_shares.py   Input noise of the noise bench by device group
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

# Group, pattern on the source name after inoise_total_
GROUPS = [
    ("input pair bottom", r"^n\.xdut\.xota\.xin[pn]_b\."),
    ("input pair top",    r"^n\.xdut\.xota\.xin[pn]_t\."),
    ("loads",             r"^n\.xdut\.xota\.xld[pn]_[bt]\."),
    ("CMFB",              r"^n\.xdut\.(xcmfb|xota\.xdio_[bt])\."),
    ("pseudo-resistors",  r"^n\.xdut\.xpr\."),
    ("bias",              r"^n\.xdut\.(xbias|xota\.xtail_[bt])\."),
    ("source resistors",  r"^r[sp][pn]$"),
    ("MIM series",        r"^r\.xdut\..*\.r1$"),
]
OTHER = "other"

# The non-flicker part is the source total less its flicker part, because the
# PSP channel-noise part (_idid) integrates to nonsense. PSP also prints its
# flicker part twice, the first time as zero, so repeats are added in power.
FLICKER_PARTS = {"flicker", "1overf"}
ADD_UP_TOLERANCE = 0.01

LINE = re.compile(r"^(\S+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


class SharesError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def read_vectors(path):
    if not path.is_file():
        raise SharesError(f"{path} is missing")
    vectors = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SharesError(f"{path}, line {number} can't be read: '{line.strip()[:80]}'")
        vectors.append((match.group(1), float(match.group(2))))
    if not vectors:
        raise SharesError(f"{path} holds no vectors")
    return vectors


def split_sources(vectors):
    """Total, and per source its squared total and squared flicker part (V^2)."""
    totals = [value for name, value in vectors if name == "inoise_total"]
    if len(totals) != 1:
        raise SharesError(f"inoise_total appears {len(totals)} times, once is needed")

    entries = [(name[len("inoise_total_"):], value) for name, value in vectors
               if name.startswith("inoise_total_")]
    names = {name for name, _ in entries}

    sources = {}
    flicker = {}
    for name, value in entries:
        base, part = base_and_part(name, names)
        if part is None:
            sources[name] = sources.get(name, 0.0) + value * value
        elif part in FLICKER_PARTS:
            flicker[base] = flicker.get(base, 0.0) + value * value
    if not sources:
        raise SharesError("no inoise_total_ source vectors")
    return totals[0], {name: (power, flicker.get(name, 0.0)) for name, power in sources.items()}


def base_and_part(name, names):
    """('rsp', 'thermal') for rsp_thermal when rsp is itself a vector."""
    head = name
    while "_" in head:
        head, tail = head.rsplit("_", 1)
        if "." in tail:
            break
        if head in names:
            return head, name[len(head) + 1:]
    return name, None


# ============================================================================
# Grouping
# ============================================================================
def group_of(name):
    for group, pattern in GROUPS:
        if re.search(pattern, name):
            return group
    return OTHER


def shares(path):
    total, sources = split_sources(read_vectors(path))

    groups = {group: [0, 0.0, 0.0] for group, _ in GROUPS + [(OTHER, None)]}
    for name, (power, flicker) in sources.items():
        entry = groups[group_of(name)]
        entry[0] += 1
        entry[1] += power
        entry[2] += flicker

    added = math.sqrt(sum(entry[1] for entry in groups.values()))
    if total <= 0 or abs(added - total) > ADD_UP_TOLERANCE * total:
        raise SharesError(f"the sources add up to {added * 1e6:.4f} uVrms, not inoise_total = {total * 1e6:.4f} uVrms")
    return total, added, groups


# ============================================================================
# Report
# ============================================================================
def report(path):
    total, added, groups = shares(path)

    print(f"Input-referred noise over the bench band by device group ({path})")
    print(f"{'group':<20} {'sources':>7} {'total_uvrms':>12} {'flicker_uvrms':>14} "
          f"{'nonflicker_uvrms':>17} {'share_pct':>10}")
    empty = []
    for group, (count, power, flicker) in groups.items():
        if count == 0:
            if group != OTHER:
                print(f"{group:<20} {count:>7}  no source")
                empty.append(group)
            continue
        rest = math.sqrt(max(0.0, power - flicker))
        print(f"{group:<20} {count:>7} {math.sqrt(power) * 1e6:>12.4g} {math.sqrt(flicker) * 1e6:>14.4g} "
              f"{rest * 1e6:>17.4g} {100 * power / total ** 2:>10.2f}")
        if group != OTHER and power == 0:
            empty.append(group)
    count = sum(entry[0] for entry in groups.values())
    print(f"{'sum of sources':<20} {count:>7} {added * 1e6:>12.4f}")
    print(f"{'inoise_total':<20} {'':>7} {total * 1e6:>12.4f}")

    if empty:
        raise SharesError(f"no noise in group {', '.join(empty)}: the source names do not match the schematic")


def main(arguments):
    if len(arguments) != 1:
        print("usage: noise_shares.py NOISE_SHARES_TXT", file=sys.stderr)
        return 2
    try:
        report(Path(arguments[0]))
    except SharesError as error:
        print(f"ERROR  {error}")
        print("NOISE SHARES FAIL")
        return 1
    print("NOISE SHARES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
