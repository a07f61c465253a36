#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py   Gate netlist from Yosys to a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")

# Output pin names of the sg13g2 cells. The kit's SPICE gives no directions.
OUTPUTS = {"Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO", "GCLK"}


class NetlistError(Exception):
    pass


# ============================================================================
# Standard-cell SPICE
# ============================================================================
def read_cells(path):
    """Port order and device count of every .subckt in the kit's cell file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path} can't be read: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm":
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


# ============================================================================
# Verilog netlist
# ============================================================================
TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<symbol>[().,;:\[\]{}=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


def tokens(text, path):
    """(kind, value, line) for every token, comments removed."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line = 1
    result = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group(0)
        if kind == "space":
            line += value.count("\n")
            continue
        if kind == "other":
            raise NetlistError(f"{path}, line {line}: unexpected character '{value}'")
        if kind == "escaped":
            kind, value = "name", value[1:]
        result.append((kind, value, line))
    return result


def statements(token_list, path):
    """Token lists split at ';', with 'endmodule' standing alone."""
    result, current = [], []
    for token in token_list:
        if token[0] == "name" and token[1] == "endmodule":
            if current:
                raise NetlistError(f"{path}, line {token[2]}: statement not closed before endmodule")
            result.append([token])
            continue
        if token[1] == ";" and token[0] == "symbol":
            if not current:
                raise NetlistError(f"{path}, line {token[2]}: empty statement")
            result.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise NetlistError(f"{path}, line {current[0][2]}: statement not closed by ';'")
    return result


def net_name(parts, path, line):
    """A net reference (name, or name[bit]) as one string."""
    values = [value for _, value, _ in parts]
    if len(values) == 1 and parts[0][0] == "name":
        return values[0]
    if len(values) == 4 and parts[0][0] == "name" and values[1] == "[" and parts[2][0] == "number" \
            and values[3] == "]":
        return f"{values[0]}[{values[2]}]"
    if len(values) == 1 and parts[0][0] == "constant":
        raise NetlistError(f"{path}, line {line}: constant {values[0]} on a cell pin; map it to a tie cell")
    raise NetlistError(f"{path}, line {line}: can't read net '{' '.join(values)}'")


def parse_instance(statement, path):
    """(cell, name, {pin: net or None}) of one cell instance."""
    line = statement[0][2]
    values = [value for _, value, _ in statement]
    if len(values) < 4 or statement[0][0] != "name" or statement[1][0] != "name" or values[2] != "(" \
            or values[-1] != ")":
        raise NetlistError(f"{path}, line {line}: can't read statement '{' '.join(values[:6])} ...'")
    cell, name = values[0], values[1]
    body = statement[3:-1]
    pins = {}
    index = 0
    while index < len(body):
        if index > 0:
            if body[index][1] != ",":
                raise NetlistError(f"{path}, line {body[index][2]}: expected ',' in instance {name}")
            index += 1
        if index + 3 > len(body) or body[index][1] != "." or body[index + 1][0] != "name" \
                or body[index + 2][1] != "(":
            raise NetlistError(f"{path}, line {line}: instance {name} has a pin that is not '.PIN(net)'")
        pin = body[index + 1][1]
        close = index + 3
        while close < len(body) and body[close][1] != ")":
            close += 1
        if close == len(body):
            raise NetlistError(f"{path}, line {line}: pin {pin} of instance {name} is not closed")
        parts = body[index + 3:close]
        if pin in pins:
            raise NetlistError(f"{path}, line {line}: pin {pin} of instance {name} is given twice")
        pins[pin] = net_name(parts, path, line) if parts else None
        index = close + 1
    return cell, name, pins


