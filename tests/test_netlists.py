# ----------------------------------------------------------------------------
# test_netlists.py   Netlist rules that the sign-off does not check
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
LEAF_CELLS = ["trefa_ota", "trefa_cmfb", "trefa_caps", "trefa_pseudores", "trefa_bias"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
MOS = {name for name in KIT_DEVICES if name != "cap_cmim"}
JUNCTION_KEYS = ("as", "ad", "ps", "pd")


def lines_of(path):
    """Element lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def instances(path):
    """(name, nodes and model words, parameters) of every x line."""
    found = []
    for line in lines_of(path):
        if line[0].lower() != "x":
            continue
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], plain, params))
    return found


def element_kinds(path):
    return {line[0].lower() for line in lines_of(path) if not line.startswith(".")}


# ============================================================================
# Generated capacitor banks
# ============================================================================
def test_caps_match_generator(tmp_path):
    target = tmp_path / "trefa_caps.spice"
    subprocess.run([sys.executable, str(SPICE / "make_caps.py"), str(target)], check=True)
    assert target.read_text() == (SPICE / "trefa_caps.spice").read_text()


# ============================================================================
# Leaf blocks
# ============================================================================
@pytest.mark.parametrize("cell", LEAF_CELLS)
def test_cell_uses_kit_devices_only(cell):
    path = SPICE / f"{cell}.spice"
    assert path.exists(), f"{path} is missing"
    models = {plain[-1] for _, plain, _ in instances(path)}
    assert models, f"{cell} holds no devices"
    assert models <= KIT_DEVICES, f"{cell} uses {sorted(models - KIT_DEVICES)}"


@pytest.mark.parametrize("cell", LEAF_CELLS)
def test_cell_has_no_ideal_elements(cell):
    path = SPICE / f"{cell}.spice"
    kinds = element_kinds(path) - {"x", "c"}
    assert not kinds, f"{cell} holds ideal elements of kind {sorted(kinds)}"
    for line in lines_of(path):
        if line[0].lower() == "c":
            assert line.lower().startswith("cw_"), f"{cell}: '{line}' is an ideal capacitor but no named wire load"


@pytest.mark.parametrize("cell", LEAF_CELLS)
def test_every_mos_has_junctions(cell):
    for name, plain, params in instances(SPICE / f"{cell}.spice"):
        if plain[-1] in MOS:
            missing = [key for key in JUNCTION_KEYS if key not in params]
            assert not missing, f"{cell}: {name} lacks {missing}"
            assert all(float(re.sub(r"[a-z]+$", "", params[key])) > 0 for key in JUNCTION_KEYS), f"{cell}: {name}"


@pytest.mark.parametrize("cell", LEAF_CELLS + ["trefa_channel"])
def test_no_multiplier_on_own_subcircuits(cell):
    for name, plain, params in instances(SPICE / f"{cell}.spice"):
        if plain[-1] not in KIT_DEVICES:
            assert "m" not in params, f"{cell}: {name} carries m= on {plain[-1]}"


# ============================================================================
# Top level
# ============================================================================
def test_channel_wires_each_leaf_once():
    used = [plain[-1] for _, plain, _ in instances(SPICE / "trefa_channel.spice")]
    assert sorted(used) == sorted(LEAF_CELLS)
    assert element_kinds(SPICE / "trefa_channel.spice") == {"x"}


# ============================================================================
# The rules above on broken netlists
# ============================================================================
def test_rules_catch_faults(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad A B\nxm1 A B A A sg13_lv_nmos w=1u l=1u\nr1 A B 1k\nx2 A B trefa_ota m=2\n.ends\n")
    assert element_kinds(bad) == {"x", "r"}
    mos = [entry for entry in instances(bad) if entry[1][-1] in MOS]
    assert mos and "as" not in mos[0][2]
    assert any("m" in params for _, plain, params in instances(bad) if plain[-1] not in KIT_DEVICES)
