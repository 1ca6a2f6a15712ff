# ----------------------------------------------------------------------------
# test_measure_settling.py : tests of the settling and band change figures
# ----------------------------------------------------------------------------
"""Runs measure.settling on synthetic tank records written into tmp_path."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

VDD  = 1.2
STEP = 2e-12


# ---------------------------------------------------------------- helpers
def phase(stop, pieces):
    """The phase of a sine whose frequency is each (until, hertz) in turn."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    hertz = np.empty_like(time)
    start = 0.0
    for until, value in pieces:
        hertz[(time >= start) & (time < until)] = value
        start = until
    hertz[time >= start] = pieces[-1][1]
    return time, 2 * math.pi * np.concatenate([[0.0], np.cumsum(hertz[:-1] * STEP)])


def tank(stop, pieces):
    """A sine of 600 mVpp whose frequency is each (until, hertz) in turn, with a continuous phase."""
    time, angle = phase(stop, pieces)
    return time, 0.3 * np.sin(angle)


def write(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(names), comments="")


def write_tank(path, stop, pieces):
    write(path, ("time", "tank"), *tank(stop, pieces))


def run(bench, folder, vdd=VDD):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    options = ["--vdd", str(vdd)] if vdd is not None else []
    return subprocess.run([sys.executable, "-m", "measure.settling", bench, *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def figures(done):
    assert done.returncode == 0, done.stderr
    matches = [re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line) for line in done.stdout.splitlines()]
    assert matches and all(matches), done.stdout
    return {match[1]: float(match[2]) for match in matches}


def assert_fails(done, text):
    assert done.returncode != 0
    assert done.stdout == ""
    assert text in done.stderr


# ---------------------------------------------------------------- enable records
ENABLE_BANDS = {"lo": (3.000e9, 3.0e6), "hi": (5.000e9, 8.0e6)}    # 0x00, LSB
ENABLE_CASES = (("lo", "lo"), ("hi", "hi"), ("fall", "lo"))       # record, settled band


def enable_records(folder, offsets, edge=0.5e-9, stop=212e-9, fall_edge=10e-9, fall_stop=222e-9, sign=1):
    """Runs that drift by 20 LSB until 199 ns after EN rises, then miss the settled 0x00 by each offset."""
    timing = {"lo": (edge, stop), "hi": (edge, stop), "fall": (fall_edge, fall_stop)}
    for record, band in ENABLE_CASES:
        top, lsb = ENABLE_BANDS[band]
        rise, end = timing[record]
        time, signal = tank(end, [(rise + 199e-9, top + 20 * lsb), (1.0, top + offsets[record] * lsb)])
        enable = np.where(time < rise, 0.0, VDD)
        write(folder / f"enable_{record}.txt", ("time", "tank", "en"), time, signal, enable)
    for band, (top, lsb) in ENABLE_BANDS.items():
        write_tank(folder / f"enable_held_{band}_00.txt", 45e-9, [(1.0, top)])
        write_tank(folder / f"enable_held_{band}_ff.txt", 45e-9, [(1.0, top - sign * 255 * lsb)])


SETTLED = {"lo": 0.0, "hi": 0.0, "fall": 0.0}


def test_enable_known_answer(tmp_path):
    enable_records(tmp_path, {"lo": 0.5, "hi": -1.5, "fall": 0.75})
    result = figures(run("enable", tmp_path))
    assert result["settle_lo_lsb"] == pytest.approx(0.5, abs=0.02)
    assert result["settle_hi_lsb"] == pytest.approx(1.5, abs=0.02)
    assert result["settle_fall_lsb"] == pytest.approx(0.75, abs=0.02)
    assert result["settle_lsb"] == pytest.approx(1.5, abs=0.02)
    assert result["f_hi_GHz"] == pytest.approx(4.988, abs=1e-4)


def test_enable_worst_in_either_band(tmp_path):
    enable_records(tmp_path, {"lo": 2.0, "hi": 0.25, "fall": 0.5})
    result = figures(run("enable", tmp_path))
    assert result["settle_lsb"] == pytest.approx(2.0, abs=0.02)
    assert result["settle_hi_lsb"] == pytest.approx(0.25, abs=0.02)


def test_enable_fall_known_answer(tmp_path):
    # The fall run is judged against the low band, whose LSB is 3 MHz. The
    # high band's 8 MHz would read 0.47 LSB, its 5 GHz hundreds of LSB.
    enable_records(tmp_path, {"lo": 0.25, "hi": -0.5, "fall": -1.25})
    result = figures(run("enable", tmp_path))
    assert result["settle_fall_lsb"] == pytest.approx(1.25, abs=0.02)
    assert result["settle_lsb"] == pytest.approx(1.25, abs=0.02)
    assert result["settle_lo_lsb"] == pytest.approx(0.25, abs=0.02)
    assert result["f_fall_GHz"] == pytest.approx(2.99625, abs=1e-4)


def test_enable_fall_below_the_bands(tmp_path):
    enable_records(tmp_path, {"lo": 0.1, "hi": 0.75, "fall": 0.3})
    result = figures(run("enable", tmp_path))
    assert result["settle_lsb"] == pytest.approx(0.75, abs=0.02)
    assert result["settle_fall_lsb"] == pytest.approx(0.3, abs=0.02)


def test_enable_window_follows_the_edge(tmp_path):
    # The drift ends 199 ns after the edge, so a window taken from time zero
    # instead of from an edge at 3 ns would still see it.
    enable_records(tmp_path, SETTLED, edge=3e-9, stop=215e-9)
    result = figures(run("enable", tmp_path))
    assert result["settle_lsb"] < 0.05


def test_enable_fall_window_follows_its_own_edge(tmp_path):
    # EN of the fall run rises at 12 ns. A window 200 ns after the other
    # runs' edge at 0.5 ns, or after 10 ns, would still see the drift.
    enable_records(tmp_path, SETTLED, fall_edge=12e-9, fall_stop=225e-9)
    result = figures(run("enable", tmp_path))
    assert result["settle_fall_lsb"] < 0.05


def test_enable_rising_code_must_lower_frequency(tmp_path):
    enable_records(tmp_path, SETTLED, sign=-1)
    assert_fails(run("enable", tmp_path), "not positive")


def test_enable_without_edge_fails(tmp_path):
    enable_records(tmp_path, SETTLED, edge=1.0)
    assert_fails(run("enable", tmp_path), "never rises")


def test_enable_fall_without_edge_fails(tmp_path):
    enable_records(tmp_path, SETTLED, fall_edge=1.0)
    assert_fails(run("enable", tmp_path), "enable_fall.txt: en never rises")


def test_enable_missing_record_fails(tmp_path):
    enable_records(tmp_path, SETTLED)
    (tmp_path / "enable_held_hi_ff.txt").unlink()
    assert_fails(run("enable", tmp_path), "no such waveform file")


def test_enable_missing_fall_record_fails(tmp_path):
    enable_records(tmp_path, SETTLED)
    (tmp_path / "enable_fall.txt").unlink()
    assert_fails(run("enable", tmp_path), "enable_fall.txt: no such waveform file")


def test_enable_garbled_fall_record_fails(tmp_path):
    enable_records(tmp_path, SETTLED)
    path = tmp_path / "enable_fall.txt"
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-9 0.1 garbled"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("enable", tmp_path), "unparsed line")


def test_enable_short_record_fails(tmp_path):
    enable_records(tmp_path, SETTLED, edge=5e-9)
    assert_fails(run("enable", tmp_path), "before the window")


def test_enable_short_fall_record_fails(tmp_path):
    enable_records(tmp_path, SETTLED, fall_stop=215e-9)
    assert_fails(run("enable", tmp_path), "enable_fall.txt: record ends at 215.000 ns, before the window")


def test_enable_without_supply_fails(tmp_path):
    enable_records(tmp_path, SETTLED)
    assert_fails(run("enable", tmp_path, vdd=None), "no supply")


# ---------------------------------------------------------------- code step records
F_7F = 5.000e9
F_80 = 4.992e9             # settled step of 8 MHz


def code_records(folder, up, back, held_drift=0.0):
    """Stepped runs that miss the settled codes by up and back steps in their windows."""
    step = F_7F - F_80
    for band in ("lo", "hi"):
        write_tank(folder / f"code_step_{band}.txt", 75e-9,
                   [(25e-9, F_7F), (50e-9, F_80 + up[band] * step), (1.0, F_7F + back[band] * step)])
        write_tank(folder / f"code_held_{band}_80.txt", 50e-9, [(1.0, F_80)])
        write_tank(folder / f"code_held_{band}_7f.txt", 75e-9, [(50e-9, F_7F), (1.0, F_7F + held_drift * step)])


def test_code_step_known_answer(tmp_path):
    code_records(tmp_path, up={"lo": 0.1, "hi": -0.4}, back={"lo": 0.2, "hi": 0.05})
    result = figures(run("code_step", tmp_path, vdd=None))
    assert result["settle_lo_lsb"] == pytest.approx(0.2, abs=0.01)
    assert result["settle_hi_lsb"] == pytest.approx(0.4, abs=0.01)
    assert result["settle_lsb"] == pytest.approx(0.4, abs=0.01)


def test_code_step_worst_of_both_steps(tmp_path):
    code_records(tmp_path, up={"lo": 0.6, "hi": 0.0}, back={"lo": 0.1, "hi": 0.3})
    result = figures(run("code_step", tmp_path, vdd=None))
    assert result["settle_lo_lsb"] == pytest.approx(0.6, abs=0.01)
    assert result["settle_hi_lsb"] == pytest.approx(0.3, abs=0.01)


def test_code_step_back_step_against_its_own_window(tmp_path):
    # The held 0x7F run moves by one step after 50 ns. The back step must be
    # judged against that window, not against the first one.
    code_records(tmp_path, up={"lo": 0.0, "hi": 0.0}, back={"lo": 1.0, "hi": 1.0}, held_drift=1.0)
    result = figures(run("code_step", tmp_path, vdd=None))
    assert result["settle_lsb"] < 0.02


def test_code_step_garbled_record_fails(tmp_path):
    code_records(tmp_path, up={"lo": 0.0, "hi": 0.0}, back={"lo": 0.0, "hi": 0.0})
    path = tmp_path / "code_held_lo_80.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1.0e-9 garbled"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("code_step", tmp_path, vdd=None), "unparsed line")


