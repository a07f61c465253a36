# ----------------------------------------------------------------------------
# test_layout_bias.py   Netlist reader of the bias layout script
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# klayout.db is imported only when the script draws, so the reader loads here.
spec = importlib.util.spec_from_file_location("trefa_bias_layout", ROOT / "layout" / "trefa_bias.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


# ============================================================================
# Known netlist
# ============================================================================
def test_reads_sizes_of_the_named_cell_only():
    ports, devices = layout.read_netlist(CASES / "bias_reader.spice")
    assert ports == ["IREF", "IBP", "VDD", "VSS"]
    assert sorted(devices) == ["xmp", "xsp_b", "xsp_t"]

    nets, model, w, l, fingers = devices["xsp_b"]
    assert nets == ("sp_m", "IREF", "VSS", "VSS")
    assert (model, w, l, fingers) == ("sg13_lv_nmos", pytest.approx(3.0), pytest.approx(20.0), 1)

    nets, model, w, l, fingers = devices["xmp"]
    assert nets == ("IBP", "IBP", "VDD", "VDD")
    assert (model, w, l, fingers) == ("sg13_hv_pmos", pytest.approx(2.4), pytest.approx(0.5), 2)


def test_sinks_split_into_a_mirrored_row():
    _, devices = layout.read_netlist()
    unit, counts = layout.split_units(devices, layout.SINKS)
    for name, count in counts.items():
        assert count * unit == pytest.approx(devices[name + "_b"][2])

    order = layout.centroid_order(counts)
    assert order[0] == order[-1] == "d"
    assert order == order[::-1]
    for name, count in counts.items():
        assert order.count(name) == count


def test_masters_halved_to_share_a_centre():
    _, devices = layout.read_netlist()
    unit, counts = layout.split_units(devices, layout.MASTERS)
    assert unit == pytest.approx(1.0)
    assert all(count == 2 for count in counts.values())


# ============================================================================
# Inputs that must stop the script
# ============================================================================
def test_garbled_netlist_fails():
    with pytest.raises(layout.NetlistError, match="line 6: size '3uu' can't be read"):
        layout.read_netlist(CASES / "bias_garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(layout.NetlistError, match="is missing"):
        layout.read_netlist(tmp_path / "absent.spice")


def test_device_left_unplaced_fails(tmp_path):
    text = (ROOT / "spice" / "trefa_bias.spice").read_text()
    extra = tmp_path / "trefa_bias.spice"
    extra.write_text(text.replace(".ends trefa_bias", "xspare  a  b  c  d  sg13_lv_nmos  w=1u  l=1u\n.ends trefa_bias"))
    _, devices = layout.read_netlist(extra)
    with pytest.raises(layout.NetlistError, match="does not place xspare"):
        layout.plan(devices)


def test_device_missing_from_netlist_fails():
    _, devices = layout.read_netlist(CASES / "bias_reader.spice")
    with pytest.raises(layout.NetlistError, match="no xref_b"):
        layout.plan(devices)
