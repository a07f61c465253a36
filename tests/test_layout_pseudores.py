# ----------------------------------------------------------------------------
# test_layout_pseudores.py   Netlist reader of the pseudo-resistor layout
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The drawing script imports klayout.db only when it draws, so the reader
# loads under any Python.
spec = importlib.util.spec_from_file_location("trefa_pseudores_layout", ROOT / "layout" / "trefa_pseudores.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_known_sizes():
    devices = layout.read_netlist(CASES / "pseudores_small.spice")
    assert sorted(devices) == ["xct", "xmp2", "xrp1", "xsn"]

    assert devices["xrp1"].nets == ("GP", "vgpr", "midp", "OUTN")
    assert devices["xrp1"].model == "sg13_hv_pmos"
    assert devices["xrp1"].w == pytest.approx(6.4)
    assert devices["xrp1"].l == pytest.approx(0.5)
    assert devices["xrp1"].ng == 1

    assert (devices["xmp2"].w, devices["xmp2"].l, devices["xmp2"].ng) == pytest.approx((32.0, 4.0, 4))
    assert (devices["xsn"].w, devices["xsn"].l) == pytest.approx((1.0, 0.5))
    assert devices["xct"].nets == ("tmr", "VSS")
    assert (devices["xct"].w, devices["xct"].l) == pytest.approx((40.0, 40.0))


def test_folding():
    devices = layout.read_netlist(CASES / "pseudores_small.spice")
    assert layout.fingers(devices["xmp2"]) == 4
    assert layout.span(devices["xmp2"]) == pytest.approx(0.3 + 4 * 4.38)
    wide = devices["xrp1"]._replace(w=22.5, l=4.0)
    assert layout.fingers(wide) == 3


def test_block_netlist_reads():
    devices = layout.read_netlist()
    for name in ("xrp1", "xrp2", "xrn1", "xrn2", "xmr", "xsp", "xsn", "xct", "xcr1", "xcr2"):
        assert name in devices


def test_garbled_netlist_fails():
    with pytest.raises(layout.NetlistError, match="xrp1 has w=6,4u, which is no length"):
        layout.read_netlist(CASES / "pseudores_garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(layout.NetlistError, match="no_such.spice can't be read"):
        layout.read_netlist(CASES / "no_such.spice")


def test_wire_load_fails():
    with pytest.raises(layout.NetlistError, match="cw_vgpr is no kit device"):
        layout.read_netlist(CASES / "pseudores_wire_load.spice")
