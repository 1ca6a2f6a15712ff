# ----------------------------------------------------------------------------
# test_plot_results.py : tests of the datasheet plot generator
# ----------------------------------------------------------------------------
"""Runs tools/plot_results.py on synthetic run folders written into tmp_path.

The model's known answers come from tests/cases/plots/dco_parameters.txt,
whose low band is one LC.
"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "plot_results.py"
CASES = ROOT / "tests" / "cases" / "plots"

STEP = 5e-12
VDD  = 1.2

specification = importlib.util.spec_from_file_location("plot_results", TOOL)
plot_results = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_results)


# ---------------------------------------------------------------- helpers
def write(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(names), comments="")


def run(plot, folder, output):
    command = [sys.executable, str(TOOL), plot, str(folder), "--corner", "typical",
               "--run-name", "synthetic run", "--output-dir", str(output)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def assert_written(done, output, name):
    assert done.returncode == 0, done.stderr
    png = output / name
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 150_000
    assert sorted(path.name for path in output.iterdir()) == [name]


def assert_fails(done, output, text):
    assert done.returncode != 0
    assert text in done.stderr
    assert not output.exists() or not any(output.iterdir())


def startup_records(folder):
    time = np.arange(0.0, 80e-9, STEP)
    enable = np.where(time < 5e-9, 0.0, VDD)
    growth = 1 - np.exp(-np.clip(time - 5e-9, 0.0, None) / 3e-9)
    for band, hertz in (("lo", 2.5e9), ("hi", 5.0e9)):
        tank = 0.45 * growth * np.sin(2 * math.pi * hertz * time)
        write(folder / f"startup_{band}.txt", ("time", "tank", "en"), time, tank, enable)


# ---------------------------------------------------------------- cycle frequency
def test_cycle_frequency_known_answer():
    # 2.5 GHz, then 5 GHz from 4 ns, rising crossings at 0.1 ns + k / f
    time = np.arange(0.0, 8e-9, 1e-13)
    phase = np.where(time < 4e-9, 2.5e9 * (time - 0.1e-9), 2.5e9 * (4e-9 - 0.1e-9) + 5e9 * (time - 4e-9))
    middles, hertz = plot_results.cycle_frequency(time, np.sin(2 * math.pi * phase))
    assert middles[0] == pytest.approx(0.3e-9, abs=1e-13)
    assert hertz[0] == pytest.approx(2.5e9, rel=1e-4)
    assert hertz[middles > 4.5e-9] == pytest.approx(5e9, rel=1e-4)
    assert np.all(np.diff(middles) > 0)


def test_cycle_frequency_needs_two_crossings():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(plot_results.MeasureError):
        plot_results.cycle_frequency(time, np.full_like(time, 0.1))


# ---------------------------------------------------------------- model table
def table_text(rows=256, bad=None):
    lines = ["code  f_lo_GHz   f_hi_GHz"]
    for code in range(rows):
        lines.append(f"0x{code:02x}  {2.8 - code * 0.002:9.6f}  {6.0 - code * 0.006:9.6f}")
    if bad is not None:
        lines[bad + 1] = "0x05  2.79  garbled"
    return "\n".join(["f_lo_top_GHz = 1.0", *lines, "reversals_lo = 0"]) + "\n"


def test_model_table_known_answer():
    table = plot_results.read_model_table(table_text())
    assert table["lo"][0] == pytest.approx(2.8e9)
    assert table["hi"][0] == pytest.approx(6.0e9)
    assert table["lo"][255] == pytest.approx(2.29e9)
    assert table["hi"][255] == pytest.approx(4.47e9)


@pytest.mark.parametrize("text", [table_text(rows=255), table_text(bad=5), "reversals_lo = 0\n"])
def test_model_table_garbled(text):
    with pytest.raises(plot_results.PlotError):
        plot_results.read_model_table(text)


def high_band(capacitance, l2=4e-9, l1=4e-9, block=20e-12):
    """Root of (x C - 1/L2)(x Cb L1 - 2) = x Cb above the L1 branch's series mode, in Hz."""
    a = capacitance * block * l1
    b = -(2 * capacitance + block * l1 / l2 + block)
    return math.sqrt((-b + math.sqrt(b * b - 8 * a / l2)) / (2 * a)) / (2 * math.pi)


def test_model_runs_in_icarus():
    table = plot_results.model_table(CASES / "dco_parameters.txt")
    assert table["lo"][0x00] == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-9 * 1.000e-12)), rel=1e-5)
    assert table["lo"][0xFF] == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-9 * 1.255e-12)), rel=1e-5)
    assert table["lo"][0x80] == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-9 * 1.128e-12)), rel=1e-5)
    assert table["hi"][0x00] == pytest.approx(high_band(0.3e-12), rel=1e-5)
    assert table["hi"][0xFF] == pytest.approx(high_band(0.4275e-12), rel=1e-5)
    assert np.all(np.diff(table["lo"]) < 0) and np.all(np.diff(table["hi"]) < 0)


