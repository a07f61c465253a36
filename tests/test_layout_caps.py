# ----------------------------------------------------------------------------
# test_layout_caps.py   Netlist reader and floor plan of layout/trefa_caps.py
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The script imports klayout.db only to draw, so the reader loads anywhere.
spec = importlib.util.spec_from_file_location("trefa_caps_layout", ROOT / "layout" / "trefa_caps.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

sys.path.insert(0, str(ROOT / "spice"))
import make_caps  # noqa: E402


# ============================================================================
# Reader
# ============================================================================
def test_known_netlist():
    counts, size = layout.read_banks(CASES / "caps_known.spice")
    assert counts == {"cf_p": 1, "cf_n": 1, "cin_p": 3, "cin_n": 3}
    assert size == pytest.approx((10.0, 10.0))


def test_generated_netlist_matches_generator():
    counts, size = layout.read_banks(ROOT / "spice" / "trefa_caps.spice")
    assert counts == {"cf_p": make_caps.FEEDBACK_UNITS, "cf_n": make_caps.FEEDBACK_UNITS,
                      "cin_p": make_caps.INPUT_UNITS, "cin_n": make_caps.INPUT_UNITS}
    assert size == pytest.approx((11.5, 11.5))


def test_garbled_netlist_fails():
    with pytest.raises(layout.NetlistError, match=r"unit line can't be read .*xcip001"):
        layout.read_banks(CASES / "caps_garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(layout.NetlistError, match=r"absent\.spice is missing"):
        layout.read_banks(tmp_path / "absent.spice")


def test_empty_bank_fails():
    with pytest.raises(layout.NetlistError, match=r"no units in bank cf_n"):
        layout.read_banks(CASES / "caps_no_feedback.spice")


# ============================================================================
# Floor plan
# ============================================================================
def slots_of(kind, nc, side, wanted):
    return [slot for slot, k in kind.items() if k in wanted and layout.column_side(slot[0]) == side]


@pytest.mark.parametrize("dropped", [0, 1], ids=["generated", "unit_dropped"])
def test_plan_holds_every_unit(dropped):
    counts = {"cf_p": 2 - dropped, "cf_n": 2 - dropped, "cin_p": 200 - dropped, "cin_n": 200 - dropped}
    nc, nr, row_f, kind = layout.plan(counts)
    for side in "pn":
        assert len(slots_of(kind, nc, side, "i")) == counts[f"cin_{side}"]
        assert len(slots_of(kind, nc, side, "f")) == counts[f"cf_{side}"]
        assert all(r == row_f for _, r in slots_of(kind, nc, side, "f"))


def test_banks_share_the_centre():
    nc, nr, row_f, kind = layout.plan({"cf_p": 2, "cf_n": 2, "cin_p": 200, "cin_n": 200})
    centre = ((nc - 1) / 2, (nr - 1) / 2)
    for side in "pn":
        for wanted in ("if", "f"):
            slots = slots_of(kind, nc, side, wanted)
            mean = (sum(c for c, _ in slots) / len(slots), sum(r for _, r in slots) / len(slots))
            assert mean == pytest.approx(centre), (side, wanted)
