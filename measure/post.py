# ----------------------------------------------------------------------------
# post.py : bench post scripts that print the measured figures
# ----------------------------------------------------------------------------
"""Post scripts of the bench decks, run after ngspice in the run folder.

    python3 -m measure.post BENCH [--vdd VOLTS] [--step SECONDS]

The run folder is $SIGNOFF_DIR, or the working directory when that is unset,
and the supply of the corner is --vdd or else $SIGNOFF_VDD. The benches are
dco, tune, startup, push, count and pn, and
sim and tester for the make targets of the same names. Each reads the waveform files of its deck
and prints one `name = value` line per figure, in natural units, once every
figure of the bench has been measured. On any failure the script prints the
reason on stderr and exits with status 1, and no figure is printed.

The dco, tune and push decks integrate with the trapezoidal rule at a fixed
step, which --step gives. Their tank frequencies are then corrected for it
(figures.trapezoidal_frequency), and a window whose steps are not that step
is an error, since the correction would not hold there. Divider errors
compare the uncorrected frequencies, as both clocks come from one record.

The count bench's record ends soon after DONE. Its gate is replayed from the
counter's timing between the rising TM_EN and DONE (figures.counter_gate),
and the tank frequency is measured over that gate. A replayed DONE that
misses the recorded one is an error, since the window would then be wrong.
"""

import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from measure.figures import (count_error, counter_gate, divider_error_ppm, pushing, slope,
                             trapezoidal_frequency)
from measure.phase_noise import tank_phase_noise
from measure.waveform import (MeasureError, amplitude_ripple, crossings, cycle_edges, frequency,
                              mean, read_table, settle_time, swing_pp)

# ---------------------------------------------------------------- windows
DCO_START               = 25e-9     # to the end of the record
TUNE_SPAN               = 15e-9     # last part of the record
STARTUP_RIPPLE_SPAN     = 20e-9     # last part of the record
PUSH_SPAN               = 25e-9     # last part of the record
COUNT_READ_DELAY        = 1e-9      # after DONE rises
COUNT_DONE_TOLERANCE    = 1e-9      # replayed DONE against the record
COUNT_INTEGER_TOLERANCE = 0.05

SIM_SPAN                = 10e-9     # last part of the record
PN_OFFSET               = 1e6       # phase-noise offset

# The slow low band gives only three divided periods in the dco window, so
# two whole cycles of the divided clock are enough there.
DIVIDER_MINIMUM_CYCLES  = 2

# The first TSPC stage divides the tank by 4.
FIRST_STAGE_RATIO       = 4

# A fixed-step record may hold a few shorter steps at breakpoints.
FIXED_STEP_TOLERANCE    = 0.01      # relative, for each step
FIXED_STEP_SHARE        = 0.95      # of the steps in the window


# ---------------------------------------------------------------- helpers
@contextmanager
def _measuring(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _last(time, span):
    if time[-1] - time[0] < span:
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:.3f} ns is shorter than "
                           f"the window of {span * 1e9:.3f} ns")
    return time[-1] - span, time[-1]


def _first_rise(time, signal, level, name):
    edges = crossings(time, signal, level, "rise")
    if not len(edges):
        raise MeasureError(f"{name} never rises through {level:.3f} V")
    return edges[0]


