# ----------------------------------------------------------------------------
# test_measure_waveform.py : tests of the waveform reader and measurements
# ----------------------------------------------------------------------------
"""Known answers and bad inputs for measure.waveform, on synthetic signals."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waveform import (MeasureError, amplitude_ripple, crossings, envelope, frequency, mean,
                              read_table, settle_time, swing_pp)


# ---------------------------------------------------------------- signals
def irregular_time(stop, shortest=1e-12, longest=3e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def startup_wave(time, enable_time, rate, tau, amplitude=0.3):
    age = np.clip(time - enable_time, 0.0, None)
    return amplitude * (1 - np.exp(-age / tau)) * np.sin(2 * math.pi * rate * age)


# ---------------------------------------------------------------- tables
# Rows as ngspice's wrdata writes them, with vecnames and a single scale
NGSPICE_TEXT = (
    " time            tank            idd            \n"
    " 0.00000000e+00  0.00000000e+00 -0.00000000e+00 \n"
    " 1.00000000e-13  1.25663698e-03  6.28318489e-07 \n"
    " 2.00000000e-13  2.51327346e-03  1.25663673e-06 \n"
    " 4.00000000e-13  5.02654295e-03  2.51327148e-06 \n"
)


def test_read_table_ngspice_rows(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(NGSPICE_TEXT)
    idd, time = read_table(path, ("idd", "time"), minimum_rows=4)
    assert time.tolist() == [0.0, 1e-13, 2e-13, 4e-13]
    assert idd[2] == pytest.approx(1.25663673e-06, rel=1e-12)


@pytest.mark.parametrize("text, columns, message", [
    (None,                                     ("time", "tank"), "no such waveform file"),
    (NGSPICE_TEXT,                             ("time", "vsw"),  "no column vsw"),
    (NGSPICE_TEXT.replace("2.51327346e-03", "2.5132734x-03"), ("time", "tank"), "unparsed line"),
    (NGSPICE_TEXT.replace("2.51327346e-03", "nan"),           ("time", "tank"), "non-finite"),
    (NGSPICE_TEXT.replace("6.28318489e-07", ""),              ("time", "tank"), "2 fields for 3"),
    (NGSPICE_TEXT.replace("4.00000000e-13", "2.00000000e-13"), ("time", "tank"), "time does not increase"),
    (NGSPICE_TEXT.split("\n", 1)[1],           ("time", "tank"), "no column"),
    ("",                                       ("time", "tank"), "no column"),
])
def test_read_table_rejects(tmp_path, text, columns, message):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path, columns, minimum_rows=4)


def test_read_table_too_few_rows(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(NGSPICE_TEXT)
    with pytest.raises(MeasureError, match="4 rows"):
        read_table(path, ("time", "tank"))


# ---------------------------------------------------------------- crossings
def test_crossings_of_asymmetric_signal():
    time   = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 1.0, 3.0, -1.0])
    assert crossings(time, signal).tolist() == [0.5]
    assert crossings(time, signal, edge="fall").tolist() == [2.75]
    assert crossings(time, signal, level=2.0).tolist() == [1.5]
    assert crossings(time, signal, level=2.0, edge="fall").tolist() == [2.25]


def test_crossings_of_sine_above_zero():
    rate = 2.5e9
    time = irregular_time(4e-9)
    signal = np.sin(2 * math.pi * rate * time)
    rises = crossings(time, signal, level=0.5)
    falls = crossings(time, signal, level=0.5, edge="fall")
    period = 1 / rate
    assert rises == pytest.approx(period * (np.arange(len(rises)) + 1 / 12), abs=1e-13)
    assert falls == pytest.approx(period * (np.arange(len(falls)) + 5 / 12), abs=1e-13)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError, match="edge"):
        crossings([0.0, 1.0], [-1.0, 1.0], edge="up")


# ---------------------------------------------------------------- frequency
@pytest.mark.parametrize("rate", [2.5e9, 5.05e9])
def test_frequency_of_irregular_sine(rate):
    time = irregular_time(60e-9)
    signal = 0.3 * np.sin(2 * math.pi * rate * time + 0.4) + 0.02
    assert frequency(time, signal, 10e-9, 60e-9) == pytest.approx(rate, rel=1e-5)


def test_frequency_needs_four_cycles():
    time = irregular_time(5e-9)
    signal = np.sin(2 * math.pi * 2.5e9 * time)
    assert frequency(time, signal, 1.1e-9, 2.9e-9) == pytest.approx(2.5e9, rel=1e-5)
    with pytest.raises(MeasureError, match="3 whole cycles"):
        frequency(time, signal, 1.1e-9, 2.5e-9)
    with pytest.raises(MeasureError, match="empty window"):
        frequency(time, signal, 2e-9, 1e-9)


# ---------------------------------------------------------------- amplitude
def test_swing_of_offset_sine():
    time = irregular_time(20e-9)
    signal = 0.35 * np.sin(2 * math.pi * 5.05e9 * time) + 0.1
    assert swing_pp(time, signal, 5e-9, 20e-9) == pytest.approx(0.70, rel=1e-4)


def test_swing_needs_four_cycles():
    time = irregular_time(5e-9)
    signal = 0.35 * np.sin(2 * math.pi * 2.5e9 * time)
    with pytest.raises(MeasureError, match="whole cycles"):
        swing_pp(time, signal, 1.1e-9, 2.5e-9)


# ---------------------------------------------------------------- amplitude ripple
def modulated_sine(time, rate, depth, beat=10.5e-9, amplitude=0.3):
    return amplitude * (1 + depth * np.sin(2 * math.pi * time / beat)) * np.sin(2 * math.pi * rate * time)


# The window holds four whole beats, so the crests and troughs of the envelope lie in it.
@pytest.mark.parametrize("rate, depth, ripple", [
    (5.05e9, 0.01, 2.0),
    (2.45e9, 0.01, 2.0),
    (5.05e9, 0.04, 8.0),
    (2.45e9, 0.04, 8.0),
])
def test_ripple_of_modulated_sine(rate, depth, ripple):
    time = irregular_time(60e-9, seed=5)
    signal = modulated_sine(time, rate, depth)
    assert amplitude_ripple(time, signal, 10e-9, 52e-9) == pytest.approx(ripple, rel=0.02)


def test_ripple_of_steady_sine():
    time = irregular_time(40e-9, seed=6)
    signal = 0.3 * np.sin(2 * math.pi * 5.05e9 * time + 0.2) + 0.01
    assert amplitude_ripple(time, signal, 5e-9, 40e-9) < 0.01


# An amplitude step from 0.25 to 0.30 V halfway through the window reads 0.05 / 0.275.
def test_ripple_of_amplitude_step():
    time = irregular_time(40e-9, seed=7)
    signal = np.where(time < 20e-9, 0.25, 0.30) * np.sin(2 * math.pi * 2.45e9 * time)
    assert amplitude_ripple(time, signal, 10e-9, 30e-9) == pytest.approx(100 * 0.05 / 0.275, rel=0.02)
    assert amplitude_ripple(time, signal, 21e-9, 40e-9) < 0.01


def test_ripple_needs_sixteen_cycles():
    time = irregular_time(10e-9, seed=8)
    signal = modulated_sine(time, 2.45e9, 0.01)
    assert amplitude_ripple(time, signal, 1e-9, 7.8e-9) > 0
    with pytest.raises(MeasureError, match="15 whole cycles"):
        amplitude_ripple(time, signal, 1e-9, 7.5e-9)
    with pytest.raises(MeasureError, match="0 whole cycles"):
        amplitude_ripple(time, signal + 1.0, 1e-9, 10e-9)


def test_envelope_of_offset_sine():
    rate = 2.5e9
    time = irregular_time(4e-9)
    signal = np.sin(2 * math.pi * rate * time) + 0.1
    peak_times, peaks = envelope(time, signal)

    # Half cycles alternate between the upper peak 1.1 and the lower 0.9.
    start = 0 if peaks[0] > 1 else 1
    assert peaks[start::2] == pytest.approx(1.1, rel=1e-5)
    assert peaks[1 - start::2] == pytest.approx(0.9, rel=1e-5)
    phase = peak_times * rate * 2 - 0.5
    assert np.abs(phase - np.round(phase)).max() < 1e-3


def test_mean_of_ramp():
    time = irregular_time(10e-9)
    assert mean(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        mean(time, time, 2e-9, 20e-9)


# ---------------------------------------------------------------- start-up
@pytest.mark.parametrize("rate, tau", [(2.5e9, 4e-9), (5.05e9, 7e-9)])
def test_settle_time_of_exponential_growth(rate, tau):
    time = irregular_time(100e-9, seed=3)
    signal = startup_wave(time, 5e-9, rate, tau)
    assert settle_time(time, signal, 5e-9) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_settle_time_waits_for_wanted_mode():
    time = irregular_time(60e-9, seed=4)
    wrong = np.sin(2 * math.pi * 1.0e9 * time)
    right = np.sin(2 * math.pi * 2.5e9 * (time - 20e-9))
    signal = 0.3 * np.where(time < 20e-9, wrong, right)
    assert settle_time(time, signal, 0.0) == pytest.approx(20e-9, abs=0.1e-9)
    assert settle_time(time, signal, 0.0, frequency_tolerance=math.inf) < 1e-9


def test_settle_time_of_growing_signal_fails():
    time = irregular_time(60e-9)
    signal = np.exp(time / 10e-9) * np.sin(2 * math.pi * 2.5e9 * time)
    with pytest.raises(MeasureError, match="not steady"):
        settle_time(time, signal, 0.0)


def test_settle_time_of_late_start_fails():
    time = irregular_time(60e-9)
    signal = startup_wave(time, 45e-9, 2.5e9, 3e-9)
    with pytest.raises(MeasureError, match="not steady"):
        settle_time(time, signal, 0.0)


def test_settle_time_of_late_mode_change_fails():
    time = irregular_time(60e-9, seed=4)
    wrong = np.sin(2 * math.pi * 1.0e9 * time)
    right = np.sin(2 * math.pi * 2.5e9 * (time - 55e-9))
    signal = 0.3 * np.where(time < 55e-9, wrong, right)
    with pytest.raises(MeasureError, match="does not settle"):
        settle_time(time, signal, 0.0)


def test_settle_time_needs_final_cycles():
    time = irregular_time(12e-9)
    signal = startup_wave(time, 10e-9, 2.5e9, 0.2e-9)
    with pytest.raises(MeasureError, match="needed for a final value"):
        settle_time(time, signal, 10e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(time, signal, 15e-9)
