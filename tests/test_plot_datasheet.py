# ----------------------------------------------------------------------------
# test_plot_datasheet.py   Datasheet plots from generated run folders
# ----------------------------------------------------------------------------

import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_datasheet.py"
MAKER = ROOT / "tests" / "cases" / "make_datasheet_cases.py"
CORNERS = ("tt", "slow_cold", "fast_hot")
PLOTS = ("gain_corners", "gain_codes", "noise", "tone", "hd3", "recovery")


def folder(runs, bench, corner):
    path = runs / f"{bench}_{corner}" / "spec" / bench / corner
    path.mkdir(parents=True)
    return path


def write_tone(path):
    lines = [" time vsp vsn vinp vinn voutp voutn"]
    for index in range(501):
        time = index * 1e-3
        tone = 0.5e-3 * math.sin(2 * math.pi * 10 * time)
        lines.append(f" {time:.6e} {tone:.6e} {-tone:.6e} {tone:.6e} {-tone:.6e} "
                     f"{0.44 + 50 * tone:.6e} {0.44 - 50 * tone:.6e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cases = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, str(MAKER), str(cases)], check=True)
    runs = tmp_path_factory.mktemp("runs")
    for corner in CORNERS:
        ac_curves = folder(runs, "ac_curves", corner)
        for path in (cases / "ac_cases").iterdir():
            shutil.copy(path, ac_curves)
        shutil.copy(cases / "noise_cases" / "noise_density.txt", folder(runs, "noise_density", corner))
        linearity = folder(runs, "linearity", corner)
        for path in (cases / "linearity_cases").iterdir():
            shutil.copy(path, linearity)
        shutil.copy(cases / "recovery_rising.txt", folder(runs, "recovery", corner) / "recovery.txt")
    write_tone(folder(runs, "tone_trace", "tt") / "tone_trace.txt")
    return runs


def plot(runs, out, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(runs), str(out), *extra],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_every_plot_written(runs, tmp_path):
    code, output = plot(runs, tmp_path, "--model-record", str(tmp_path / "none.txt"))
    assert code == 0, output
    for name in PLOTS:
        path = tmp_path / f"datasheet_{name}.png"
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000
    assert "no model record" in output


def test_model_record_overlaid(runs, tmp_path):
    record = tmp_path / "noise_60s_spectrum.txt"
    record.write_text("# frequency_hz  density_v_per_rthz\n1 1e-6\n10 3.2e-7\n100 1e-7\n")
    code, output = plot(runs, tmp_path, "--model-record", str(record))
    assert code == 0, output
    assert "no model record" not in output


def test_garbled_model_record_fails(runs, tmp_path):
    record = tmp_path / "noise_60s_spectrum.txt"
    record.write_text("# frequency_hz  density_v_per_rthz\n1 1e-6\n10 garbled\n")
    code, output = plot(runs, tmp_path, "--model-record", str(record))
    assert code == 1
    assert "can't be read" in output


def test_missing_run_fails(runs, tmp_path):
    partial = tmp_path / "runs"
    shutil.copytree(runs, partial)
    shutil.rmtree(partial / "recovery_fast_hot")
    code, output = plot(partial, tmp_path)
    assert code == 1
    assert "recovery_fast_hot" in output and "missing" in output


def test_empty_linearity_run_fails(runs, tmp_path):
    partial = tmp_path / "runs"
    shutil.copytree(runs, partial)
    for path in (partial / "linearity_slow_cold" / "spec" / "linearity" / "slow_cold").iterdir():
        path.unlink()
    code, output = plot(partial, tmp_path)
    assert code == 1
    assert "slow_cold holds no linearity" in output


def test_titles_name_what_was_simulated(runs, tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "doc"))
    import plot_datasheet

    titles = []

    def keep_titles(figure, path):
        titles.extend(axis.get_title() for axis in figure.axes if axis.get_title())
        plot_datasheet.plt.close(figure)

    monkeypatch.setattr(plot_datasheet, "save", keep_titles)
    assert plot_datasheet.main([str(runs), str(tmp_path), "--model-record", str(tmp_path / "none.txt")]) == 0
    assert len(titles) == len(PLOTS)
    assert all("(drawn macro extracted, ngspice" in title for title in titles), titles
    assert not any("core" in title or "leaf" in title for title in titles)

    titles.clear()
    assert plot_datasheet.main([str(runs), str(tmp_path), "--model-record", str(tmp_path / "none.txt"),
                                "--source", "every leaf block extracted, ngspice"]) == 0
    assert all("(every leaf block extracted, ngspice" in title for title in titles), titles
