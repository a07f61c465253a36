# ----------------------------------------------------------------------------
# test_layout_channel.py   Placement and checks of the channel macro script
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("trefa_channel_layout", ROOT / "layout" / "trefa_channel.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


# ============================================================================
# Block frames
# ============================================================================
def test_ota_is_mirrored_so_its_inputs_face_the_array():
    x_gp, y_gp = layout.at("trefa_ota", 162.28, 31.3)
    x_vcmfb, _ = layout.at("trefa_ota", 0.58, 26.56)
    assert (x_gp, y_gp) == pytest.approx((309.28, 180.2))
    assert x_gp < x_vcmfb
    assert layout.GN_X < x_gp


def test_pseudo_resistor_straps_face_the_array():
    x_gp, y_gp = layout.at("trefa_pseudores", 58.55, 6.75)
    x_gn, y_gn = layout.at("trefa_pseudores", 71.11, 6.75)
    x_settle, _ = layout.at("trefa_pseudores", 1.8, -33.58)
    assert (x_gp, y_gp) == pytest.approx((309.67, 77.15))
    assert x_gn == pytest.approx(x_gp)
    assert y_gn - y_gp == pytest.approx(12.56)
    assert x_settle - x_gp > 40.0


def test_outputs_of_the_pseudo_resistors_leave_from_their_own_pieces():
    (outn_x, _, outn_end), (outp_x, _, outp_end) = layout.PR_OUTPUTS["OUTN"], layout.PR_OUTPUTS["OUTP"]
    _, y_outn = layout.at("trefa_pseudores", outn_x, -3.62)
    _, y_outp = layout.at("trefa_pseudores", outp_x, -3.62)
    assert y_outn < y_outp
    assert outn_end < y_outn and outp_end > y_outp


# ============================================================================
# Floor plan check
# ============================================================================
def test_separate_blocks_inside_the_rings_pass():
    layout.check_floor_plan({"a": db.DBox(20, 20, 100, 100), "b": db.DBox(110, 20, 200, 100)})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_overlapping_blocks_fail(order):
    boxes = {"a": db.DBox(20, 20, 100, 100), "b": db.DBox(90, 20, 200, 100)}
    with pytest.raises(SystemExit, match="overlap"):
        layout.check_floor_plan({name: boxes[name] for name in order})


def test_block_on_the_ring_fails():
    with pytest.raises(SystemExit, match="reaches the supply rings"):
        layout.check_floor_plan({"a": db.DBox(5, 20, 100, 100)})


def test_missing_block_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "GDS", tmp_path)
    ly = db.Layout()
    with pytest.raises(SystemExit, match="trefa_bias.gds is missing"):
        layout.load(ly, ly.create_cell("top"), "trefa_bias")