def _corrected(time, f_measured, start, stop, step):
    """f_measured for a record at a fixed trapezoidal step, or as it is when step is None."""
    if step is None:
        return f_measured
    steps = np.diff(time[(time >= start) & (time <= stop)])
    share = float(np.mean(np.abs(steps - step) <= FIXED_STEP_TOLERANCE * step)) if len(steps) else 0.0
    if share < FIXED_STEP_SHARE:
        raise MeasureError(f"{share * 100:.1f}% of the steps from {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                           f"are {step * 1e12:.3f} ps, too few for the trapezoidal correction")
    return trapezoidal_frequency(f_measured, step)


# ---------------------------------------------------------------- dco
def _dco_band(path, vdd, step):
    time, tank, divclk, power = read_table(path, ("time", "tank", "divclk", "pdd"))
    with _measuring(path):
        start, stop = DCO_START, time[-1]
        level = vdd / 2
        f_div = frequency(time, divclk, start, stop, level, DIVIDER_MINIMUM_CYCLES)
        edges = cycle_edges(time, divclk, start, stop, level, DIVIDER_MINIMUM_CYCLES)
        f_tank = frequency(time, tank, edges[0], edges[-1])

        # A negative mean shows a sign slip in the deck, not a low power.
        supply_power = mean(time, power, start, stop)
        if supply_power <= 0:
            raise MeasureError(f"mean pdd {supply_power * 1e3:.4f} mW is not positive")

        swing = swing_pp(time, tank, start, stop)
        ripple = amplitude_ripple(time, tank, start, stop)
        error = divider_error_ppm(f_tank, f_div)
        return _corrected(time, f_tank, edges[0], edges[-1], step), error, supply_power, swing, ripple


def dco(folder, vdd, step=None):
    f_lo, error_lo, power_lo, swing_lo, ripple_lo = _dco_band(folder / "dco_lo.txt", vdd, step)
    f_hi, error_hi, power_hi, swing_hi, ripple_hi = _dco_band(folder / "dco_hi.txt", vdd, step)
    return [
        ("f_lo_GHz",      f_lo / 1e9),
        ("f_hi_GHz",      f_hi / 1e9),
        ("div_err_ppm",   max(error_lo, error_hi)),
        ("power_mW",      max(power_lo, power_hi) * 1e3),
        ("vpp_lo_mV",     swing_lo * 1e3),
        ("vpp_hi_mV",     swing_hi * 1e3),
        ("am_ripple_pct", max(ripple_lo, ripple_hi)),
    ]


# ---------------------------------------------------------------- tune
def _tune_file(path, vdd, step):
    time, tank, stage = read_table(path, ("time", "tank", "stage1"))
    with _measuring(path):
        start, stop = _last(time, TUNE_SPAN)
        f_tank = _corrected(time, frequency(time, tank, start, stop), start, stop, step)

        # divider over the stage's own whole cycles
        level = vdd / 2
        f_stage = frequency(time, stage, start, stop, level, DIVIDER_MINIMUM_CYCLES)
        edges = cycle_edges(time, stage, start, stop, level, DIVIDER_MINIMUM_CYCLES)
        error = divider_error_ppm(frequency(time, tank, edges[0], edges[-1]), f_stage, FIRST_STAGE_RATIO)
        return f_tank, swing_pp(time, tank, start, stop), error


def tune(folder, vdd, step=None):
    results = {(band, code): _tune_file(folder / f"tune_{band}_{code}.txt", vdd, step)
               for band in ("lo", "hi") for code in ("00", "ff")}
    f_lo = [results["lo", code][0] for code in ("00", "ff")]
    f_hi = [results["hi", code][0] for code in ("00", "ff")]
    return [
        ("f_lo_min_GHz",     min(f_lo) / 1e9),
        ("f_lo_max_GHz",     max(f_lo) / 1e9),
        ("f_hi_min_GHz",     min(f_hi) / 1e9),
        ("f_hi_max_GHz",     max(f_hi) / 1e9),
        ("vpp_min_mV",       min(swing for _, swing, _ in results.values()) * 1e3),
        ("div_edge_err_ppm", max(error for _, _, error in results.values())),
    ]


# ---------------------------------------------------------------- startup
def _startup_band(path, vdd):
    time, tank, enable = read_table(path, ("time", "tank", "en"))
    with _measuring(path):
        settled = settle_time(time, tank, _first_rise(time, enable, vdd / 2, "en"))
        start, stop = _last(time, STARTUP_RIPPLE_SPAN)
        return settled, amplitude_ripple(time, tank, start, stop)


def startup(folder, vdd):
    t90_lo, ripple_lo = _startup_band(folder / "startup_lo.txt", vdd)
    t90_hi, ripple_hi = _startup_band(folder / "startup_hi.txt", vdd)
    return [
        ("t90_lo_ns",     t90_lo * 1e9),
        ("t90_hi_ns",     t90_hi * 1e9),
        ("am_ripple_pct", max(ripple_lo, ripple_hi)),
    ]


# ---------------------------------------------------------------- push
def _push_file(path, step):
    time, tank, supply, rail = read_table(path, ("time", "tank", "vdd", "vsw"))
    with _measuring(path):
        start, stop = _last(time, PUSH_SPAN)
        f_tank = _corrected(time, frequency(time, tank, start, stop), start, stop, step)
        return f_tank, mean(time, supply, start, stop), mean(time, rail, start, stop)


def push(folder, vdd, step=None):
    f_a, vdd_a, vsw_a = _push_file(folder / "push_a.txt", step)
    f_b, vdd_b, vsw_b = _push_file(folder / "push_b.txt", step)
    return [
        ("pushing_MHz_per_V", pushing(f_a, vdd_a, f_b, vdd_b)),
        ("dvsw_dvdd",         abs(slope(vsw_a, vdd_a, vsw_b, vdd_b))),
        ("f_a_GHz",           f_a / 1e9),
        ("f_b_GHz",           f_b / 1e9),
    ]


# ---------------------------------------------------------------- count
def _count_band(path, vdd):
    columns = ("time", "tank", "done", "count", "tm_en", "tclk", "divclk")
    time, tank, done, count, enable, tclk, divclk = read_table(path, columns)
    with _measuring(path):
        level = vdd / 2
        done_time = _first_rise(time, done, level, "done")
        read_time = done_time + COUNT_READ_DELAY
        if read_time > time[-1]:
            raise MeasureError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the count is read "
                               f"at {read_time * 1e9:.3f} ns")
        value = float(np.interp(read_time, time, count))
        if abs(value - round(value)) > COUNT_INTEGER_TOLERANCE:
            raise MeasureError(f"count {value:.4f} at {read_time * 1e9:.3f} ns is not an integer")

        # gate window from the counter's timing
        enable_time = _first_rise(time, enable, level, "tm_en")
        opening, closing, expected_done = counter_gate(enable_time, crossings(time, tclk, level, "rise"),
                                                       crossings(time, divclk, level, "rise"))
        if abs(done_time - expected_done) > COUNT_DONE_TOLERANCE:
            raise MeasureError(f"done rises at {done_time * 1e9:.3f} ns, but the gate from "
                               f"{opening * 1e9:.3f} to {closing * 1e9:.3f} ns gives {expected_done * 1e9:.3f} ns")
        f_tank = frequency(time, tank, opening, closing)
    return round(value), f_tank, opening, done_time


