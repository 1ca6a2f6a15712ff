# ----------------------------------------------------------------------------
# test_measure_figures.py : tests of the divider, count and supply figures
# ----------------------------------------------------------------------------
"""Known answers and bad inputs for measure.figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.figures import count_error, counter_gate, divider_error_ppm, pushing, slope, trapezoidal_frequency
from measure.waveform import MeasureError, frequency


# ---------------------------------------------------------------- divider
@pytest.mark.parametrize("shift", [+100e-6, -100e-6])
def test_divider_error_of_100_ppm(shift):
    f_tank = 2.53e9
    assert divider_error_ppm(f_tank, f_tank / 32 * (1 + shift)) == pytest.approx(100.0, rel=1e-6)


def test_divider_error_uses_ratio():
    assert divider_error_ppm(5.04e9, 5.04e9 / 32) == pytest.approx(0.0, abs=1e-9)
    assert divider_error_ppm(5.04e9, 5.04e9 / 16, ratio=16) == pytest.approx(0.0, abs=1e-9)
    assert divider_error_ppm(5.04e9, 5.04e9 / 16) == pytest.approx(1e6, rel=1e-9)


def test_divider_error_rejects_zero_tank():
    with pytest.raises(MeasureError, match="not positive"):
        divider_error_ppm(0.0, 80e6)


# ---------------------------------------------------------------- integration
def trapezoidal_tank(f0, step, stop):
    """An LC tank at f0 integrated by the trapezoidal rule at a fixed step."""
    w = 2 * np.pi * f0
    a = 0.5 * step
    update = np.linalg.solve(np.array([[1, -a], [a * w * w, 1]]), np.array([[1, a], [-a * w * w, 1]]))
    state = np.array([1.0, 0.0])
    count = int(stop / step) + 1
    record = np.empty(count)
    for n in range(count):
        record[n] = state[0]
        state = update @ state
    return np.arange(count) * step, record


@pytest.mark.parametrize("f0, step", [(6.2e9, 5e-12), (2.3e9, 5e-12), (6.2e9, 1e-12)])
def test_trapezoidal_frequency_restores_the_tank(f0, step):
    time, tank = trapezoidal_tank(f0, step, 20e-9)
    measured = frequency(time, tank, 1e-9, 19e-9)
    assert measured < f0 * (1 - 0.02 * (np.pi * f0 * step) ** 2)
    assert trapezoidal_frequency(measured, step) == pytest.approx(f0, rel=2e-6)


def test_trapezoidal_frequency_known_value():
    # x = pi 5 GHz 5 ps = pi/40, tan(x)/x = 1.0020604
    assert trapezoidal_frequency(5e9, 5e-12) == pytest.approx(5.010302e9, rel=1e-6)


@pytest.mark.parametrize("f_measured, step, text", [
    (0.0, 5e-12, "must both be positive"), (5e9, -5e-12, "must both be positive"), (5e9, 50e-12, "too coarse")])
def test_trapezoidal_frequency_rejects_bad_input(f_measured, step, text):
    with pytest.raises(MeasureError, match=text):
        trapezoidal_frequency(f_measured, step)


# ---------------------------------------------------------------- count
@pytest.mark.parametrize("count, expected", [(13, 0.25), (12, 0.75)])
def test_count_error_at_2_55_ghz(count, expected):
    # 2.55 GHz over 160 ns, divided by 32, is 12.75 counts
    assert count_error(count, 2.55e9) == pytest.approx(expected, rel=1e-9)


def test_count_error_with_long_gate():
    assert count_error(3264, 2.55e9, gate_s=40.96e-6) == pytest.approx(0.0, abs=1e-6)


def test_count_error_rejects_negative_tank():
    with pytest.raises(MeasureError, match="not positive"):
        count_error(13, -2.55e9)


# ---------------------------------------------------------------- counter timing
# Register-level replay of tm_counter on the merged edges of both clocks, with
# RST_N high and TM_EN rising at enable. Every register takes the value its
# inputs had before the edge, and the clear release acts only from the next edge.
def replay_counter(enable, tclk_edges, divclk_edges, last=15):
    events = sorted([(t, 1, "div") for t in divclk_edges if t > enable] +
                    [(t, 0, "tclk") for t in tclk_edges if t > enable])
    tclk_release = div_release = 0
    gate_sync = running = gate_seen = stopped = cycles = 0
    ready_sync = stopped_sync = started = gate = gate_count = done = 0
    opening = closing = None
    for moment, _, clock in events:
        if clock == "div":
            if div_release == 2:
                gate_sync, running, old_sync = (gate_sync << 1 | gate) & 3, 1, gate_sync
                if old_sync >> 1:
                    gate_seen, cycles = 1, cycles + 1
                elif gate_seen:
                    stopped = 1
            div_release = min(div_release + 1, 2)
        else:
            if tclk_release == 2:
                old_ready, old_stopped, old_gate, old_count = ready_sync, stopped_sync, gate, gate_count
                ready_sync = (ready_sync << 1 | running) & 3
                stopped_sync = (stopped_sync << 1 | stopped) & 3
                if not started and old_ready >> 1:
                    started, gate, gate_count, opening = 1, 1, 0, moment
                if old_gate:
                    gate_count = old_count + 1
                    if old_count == last:
                        gate, closing = 0, moment
                if old_stopped >> 1 and not done:
                    return opening, closing, moment, cycles
            tclk_release = min(tclk_release + 1, 2)
    raise AssertionError("DONE never rises in the replay")


TCLK_EDGES = np.arange(0, 400) * 10e-9 + 50e-12


def test_counter_gate_slow_divided_clock():
    # running at 40 ns, gate from the third TCLK edge after it, done three after 248 ns
    divclk = 1e-9 + np.arange(0, 40) * 13e-9
    opening, closing, done = counter_gate(2.5e-9, TCLK_EDGES, divclk)
    assert opening == pytest.approx(60.05e-9, abs=1e-15)
    assert closing == pytest.approx(220.05e-9, abs=1e-15)
    assert done    == pytest.approx(270.05e-9, abs=1e-15)


def test_counter_gate_waits_for_its_own_release():
    # running at 15.3 ns, before the TCLK domain leaves its clear at 30.05 ns
    divclk = 0.3e-9 + np.arange(0, 60) * 5e-9
    opening, closing, done = counter_gate(2.5e-9, TCLK_EDGES, divclk)
    assert opening == pytest.approx(50.05e-9, abs=1e-15)
    assert closing == pytest.approx(210.05e-9, abs=1e-15)
    assert done    == pytest.approx(250.05e-9, abs=1e-15)


@pytest.mark.parametrize("seed", range(40))
def test_counter_gate_matches_register_replay(seed):
    random = np.random.default_rng(seed)
    period = 32 / random.uniform(2.1e9, 6.6e9)
    divclk = random.uniform(0, period) + np.arange(0, int(400e-9 / period)) * period
    enable = random.uniform(0.5e-9, 20e-9)
    opening, closing, done, cycles = replay_counter(enable, TCLK_EDGES, divclk)

    assert counter_gate(enable, TCLK_EDGES, divclk) == pytest.approx((opening, closing, done), abs=1e-15)
    assert closing - opening == pytest.approx(160e-9, rel=1e-9)
    assert abs(cycles - 160e-9 / period) <= 1


def test_counter_gate_needs_edges():
    with pytest.raises(MeasureError, match="DIVCLK has 0 rising edges"):
        counter_gate(2.5e-9, TCLK_EDGES, [])
    with pytest.raises(MeasureError, match="TCLK has 2 rising edges"):
        counter_gate(2.5e-9, TCLK_EDGES[:3], 1e-9 + np.arange(0, 40) * 13e-9)


# ---------------------------------------------------------------- supply
def test_pushing_is_a_magnitude_in_either_order():
    assert pushing(5.2e9, 1.17, 5.2018e9, 1.23) == pytest.approx(30.0, rel=1e-6)
    assert pushing(5.2018e9, 1.23, 5.2e9, 1.17) == pytest.approx(30.0, rel=1e-6)
    assert pushing(5.2018e9, 1.17, 5.2e9, 1.23) == pytest.approx(30.0, rel=1e-6)


def test_slope_keeps_its_sign():
    assert slope(0.800, 1.17, 0.803, 1.23) == pytest.approx(+0.05, rel=1e-9)
    assert slope(0.803, 1.23, 0.800, 1.17) == pytest.approx(+0.05, rel=1e-9)
    assert slope(0.803, 1.17, 0.800, 1.23) == pytest.approx(-0.05, rel=1e-9)


def test_equal_supplies_fail():
    with pytest.raises(MeasureError, match="equal"):
        pushing(5.2e9, 1.2, 5.21e9, 1.2)
    with pytest.raises(MeasureError, match="equal"):
        slope(0.80, 1.2, 0.81, 1.2)
