# ----------------------------------------------------------------------------
# test_model_bench.py   Parsing, fits and block parameters of the model bench
# ----------------------------------------------------------------------------

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "model_header.spice"
CELLS = CASES / "model_cells.spice"
SCRIPT = ROOT / "benches" / "model.py"

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def log_grid(f_low, f_high, points_per_decade):
    count = round(math.log10(f_high / f_low) * points_per_decade)
    return [f_low * 10 ** (k / points_per_decade) for k in range(count + 1)]


def write_spectrum(path, points):
    path.write_text("".join(f" {frequency:.10e}  {density:.10e} \n" for frequency, density in points))
    return path


# ============================================================================
# Figures printed by a deck
# ============================================================================
def test_figures_known_lines():
    text = "Circuit: * trefa\nv_gp = 4.4296521860e-01\n  idd_ota   =  2.02e-07\nidd_pr = 5e-9 from= 1e-3\n"
    figures = model.read_figures(text, "deck")
    assert figures == {"v_gp": pytest.approx(0.4429652186, rel=1e-12), "idd_ota": pytest.approx(2.02e-7)}


@pytest.mark.parametrize("line", ["v_gp = 0.44x", "v_gp = nan", "v_gp = inf", "v_gp = 1,2"])
def test_figures_garbled_value_fails(line):
    with pytest.raises(model.ModelError):
        model.read_figures(f"{line}\n", "deck")


def test_figures_repeated_name():
    assert model.read_figures("a = 1.0000000\na = 1.0000001\n", "deck")["a"] == pytest.approx(1.0)
    with pytest.raises(model.ModelError, match="twice"):
        model.read_figures("a = 1.0\na = 1.5\n", "deck")


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="idd_cmfb"):
        model.require({"idd_ota": 1e-7}, ["idd_ota", "idd_cmfb"], "ota_op")


@pytest.mark.parametrize("log", [
    "Error: no such vector gp\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-3\n",
    "run simulation(s) aborted\n",
    "Warning: singular matrix:  check node gp\n",
    "Could not find include file model.spice\n",
    "unknown subckt: xota gp gn trefa_ota\n",
])
def test_simulator_errors_fail(log):
    with pytest.raises(model.ModelError, match="simulator error"):
        model.check_simulator_log("Circuit: * trefa\n" + log, "deck")


def test_clean_log_passes():
    model.check_simulator_log("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n", "deck")


def test_placeholder_without_value_fails():
    assert model.fill("vgp gp 0 @V_GP@", {"V_GP": 0.45}, "deck") == "vgp gp 0 0.45"
    with pytest.raises(model.ModelError, match="V_GN"):
        model.fill("vgn gn 0 @V_GN@", {"V_GP": 0.45}, "deck")


# ============================================================================
# Spectra and fits
# ============================================================================
def flicker_spectrum(white, flicker):
    return [(f, math.sqrt(white ** 2 + flicker ** 2 / f)) for f in log_grid(1, 200, 10)]


def test_spectrum_reads_back(tmp_path):
    points = flicker_spectrum(100e-9, 1.5e-6)
    spectrum = model.read_spectrum(write_spectrum(tmp_path / "noise.txt", points))
    assert len(spectrum) == len(points)
    assert spectrum[0][1] == pytest.approx(points[0][1], rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "falling", "negative", "empty"])
def test_spectrum_damaged_fails(tmp_path, damage):
    points = flicker_spectrum(100e-9, 1.5e-6)
    path = write_spectrum(tmp_path / "noise.txt", points)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-07", "e-0x", 1))
    elif damage == "short":
        write_spectrum(path, [p for p in points if p[0] < 50])
    elif damage == "falling":
        write_spectrum(path, points[:5] + points[4:3:-1] + points[5:])
    elif damage == "negative":
        write_spectrum(path, points[:3] + [(points[3][0], -points[3][1])] + points[4:])
    elif damage == "empty":
        path.write_text("")
    with pytest.raises(model.ModelError):
        model.read_spectrum(path)


@pytest.mark.parametrize("white, flicker", [(100e-9, 1.5e-6), (1.5e-6, 100e-9)])
def test_flicker_fit_known(white, flicker):
    fitted_white, fitted_flicker, worst = model.fit_flicker(flicker_spectrum(white, flicker))
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)
    assert worst < 1e-6