def count(folder, vdd):
    count_lo, f_lo, open_lo, done_lo = _count_band(folder / "count_lo.txt", vdd)
    count_hi, f_hi, open_hi, done_hi = _count_band(folder / "count_hi.txt", vdd)
    return [
        ("error_lo_counts", count_error(count_lo, f_lo)),
        ("error_hi_counts", count_error(count_hi, f_hi)),
        ("count_lo",        count_lo),
        ("count_hi",        count_hi),
        ("f_lo_GHz",        f_lo / 1e9),
        ("f_hi_GHz",        f_hi / 1e9),
        ("gate_lo_ns",      open_lo * 1e9),
        ("gate_hi_ns",      open_hi * 1e9),
        ("done_lo_ns",      done_lo * 1e9),
        ("done_hi_ns",      done_hi * 1e9),
    ]


# ---------------------------------------------------------------- make sim
def sim(folder, vdd):
    time, tank, enable = read_table(folder / "sim.txt", ("time", "tank", "en"))
    with _measuring(folder / "sim.txt"):
        start, stop = _last(time, SIM_SPAN)
        return [
            ("f_GHz",  frequency(time, tank, start, stop) / 1e9),
            ("vpp_mV", swing_pp(time, tank, start, stop) * 1e3),
            ("t90_ns", settle_time(time, tank, _first_rise(time, enable, vdd / 2, "en")) * 1e9),
        ]


# ---------------------------------------------------------------- make tester
def tester(folder, vdd):
    value, f_tank, opening, done = _count_band(folder / "count.txt", vdd)
    return [
        ("count",        value),
        ("f_tank_GHz",   f_tank / 1e9),
        ("error_counts", count_error(value, f_tank)),
        ("gate_ns",      opening * 1e9),
        ("done_ns",      done * 1e9),
    ]


# ---------------------------------------------------------------- pn
PN_VALUES = ("f0_hz", "amplitude_v", "q", "rp_ohm", "noise_a2_per_hz")


def log_values(path, names):
    """The last 'name = number' line of each name in an ngspice log."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    if bad := [name for name in names if not math.isfinite(found[name])]:
        raise MeasureError(f"{path}: {', '.join(bad)} is not finite")
    return found


def _pn_band(folder, band):
    names = [f"pn_{band}_{name}" for name in PN_VALUES]
    values = dict(zip(PN_VALUES, (log_values(folder / "run.log", names)[name] for name in names)))

    # The tank at its own loss turns the noise current into a voltage.
    density = values["noise_a2_per_hz"] * values["rp_ohm"] ** 2
    return tank_phase_noise(values["f0_hz"], PN_OFFSET, values["q"], density, values["amplitude_v"])


def pn(folder, vdd):
    return [
        ("pn_lo_dBc", _pn_band(folder, "lo")),
        ("pn_hi_dBc", _pn_band(folder, "hi")),
    ]


# ---------------------------------------------------------------- main
BENCHES       = {"dco": dco, "tune": tune, "startup": startup, "push": push, "count": count,
                 "sim": sim, "tester": tester, "pn": pn}
NEEDS_SUPPLY  = {"dco", "tune", "startup", "count", "sim", "tester"}
TAKES_STEP    = {"dco", "tune", "push"}


def _supply(option):
    text = option if option is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply, give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply {text!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {text!r} is not a positive voltage")
    return vdd


def _step(text):
    try:
        step = float(text)
    except ValueError:
        raise MeasureError(f"step {text!r} is not a number") from None
    if not (math.isfinite(step) and 0 < step < 1e-9):
        raise MeasureError(f"step {text!r} is not a time step in seconds")
    return step


def _format(value):
    return str(value) if isinstance(value, int) else f"{value:.6f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.post", description="Print the figures of one bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--vdd", help="supply of the corner in V, instead of $SIGNOFF_VDD")
    parser.add_argument("--step", help="fixed trapezoidal step of the deck in s, for dco, tune and push")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        vdd = _supply(arguments.vdd) if arguments.bench in NEEDS_SUPPLY else None
        if arguments.step is not None and arguments.bench not in TAKES_STEP:
            raise MeasureError("--step is for the dco, tune and push benches only")
        options = {"step": _step(arguments.step)} if arguments.step is not None else {}
        figures = BENCHES[arguments.bench](folder, vdd, **options)
    except MeasureError as error:
        print(f"measure.post {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
