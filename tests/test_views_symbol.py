# ----------------------------------------------------------------------------
# test_views_symbol.py   xschem symbol of the channel against its port order
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "spice" / "trefa_channel.sym"
NETLIST = ROOT / "spice" / "trefa_channel.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "trefa_channel_one.sch"
PORTS = "INP INN OUTP OUTN HPSEL0 HPSEL1 SETTLE IREF VDD VSS".split()

sys.path.insert(0, str(ROOT / "views"))
import check_symbol  # noqa: E402


def library_with(tmp_path, text):
    """A folder holding a symbol of the given text under the channel's name."""
    folder = tmp_path / "library"
    folder.mkdir()
    (folder / "trefa_channel.sym").write_text(text)
    return folder


def pin_line(text, name):
    return next(line for line in text.splitlines() if line.startswith("B 5") and f"name={name} " in line)


# ============================================================================
# The channel's own symbol
# ============================================================================
def test_symbol_follows_port_order():
    assert check_symbol.check(SCHEMATIC, SYMBOL.parent, NETLIST, "trefa_channel") == PORTS


def test_instance_line_known():
    nodes, model = check_symbol.instance(check_symbol.netlist(SCHEMATIC, SYMBOL.parent), "x1")
    assert model == "trefa_channel"
    assert nodes == [port + "_NET" for port in PORTS]


# ============================================================================
# Symbols that must fail
# ============================================================================
def test_missing_symbol_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(check_symbol.SymbolError, match="missing"):
        check_symbol.check(SCHEMATIC, empty, NETLIST, "trefa_channel")
    with pytest.raises(check_symbol.SymbolError, match="not found"):
        check_symbol.netlist(SCHEMATIC, empty)


def swapped(text):
    first, second = pin_line(text, "INP"), pin_line(text, "INN")
    return text.replace(first, "@").replace(second, first).replace("@", second)


def crossed(text):
    """INP's box where INN's was and the other way round, names in order."""
    first, second = pin_line(text, "INP"), pin_line(text, "INN")
    return (text.replace(first, first.replace("-42.5 -177.5 -37.5", "37.5 -177.5 42.5"), 1)
            .replace(second, second.replace("37.5 -177.5 42.5", "-42.5 -177.5 -37.5"), 1))


def moved(text):
    line = pin_line(text, "OUTN")
    return text.replace(line, line.replace("177.5 37.5 182.5 42.5", "177.5 57.5 182.5 62.5"))


@pytest.mark.parametrize("garble", [
    swapped,
    crossed,
    moved,
    lambda text: text.replace("name=SETTLE ", "name=SETTL "),
    lambda text: text[:text.index("B 5")] + text[text.index("B 5"):][:200],
    lambda text: text.replace("format=\"@name @pinlist @symname\"", "format=\"@name @symname\""),
    lambda text: text[:text.index("B 5 177.5 -42.5")] + "B 5 177.5 -4",
    lambda text: text.replace("{name=OUTP dir=out}", "{name=OUTP dir=out"),
])
def test_garbled_symbol_fails(tmp_path, garble):
    text = SYMBOL.read_text()
    library = library_with(tmp_path, garble(text))
    assert (library / "trefa_channel.sym").read_text() != text
    with pytest.raises(check_symbol.SymbolError):
        check_symbol.check(SCHEMATIC, library, NETLIST, "trefa_channel")


def test_copied_symbol_passes(tmp_path):
    library = library_with(tmp_path, SYMBOL.read_text())
    assert check_symbol.check(SCHEMATIC, library, NETLIST, "trefa_channel") == PORTS


# ============================================================================
# Subcircuit ports
# ============================================================================
def test_ports_across_continuation_lines(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text("* cell\n.subckt other A B\n.ends\n.SUBCKT trefa_channel INP INN\n+ OUTP w=1\n.ends\n")
    assert check_symbol.subckt_ports(spice, "trefa_channel") == ["INP", "INN", "OUTP"]
    with pytest.raises(check_symbol.SymbolError, match="no .subckt"):
        check_symbol.subckt_ports(spice, "trefa_bias")
    with pytest.raises(check_symbol.SymbolError, match="missing"):
        check_symbol.subckt_ports(tmp_path / "none.spice", "trefa_channel")