def test_code_step_short_record_fails(tmp_path):
    code_records(tmp_path, up={"lo": 0.0, "hi": 0.0}, back={"lo": 0.0, "hi": 0.0})
    write_tank(tmp_path / "code_step_hi.txt", 60e-9, [(1.0, F_7F)])
    assert_fails(run("code_step", tmp_path, vdd=None), "before the window")


# ---------------------------------------------------------------- band toggle records
F_LOW  = 2.50e9
F_HIGH = 5.00e9
LSB_LO = 3.0e6
LSB_HI = 8.0e6


def toggle_records(folder, rise_drift_until, fall_drift_until, lsb_hi=LSB_HI):
    pieces = [(50e-9, F_LOW), (rise_drift_until, F_HIGH + 20 * LSB_HI), (350e-9, F_HIGH),
              (fall_drift_until, F_LOW - 20 * LSB_LO), (1.0, F_LOW)]
    write_tank(folder / "band_toggle.txt", 650e-9, [piece for piece in pieces if piece[0] > 0])
    for band, top, lsb in (("lo", F_LOW, LSB_LO), ("hi", F_HIGH, lsb_hi)):
        write_tank(folder / f"band_held_{band}_00.txt", 45e-9, [(1.0, top)])
        write_tank(folder / f"band_held_{band}_ff.txt", 45e-9, [(1.0, top - 255 * lsb)])


