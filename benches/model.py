#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Block parameters and the model against the transistors
# ----------------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
FIXTURE = ROOT / "benches" / "fixture.spice"
OFFSET_RECORD = TEMPLATES / "offset.txt"
MODEL_SOURCES = ["model/trefa_channel.sv", "model/trefa_tone_tb.sv"]

# ============================================================================
# Bench settings
# ============================================================================
F_CAPS       = 20.0
F_OTA        = 20.0
F_A0         = 0.01
F_SLOPE      = 2000.0
F_PR_LOW     = 1e-3
F_PR_CAP     = 20.0
F_GAIN       = 20.0
F_NOISE_LOW  = 1.0
F_NOISE_HIGH = 200.0
NOISE_POINTS = 10
T_STEP       = "50u"
T_STOP       = "10m"
T_FROM       = "5m"
PROBE_OHM    = 1e12

# HPSEL1 HPSEL0
CODES = ["00", "01", "10", "11"]

# The open loop must sit where the closed loop did; a larger shift of either
# output means the held inputs did not reproduce the operating point.
OPEN_LOOP_SHIFT_V = 0.02

PARAMETERS = [
    "cin", "cf", "c_fb", "cp", "a0", "gm", "c_load",
    "r_pr_00", "r_pr_01", "r_pr_10", "r_pr_11",
    "in_pr_00", "in_pr_01", "in_pr_10", "in_pr_11",
    "en_white", "en_flicker", "vout_cm", "vout_offset", "vout_offset_sigma",
    "idd_ref", "idd_bias", "idd_ota", "idd_cmfb", "idd_pr",
]

MODEL_FIGURES = [
    "model_gain_db", "model_gain_mid_db",
    "model_f_lower_hz", "model_f_lower_01_hz", "model_f_lower_10_hz", "model_f_lower_11_hz",
    "model_f_upper_hz", "model_vout_cm_v", "model_offset_mv",
    "model_offset_sigma_mv", "model_idd_na", "model_noise_uvrms",
]

NODES = ["gp", "gn", "outp", "outn"]