def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(plot_results.PlotError):
        plot_results.model_table(tmp_path / "dco_parameters.txt")


# ---------------------------------------------------------------- points
def points_lines():
    lines = []
    for band, top in (("lo", 2.8e9), ("hi", 6.0e9)):
        lines += [f"step {band} {code} {top - code * 1e6:.6f}" for code in (19, 44, 85, 127, 128, 170, 211, 236)]
        lines += [f"anchor {band} {code} {top - code * 1e6:.6f}" for code in (0, 255)]
    return lines


def test_points_known_answer(tmp_path):
    (tmp_path / "points.txt").write_text("\n".join(points_lines()) + "\n")
    points = plot_results.read_points(tmp_path / "points.txt")
    assert points["anchor", "hi"] == ([0, 255], [6.0e9, 6.0e9 - 255e6])
    assert points["step", "lo"][0][0] == 19


@pytest.mark.parametrize("change", ["drop anchor", "garble", "band"])
def test_points_garbled(tmp_path, change):
    lines = points_lines()
    if change == "drop anchor":
        lines.pop()
    elif change == "garble":
        lines[3] = "step lo 127 fast"
    else:
        lines[0] = lines[0].replace(" lo ", " mid ")
    (tmp_path / "points.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_results.PlotError):
        plot_results.read_points(tmp_path / "points.txt")


# ---------------------------------------------------------------- whole plots
def test_startup_plot_written(tmp_path):
    folder, output = tmp_path / "run", tmp_path / "plots"
    folder.mkdir()
    startup_records(folder)
    assert_written(run("startup", folder, output), output, "startup.png")


def test_band_toggle_plot_written(tmp_path):
    folder, output = tmp_path / "run", tmp_path / "plots"
    folder.mkdir()
    time = np.arange(0.0, 400e-9, STEP)
    band = np.where((time > 50e-9) & (time < 350e-9), VDD, 0.0)
    hertz = np.where(band > 0, 5.0e9, 2.5e9)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(hertz[:-1] * STEP)])
    write(folder / "band_toggle.txt", ("time", "tank", "band"), time, 0.4 * np.sin(phase), band)
    assert_written(run("band-toggle", folder, output), output, "band_toggle.png")


def test_divided_clock_plot_written(tmp_path):
    folder, output = tmp_path / "run", tmp_path / "plots"
    folder.mkdir()
    time = np.arange(0.0, 75e-9, STEP)
    for band, hertz in (("lo", 2.5e9), ("hi", 5.0e9)):
        cycles = hertz * time + 0.25
        divided = np.where(np.floor(cycles / 16) % 2 == 1, VDD, 0.0)
        write(folder / f"dco_{band}.txt", ("time", "tank", "divclk", "pdd"), time,
              0.4 * np.sin(2 * math.pi * cycles), divided, np.full_like(time, 6e-3))
    assert_written(run("divided-clock", folder, output), output, "divided_clock.png")


def test_tuning_plot_written(tmp_path):
    folder, output = tmp_path / "run", tmp_path / "plots"
    folder.mkdir()
    (folder / "dco_parameters.txt").write_text((CASES / "dco_parameters.txt").read_text())
    (folder / "points.txt").write_text("\n".join(points_lines()) + "\n")
    assert_written(run("tuning", folder, output), output, "tuning.png")


def test_missing_file_writes_no_plot(tmp_path):
    folder, output = tmp_path / "run", tmp_path / "plots"
    folder.mkdir()
    startup_records(folder)
    (folder / "startup_hi.txt").unlink()
    assert_fails(run("startup", folder, output), output, "startup_hi.txt: no such waveform file")


def test_garbled_file_writes_no_plot(tmp_path):
    folder, output = tmp_path / "run", tmp_path / "plots"
    folder.mkdir()
    startup_records(folder)
    lines = (folder / "startup_lo.txt").read_text().splitlines()
    lines[100] = "5.0e-10 0.1 high"
    (folder / "startup_lo.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run("startup", folder, output), output, "unparsed line")


def test_missing_column_writes_no_plot(tmp_path):
    folder, output = tmp_path / "run", tmp_path / "plots"
    folder.mkdir()
    time = np.arange(0.0, 80e-9, STEP)
    for band in ("lo", "hi"):
        write(folder / f"dco_{band}.txt", ("time", "tank", "pdd"), time, np.sin(2e10 * time), time)
    assert_fails(run("divided-clock", folder, output), output, "no column divclk")


def test_missing_run_folder_writes_no_plot(tmp_path):
    output = tmp_path / "plots"
    assert_fails(run("band-toggle", tmp_path / "absent", output), output, "no such run folder")