def test_band_toggle_known_answer(tmp_path):
    toggle_records(tmp_path, rise_drift_until=80e-9, fall_drift_until=360e-9)
    result = figures(run("band_toggle", tmp_path, vdd=None))
    assert result["rise_ns"] == pytest.approx(34.0, abs=1.5)
    assert result["fall_ns"] == pytest.approx(14.0, abs=1.5)


def test_band_toggle_fall_slower_than_rise(tmp_path):
    toggle_records(tmp_path, rise_drift_until=52e-9, fall_drift_until=450e-9)
    result = figures(run("band_toggle", tmp_path, vdd=None))
    assert result["rise_ns"] == pytest.approx(6.0, abs=1.5)
    assert result["fall_ns"] == pytest.approx(104.0, abs=1.5)


def test_band_toggle_inverted_edges_fail(tmp_path):
    toggle_records(tmp_path, rise_drift_until=80e-9, fall_drift_until=360e-9, lsb_hi=-LSB_HI)
    assert_fails(run("band_toggle", tmp_path, vdd=None), "not positive")


def test_band_toggle_short_record_fails(tmp_path):
    toggle_records(tmp_path, rise_drift_until=80e-9, fall_drift_until=360e-9)
    write_tank(tmp_path / "band_toggle.txt", 600e-9, [(1.0, F_LOW)])
    assert_fails(run("band_toggle", tmp_path, vdd=None), "before 650.000 ns")