DECK_FIGURES = {
    "ota_op": ["v_gp", "v_gn", "v_in_diff", "v_outp", "v_outn", "v_vcm",
               "idd_ref", "idd_bias", "idd_ota", "idd_cmfb"],
    "caps": ["t_gp_inp_im", "t_gn_inn_im", "t_gp_outn_im", "t_gn_outp_im"],
    "ota_held": [f"t_{node}_{drive}_{part}" for drive in NODES for node in NODES for part in ("re", "im")],
    "ota_open": ["v_outp", "v_outn", "a_low_re", "a_low_im", "a_high_re", "a_high_im"],
    "pseudores": ["t_outn_gp_low_re", "t_outp_gn_low_re", "t_outn_gp_cap_im", "t_outp_gn_cap_im",
                  "t_gp_gp_cap_im", "t_gn_gn_cap_im", "idd_pr"],
    "channel": ["gain_re", "gain_im"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SIMULATOR_ERRORS = [
    re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"(can ?not|can't|could not) (find|open)", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|device)", re.IGNORECASE),
]
PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")
OFFSET_COLUMNS = ["corner", "samples", "mean_mv", "sigma_mv"]


class ModelError(Exception):
    pass


# ============================================================================
# Reading figures and spectra
# ============================================================================
def read_figures(text, source):
    """Every 'name = number' line; a name printed twice must agree."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number: '{word}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is {word}")
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-5, abs_tol=1e-30):
            raise ModelError(f"{source}: {name} printed twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    return figures


def check_simulator_log(text, source):
    for pattern in SIMULATOR_ERRORS:
        match = pattern.search(text)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            line = text[start:end if end >= 0 else len(text)].strip()
            raise ModelError(f"{source}: simulator error: '{line[:120]}'")


def read_spectrum(path, f_low=F_NOISE_LOW, f_high=F_NOISE_HIGH, points_per_decade=NOISE_POINTS):
    """(frequency, density) pairs from a two-column wrdata file.

    A decade sweep ends on its last grid point, so each end of the band may
    be missed by up to one step."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    points = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = (float(word) for word in words)
        except ValueError:
            raise ModelError(f"{path}, line {number} can't be read: '{line.strip()[:80]}'") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or density <= 0:
            raise ModelError(f"{path}, line {number}: density {density:g} at {frequency:g} Hz")
        if points and frequency <= points[-1][0]:
            raise ModelError(f"{path}, line {number}: frequency {frequency:g} Hz does not rise")
        points.append((frequency, density))
    if len(points) < 3:
        raise ModelError(f"{path} holds {len(points)} points, at least 3 are needed")
    step = 10 ** (1 / points_per_decade) * (1 + 1e-9)
    if points[0][0] > f_low * step or points[-1][0] < f_high / step:
        raise ModelError(f"{path} spans {points[0][0]:g} to {points[-1][0]:g} Hz, "
                         f"not {f_low:g} to {f_high:g} Hz")
    return points


# ============================================================================
# Fits
# ============================================================================
def fit_flicker(spectrum):
    """White and flicker parts of a voltage density, en^2 = a + b/f.

    The fit weighs each point by its own level, so the flicker corner counts
    as much as the white floor. Returns en_white, en_flicker (at 1 Hz) and the
    worst error of the fit in dB of power."""
    suu = suv = svv = su = sv = 0.0
    for frequency, density in spectrum:
        power = density * density
        u = 1.0 / power
        v = 1.0 / (frequency * power)
        suu += u * u
        suv += u * v
        svv += v * v
        su += u
        sv += v
    determinant = suu * svv - suv * suv
    if determinant <= 0:
        raise ModelError("the noise spectrum gives no fit of a + b/f")
    white = (su * svv - sv * suv) / determinant
    flicker = (suu * sv - suv * su) / determinant
    if white <= 0 or flicker <= 0:
        raise ModelError(f"the noise fit a + b/f gives a = {white:g}, b = {flicker:g} V^2/Hz, "
                         "both must be positive")
    worst = max(abs(10 * math.log10((white + flicker / frequency) / (density * density)))
                for frequency, density in spectrum)
    return math.sqrt(white), math.sqrt(flicker), worst


def white_equivalent(spectrum):
    """White current density that gives the same noise as the spectrum behind
    an integrator, where it weighs as 1/f^2 (trapezoids on the given points)."""
    weighted = total = 0.0
    for (f1, d1), (f2, d2) in zip(spectrum, spectrum[1:]):
        step = f2 - f1
        weighted += 0.5 * step * (d1 * d1 / (f1 * f1) + d2 * d2 / (f2 * f2))
        total += 0.5 * step * (1 / (f1 * f1) + 1 / (f2 * f2))
    return math.sqrt(weighted / total)


def mean(*values):
    return sum(values) / len(values)


# ============================================================================
# Offset record
# ============================================================================
def read_offset_record(path, corner):
    """Mean and standard deviation of the output offset at CORNER, in volts.

    The record comes from the offset bench over the mismatch samples, which
    no block bench of this run can give."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing; run make offset")
    rows = {}
    header_seen = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not header_seen:
            if words != OFFSET_COLUMNS:
                raise ModelError(f"{path}, line {number}: columns {' '.join(words)}, "
                                 f"not {' '.join(OFFSET_COLUMNS)}")
            header_seen = True
            continue
        if len(words) != len(OFFSET_COLUMNS):
            raise ModelError(f"{path}, line {number} can't be read: '{line.strip()[:80]}'")
        name = words[0]
        try:
            samples = int(words[1])
            mean_mv, sigma_mv = float(words[2]), float(words[3])
        except ValueError:
            raise ModelError(f"{path}, line {number} can't be read: '{line.strip()[:80]}'") from None
        if not (math.isfinite(mean_mv) and math.isfinite(sigma_mv)) or sigma_mv <= 0 or samples < 2:
            raise ModelError(f"{path}, line {number}: {samples} samples, mean {mean_mv:g} mV, "
                             f"sigma {sigma_mv:g} mV")
        if name in rows:
            raise ModelError(f"{path}, line {number} repeats corner {name}")
        rows[name] = (mean_mv * 1e-3, sigma_mv * 1e-3)
    if corner not in rows:
        raise ModelError(f"{path} holds no row for corner {corner}")
    return rows[corner]


# ============================================================================
# Parameters from the block figures
# ============================================================================
def caps_parameters(figures):
    omega = 2 * math.pi * F_CAPS
    cin = mean(figures["t_gp_inp_im"], figures["t_gn_inn_im"]) / omega
    cf = mean(figures["t_gp_outn_im"], figures["t_gn_outp_im"]) / omega
    if cin <= 0 or cf <= 0:
        raise ModelError(f"capacitor banks: cin = {cin:g} F, cf = {cf:g} F, both must be positive")
    return {"cin": cin, "cf_bank": cf}


def transfer(figures, node, drive):
    """Current from NODE into its hold source per volt on DRIVE."""
    return complex(figures[f"t_{node}_{drive}_re"], figures[f"t_{node}_{drive}_im"])


def ota_held_parameters(figures):
    omega = 2 * math.pi * F_OTA
    t = {(node, drive): transfer(figures, node, drive) for node in NODES for drive in NODES}

    # Capacitance across Cf, and to the output on the same side
    c_fb = mean(t["gp", "outn"].imag, t["gn", "outp"].imag) / omega
    c_x = mean(t["gp", "outp"].imag, t["gn", "outn"].imag) / omega

    # Input capacitance of the half circuit: the inputs move in antiphase, so
    # the tail is an AC ground as in the channel.
    c_half = mean(t["gp", "gn"].imag - t["gp", "gp"].imag,
                  t["gn", "gp"].imag - t["gn", "gn"].imag) / omega
    cp = c_half - c_fb - c_x

    # Transconductance of the half circuit; GP up must pull OUTN down
    gm = mean(t["outn", "gn"].real - t["outn", "gp"].real,
              t["outp", "gp"].real - t["outp", "gn"].real)
    if gm <= 0:
        raise ModelError(f"OTA: gm = {gm:g} S, GP does not drive OUTN down")

    # Output admittance of the half circuit, outputs in antiphase
    y_out = mean(t["outn", "outp"] - t["outn", "outn"], t["outp", "outn"] - t["outp", "outp"])
    if y_out.real <= 0 or y_out.imag <= 0:
        raise ModelError(f"OTA: output admittance {y_out.real:g} + j{y_out.imag:g} S "
                         "must have a positive conductance and capacitance")
    if c_fb <= 0 or cp <= 0:
        raise ModelError(f"OTA: c_fb = {c_fb:g} F, cp = {cp:g} F, both must be positive")

    # The held inputs put c_fb on the output, which the model counts through
    # cf_eff instead.
    return {"c_fb": c_fb, "c_x": c_x, "cp_ota": cp, "gm": gm,
            "rout": 1 / y_out.real, "c_load": y_out.imag / omega - c_fb}


def ota_open_parameters(figures, operating_point, c_load):
    for side in ("v_outp", "v_outn"):
        shift = abs(figures[side] - operating_point[side])
        if shift > OPEN_LOOP_SHIFT_V:
            raise ModelError(f"OTA open loop: {side} moved {shift * 1000:.1f} mV from the operating point")

    low = complex(figures["a_low_re"], figures["a_low_im"])
    if low.real <= 0:
        raise ModelError(f"OTA open loop: gain {low.real:g} at {F_A0:g} Hz, "
                         "OUTP - OUTN must follow GP - GN")
    if abs(cmath.phase(low)) > math.radians(1):
        raise ModelError(f"OTA open loop: {math.degrees(cmath.phase(low)):.2f} deg at {F_A0:g} Hz, "
                         "not the flat part")
    high = abs(complex(figures["a_high_re"], figures["a_high_im"]))
    return {"a0": abs(low), "gm_slope": high * 2 * math.pi * F_SLOPE * c_load}


def pseudores_parameters(figures, spectrum):
    conductance = mean(figures["t_outn_gp_low_re"], figures["t_outp_gn_low_re"])
    if conductance <= 0:
        raise ModelError(f"pseudo-resistor: conductance {conductance:g} S at {F_PR_LOW:g} Hz")
    omega = 2 * math.pi * F_PR_CAP
    c_pr = mean(figures["t_outn_gp_cap_im"], figures["t_outp_gn_cap_im"]) / omega
    c_self = -mean(figures["t_gp_gp_cap_im"], figures["t_gn_gn_cap_im"]) / omega

    # The probe sees GP less GN, two uncorrelated sides
    current = [(frequency, density / PROBE_OHM / math.sqrt(2)) for frequency, density in spectrum]
    return {"r_pr": 1 / conductance, "c_pr": c_pr, "c_pr_ground": c_self - c_pr,
            "in_pr": white_equivalent(current), "idd_pr": figures["idd_pr"]}


def channel_gain_db(figures):
    gain = abs(complex(figures["gain_re"], figures["gain_im"]))
    if gain <= 0:
        raise ModelError("channel: no output at 20 Hz")
    return 20 * math.log10(gain)


def assemble(operating_point, caps, held, open_loop, pseudores, noise, offset):
    """Interface parameters from the block results.

    The pseudo-resistor's own capacitance from GP to OUTN lies across Cf and
    is counted in cf, and its capacitance to AC ground in cp, both at code 00
    where the gain is compared. The offset is the recorded mean and spread
    over the mismatch samples, since the nominal devices give next to none."""
    en_white, en_flicker, _ = noise
    offset_mean, offset_sigma = offset
    code00 = pseudores["00"]
    params = {
        "cin": caps["cin"],
        "cf": caps["cf_bank"] + code00["c_pr"],
        "c_fb": held["c_fb"],
        "cp": held["cp_ota"] + code00["c_pr_ground"],
        "a0": open_loop["a0"],
        "gm": held["gm"],
        "c_load": held["c_load"],
        "en_white": en_white,
        "en_flicker": en_flicker,
        "vout_cm": (operating_point["v_outp"] + operating_point["v_outn"]) / 2,
        "vout_offset": offset_mean,
        "vout_offset_sigma": offset_sigma,
        "idd_ref": operating_point["idd_ref"],
        "idd_bias": operating_point["idd_bias"],
        "idd_ota": operating_point["idd_ota"],
        "idd_cmfb": operating_point["idd_cmfb"],
        "idd_pr": code00["idd_pr"],
    }
    for code in CODES:
        params[f"r_pr_{code}"] = pseudores[code]["r_pr"]
        params[f"in_pr_{code}"] = pseudores[code]["in_pr"]
    return params


# ============================================================================
# Parameter file
# ============================================================================
def write_params(path, params, corner):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"parameters {', '.join(missing)} are missing")
    lines = [f"# trefa_channel parameters at corner {corner}",
             "# Generated by benches/model.py from the block benches of that corner.",
             ""]
    width = max(len(name) for name in PARAMETERS)
    lines += [f"{name:<{width}} = {params[name]:.10g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# ============================================================================
# Simulations
# ============================================================================
def fill(text, values, source):
    def substitute(match):
        name = match.group(1)
        if name not in values:
            raise ModelError(f"{source}: no value for @{name}@")
        return str(values[name])
    return PLACEHOLDER.sub(substitute, text)


def write_spiceinit(directory):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ModelError("PDK_ROOT is not set")
    osdi = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise ModelError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(template, values, directory, run_name=None):
    run_name = run_name or template
    source = TEMPLATES / f"{template}.sp"
    deck = Path(directory) / f"{run_name}.sp"
    deck.write_text(fill(source.read_text(), values, source.name))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{run_name}: ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (Path(directory) / f"{run_name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{run_name}: ngspice exited with {result.returncode}")
    check_simulator_log(log, run_name)
    return require(read_figures(result.stdout, run_name), DECK_FIGURES[template], run_name)


def run_model(directory, params_path):
    program = Path(directory) / "tone.vvp"
    commands = [["iverilog", "-g2012", "-o", str(program)] + MODEL_SOURCES,
                ["vvp", str(program), f"+params={params_path}"]]
    output = ""
    for command in commands:
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"{command[0]} did not run: {error}") from None
        output += result.stdout + result.stderr
        (Path(directory) / "tone.log").write_text(output)
        if result.returncode != 0:
            raise ModelError(f"{' '.join(command[:2])} exited with {result.returncode}: "
                             f"{output.strip()[-300:]}")
    return require(read_figures(output, "tone testbench"), MODEL_FIGURES, "tone testbench")


def block_values(header, netlist):
    return {
        "HEADER": header, "NETLIST": netlist, "FIXTURE": FIXTURE,
        "F_CAPS": F_CAPS, "F_OTA": F_OTA, "F_A0": F_A0, "F_SLOPE": F_SLOPE,
        "F_PR_LOW": F_PR_LOW, "F_PR_CAP": F_PR_CAP, "F_GAIN": F_GAIN,
        "F_NOISE_LOW": F_NOISE_LOW, "F_NOISE_HIGH": F_NOISE_HIGH, "NOISE_POINTS": NOISE_POINTS,
        "T_STEP": T_STEP, "T_STOP": T_STOP, "T_FROM": T_FROM, "PROBE_OHM": f"{PROBE_OHM:g}",
    }


def measure_blocks(directory, header, netlist):
    """Run every block deck; return the block results and the channel's gain."""
    values = block_values(header, netlist)

    operating_point = run_deck("ota_op", values, directory)
    for name in ("v_gp", "v_gn", "v_in_diff", "v_outp", "v_outn"):
        values[name.upper()] = f"{operating_point[name]:.10g}"

    caps = caps_parameters(run_deck("caps", values, directory))
    held = ota_held_parameters(run_deck("ota_held", values, directory))
    open_loop = ota_open_parameters(run_deck("ota_open", values, directory), operating_point, held["c_load"])
    noise = fit_flicker(read_spectrum(Path(directory) / "ota_noise.txt"))

    pseudores = {}
    for code in CODES:
        values.update(CODE=code, HS1=code[0], HS0=code[1])
        figures = run_deck("pseudores", values, directory, f"pseudores_{code}")
        spectrum = read_spectrum(Path(directory) / f"pr_noise_{code}.txt")
        pseudores[code] = pseudores_parameters(figures, spectrum)

    channel = channel_gain_db(run_deck("channel", values, directory))
    return operating_point, caps, held, open_loop, pseudores, noise, channel


# ============================================================================
# Report
# ============================================================================
def block_lines(params, operating_point, caps, held, open_loop, pseudores, noise, channel):
    code00 = pseudores["00"]
    figures = [
        ("channel_gain_20hz_db", channel),
        ("cin_pf",               params["cin"] * 1e12),
        ("cf_ff",                params["cf"] * 1e15),
        ("cf_bank_ff",           caps["cf_bank"] * 1e15),
        ("c_pr_ff",              code00["c_pr"] * 1e15),
        ("c_fb_ff",              params["c_fb"] * 1e15),
        ("c_gp_outp_ff",         held["c_x"] * 1e15),
        ("cp_ff",                params["cp"] * 1e15),
        ("cp_ota_ff",            held["cp_ota"] * 1e15),
        ("cp_pr_ff",             code00["c_pr_ground"] * 1e15),
        ("a0_db",                20 * math.log10(params["a0"])),
        ("a0_gm_rout_db",        20 * math.log10(held["gm"] * held["rout"])),
        ("gm_us",                params["gm"] * 1e6),
        ("gm_slope_us",          open_loop["gm_slope"] * 1e6),
        ("rout_gohm",            held["rout"] * 1e-9),
        ("c_load_pf",            params["c_load"] * 1e12),
    ]
    figures += [(f"r_pr_{code}_tohm", params[f"r_pr_{code}"] * 1e-12) for code in CODES]
    figures += [(f"in_pr_{code}_fa", params[f"in_pr_{code}"] * 1e15) for code in CODES]
    figures += [
        ("en_white_nv",          params["en_white"] * 1e9),
        ("en_flicker_nv",        params["en_flicker"] * 1e9),
        ("en_fit_error_db",      noise[2]),
        ("vout_cm_v",            params["vout_cm"]),
        ("vout_offset_op_mv",    (operating_point["v_outp"] - operating_point["v_outn"]) * 1e3),
        ("vout_offset_mv",       params["vout_offset"] * 1e3),
        ("vout_offset_sigma_mv", params["vout_offset_sigma"] * 1e3),
        ("idd_ref_na",           params["idd_ref"] * 1e9),
        ("idd_bias_na",          params["idd_bias"] * 1e9),
        ("idd_ota_na",           params["idd_ota"] * 1e9),
        ("idd_cmfb_na",          params["idd_cmfb"] * 1e9),
        ("idd_pr_na",            params["idd_pr"] * 1e9),
    ]
    return format_figures(figures)


def model_lines(model, channel):
    figures = [("gain_delta_db", abs(model["model_gain_db"] - channel))]
    figures += [(name, model[name]) for name in MODEL_FIGURES]
    return format_figures(figures)


def format_figures(figures):
    width = max(len(name) for name, _ in figures)
    return [f"{name:<{width}} = {value:.6g}" for name, value in figures]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this bench through signoff")
    return value


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        directory.mkdir(parents=True, exist_ok=True)
        write_spiceinit(directory)

        offset = read_offset_record(OFFSET_RECORD, corner)
        operating_point, caps, held, open_loop, pseudores, noise, channel = \
            measure_blocks(directory, header, netlist)
        params = assemble(operating_point, caps, held, open_loop, pseudores, noise, offset)
        params_path = directory / "params.txt"
        write_params(params_path, params, corner)
        print("\n".join(block_lines(params, operating_point, caps, held, open_loop, pseudores, noise,
                                     channel)), flush=True)

        model = run_model(directory, params_path)
        print("\n".join(model_lines(model, channel)))
    except ModelError as error:
        print(f"ERROR  {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