def test_flicker_fit_error_shown():
    # One point at twice its power, 3 dB, which the fit spreads a little
    spectrum = flicker_spectrum(100e-9, 1.5e-6)
    frequency, density = spectrum[12]
    spectrum[12] = (frequency, density * math.sqrt(2))
    _, _, worst = model.fit_flicker(spectrum)
    assert 2.5 < worst < 3.02


def test_flicker_fit_without_white_fails():
    spectrum = [(f, 1e-6 / f) for f in log_grid(1, 200, 10)]
    with pytest.raises(model.ModelError, match="positive"):
        model.fit_flicker(spectrum)


def test_white_equivalent_known():
    flat = [(f, 1e-16) for f in log_grid(1, 200, 10)]
    assert model.white_equivalent(flat) == pytest.approx(1e-16, rel=1e-12)

    # 1 below 10 Hz and 2 above, weighted as 1/f^2 over 1 to 200 Hz
    grid = log_grid(1, 200, 400)
    step = [(f, 1e-16 if f < 10 else 2e-16) for f in grid]
    expected = math.sqrt(((1 - 1 / 10) * 1 + (1 / 10 - 1 / 200) * 4) / (1 - 1 / 200)) * 1e-16
    assert model.white_equivalent(step) == pytest.approx(expected, rel=0.01)
    rising = [(f, 2e-16 if f < 10 else 1e-16) for f in grid]
    assert model.white_equivalent(rising) > 1.5 * model.white_equivalent(step)


# ============================================================================
# Block parameters from known admittances
# ============================================================================
OTA = {"gm": 2e-6, "gout": 1e-9, "c_out": 10e-12, "c_oo": 50e-15, "g_cm": 5e-7,
       "c_fb": 8e-15, "c_x": 0.5e-15, "c_g": 600e-15, "c_gg": 100e-15}


def held_figures(ota, omega=2 * math.pi * model.F_OTA):
    """Hold-source currents of a linear OTA, as ota_held.sp prints them."""
    j = 1j * omega
    y = {(a, b): 0j for a in model.NODES for b in model.NODES}

    def capacitor(a, b, c):
        y[a, a] += j * c
        y[b, b] += j * c
        y[a, b] -= j * c
        y[b, a] -= j * c

    for gate, opposite, same in (("gp", "outn", "outp"), ("gn", "outp", "outn")):
        capacitor(gate, opposite, ota["c_fb"])
        capacitor(gate, same, ota["c_x"])
        y[gate, gate] += j * ota["c_g"]
    capacitor("gp", "gn", ota["c_gg"])
    capacitor("outp", "outn", ota["c_oo"])
    for out in ("outp", "outn"):
        y[out, out] += ota["gout"] + j * ota["c_out"] + ota["g_cm"] / 2
        y[out, "outp" if out == "outn" else "outn"] += ota["g_cm"] / 2
    # GP up draws current out of OUTN
    half = ota["gm"] / 2
    y["outn", "gp"] += half
    y["outn", "gn"] -= half
    y["outp", "gn"] += half
    y["outp", "gp"] -= half

    figures = {}
    for (node, drive), value in y.items():
        figures[f"t_{node}_{drive}_re"] = -value.real
        figures[f"t_{node}_{drive}_im"] = -value.imag
    return figures


def test_ota_held_known():
    found = model.ota_held_parameters(held_figures(OTA))
    assert found["gm"] == pytest.approx(OTA["gm"], rel=1e-9)
    assert found["rout"] == pytest.approx(1 / OTA["gout"], rel=1e-9)
    assert found["c_fb"] == pytest.approx(OTA["c_fb"], rel=1e-9)
    assert found["c_x"] == pytest.approx(OTA["c_x"], rel=1e-9)
    assert found["cp_ota"] == pytest.approx(OTA["c_g"] + 2 * OTA["c_gg"], rel=1e-9)
    assert found["c_load"] == pytest.approx(OTA["c_out"] + 2 * OTA["c_oo"] + OTA["c_x"], rel=1e-9)