# ---------------------------------------------------------------- VSW step records
def vsw_record(folder, overshoot, level=0.8, dip=0.07, stop=120e-9):
    """A dip at 20 to 25 ns, then a second-order return whose first overshoot is the given share."""
    time = np.arange(0.0, stop + 5e-12, 10e-12)
    rail = np.full_like(time, level)
    falling = (time >= 20e-9) & (time < 25e-9)
    rail[falling] = level - dip * (time[falling] - 20e-9) / 5e-9
    damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2) if overshoot > 0 else 1.0
    natural = 2 * math.pi * 40e6
    late = time >= 25e-9
    elapsed = time[late] - 25e-9
    if damping < 1:
        damped = natural * math.sqrt(1 - damping ** 2)
        shape = np.exp(-damping * natural * elapsed) * (np.cos(damped * elapsed)
                                                       + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    else:
        shape = np.exp(-natural * elapsed) * (1 + natural * elapsed)
    rail[late] = level - dip * shape
    write(folder / "vsw_step.txt", ("time", "vsw"), time, rail)


def test_vsw_step_known_overshoot(tmp_path):
    vsw_record(tmp_path, overshoot=0.2)
    result = figures(run("vsw_step", tmp_path, vdd=None))
    assert result["overshoot_pct"] == pytest.approx(20.0, abs=0.5)
    assert result["dip_mV"] == pytest.approx(70.0, abs=0.5)


def test_vsw_step_damped_return(tmp_path):
    vsw_record(tmp_path, overshoot=0.0, dip=0.035)
    result = figures(run("vsw_step", tmp_path, vdd=None))
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["dip_mV"] == pytest.approx(35.0, abs=0.5)
    assert 5.0 < result["settle_ns"] < 40.0


def test_vsw_step_rising_rail_fails(tmp_path):
    vsw_record(tmp_path, overshoot=0.0, dip=-0.05)
    assert_fails(run("vsw_step", tmp_path, vdd=None), "does not fall")


def test_vsw_step_short_record_fails(tmp_path):
    vsw_record(tmp_path, overshoot=0.1, stop=50e-9)
    assert_fails(run("vsw_step", tmp_path, vdd=None), "does not hold")


# ---------------------------------------------------------------- band change records
F_CHANGE = 2.60e9          # low band, 0x00
F_BANDS  = 5.00e9          # high band


def change_record(folder, rise_dip, fall_dip, rise=30e-9, fall=130e-9, stop=340e-9, pieces=((1.0, F_CHANGE),),
                  bottom=F_CHANGE - 255 * LSB_LO, held_stop=45e-9):
    """A tank of 800 mVpp whose swing drops to each dip for 10 ns, 8 ns after each edge, and a held 0xFF run."""
    time, angle = phase(stop, pieces)
    swing = np.full_like(time, 0.8)
    swing[(time >= rise + 8e-9) & (time < rise + 18e-9)] = rise_dip
    swing[(time >= fall + 8e-9) & (time < fall + 18e-9)] = fall_dip
    band = np.where((time >= rise) & (time < fall), VDD, 0.0)
    write(folder / "band_change.txt", ("time", "tank", "band"), time, swing / 2 * np.sin(angle), band)
    write_tank(folder / "band_change_held_ff.txt", held_stop, [(1.0, bottom)])


def drifting(after):
    """Start-up until 18 ns, the high band between the edges, 20 LSB off until 328 ns, then after LSB off."""
    return ((18e-9, F_CHANGE + 40 * LSB_LO), (30e-9, F_CHANGE), (130e-9, F_BANDS),
            (328e-9, F_CHANGE + 20 * LSB_LO), (1.0, F_CHANGE + after * LSB_LO))


def test_band_change_known_answer(tmp_path):
    change_record(tmp_path, rise_dip=0.15, fall_dip=0.5)
    result = figures(run("band_change", tmp_path, vdd=None))
    assert result["vpp_min_mV"] == pytest.approx(150.0, abs=2.0)
    assert result["vpp_rise_mV"] == pytest.approx(150.0, abs=2.0)
    assert result["vpp_fall_mV"] == pytest.approx(500.0, abs=5.0)
    assert result["settle_lsb"] < 0.02


def test_band_change_worse_edge_either_way(tmp_path):
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.15)
    result = figures(run("band_change", tmp_path, vdd=None))
    assert result["vpp_min_mV"] == pytest.approx(150.0, abs=2.0)
    assert result["vpp_rise_mV"] == pytest.approx(500.0, abs=5.0)


