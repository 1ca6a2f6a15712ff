# ----------------------------------------------------------------------------
# test_measure_post.py : tests of the bench post scripts as subprocesses
# ----------------------------------------------------------------------------
"""Runs measure.post on synthetic waveform files written into tmp_path."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.figures import counter_gate  # noqa: E402

TWO_PI = 2 * math.pi
VDD    = 1.08


# ---------------------------------------------------------------- helpers
def irregular_time(stop, shortest=1e-12, longest=3e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def regular_time(stop, step=5e-12):
    return np.arange(int(stop / step) + 1) * step


def write(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=" ".join(names), comments="")


def run(bench, folder, *options, vdd=VDD, signoff_dir=False):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(folder)
        folder = ROOT

    return subprocess.run([sys.executable, "-m", "measure.post", bench, *options], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=300)


def figures(done):
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    matches = [re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line) for line in lines]
    assert all(matches), lines
    return {match[1]: float(match[2]) for match in matches}


def assert_fails(done, text):
    assert done.returncode != 0
    assert done.stdout == ""
    assert text in done.stderr


# ---------------------------------------------------------------- dco
BEAT = 75e-9 / 7

def write_dco(path, rate, amplitude, divider_shift, power, depth=0.0, *, seed, step=None):
    time = irregular_time(100e-9, seed=seed) if step is None else regular_time(100e-9, step)
    beat   = 1 + depth * np.sin(TWO_PI * time / BEAT)
    tank   = amplitude * beat * np.sin(TWO_PI * rate * time)
    divclk = VDD / 2 * (1 + np.tanh(4 * np.sin(TWO_PI * rate * (1 + divider_shift) / 32 * time + 0.3)))
    pdd    = power * (1 + 0.05 * np.sin(TWO_PI * 2 * rate * time))
    write(path, ("time", "tank", "divclk", "pdd"), time, tank, divclk, pdd)


# Each case puts the worse divider error, power and ripple in one band, then
# the other. The window from 25 to 100 ns holds 7 whole beats.
@pytest.mark.parametrize("lo, hi, options", [
    ((150e-6, 11e-3, 0.02), (40e-6, 9e-3, 0.005), ()),
    ((40e-6, 9e-3, 0.005), (150e-6, 11e-3, 0.02), ("--vdd", str(VDD))),
])
def test_dco_figures(tmp_path, lo, hi, options):
    write_dco(tmp_path / "dco_lo.txt", 2.53e9, 0.35, *lo, seed=1)
    write_dco(tmp_path / "dco_hi.txt", 5.04e9, 0.30, *hi, seed=2)
    result = figures(run("dco", tmp_path, *options, vdd=None if options else VDD))

    assert set(result) == {"f_lo_GHz", "f_hi_GHz", "div_err_ppm", "power_mW", "vpp_lo_mV", "vpp_hi_mV",
                           "am_ripple_pct"}
    assert result["f_lo_GHz"]      == pytest.approx(2.53, rel=1e-6)
    assert result["f_hi_GHz"]      == pytest.approx(5.04, rel=1e-6)
    assert result["div_err_ppm"]   == pytest.approx(150.0, abs=0.5)
    assert result["power_mW"]      == pytest.approx(11.0, rel=1e-3)
    assert result["vpp_lo_mV"]     == pytest.approx(700.0, rel=1e-3)
    assert result["vpp_hi_mV"]     == pytest.approx(600.0, rel=1e-3)
    assert result["am_ripple_pct"] == pytest.approx(4.0, rel=0.02)


def test_dco_fails_without_file_or_right_supply(tmp_path):
    write_dco(tmp_path / "dco_lo.txt", 2.53e9, 0.35, 0.0, 9e-3, seed=1)
    assert_fails(run("dco", tmp_path), "dco_hi.txt: no such waveform file")

    write_dco(tmp_path / "dco_hi.txt", 5.04e9, 0.30, 0.0, 9e-3, seed=2)
    assert_fails(run("dco", tmp_path, vdd=None), "no supply")

    # A clock of 0 to 1.08 V never reaches half of a 2.4 V supply.
    assert_fails(run("dco", tmp_path, "--vdd", "2.4"), "0 whole cycles")


# A fixed 5 ps record reads the tank low by tan(x)/x, x = pi f h: 1.000527
# at 2.53 GHz and 1.002094 at 5.04 GHz. The divider compares the record's own
# clocks and stays exact.
def test_dco_corrects_a_trapezoidal_record(tmp_path):
    write_dco(tmp_path / "dco_lo.txt", 2.53e9, 0.35, 0.0, 9e-3, seed=1, step=5e-12)
    write_dco(tmp_path / "dco_hi.txt", 5.04e9, 0.30, 0.0, 9e-3, seed=2, step=5e-12)
    result = figures(run("dco", tmp_path, "--step", "5e-12"))
    assert result["f_lo_GHz"]    == pytest.approx(2.53 * 1.000527, rel=2e-6)
    assert result["f_hi_GHz"]    == pytest.approx(5.04 * 1.002094, rel=2e-6)
    assert result["div_err_ppm"] == pytest.approx(0.0, abs=0.5)


def test_dco_refuses_the_correction_on_a_variable_step(tmp_path):
    write_dco(tmp_path / "dco_lo.txt", 2.53e9, 0.35, 0.0, 9e-3, seed=1)
    write_dco(tmp_path / "dco_hi.txt", 5.04e9, 0.30, 0.0, 9e-3, seed=2)
    assert_fails(run("dco", tmp_path, "--step", "5e-12"), "too few for the trapezoidal correction")
    assert_fails(run("dco", tmp_path, "--step", "5ps"), "is not a number")
    assert_fails(run("dco", tmp_path, "--step", "5"), "not a time step")
    assert_fails(run("startup", tmp_path, "--step", "5e-12"), "for the dco, tune and push benches only")


# ---------------------------------------------------------------- tune
def write_tune(folder, name, rate, amplitude, seed, stage_shift=0.0, step=None):
    time = irregular_time(30e-9, seed=seed) if step is None else regular_time(30e-9, step)
    tank = amplitude * np.sin(TWO_PI * rate * time)
    stage = VDD / 2 * (1 + np.tanh(4 * np.sin(TWO_PI * rate * (1 + stage_shift) / 4 * time + 0.7)))
    write(folder / f"tune_{name}.txt", ("time", "tank", "stage1"), time, tank, stage)


# Each case puts the higher frequency of a band in one file, then the other,
# the smallest swing in the first file, then the last, and the worst divider
# in the last file, then the first.
@pytest.mark.parametrize("cases", [
    {"lo_00": (2.88e9, 0.20, 0.0), "lo_ff": (2.28e9, 0.30, -300e-6), "hi_00": (5.89e9, 0.32, 0.0),
     "hi_ff": (4.48e9, 0.34, 800e-6)},
    {"lo_00": (2.28e9, 0.34, -800e-6), "lo_ff": (2.88e9, 0.32, 0.0), "hi_00": (4.48e9, 0.30, 300e-6),
     "hi_ff": (5.89e9, 0.20, 0.0)},
])
def test_tune_figures(tmp_path, cases):
    for seed, (name, (rate, amplitude, shift)) in enumerate(cases.items()):
        write_tune(tmp_path, name, rate, amplitude, seed, shift)
    result = figures(run("tune", tmp_path))

    assert set(result) == {"f_lo_min_GHz", "f_lo_max_GHz", "f_hi_min_GHz", "f_hi_max_GHz", "vpp_min_mV",
                           "div_edge_err_ppm"}
    assert result["f_lo_min_GHz"]     == pytest.approx(2.28, rel=1e-6)
    assert result["f_lo_max_GHz"]     == pytest.approx(2.88, rel=1e-6)
    assert result["f_hi_min_GHz"]     == pytest.approx(4.48, rel=1e-6)
    assert result["f_hi_max_GHz"]     == pytest.approx(5.89, rel=1e-6)
    assert result["vpp_min_mV"]       == pytest.approx(400.0, rel=1e-4)
    assert result["div_edge_err_ppm"] == pytest.approx(800.0, abs=5)


# The highest code's edge, 2.28 GHz, and the lowest's, 5.89 GHz, are corrected
# by 1.000428 and 1.002863 at 5 ps. The divider stays exact.
def test_tune_corrects_a_trapezoidal_record(tmp_path):
    cases = {"lo_00": 2.88e9, "lo_ff": 2.28e9, "hi_00": 5.89e9, "hi_ff": 4.48e9}
    for seed, (name, rate) in enumerate(cases.items()):
        write_tune(tmp_path, name, rate, 0.3, seed, step=5e-12)
    result = figures(run("tune", tmp_path, "--step", "5e-12"))
    assert result["f_lo_min_GHz"]     == pytest.approx(2.28 * 1.000428, rel=2e-6)
    assert result["f_hi_max_GHz"]     == pytest.approx(5.89 * 1.002863, rel=2e-6)
    assert result["div_edge_err_ppm"] == pytest.approx(0.0, abs=5)


# A stage stuck at a rail gives no edge, and a stage that divides by 2 instead
# of 4 reads 1e6 ppm.
def test_tune_fails_on_a_stage_that_does_not_toggle(tmp_path):
    for seed, name in enumerate(("lo_00", "lo_ff", "hi_00", "hi_ff")):
        write_tune(tmp_path, name, 2.5e9, 0.3, seed)
    path = tmp_path / "tune_hi_00.txt"
    time, tank, stage = np.loadtxt(path, skiprows=1, unpack=True)
    write(path, ("time", "tank", "stage1"), time, tank, np.full_like(time, VDD))
    assert_fails(run("tune", tmp_path), "tune_hi_00.txt: 0 whole cycles")

    write_tune(tmp_path, "hi_00", 2.5e9, 0.3, 2, stage_shift=1.0)
    assert figures(run("tune", tmp_path))["div_edge_err_ppm"] == pytest.approx(1e6, rel=1e-4)

    assert_fails(run("tune", tmp_path, vdd=None), "no supply")


def test_tune_fails_on_text_in_a_number(tmp_path):
    for seed, name in enumerate(("lo_00", "lo_ff", "hi_00", "hi_ff")):
        write_tune(tmp_path, name, 2.5e9, 0.3, seed)
    path = tmp_path / "tune_hi_ff.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("tune", tmp_path), "tune_hi_ff.txt:501: unparsed line")


# ---------------------------------------------------------------- startup
def write_startup(path, rate, tau, seed, enable=True, depth=0.0):
    time = irregular_time(80e-9, seed=seed)
    en = VDD * np.clip((time - 5e-9) / 100e-12, 0.0, 1.0) if enable else np.zeros_like(time)
    age = np.clip(time - 5.05e-9, 0.0, None)
    beat = 1 + depth * np.sin(TWO_PI * (time - 60e-9) / 5e-9) * (time >= 60e-9)
    tank = 0.3 * beat * (1 - np.exp(-age / tau)) * np.sin(TWO_PI * rate * age)
    write(path, ("time", "tank", "en"), time, tank, en)


# The ripple holds in the last 20 ns, four whole beats, of the band that has it.
@pytest.mark.parametrize("depth_lo, depth_hi", [(0.0, 0.01), (0.01, 0.0)])
def test_startup_figures(tmp_path, depth_lo, depth_hi):
    write_startup(tmp_path / "startup_lo.txt", 2.28e9, 4e-9, seed=1, depth=depth_lo)
    write_startup(tmp_path / "startup_hi.txt", 4.48e9, 6e-9, seed=2, depth=depth_hi)
    result = figures(run("startup", tmp_path))

    # 90% of the final envelope is reached after tau ln 10
    assert set(result) == {"t90_lo_ns", "t90_hi_ns", "am_ripple_pct"}
    assert result["t90_lo_ns"]     == pytest.approx(4 * math.log(10), abs=0.02)
    assert result["t90_hi_ns"]     == pytest.approx(6 * math.log(10), abs=0.02)
    assert result["am_ripple_pct"] == pytest.approx(2.0, rel=0.02)


def test_startup_fails_without_enable_edge(tmp_path):
    write_startup(tmp_path / "startup_lo.txt", 2.28e9, 4e-9, seed=1)
    write_startup(tmp_path / "startup_hi.txt", 4.48e9, 6e-9, seed=2, enable=False)
    assert_fails(run("startup", tmp_path), "startup_hi.txt: en never rises")


# ---------------------------------------------------------------- push
def write_push(path, rate, vdd, vsw, seed, step=None):
    time = irregular_time(40e-9, seed=seed) if step is None else regular_time(40e-9, step)
    ripple = 1e-3 * np.sin(TWO_PI * 0.4e9 * time)
    tank = 0.3 * np.sin(TWO_PI * rate * time)
    write(path, ("time", "tank", "vdd", "vsw"), time, tank, vdd + ripple, vsw + 0.05 * ripple)


def test_push_figures(tmp_path):
    write_push(tmp_path / "push_a.txt", 5.2e9,    1.17, 0.800, seed=1)
    write_push(tmp_path / "push_b.txt", 5.2018e9, 1.23, 0.797, seed=2)
    result = figures(run("push", tmp_path, vdd=None, signoff_dir=True))

    assert set(result) == {"pushing_MHz_per_V", "dvsw_dvdd", "f_a_GHz", "f_b_GHz"}
    assert result["pushing_MHz_per_V"] == pytest.approx(30.0, rel=1e-3)
    assert result["dvsw_dvdd"]         == pytest.approx(0.05, abs=1e-5)
    assert result["f_a_GHz"]           == pytest.approx(5.2, rel=1e-6)
    assert result["f_b_GHz"]           == pytest.approx(5.2018, rel=1e-6)


# f tan(x)/x grows as about f (1 + x^2/3), so at 5.2 GHz and 5 ps a frequency
# gains 0.22% and a difference of frequencies about 1 + x^2, 0.67%.
def test_push_corrects_a_trapezoidal_record(tmp_path):
    write_push(tmp_path / "push_a.txt", 5.2e9,    1.17, 0.800, seed=1, step=5e-12)
    write_push(tmp_path / "push_b.txt", 5.2018e9, 1.23, 0.797, seed=2, step=5e-12)
    result = figures(run("push", tmp_path, "--step", "5e-12", vdd=None))
    assert result["f_a_GHz"]           == pytest.approx(5.2 * 1.002230, rel=2e-6)
    assert result["pushing_MHz_per_V"] == pytest.approx(30.0 * 1.0067, rel=5e-4)


def test_push_fails_on_equal_supplies(tmp_path):
    write_push(tmp_path / "push_a.txt", 5.2e9,    1.2, 0.800, seed=1)
    write_push(tmp_path / "push_b.txt", 5.2018e9, 1.2, 0.800, seed=2)
    assert_fails(run("push", tmp_path), "equal abscissae")


# ---------------------------------------------------------------- count
# The counter's DONE is placed where counter_gate, whose own tests replay the
# registers, puts it. The tank runs 3% fast outside the gate, so a window that
# slips off the gate shows in the frequency.
COUNT_COLUMNS = ("time", "tank", "done", "count", "tm_en", "tclk", "divclk")


def edge(time, moment, high=VDD):
    return high * np.clip((time - moment) / 100e-12 + 0.5, 0.0, 1.0)


def write_count(path, rate, value, seed, enable=2.5e-9, tail=2e-9, done_shift=0.0):
    period = 32 / rate
    divclk_edges = 0.7e-9 + np.arange(0, 80) * period
    tclk_edges = 50e-12 + np.arange(0, 60) * 10e-9
    opening, closing, done = counter_gate(enable, tclk_edges, divclk_edges)
    done += done_shift

    time = irregular_time(done + tail, shortest=2e-12, longest=8e-12, seed=seed)
    cycles = rate * (time + 0.03 * np.minimum(time, opening) + 0.03 * np.maximum(time - closing, 0.0))
    tank   = 0.3 * np.sin(TWO_PI * cycles + 1.0)
    divclk = VDD / 2 * (1 + np.tanh(8 * np.sin(TWO_PI * (time - 0.7e-9) / period)))
    tclk   = VDD / 2 * (1 + np.tanh(8 * np.sin(TWO_PI * (time - 50e-12) / 10e-9)))
    write(path, COUNT_COLUMNS, time, tank, edge(time, done), edge(time, done - 50e-12, value),
          edge(time, enable), tclk, divclk)
    return opening, done


def test_count_figures(tmp_path):
    # 2.55 GHz gives 12.75 counts and 5.05 GHz gives 25.25 over 160 ns
    open_lo, done_lo = write_count(tmp_path / "count_lo.txt", 2.55e9, 12, seed=1)
    open_hi, done_hi = write_count(tmp_path / "count_hi.txt", 5.05e9, 25, seed=2)
    result = figures(run("count", tmp_path))

    assert set(result) == {"error_lo_counts", "error_hi_counts", "count_lo", "count_hi", "f_lo_GHz", "f_hi_GHz",
                           "gate_lo_ns", "gate_hi_ns", "done_lo_ns", "done_hi_ns"}
    assert result["error_lo_counts"] == pytest.approx(0.75, abs=1e-5)
    assert result["error_hi_counts"] == pytest.approx(0.25, abs=1e-5)
    assert result["count_lo"]        == 12
    assert result["count_hi"]        == 25
    assert result["f_lo_GHz"]        == pytest.approx(2.55, rel=1e-6)
    assert result["f_hi_GHz"]        == pytest.approx(5.05, rel=1e-6)
    assert result["gate_lo_ns"]      == pytest.approx(60.05, abs=1e-6)
    assert result["gate_hi_ns"]      == pytest.approx(50.05, abs=1e-6)
    assert result["done_lo_ns"]      == pytest.approx(done_lo * 1e9, abs=1e-3)
    assert result["done_hi_ns"]      == pytest.approx(done_hi * 1e9, abs=1e-3)


def test_count_fails_off_an_integer(tmp_path):
    write_count(tmp_path / "count_lo.txt", 2.55e9, 12.3, seed=1)
    write_count(tmp_path / "count_hi.txt", 5.05e9, 25, seed=2)
    assert_fails(run("count", tmp_path), "count_lo.txt: count 12.3000")


def test_count_fails_on_a_record_that_ends_early(tmp_path):
    write_count(tmp_path / "count_lo.txt", 2.55e9, 12, seed=1)
    write_count(tmp_path / "count_hi.txt", 5.05e9, 25, seed=2, tail=0.5e-9)
    assert_fails(run("count", tmp_path), "count_hi.txt: the record ends at")


def test_count_fails_on_done_off_the_gate(tmp_path):
    write_count(tmp_path / "count_lo.txt", 2.55e9, 12, seed=1, done_shift=10e-9)
    write_count(tmp_path / "count_hi.txt", 5.05e9, 25, seed=2)
    assert_fails(run("count", tmp_path), "count_lo.txt: done rises at")


def test_count_fails_on_a_garbled_file(tmp_path):
    write_count(tmp_path / "count_lo.txt", 2.55e9, 12, seed=1)
    write_count(tmp_path / "count_hi.txt", 5.05e9, 25, seed=2)
    path = tmp_path / "count_hi.txt"
    lines = path.read_text().splitlines()
    lines[900] = lines[900][:30]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("count", tmp_path), "count_hi.txt:901: 2 fields for 7 columns")

    lines[900] = lines[900].replace("e", "#", 1) + " 1 1 1 1 1"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("count", tmp_path), "count_hi.txt:901: unparsed line")

    path.write_text("time tank done count\n" + "\n".join(lines[1:]) + "\n")
    assert_fails(run("count", tmp_path), "no column tm_en, tclk, divclk")


# ---------------------------------------------------------------- make sim
def test_sim_figures(tmp_path):
    time = irregular_time(80e-9, seed=3)
    en = VDD * np.clip((time - 20e-9) / 100e-12, 0.0, 1.0)
    age = np.clip(time - 20.05e-9, 0.0, None)
    tank = 0.45 * (1 - np.exp(-age / 5e-9)) * np.sin(TWO_PI * 5.04e9 * age)
    write(tmp_path / "sim.txt", ("time", "tank", "en"), time, tank, en)
    result = figures(run("sim", tmp_path))

    assert set(result) == {"f_GHz", "vpp_mV", "t90_ns"}
    assert result["f_GHz"]  == pytest.approx(5.04, rel=1e-5)
    assert result["vpp_mV"] == pytest.approx(900, rel=1e-3)
    assert result["t90_ns"] == pytest.approx(5 * math.log(10), abs=0.02)


def test_sim_fails_without_file(tmp_path):
    assert_fails(run("sim", tmp_path), "sim.txt: no such waveform file")


# ---------------------------------------------------------------- make tester
def test_tester_figures(tmp_path):
    opening, done = write_count(tmp_path / "count.txt", 5.05e9, 25, seed=4)
    result = figures(run("tester", tmp_path))

    assert set(result) == {"count", "f_tank_GHz", "error_counts", "gate_ns", "done_ns"}
    assert result["count"]        == 25
    assert result["f_tank_GHz"]   == pytest.approx(5.05, rel=1e-6)
    assert result["error_counts"] == pytest.approx(0.25, abs=1e-5)
    assert result["gate_ns"]      == pytest.approx(opening * 1e9, abs=1e-6)
    assert result["done_ns"]      == pytest.approx(done * 1e9, abs=1e-3)


def test_tester_fails_without_done(tmp_path):
    time = irregular_time(350e-9, shortest=2e-12, longest=8e-12, seed=5)
    tank = 0.3 * np.sin(TWO_PI * 2.55e9 * time)
    tclk = VDD / 2 * (1 + np.tanh(8 * np.sin(TWO_PI * time / 10e-9)))
    write(tmp_path / "count.txt", COUNT_COLUMNS, time, tank, 0 * time, 0 * time, edge(time, 2.5e-9), tclk, tclk)
    assert_fails(run("tester", tmp_path), "done never rises")


# ---------------------------------------------------------------- pn
PN_LOG = """\
Circuit: morsil pn
pn_lo_f0_hz = 2.5e9
pn_lo_amplitude_v = {lo_amplitude}
pn_lo_rp_ohm = 800
pn_lo_q = 10
pn_lo_noise_a2_per_hz = 1e-22
lo_top              =  1.2e+00 at=  2.1e-08
pn_hi_f0_hz = 5e9
pn_hi_amplitude_v = 0.5
pn_hi_rp_ohm = 400
pn_hi_q = {hi_q}
pn_hi_noise_a2_per_hz = 2e-22
"""


def test_pn_figures(tmp_path):
    # low band: v_n^2 = 1e-22 * 800^2 = 6.4e-17 V^2/Hz, ratio 6.4e-17 / 1.0,
    # shaping (2.5e9 / (2 * 10 * 1e6))^2 = 125^2, so -161.94 + 41.94 = -120.0 dBc/Hz
    (tmp_path / "run.log").write_text(PN_LOG.format(lo_amplitude=1.0, hi_q=8))
    result = figures(run("pn", tmp_path))

    assert set(result) == {"pn_lo_dBc", "pn_hi_dBc"}
    assert result["pn_lo_dBc"] == pytest.approx(10 * math.log10(6.4e-17 * 125 ** 2), abs=1e-4)
    assert result["pn_lo_dBc"] == pytest.approx(-120.0, abs=0.01)
    hi = 10 * math.log10(2e-22 * 400 ** 2 / 0.25 * (5e9 / (2 * 8 * 1e6)) ** 2)
    assert result["pn_hi_dBc"] == pytest.approx(hi, abs=1e-4)


def test_pn_takes_the_last_value(tmp_path):
    text = PN_LOG.format(lo_amplitude=2.0, hi_q=8) + "pn_lo_amplitude_v = 1.0\n"
    (tmp_path / "run.log").write_text(text)
    assert figures(run("pn", tmp_path))["pn_lo_dBc"] == pytest.approx(-120.0, abs=0.01)


def test_pn_fails_on_missing_or_garbled_values(tmp_path):
    (tmp_path / "run.log").write_text(PN_LOG.format(lo_amplitude=1.0, hi_q=8).replace("pn_hi_rp_ohm = 400\n", ""))
    assert_fails(run("pn", tmp_path), "no value for pn_hi_rp_ohm")

    (tmp_path / "run.log").write_text(PN_LOG.format(lo_amplitude=1.0, hi_q="nan"))
    assert_fails(run("pn", tmp_path), "pn_hi_q is not finite")

    (tmp_path / "run.log").write_text(PN_LOG.format(lo_amplitude="1.0x", hi_q=8))
    assert_fails(run("pn", tmp_path), "pn_lo_amplitude_v is '1.0x', not a number")

    (tmp_path / "run.log").unlink()
    assert_fails(run("pn", tmp_path), "no such log")
