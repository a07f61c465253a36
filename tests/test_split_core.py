# ----------------------------------------------------------------------------
# test_split_core.py   Gate netlist split into an Icarus core and output cells
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "logic" / "split_core.py"
CASES = ROOT / "tests" / "cases"
PORTS = "CLK RST_N SEL0 SAMPLE"


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def split(netlist, folder, ports=PORTS):
    core, spice = folder / "core.v", folder / "cosim.spice"
    command = [sys.executable, str(SCRIPT), str(netlist), str(kit_cells()), str(core), str(spice),
               "/abs/core.vvp"]
    if ports:
        command += ["--ports", ports]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr, core, spice


def test_known_netlist(tmp_path):
    status, message, core, spice = split(CASES / "scan_split.v", tmp_path)
    assert status == 0, message
    assert "3 cells in the core, 2 output cells" in message

    # The core keeps the flop and the two gates, takes both inputs and hands
    # the buffers' inputs out in the order of the buffers
    text = core.read_text()
    assert "module scan_split_core (\\clk , \\rst_n , \\state[0] , \\_1_ );" in text
    assert text.count("sg13g2_buf_1") == 0
    assert "sg13g2_dfrbpq_1 \\_2_ " in text and "sg13g2_inv_1 \\_3_ " in text

    # The subcircuit keeps the port order given and the buffers as cells,
    # pins in the kit's order (X A VDD VSS)
    lines = spice.read_text().splitlines()
    assert ".subckt scan_split CLK RST_N SEL0 SAMPLE VDD VSS" in lines
    assert "ain   [CLK RST_N] [d_n_clk d_n_rst_n]  scan_split_in" in lines
    buffers = [line.split() for line in lines if line.startswith("x")]
    assert buffers == [["x_5_", "SEL0", "n_state_0", "VDD", "VSS", "sg13g2_buf_1"],
                       ["x_6_", "SAMPLE", "n_1_", "VDD", "VSS", "sg13g2_buf_1"]]
    assert 'sim_args=["/abs/core.vvp"]' in spice.read_text()


def test_port_order_is_the_one_given(tmp_path):
    status, message, _, spice = split(CASES / "scan_split.v", tmp_path, "SAMPLE SEL0 RST_N CLK")
    assert status == 0, message
    assert ".subckt scan_split SAMPLE SEL0 RST_N CLK VDD VSS" in spice.read_text()


def test_port_order_with_a_missing_port_fails(tmp_path):
    status, message, core, spice = split(CASES / "scan_split.v", tmp_path, "CLK RST_N SAMPLE")
    assert status != 0
    assert "differ from the order given" in message
    assert not spice.exists()


def test_output_cell_fed_by_an_output_fails(tmp_path):
    # In the small netlist of the gate-level tests a gate that drives SEL1
    # takes SAMPLE, another output, so no core net feeds it
    status, message, _, spice = split(CASES / "scan_small.v", tmp_path, "CLK RST_N SEL0 SEL1 SAMPLE")
    assert status != 0
    assert "has no driver" in message
    assert not spice.exists()


def test_missing_netlist_fails(tmp_path):
    status, message, core, spice = split(CASES / "no_such_netlist.v", tmp_path)
    assert status != 0
    assert "can't be read" in message
    assert not core.exists() and not spice.exists()


def test_garbled_netlist_fails(tmp_path):
    status, message, core, spice = split(CASES / "scan_garbled.v", tmp_path)
    assert status != 0
    assert "not closed" in message
    assert not core.exists() and not spice.exists()


def test_output_high_under_reset_leaves_the_core_inverted(tmp_path):
    core, spice = tmp_path / "core.v", tmp_path / "cosim.spice"
    command = [sys.executable, str(SCRIPT), str(CASES / "scan_split.v"), str(kit_cells()), str(core), str(spice),
               "/abs/core.vvp", "--ports", PORTS, "--high", "SEL0"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "assign \\state[0]__n = ~\\state[0] ;" in core.read_text()
    lines = spice.read_text().splitlines()
    assert "ainv_n_state_0  d_n_state_0__n  d_n_state_0  scan_split_inv" in lines
    assert any(line.startswith("acore [d_n_clk d_n_rst_n] [d_n_state_0__n d_n_1_]") for line in lines)


def test_unknown_output_high_under_reset_fails(tmp_path):
    core, spice = tmp_path / "core.v", tmp_path / "cosim.spice"
    command = [sys.executable, str(SCRIPT), str(CASES / "scan_split.v"), str(kit_cells()), str(core), str(spice),
               "/abs/core.vvp", "--ports", PORTS, "--high", "SEL7"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SEL7 is not a port" in result.stderr
    assert not spice.exists()
