#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_symbol.py   Pin order of an xschem symbol against its subcircuit
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NET_SUFFIX = "_NET"
TIMEOUT_S = 120


class SymbolError(Exception):
    pass


# ============================================================================
# Subcircuit ports
# ============================================================================
def subckt_ports(spice, name):
    """Ports of .subckt NAME, continuation lines included."""
    spice = Path(spice)
    if not spice.is_file():
        raise SymbolError(f"{spice} is missing")
    lines = spice.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not ports:
                raise SymbolError(f"{spice}: .subckt {name} has no ports")
            return ports
    raise SymbolError(f"{spice} holds no .subckt {name}")


# ============================================================================
# Pins as the symbol names them
# ============================================================================
PIN_BOX = re.compile(r"^B\s+5\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(?P<attributes>[^}]*)\}")
PIN_NAME = re.compile(r"(?:^|\s)name=(\S+)")


def symbol_pins(symbol):
    """Names of the pin boxes (layer 5) in the order that @pinlist takes them."""
    symbol = Path(symbol)
    if not symbol.is_file():
        raise SymbolError(f"{symbol} is missing")
    names = []
    for line in symbol.read_text(errors="replace").splitlines():
        match = PIN_BOX.match(line)
        if match:
            name = PIN_NAME.search(match["attributes"])
            if not name:
                raise SymbolError(f"{symbol}: a pin has no name: '{line.strip()[:60]}'")
            names.append(name.group(1))
    return names


# ============================================================================
# Netlist of the one-instance schematic
# ============================================================================
def netlist(schematic, library):
    """SPICE netlist that xschem writes in batch for SCHEMATIC, symbols from LIBRARY.

    The pin symbols come from xschem's own device library."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise SymbolError(f"{schematic} is missing")
    path = f"{Path(library).resolve()}:$XSCHEM_SHAREDIR/xschem_library/devices"
    with tempfile.TemporaryDirectory() as folder:
        command = ["xschem", "-q", "-x", "-n", "-s", "-r", "--rcfile", "/dev/null",
                   "--tcl", f'set XSCHEM_LIBRARY_PATH "{path}"',
                   "-o", folder, "-N", "instance.spice", str(schematic.resolve())]
        try:
            result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                    timeout=TIMEOUT_S, cwd=folder)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SymbolError(f"xschem did not run: {error}") from None
        output = result.stdout + result.stderr
        complaints = [line for line in output.splitlines() if re.search(r"not found|error", line, re.IGNORECASE)]
        if result.returncode != 0 or complaints:
            raise SymbolError(f"xschem exited with {result.returncode} on {schematic.name}: "
                              f"{'; '.join(complaints[:3]) or output.strip()[-200:]}")
        written = Path(folder) / "instance.spice"
        if not written.is_file():
            raise SymbolError(f"xschem wrote no netlist of {schematic.name}")
        return written.read_text()


def instance(text, name):
    """Nodes and model of instance NAME in a netlist."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise SymbolError(f"the netlist holds {len(found)} lines for instance {name}, not one")
    words = found[0]
    if len(words) < 3:
        raise SymbolError(f"instance {name} has no nodes: '{' '.join(words)}'")
    return words[1:-1], words[-1]


# ============================================================================
# Check
# ============================================================================
def check(schematic, library, spice, cell, name="x1"):
    """Each pin of the symbol must reach the net named after the port in its place."""
    ports = subckt_ports(spice, cell)
    pins = symbol_pins(Path(library) / f"{cell}.sym")
    if pins != ports:
        raise SymbolError(f"the symbol's pins are {' '.join(pins)}, where {Path(spice).name} "
                          f"gives {' '.join(ports)}")
    nodes, model = instance(netlist(schematic, library), name)
    if model != cell:
        raise SymbolError(f"instance {name} names {model}, not {cell}")
    expected = [port + NET_SUFFIX for port in ports]
    if nodes != expected:
        raise SymbolError(f"instance {name} reaches {' '.join(nodes)}, where the port order of "
                          f"{Path(spice).name} gives {' '.join(expected)}")
    return ports


def main(arguments):
    parser = argparse.ArgumentParser(description="Netlist a one-instance schematic and compare its pins")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("library", type=Path, help="folder holding the symbol")
    parser.add_argument("spice", type=Path, help="netlist holding the subcircuit")
    parser.add_argument("cell")
    options = parser.parse_args(arguments)
    try:
        ports = check(options.schematic, options.library, options.spice, options.cell)
    except SymbolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{options.cell}: the symbol's pins follow the port order {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
