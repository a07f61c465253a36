# ----------------------------------------------------------------------------
# test_views_lef.py   LEF abstract of the channel, read back by OpenROAD
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKER = ROOT / "tests" / "cases" / "make_view_cases.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHANNEL_GDS = ROOT / "build" / "gds" / "trefa_channel.gds"
CHANNEL_LEF = ROOT / "build" / "lef" / "trefa_channel.lef"
PINS = ["HPSEL0", "HPSEL1", "INN", "INP", "IREF", "OUTN", "OUTP", "SETTLE", "VDD", "VSS"]

sys.path.insert(0, str(ROOT / "views"))
import check_lef  # noqa: E402
import write_lef  # noqa: E402


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """A 60 by 40 um channel with its ten pins at their edges, and its abstract."""
    folder = tmp_path_factory.mktemp("views")
    subprocess.run([PYTHON_EXE, str(MAKER), str(folder)], check=True)
    lef = folder / "trefa_channel.lef"
    write_lef.write_lef(folder / "channel_case.gds", "trefa_channel", lef)
    return folder, lef


def edited(case, tmp_path, old, new):
    _, lef = case
    text = lef.read_text()
    assert old in text
    path = tmp_path / "trefa_channel.lef"
    path.write_text(text.replace(old, new, 1))
    return path


# ============================================================================
# Known cell
# ============================================================================
def test_case_abstract_known(case):
    folder, lef = case
    abstract = check_lef.check(lef, folder / "channel_case.gds", "trefa_channel")
    assert abstract["size"] == pytest.approx((60.0, 40.0), abs=1e-3)
    assert sorted(abstract["pins"]) == PINS
    assert [rect[0] for rect in abstract["pins"]["INP"]] == ["Metal2"]
    assert [rect[0] for rect in abstract["pins"]["VDD"]] == ["Metal1"]
    assert abstract["types"]["VSS"] == "GROUND"
    assert {layer for layer, *_ in abstract["obstructions"]} == {"Metal1", "Metal2", "Metal3"}


def test_probe_label_is_no_pin(case):
    _, lef = case
    assert "PIN GP" not in lef.read_text()


def test_missing_label_fails(case, tmp_path):
    folder, _ = case
    with pytest.raises(write_lef.ViewError, match="no label SETTLE"):
        write_lef.write_lef(folder / "channel_no_settle.gds", "trefa_channel", tmp_path / "x.lef")
    assert not (tmp_path / "x.lef").exists()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(write_lef.ViewError, match="missing"):
        write_lef.write_lef(tmp_path / "none.gds", "trefa_channel", tmp_path / "x.lef")


# ============================================================================
# Abstracts that must fail
# ============================================================================
def test_missing_lef_fails(case, tmp_path):
    folder, _ = case
    with pytest.raises(check_lef.LefError, match="missing"):
        check_lef.check(tmp_path / "none.lef", folder / "channel_case.gds", "trefa_channel")


@pytest.mark.parametrize("old, new", [
    ("RECT 0.000 29.000 6.000 30.000 ;", "RECT 0.000 29.0x0 6.000 30.000 ;"),
    ("  END INP", "  END INQ"),
    ("SIZE 60.000 BY 40.000 ;", "SIZE 60.000 40.000 ;"),
    ("END trefa_channel\nEND LIBRARY", "END trefa_chan"),
])
def test_garbled_lef_fails(case, tmp_path, old, new):
    folder, _ = case
    path = edited(case, tmp_path, old, new)
    with pytest.raises(check_lef.LefError, match="can't read"):
        check_lef.check(path, folder / "channel_case.gds", "trefa_channel")


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 60.000 BY 40.000 ;", "SIZE 60.000 BY 80.000 ;", "top edge"),
    ("SIZE 60.000 BY 40.000 ;", "SIZE 120.000 BY 40.000 ;", "right edge"),
    ("PIN INP\n", "PIN INX\n", "pins are"),
    ("RECT 0.000 29.000 6.000 30.000 ;", "RECT 2.000 29.000 6.000 30.000 ;", "INP does not reach the left"),
    ("MACRO trefa_channel", "MACRO trefa_channel_x", "no macro"),
])
def test_wrong_abstract_fails(case, tmp_path, old, new, message):
    folder, _ = case
    path = edited(case, tmp_path, old, new)
    if old == "PIN INP\n":
        path.write_text(path.read_text().replace("END INP\n", "END INX\n"))
    if old.startswith("MACRO"):
        path.write_text(path.read_text().replace("END trefa_channel\n", "END trefa_channel_x\n")
                        .replace("FOREIGN trefa_channel ", "FOREIGN trefa_channel_x "))
    with pytest.raises(check_lef.LefError, match=message):
        check_lef.check(path, folder / "channel_case.gds", "trefa_channel")


# ============================================================================
# The channel's own abstract
# ============================================================================
def test_channel_abstract():
    """make views writes it from the drawn macro; a missing one fails here."""
    abstract = check_lef.check(CHANNEL_LEF, CHANNEL_GDS, "trefa_channel")
    assert sorted(abstract["pins"]) == PINS