def test_ota_held_unequal_sides_averaged():
    figures = held_figures(OTA)
    other = held_figures(dict(OTA, c_fb=12e-15))
    for name in figures:
        if name.startswith("t_gn_"):
            figures[name] = other[name]
    assert model.ota_held_parameters(figures)["c_fb"] == pytest.approx(10e-15, rel=1e-9)


def test_ota_held_swapped_polarity_fails():
    with pytest.raises(model.ModelError, match="GP does not drive OUTN down"):
        model.ota_held_parameters(held_figures(dict(OTA, gm=-OTA["gm"])))


def test_ota_held_swapped_sign_fails():
    figures = {name: -value for name, value in held_figures(OTA).items()}
    with pytest.raises(model.ModelError):
        model.ota_held_parameters(figures)


def open_figures(a0, pole_hz, shift=0.0):
    low = a0 / (1 + 1j * model.F_A0 / pole_hz)
    high = a0 / (1 + 1j * model.F_SLOPE / pole_hz)
    return {"v_outp": 0.45 + shift, "v_outn": 0.45, "a_low_re": low.real, "a_low_im": low.imag,
            "a_high_re": high.real, "a_high_im": high.imag}


def test_ota_open_known():
    c_load = 10e-12
    pole = 1 / (2 * math.pi * 1e9 * c_load)
    found = model.ota_open_parameters(open_figures(2000, pole), {"v_outp": 0.45, "v_outn": 0.45}, c_load)
    assert found["a0"] == pytest.approx(2000, rel=1e-6)
    assert found["gm_slope"] == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.parametrize("case", ["inverted", "not flat", "moved"])
def test_ota_open_bad_fails(case):
    figures = {"inverted": open_figures(-2000, 15.9), "not flat": open_figures(2000, 0.1),
               "moved": open_figures(2000, 15.9, shift=0.05)}[case]
    with pytest.raises(model.ModelError):
        model.ota_open_parameters(figures, {"v_outp": 0.45, "v_outn": 0.45}, 10e-12)