def read_netlist(path):
    """Module name, ordered ports and cell instances of a flat netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path} can't be read: {error.strerror}")

    module, ports, directions, instances = None, [], {}, []
    ended = False
    for statement in statements(tokens(text, path), path):
        keyword = statement[0][1]
        line = statement[0][2]
        if ended:
            raise NetlistError(f"{path}, line {line}: text after endmodule; one flat module is expected")
        if keyword == "module":
            if module is not None:
                raise NetlistError(f"{path}, line {line}: a second module")
            values = [value for _, value, _ in statement]
            if len(values) < 2 or statement[1][0] != "name":
                raise NetlistError(f"{path}, line {line}: module without a name")
            module = values[1]
            if len(values) > 2:
                if values[2] != "(" or values[-1] != ")":
                    raise NetlistError(f"{path}, line {line}: can't read the port list of {module}")
                for kind, value, _ in statement[3:-1]:
                    if kind == "name":
                        ports.append(value)
                    elif value != ",":
                        raise NetlistError(f"{path}, line {line}: port list of {module} holds '{value}'")
        elif module is None:
            raise NetlistError(f"{path}, line {line}: '{keyword}' before any module")
        elif keyword == "endmodule":
            ended = True
        elif keyword in ("input", "output", "inout"):
            names = [value for kind, value, _ in statement[1:] if kind == "name"]
            if "[" in [value for _, value, _ in statement]:
                raise NetlistError(f"{path}, line {line}: vector port; split the ports in synthesis")
            for name in names:
                directions[name] = keyword
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            raise NetlistError(f"{path}, line {line}: assign statement; the netlist must hold cells only")
        else:
            instances.append(parse_instance(statement, path))

    if module is None:
        raise NetlistError(f"{path} holds no module")
    if not ended:
        raise NetlistError(f"{path}: module {module} has no endmodule")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"{path}: port {port} has no direction")
    if not instances:
        raise NetlistError(f"{path}: module {module} holds no cell")
    return module, ports, instances


# ============================================================================
# Names
# ============================================================================
def port_node(name):
    """sel[3] becomes SEL3, rst_n becomes RST_N."""
    return re.sub(r"\[(\d+)\]$", r"\1", name).upper()


def inner_node(name):
    text = re.sub(r"\[(\d+)\]", r"_\1", name)
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return "n" + text if text.startswith("_") else "n_" + text


# ============================================================================
# SPICE
# ============================================================================
def convert(netlist_path, cells_path, order=None):
    """SPICE text of the subcircuit, cell count and transistor count."""
    cells = read_cells(cells_path)
    module, ports, instances = read_netlist(netlist_path)

    nodes = {port: port_node(port) for port in ports}
    if len(set(nodes.values())) != len(nodes):
        raise NetlistError(f"{netlist_path}: two ports of {module} give the same SPICE name")
    if set(nodes.values()) & set(SUPPLIES):
        raise NetlistError(f"{netlist_path}: a port of {module} is named like a supply")
    spice_ports = [nodes[port] for port in ports]
    if order:
        if sorted(order) != sorted(spice_ports):
            missing = sorted(set(order) - set(spice_ports))
            extra = sorted(set(spice_ports) - set(order))
            raise NetlistError(f"{netlist_path}: ports of {module} differ from the order given "
                               f"(missing {missing or 'none'}, not asked for {extra or 'none'})")
        spice_ports = list(order)

    def node(net):
        if net not in nodes:
            nodes[net] = inner_node(net)
        return nodes[net]

    lines = []
    names = set()
    transistors = 0
    driven = set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{netlist_path}: instance {name} is of cell {cell}, which "
                               f"{cells_path} does not hold")
        cell_pins = cells[cell]["pins"]
        for pin in pins:
            if pin not in cell_pins or pin in SUPPLIES:
                raise NetlistError(f"{netlist_path}: instance {name} connects pin {pin}, which cell {cell} "
                                   f"does not have")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance in names:
            raise NetlistError(f"{netlist_path}: instance name {instance} is given twice")
        names.add(instance)

        connections = []
        for pin in cell_pins:
            if pin in SUPPLIES:
                connections.append(pin)
            elif pins.get(pin) is not None:
                connections.append(node(pins[pin]))
            elif pin in OUTPUTS:
                connections.append(f"{instance}_{pin}_open")
            else:
                raise NetlistError(f"{netlist_path}: input {pin} of instance {name} ({cell}) is not connected")
        for pin in cell_pins:
            if pin in OUTPUTS and pins.get(pin) is not None:
                if pins[pin] in driven:
                    raise NetlistError(f"{netlist_path}: net {pins[pin]} is driven by two cells")
                driven.add(pins[pin])
        lines.append((instance, connections, cell))
        transistors += cells[cell]["devices"]

    if len(set(nodes.values())) != len(nodes):
        raise NetlistError(f"{netlist_path}: two nets give the same SPICE name")

    width = max(len(instance) for instance, _, _ in lines)
    text = [
        "* ----------------------------------------------------------------------------",
        f"* {module}.spice   Gate netlist of {module} as sg13g2 standard cells",
        "* ----------------------------------------------------------------------------",
        f"* Generated by logic/gates_to_spice.py from {netlist_path} and",
        f"* {cells_path}.",
        f"* Do not edit. {len(lines)} cells, {transistors} transistors.",
        "",
        f".subckt {module} {' '.join(spice_ports)} {' '.join(SUPPLIES)}",
    ]
    for instance, connections, cell in lines:
        text.append(f"{instance.ljust(width)}  {'  '.join(connections)}  {cell}")
    text.append(f".ends {module}")
    return "\n".join(text) + "\n", len(lines), transistors


def main():
    parser = argparse.ArgumentParser(description="Type a Yosys gate netlist out as a SPICE subcircuit")
    parser.add_argument("netlist", help="flat Verilog netlist from Yosys")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", help="port order of the subcircuit, supplies left out")
    arguments = parser.parse_args()

    order = arguments.ports.split() if arguments.ports else None
    try:
        text, cell_count, transistors = convert(arguments.netlist, arguments.cells, order)
    except NetlistError as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"gates_to_spice: {arguments.output}, {cell_count} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
