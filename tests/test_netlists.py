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
ARRAY_CELLS = ["trefa_irefdist", "trefa_muxbuf"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "isolbox"}
MOS = {name for name in KIT_DEVICES if name not in ("cap_cmim", "isolbox")}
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
@pytest.mark.parametrize("cell, script", [("trefa_caps", "make_caps.py"), ("trefa_muxbuf", "make_muxbuf.py")])
def test_cell_matches_generator(tmp_path, cell, script):
    target = tmp_path / f"{cell}.spice"
    subprocess.run([sys.executable, str(SPICE / script), str(target)], check=True)
    assert target.read_text() == (SPICE / f"{cell}.spice").read_text()


# ============================================================================
# Leaf blocks
# ============================================================================
@pytest.mark.parametrize("cell", LEAF_CELLS + ARRAY_CELLS)
def test_cell_uses_kit_devices_only(cell):
    path = SPICE / f"{cell}.spice"
    assert path.exists(), f"{path} is missing"
    models = {plain[-1] for _, plain, _ in instances(path)}
    assert models, f"{cell} holds no devices"
    assert models <= KIT_DEVICES, f"{cell} uses {sorted(models - KIT_DEVICES)}"


@pytest.mark.parametrize("cell", LEAF_CELLS + ARRAY_CELLS)
def test_cell_has_no_ideal_elements(cell):
    path = SPICE / f"{cell}.spice"
    kinds = element_kinds(path) - {"x", "c"}
    assert not kinds, f"{cell} holds ideal elements of kind {sorted(kinds)}"
    for line in lines_of(path):
        if line[0].lower() == "c":
            assert line.lower().startswith("cw_"), f"{cell}: '{line}' is an ideal capacitor but no named wire load"


@pytest.mark.parametrize("cell", LEAF_CELLS + ARRAY_CELLS)
def test_every_mos_has_junctions(cell):
    for name, plain, params in instances(SPICE / f"{cell}.spice"):
        if plain[-1] in MOS:
            missing = [key for key in JUNCTION_KEYS if key not in params]
            assert not missing, f"{cell}: {name} lacks {missing}"
            assert all(float(re.sub(r"[a-z]+$", "", params[key])) > 0 for key in JUNCTION_KEYS), f"{cell}: {name}"


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    number = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", value)
    assert number, f"unreadable size '{value}'"
    return float(number.group(1)) * scale.get(number.group(2), 1e6)


def well_junctions(path):
    return [(name, plain, params) for name, plain, params in instances(path) if plain[-1] == "isolbox"]


def check_well_junction(name, plain, params):
    isosub, nwell, substrate = plain[:3]
    assert isosub == nwell, f"{name}: isosub {isosub} is not tied to its well {nwell}"
    assert substrate == "VSS", f"{name}: substrate terminal on {substrate}"
    for key in ("w", "l"):
        assert key in params, f"{name} lacks {key}"
        assert microns(params[key]) > 2.1, f"{name}: {key}={params[key]} is below the model's 2.1 um"


@pytest.mark.parametrize("cell", LEAF_CELLS + ARRAY_CELLS + ["trefa_channel", "trefa_array"])
def test_well_junctions_are_tied(cell):
    for entry in well_junctions(SPICE / f"{cell}.spice"):
        check_well_junction(*entry)


@pytest.mark.parametrize("cell", LEAF_CELLS + ARRAY_CELLS + ["trefa_channel", "trefa_array"])
def test_no_multiplier_on_own_subcircuits(cell):
    for name, plain, params in instances(SPICE / f"{cell}.spice"):
        if plain[-1] not in KIT_DEVICES:
            assert "m" not in params, f"{cell}: {name} carries m= on {plain[-1]}"


# ============================================================================
# Top level
# ============================================================================
# The drawn macro must match it in LVS, so it holds no wire load and no well
# junction estimate.
def test_channel_wires_each_leaf_once_and_nothing_else():
    used = [plain[-1] for _, plain, _ in instances(SPICE / "trefa_channel.spice")]
    assert sorted(used) == sorted(LEAF_CELLS)
    assert element_kinds(SPICE / "trefa_channel.spice") == {"x"}


def test_array_wires_ten_channels_and_one_of_each_block():
    used = sorted(plain[-1] for _, plain, _ in instances(SPICE / "trefa_array.spice"))
    assert used == sorted(["trefa_channel"] * 10 + ARRAY_CELLS + ["trefa_scan"])
    assert element_kinds(SPICE / "trefa_array.spice") == {"x", "c"}


def test_array_channels_share_the_reference():
    channels = [plain for _, plain, _ in instances(SPICE / "trefa_array.spice") if plain[-1] == "trefa_channel"]
    assert [plain[0] for plain in channels] == [f"IN{k}" for k in range(10)]
    assert {plain[1] for plain in channels} == {"REF"}
    assert len({plain[2] for plain in channels}) == 10, "two channels share an output"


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


@pytest.mark.parametrize("line", [
    "xw1 A B VSS isolbox w=3u l=3u",
    "xw1 A A B isolbox w=3u l=3u",
    "xw1 A A VSS isolbox w=2u l=3u",
    "xw1 A A VSS isolbox w=3u",
    "xw1 A A VSS isolbox w=3q l=3u",
])
def test_well_rule_catches_faults(tmp_path, line):
    bad = tmp_path / "bad.spice"
    bad.write_text(f".subckt bad A B VSS\n{line}\n.ends\n")
    entries = well_junctions(bad)
    assert len(entries) == 1
    with pytest.raises(AssertionError):
        check_well_junction(*entries[0])


def test_well_rule_passes_a_good_line(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(".subckt good A VSS\nxw1 A A VSS isolbox w=2.2u l=180u\n.ends\n")
    check_well_junction(*well_junctions(good)[0])
