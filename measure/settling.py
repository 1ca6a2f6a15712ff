# ----------------------------------------------------------------------------
# settling.py : frequency settling after enable and code steps
# ----------------------------------------------------------------------------
"""Post scripts of the enable and code_step benches.

    python3 -m measure.settling BENCH [--vdd VOLTS]

The enable and code_step benches compare the tank frequency in a window
after an event with the frequency of a run that started settled, and print
the difference in LSB. The enable bench takes its LSB as the mean step,
(f(0x00) - f(0xFF)) / 255, from two settled runs. It judges a rising EN in
each band, and a rising EN after BAND has fallen with EN low against the low
band, and prints the worst of the three as settle_lsb. The code_step bench
takes its LSB as the settled step from 0x7F to 0x80 itself. The band_toggle
bench prints the time from each BAND edge after which the frequency stays
within 1 LSB (mean step of the new band) of its final value. The band_change
bench prints the smallest cycle swing of the tank from 5 ns after each BAND
edge to the next edge or the end, so that a tank that stops reads near zero.
It also prints settle_lsb, the change of the tank frequency from 20 to 30
ns, in the low band before the rising edge, to 200 to 210 ns after the
falling edge. Its LSB is the low band's mean step from that run at 0x00 and
a settled run at 0xFF, so settle_lsb holds for the deck's code 0x00 alone.
A run by hand at another code reads f_before_GHz and f_after_GHz. The vsw_step bench prints the dip of VSW under a load
pulse and its overshoot past the final level as a share of the dip, which
shows the regulator's phase margin. The run folder is $SIGNOFF_DIR, or the
working directory when that is unset. On any failure the script prints the
reason on stderr, exits with status 1 and prints no figure.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.post import _supply
from measure.waveform import MeasureError, crossings, frequency, read_table

# ---------------------------------------------------------------- windows
ENABLE_DELAY   = 200e-9    # after the EN edge
ENABLE_SPAN    = 10e-9
HELD_START     = 35e-9     # settled runs, from the kick
HELD_STOP      = 45e-9
CODES          = 255

STEP_TIME      = 25e-9     # 0x7F to 0x80
BACK_TIME      = 50e-9     # 0x80 to 0x7F
STEP_DELAY     = 20e-9     # after each step
STEP_SPAN      = 5e-9

TOGGLE_RISE    = 50e-9     # BAND edges of the band_toggle bench
TOGGLE_FALL    = 350e-9
TOGGLE_END     = 650e-9
TOGGLE_FINAL   = 30e-9     # last part of each band's stretch
TOGGLE_SPAN    = 5e-9      # sliding window
TOGGLE_STRIDE  = 1e-9

CHANGE_END     = 340e-9    # band_change record
CHANGE_SKIP    = 5e-9      # after each BAND edge
CHANGE_DELAY   = 200e-9    # after the falling BAND edge
CHANGE_SPAN    = 10e-9
CHANGE_EDGES   = (30e-9, 130e-9)
CHANGE_BEFORE  = (20e-9, 30e-9)      # low band, settled, before the rising edge
EDGE_TOLERANCE = 1e-9
LONGEST_CYCLE  = 1e-9      # a stretch without a crossing is cut into pieces of this

LOAD_START     = 20e-9     # vsw_step load pulse
LOAD_STOP      = 25e-9
VSW_FINAL      = 20e-9     # last part of the record
VSW_BAND       = 2e-3      # settled within 2 mV

BANDS          = ("lo", "hi")
ENABLE_CASES   = (("lo", "lo"), ("hi", "hi"), ("fall", "lo"))    # record, settled band


# ---------------------------------------------------------------- helpers
def _tank_frequency(path, start, stop):
    time, tank = read_table(path, ("time", "tank"))
    if time[-1] < stop:
        raise MeasureError(f"{path}: record ends at {time[-1] * 1e9:.3f} ns, before the window "
                           f"ends at {stop * 1e9:.3f} ns")
    try:
        return frequency(time, tank, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _in_lsb(difference, lsb, what):
    if not (math.isfinite(lsb) and lsb > 0):
        raise MeasureError(f"{what}: LSB of {lsb / 1e6:.4f} MHz is not positive; frequency "
                           f"must fall as the code rises")
    return abs(difference) / lsb


# ---------------------------------------------------------------- enable
def enable_case(folder, record, band, vdd):
    path = folder / f"enable_{record}.txt"
    time, tank, enable = read_table(path, ("time", "tank", "en"))
    edges = crossings(time, enable, vdd / 2, "rise")
    if not len(edges):
        raise MeasureError(f"{path}: en never rises through {vdd / 2:.3f} V")
    start = edges[0] + ENABLE_DELAY
    stop = start + ENABLE_SPAN
    if time[-1] < stop:
        raise MeasureError(f"{path}: record ends at {time[-1] * 1e9:.3f} ns, before the window "
                           f"ends at {stop * 1e9:.3f} ns")
    try:
        f_enabled = frequency(time, tank, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    f_top = _tank_frequency(folder / f"enable_held_{band}_00.txt", HELD_START, HELD_STOP)
    f_bottom = _tank_frequency(folder / f"enable_held_{band}_ff.txt", HELD_START, HELD_STOP)
    lsb = (f_top - f_bottom) / CODES
    return _in_lsb(f_enabled - f_top, lsb, f"enable, {record} against band {band}"), f_enabled


def enable(folder, vdd):
    results = {record: enable_case(folder, record, band, vdd) for record, band in ENABLE_CASES}
    return [
        ("settle_lsb",      max(error for error, _ in results.values())),
        ("settle_lo_lsb",   results["lo"][0]),
        ("settle_hi_lsb",   results["hi"][0]),
        ("settle_fall_lsb", results["fall"][0]),
        ("f_lo_GHz",        results["lo"][1] / 1e9),
        ("f_hi_GHz",        results["hi"][1] / 1e9),
        ("f_fall_GHz",      results["fall"][1] / 1e9),
    ]


# ---------------------------------------------------------------- code step
def code_step_band(folder, band):
    stepped = folder / f"code_step_{band}.txt"
    up_start, back_start = STEP_TIME + STEP_DELAY, BACK_TIME + STEP_DELAY
    f_up = _tank_frequency(stepped, up_start, up_start + STEP_SPAN)
    f_back = _tank_frequency(stepped, back_start, back_start + STEP_SPAN)

    held_80 = folder / f"code_held_{band}_80.txt"
    held_7f = folder / f"code_held_{band}_7f.txt"
    f_80 = _tank_frequency(held_80, up_start, up_start + STEP_SPAN)
    f_7f_up = _tank_frequency(held_7f, up_start, up_start + STEP_SPAN)
    f_7f_back = _tank_frequency(held_7f, back_start, back_start + STEP_SPAN)

    lsb = f_7f_up - f_80
    what = f"code step, band {band}"
    return max(_in_lsb(f_up - f_80, lsb, what), _in_lsb(f_back - f_7f_back, lsb, what))


def code_step(folder, vdd):
    errors = {band: code_step_band(folder, band) for band in BANDS}
    return [
        ("settle_lsb",    max(errors.values())),
        ("settle_lo_lsb", errors["lo"]),
        ("settle_hi_lsb", errors["hi"]),
    ]


# ---------------------------------------------------------------- band toggle
def settle_after(time, tank, edge, end, lsb):
    """Time from edge to the end of the last window that lies more than lsb from the final frequency."""
    final = frequency(time, tank, end - TOGGLE_FINAL, end)
    last_miss = edge
    start = edge
    while start + TOGGLE_SPAN <= end - TOGGLE_FINAL:
        try:
            value = frequency(time, tank, start, start + TOGGLE_SPAN)
        except MeasureError:
            value = math.inf
        if abs(value - final) > lsb:
            last_miss = start + TOGGLE_SPAN
        start += TOGGLE_STRIDE
    return last_miss - edge


def band_toggle(folder, vdd):
    lsb = {}
    for band in BANDS:
        f_top = _tank_frequency(folder / f"band_held_{band}_00.txt", HELD_START, HELD_STOP)
        f_bottom = _tank_frequency(folder / f"band_held_{band}_ff.txt", HELD_START, HELD_STOP)
        lsb[band] = (f_top - f_bottom) / CODES
        _in_lsb(0.0, lsb[band], f"band toggle, band {band}")

    path = folder / "band_toggle.txt"
    time, tank = read_table(path, ("time", "tank"))
    if time[-1] < TOGGLE_END:
        raise MeasureError(f"{path}: record ends at {time[-1] * 1e9:.3f} ns, before "
                           f"{TOGGLE_END * 1e9:.3f} ns")
    try:
        rise = settle_after(time, tank, TOGGLE_RISE, TOGGLE_FALL, lsb["hi"])
        fall = settle_after(time, tank, TOGGLE_FALL, TOGGLE_END, lsb["lo"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return [
        ("rise_ns", rise * 1e9),
        ("fall_ns", fall * 1e9),
    ]


# ---------------------------------------------------------------- band change
def smallest_swing(time, tank, start, stop):
    """Smallest peak-to-peak swing of a whole cycle from start to stop.

    A cycle runs from one rising zero crossing to the next. A stretch longer
    than LONGEST_CYCLE without a crossing, where the tank has stopped, is
    cut into pieces of at least that length, each judged as a cycle.
    """
    edges = crossings(time, tank, 0.0, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    bounds = [start, *edges, stop]
    swings = []
    for index, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        whole = 0 < index < len(bounds) - 2
        if last - first <= LONGEST_CYCLE:
            pieces = [(first, last)] if whole else []
        else:
            count = int((last - first) / LONGEST_CYCLE)
            cuts = np.linspace(first, last, count + 1)
            pieces = list(zip(cuts[:-1], cuts[1:]))
        for low, high in pieces:
            inside = (time >= low) & (time <= high)
            if inside.sum() < 2:
                raise MeasureError(f"fewer than 2 samples from {low * 1e9:.3f} to {high * 1e9:.3f} ns")
            swings.append(float(tank[inside].max() - tank[inside].min()))
    if not swings:
        raise MeasureError(f"no whole cycle from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return min(swings)


def band_edges(time, band):
    """The rising and the falling BAND edge, checked against the deck's times."""
    level = (band.max() + band.min()) / 2
    rises = crossings(time, band, level, "rise")
    falls = crossings(time, band, level, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling BAND edges, one of each needed")
    for found, planned, name in ((rises[0], CHANGE_EDGES[0], "rising"), (falls[0], CHANGE_EDGES[1], "falling")):
        if abs(found - planned) > EDGE_TOLERANCE:
            raise MeasureError(f"{name} BAND edge at {found * 1e9:.3f} ns, not near {planned * 1e9:.3f} ns")
    return rises[0], falls[0]


def band_change(folder, vdd):
    path = folder / "band_change.txt"
    time, tank, band = read_table(path, ("time", "tank", "band"))

    # CHANGE_END lies past the settling window of a falling edge as late as EDGE_TOLERANCE allows.
    if time[-1] < CHANGE_END:
        raise MeasureError(f"{path}: record ends at {time[-1] * 1e9:.3f} ns, before "
                           f"{CHANGE_END * 1e9:.3f} ns")
    try:
        rise, fall = band_edges(time, band)
        after_rise = smallest_swing(time, tank, rise + CHANGE_SKIP, fall)
        after_fall = smallest_swing(time, tank, fall + CHANGE_SKIP, time[-1])
        f_before = frequency(time, tank, *CHANGE_BEFORE)
        f_after = frequency(time, tank, fall + CHANGE_DELAY, fall + CHANGE_DELAY + CHANGE_SPAN)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    f_bottom = _tank_frequency(folder / "band_change_held_ff.txt", HELD_START, HELD_STOP)
    lsb = (f_before - f_bottom) / CODES
    return [
        ("vpp_min_mV",   min(after_rise, after_fall) * 1e3),
        ("vpp_rise_mV",  after_rise * 1e3),
        ("vpp_fall_mV",  after_fall * 1e3),
        ("settle_lsb",   _in_lsb(f_after - f_before, lsb, "band change, low band")),
        ("f_before_GHz", f_before / 1e9),
        ("f_after_GHz",  f_after / 1e9),
    ]


# ---------------------------------------------------------------- VSW regulator
def vsw_step(folder, vdd):
    path = folder / "vsw_step.txt"
    time, rail = read_table(path, ("time", "vsw"))
    if time[0] > LOAD_START - 5e-9 or time[-1] < LOAD_STOP + 2 * VSW_FINAL:
        raise MeasureError(f"{path}: record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not "
                           f"hold the load pulse and {VSW_FINAL * 1e9:.0f} ns of settling")

    before = rail[(time >= LOAD_START - 5e-9) & (time < LOAD_START)].mean()
    final = rail[time >= time[-1] - VSW_FINAL].mean()
    after = time >= LOAD_START
    dip = before - rail[after].min()
    if dip <= 0:
        raise MeasureError(f"{path}: VSW does not fall under the load")

    recovery = time >= LOAD_STOP
    overshoot = max(rail[recovery].max() - final, 0.0)
    outside = np.nonzero(recovery & (np.abs(rail - final) > VSW_BAND))[0]
    settled = time[outside[-1]] - LOAD_STOP if len(outside) else 0.0
    return [
        ("overshoot_pct", 100 * overshoot / dip),
        ("dip_mV",        dip * 1e3),
        ("settle_ns",     settled * 1e9),
        ("vsw_V",         final),
    ]


# ---------------------------------------------------------------- main
BENCHES = {"enable": enable, "code_step": code_step, "band_toggle": band_toggle, "band_change": band_change,
           "vsw_step": vsw_step}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.settling", description="Print the settling figures of one bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--vdd", help="supply of the corner in V, instead of $SIGNOFF_VDD")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        vdd = _supply(arguments.vdd) if arguments.bench == "enable" else None
        figures = BENCHES[arguments.bench](folder, vdd)
    except MeasureError as error:
        print(f"measure.settling {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