def test_band_change_settle_known_answer(tmp_path):
    # A window after the rising edge, or 200 ns from time zero, reads the
    # 20 LSB drift. A window over the start-up reads far more.
    change_record(tmp_path, rise_dip=0.8, fall_dip=0.8, pieces=drifting(0.6))
    result = figures(run("band_change", tmp_path, vdd=None))
    assert result["settle_lsb"] == pytest.approx(0.6, abs=0.02)
    assert result["f_before_GHz"] == pytest.approx(2.6, abs=1e-4)
    assert result["f_after_GHz"] == pytest.approx(2.6018, abs=1e-4)
    assert result["vpp_min_mV"] == pytest.approx(800.0, abs=8.0)


def test_band_change_settle_below_the_band(tmp_path):
    change_record(tmp_path, rise_dip=0.8, fall_dip=0.8, pieces=drifting(-1.5))
    result = figures(run("band_change", tmp_path, vdd=None))
    assert result["settle_lsb"] == pytest.approx(1.5, abs=0.02)
    assert result["f_after_GHz"] == pytest.approx(2.5955, abs=1e-4)


def test_band_change_settle_step_from_the_held_run(tmp_path):
    # A held 0xFF run 255 steps of 6 MHz below doubles the LSB and halves the reading.
    change_record(tmp_path, rise_dip=0.8, fall_dip=0.8, pieces=drifting(0.6), bottom=F_CHANGE - 255 * 2 * LSB_LO)
    result = figures(run("band_change", tmp_path, vdd=None))
    assert result["settle_lsb"] == pytest.approx(0.3, abs=0.02)


def test_band_change_held_run_above_the_band_fails(tmp_path):
    change_record(tmp_path, rise_dip=0.8, fall_dip=0.8, bottom=F_CHANGE + 100e6)
    assert_fails(run("band_change", tmp_path, vdd=None), "not positive")


def test_band_change_stopped_tank_reads_near_zero(tmp_path):
    change_record(tmp_path, rise_dip=0.0, fall_dip=0.8)
    result = figures(run("band_change", tmp_path, vdd=None))
    assert result["vpp_min_mV"] < 1.0


def test_band_change_dip_before_the_skip_is_not_judged(tmp_path):
    change_record(tmp_path, rise_dip=0.8, fall_dip=0.8)
    path = tmp_path / "band_change.txt"
    time, tank, band = np.loadtxt(path, skiprows=1, unpack=True)
    tank[(time > 31e-9) & (time < 34e-9)] = 0.0
    write(path, ("time", "tank", "band"), time, tank, band)
    result = figures(run("band_change", tmp_path, vdd=None))
    assert result["vpp_min_mV"] == pytest.approx(800.0, abs=8.0)


def test_band_change_swapped_edges_fail(tmp_path):
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.5)
    path = tmp_path / "band_change.txt"
    time, tank, band = np.loadtxt(path, skiprows=1, unpack=True)
    write(path, ("time", "tank", "band"), time, tank, VDD - band)
    assert_fails(run("band_change", tmp_path, vdd=None), "not near 30.000 ns")


def test_band_change_missing_edge_fails(tmp_path):
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.5, rise=130e-9, fall=30e-9)
    assert_fails(run("band_change", tmp_path, vdd=None), "0 rising and 0 falling BAND edges")


def test_band_change_missing_record_fails(tmp_path):
    assert_fails(run("band_change", tmp_path, vdd=None), "no such waveform file")


def test_band_change_missing_held_record_fails(tmp_path):
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.5)
    (tmp_path / "band_change_held_ff.txt").unlink()
    assert_fails(run("band_change", tmp_path, vdd=None), "band_change_held_ff.txt: no such waveform file")


def test_band_change_garbled_record_fails(tmp_path):
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.5)
    path = tmp_path / "band_change.txt"
    lines = path.read_text().splitlines()
    lines[400] = "0.0 nan-ish 1.2"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("band_change", tmp_path, vdd=None), "unparsed line")


def test_band_change_garbled_held_record_fails(tmp_path):
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.5)
    path = tmp_path / "band_change_held_ff.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1.0e-9 garbled"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("band_change", tmp_path, vdd=None), "unparsed line")


def test_band_change_short_record_fails(tmp_path):
    # 335 ns holds both swings but not the window 330 to 340 ns.
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.5, stop=335e-9)
    assert_fails(run("band_change", tmp_path, vdd=None), "before 340.000 ns")


def test_band_change_short_held_record_fails(tmp_path):
    change_record(tmp_path, rise_dip=0.5, fall_dip=0.5, held_stop=40e-9)
    assert_fails(run("band_change", tmp_path, vdd=None), "before the window")