def test_caps_known_and_sign():
    omega = 2 * math.pi * model.F_CAPS
    figures = {"t_gp_inp_im": omega * 40e-12, "t_gn_inn_im": omega * 42e-12,
               "t_gp_outn_im": omega * 400e-15, "t_gn_outp_im": omega * 404e-15}
    found = model.caps_parameters(figures)
    assert found["cin"] == pytest.approx(41e-12, rel=1e-12)
    assert found["cf_bank"] == pytest.approx(402e-15, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.caps_parameters({name: -value for name, value in figures.items()})


def test_pseudores_known():
    omega = 2 * math.pi * model.F_PR_CAP
    figures = {"t_outn_gp_low_re": 1 / 2e12, "t_outp_gn_low_re": 1 / 3e12,
               "t_outn_gp_cap_im": omega * 2e-15, "t_outp_gn_cap_im": omega * 2e-15,
               "t_gp_gp_cap_im": -omega * 5e-15, "t_gn_gn_cap_im": -omega * 5e-15, "idd_pr": 5e-9}
    density = math.sqrt(2) * 1e-16 * model.PROBE_OHM
    spectrum = [(f, density) for f in log_grid(1, 200, 10)]
    found = model.pseudores_parameters(figures, spectrum)
    assert found["r_pr"] == pytest.approx(1 / (0.5 / 2e12 + 0.5 / 3e12), rel=1e-12)
    assert found["c_pr"] == pytest.approx(2e-15, rel=1e-12)
    assert found["c_pr_ground"] == pytest.approx(3e-15, rel=1e-9)
    assert found["in_pr"] == pytest.approx(1e-16, rel=1e-12)
    figures["t_outn_gp_low_re"] = figures["t_outp_gn_low_re"] = -1e-12
    with pytest.raises(model.ModelError):
        model.pseudores_parameters(figures, spectrum)


def test_channel_gain_known():
    gain = cmath.rect(95.0, -0.06)
    assert model.channel_gain_db({"gain_re": gain.real, "gain_im": gain.imag}) == \
        pytest.approx(20 * math.log10(95.0), abs=1e-9)


# ============================================================================
# Parameter file
# ============================================================================
def test_params_file_round_trip(tmp_path):
    params = {name: 1e-12 * (index + 1) for index, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "params.txt"
    model.write_params(path, params, "tt")
    text = path.read_text()
    assert text.startswith("# trefa_channel parameters at corner tt\n")
    read = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            name, value = (word.strip() for word in line.split("="))
            assert name not in read
            read[name] = float(value)
    assert read == pytest.approx(params, rel=1e-9)
    del params["cp"]
    with pytest.raises(model.ModelError, match="cp"):
        model.write_params(path, params, "tt")


def test_command_without_signoff_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ============================================================================
# Decks on linear stand-in cells
# ============================================================================
@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    directory = tmp_path_factory.mktemp("model")
    model.write_spiceinit(directory)
    results = model.measure_blocks(directory, str(HEADER), str(CELLS))
    return directory, results


def test_decks_on_stand_in(stand_in):
    _, (operating_point, caps, held, open_loop, pseudores, noise, channel) = stand_in
    params = model.assemble(operating_point, caps, held, open_loop, pseudores, noise, (-0.2e-3, 0.4e-3))

    assert params["cin"] == pytest.approx(40e-12, rel=1e-6)
    assert params["cf"] == pytest.approx(400e-15 + 2e-15, rel=1e-6)
    assert params["c_fb"] == pytest.approx(8e-15, rel=1e-6)
    assert held["c_x"] == pytest.approx(0.5e-15, rel=1e-4)
    assert params["cp"] == pytest.approx(600e-15 + 2 * 100e-15 + 3e-15, rel=1e-6)
    assert params["gm"] == pytest.approx(2e-6, rel=1e-6)
    assert params["a0"] == pytest.approx(2000, rel=1e-4)
    assert params["c_load"] == pytest.approx(9e-12 + 1e-12 + 2 * 50e-15 + 0.5e-15, rel=1e-6)
    assert params["vout_cm"] == pytest.approx(0.45, abs=1e-6)
    assert abs(operating_point["v_outp"] - operating_point["v_outn"]) < 1e-6
    assert params["vout_offset"] == -0.2e-3
    assert params["vout_offset_sigma"] == 0.4e-3
    for name, current in (("idd_ref", 20e-9), ("idd_bias", 50e-9), ("idd_ota", 200e-9),
                          ("idd_cmfb", 40e-9), ("idd_pr", 5e-9)):
        assert params[name] == pytest.approx(current, rel=1e-4), name

    thermal = math.sqrt(4 * BOLTZMANN * KELVIN_27C / 2e12)
    for code in model.CODES:
        assert params[f"r_pr_{code}"] == pytest.approx(2e12, rel=1e-6)
        assert params[f"in_pr_{code}"] == pytest.approx(thermal, rel=1e-3)

    # Both output resistors, referred to the input
    assert params["en_white"] == pytest.approx(math.sqrt(2 * 4 * BOLTZMANN * KELVIN_27C * 1e-9) / 2e-6, rel=0.01)
    assert params["en_flicker"] > 10 * params["en_white"]
    assert noise[2] < 0.01


def test_channel_on_stand_in(stand_in):
    _, results = stand_in
    channel = results[-1]

    # The stand-in's gain from its known values, as the capacitor ratio over
    # the loop gain and the upper pole at 20 Hz
    cin, cf_eff, cp, a0, gm = 40e-12, 410e-15, 803e-15, 2000, 2e-6
    c_load = 10.1005e-12
    mid = (cin / cf_eff) / (1 + (cin + cf_eff + cp) / (cf_eff * a0))
    beta = cf_eff / (cin + cf_eff + cp)
    upper = beta * gm / (2 * math.pi * (c_load + cf_eff * (cin + cp) / (cin + cf_eff + cp)))
    expected = 20 * math.log10(mid / abs(1 + 1j * 20 / upper))
    assert channel == pytest.approx(expected, abs=0.03)


def test_missing_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    text = CELLS.read_text()
    start = text.index(".subckt trefa_bias")
    cells.write_text(text[:start])
    model.write_spiceinit(tmp_path)
    with pytest.raises(model.ModelError):
        model.measure_blocks(tmp_path, str(HEADER), str(cells))


def test_missing_netlist_fails(tmp_path):
    model.write_spiceinit(tmp_path)
    with pytest.raises(model.ModelError):
        model.measure_blocks(tmp_path, str(HEADER), str(tmp_path / "nothing.spice"))
