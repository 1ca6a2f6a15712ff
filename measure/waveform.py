# ----------------------------------------------------------------------------
# waveform.py : reads ngspice tables and measures oscillator waveforms
# ----------------------------------------------------------------------------
"""Reads the waveform tables of the bench decks and measures them.

A table is what ngspice's wrdata writes with wr_singlescale and wr_vecnames
set: a header line of vector names, one of them time, then one row of numbers
per time point. Times are in seconds and voltages in volts.

Crossings are found by linear interpolation between samples, and the peak of a
cycle by a parabola through the extreme sample and its two neighbours, so the
simulator's irregular time steps cost little accuracy. Frequencies come from
the rising crossings of a signal, counted over whole cycles between the first
and the last crossing of a window.

The amplitude ripple is the spread of the cycle amplitudes in a window, each
half the peak-to-peak swing of one cycle between two rising crossings, over
their mean, in percent. A sine amplitude-modulated by 1% reads 2%.

The start-up time runs from the enable edge to the moment after which the
envelope stays at or above a fraction of its final value and the frequency of
every cycle stays within a tolerance of the final frequency. The final values
are taken over the last part of the record, which must hold a steady
oscillation. The frequency condition rejects a start on a wrong tank mode,
which can reach full amplitude before the wanted mode takes over.

Every function raises MeasureError on an input that it cannot measure, so a
bench never prints a figure from a bad waveform.
"""

from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- limits
MINIMUM_ROWS          = 16
MINIMUM_CYCLES        = 4
AMPLITUDE_FRACTION    = 0.9
FREQUENCY_TOLERANCE   = 0.02     # relative, per cycle
FINAL_FRACTION        = 0.2      # of the record after enable
MINIMUM_FINAL_CYCLES  = 8
MINIMUM_RIPPLE_CYCLES = 16


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- tables
def read_table(path, columns, minimum_rows=MINIMUM_ROWS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")

    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    missing = [name for name in dict.fromkeys(("time", *columns)) if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)!r}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column in the header {' '.join(header)!r}")

    # rows
    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        numbers.append(number)

    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")

    # checks
    table = np.array(rows)
    bad = np.nonzero(~np.all(np.isfinite(table), axis=1))[0]
    if len(bad):
        raise MeasureError(f"{path}:{numbers[bad[0]]}: non-finite value")

    time = table[:, header.index("time")]
    late = np.nonzero(np.diff(time) <= 0)[0]
    if len(late):
        raise MeasureError(f"{path}:{numbers[late[0] + 1]}: time does not increase")

    return tuple(table[:, header.index(name)] for name in columns)


# ---------------------------------------------------------------- timing
def crossings(time, signal, level=0.0, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    before, after = offset[:-1], offset[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]

    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_edges(time, signal, start, stop, level=0.0, minimum_cycles=MINIMUM_CYCLES):
    if not start < stop:
        raise MeasureError(f"empty window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    edges = crossings(time, signal, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) - 1 < minimum_cycles:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole cycles from {start * 1e9:.3f} to "
                           f"{stop * 1e9:.3f} ns, at least {minimum_cycles} needed")
    return edges


def frequency(time, signal, start, stop, level=0.0, minimum_cycles=MINIMUM_CYCLES):
    edges = cycle_edges(time, signal, start, stop, level, minimum_cycles)
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ---------------------------------------------------------------- amplitude
def _vertex(time, signal, index):
    if index == 0 or index == len(signal) - 1:
        return time[index], signal[index]

    # Parabola through the sample and its neighbours, on uneven steps
    left  = time[index - 1] - time[index]
    right = time[index + 1] - time[index]
    slope_left  = (signal[index - 1] - signal[index]) / left
    slope_right = (signal[index + 1] - signal[index]) / right
    curvature = (slope_right - slope_left) / (right - left)
    if curvature == 0:
        return time[index], signal[index]

    linear = slope_left - curvature * left
    shift = -linear / (2 * curvature)
    if not left <= shift <= right:
        return time[index], signal[index]
    return time[index] + shift, signal[index] - linear * linear / (4 * curvature)


def cycle_swings(time, signal, start, stop, minimum_cycles=MINIMUM_CYCLES):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = cycle_edges(time, signal, start, stop, 0.0, minimum_cycles)

    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        low, high = np.searchsorted(time, [first, last])
        top    = low + int(np.argmax(signal[low:high]))
        bottom = low + int(np.argmin(signal[low:high]))
        swings.append(_vertex(time, signal, top)[1] - _vertex(time, signal, bottom)[1])
    return np.array(swings)


def swing_pp(time, signal, start, stop, minimum_cycles=MINIMUM_CYCLES):
    return float(np.mean(cycle_swings(time, signal, start, stop, minimum_cycles)))


def amplitude_ripple(time, signal, start, stop, minimum_cycles=MINIMUM_RIPPLE_CYCLES):
    amplitudes = cycle_swings(time, signal, start, stop, minimum_cycles) / 2
    average = float(np.mean(amplitudes))
    if not average > 0:
        raise MeasureError(f"mean cycle amplitude {average:.6f} V is not positive")
    return 100 * float(np.max(amplitudes) - np.min(amplitudes)) / average


def envelope(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.sort(np.concatenate([crossings(time, signal, 0.0, "rise"),
                                    crossings(time, signal, 0.0, "fall")]))

    peak_times, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        low, high = np.searchsorted(time, [first, last])
        if high <= low:
            continue
        index = low + int(np.argmax(np.abs(signal[low:high])))
        peak_time, peak = _vertex(time, signal, index)
        peak_times.append(peak_time)
        peaks.append(abs(peak))
    return np.array(peak_times), np.array(peaks)


def mean(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside "
                           f"the record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")

    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate([[start], inside, [stop]])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


# ---------------------------------------------------------------- start-up
def settle_time(time, signal, enable_time, amplitude_fraction=AMPLITUDE_FRACTION,
                frequency_tolerance=FREQUENCY_TOLERANCE, final_fraction=FINAL_FRACTION,
                minimum_final_cycles=MINIMUM_FINAL_CYCLES):
    time = np.asarray(time, dtype=float)
    end = time[-1]
    if not time[0] <= enable_time < end:
        raise MeasureError(f"enable at {enable_time * 1e9:.3f} ns lies outside the record")
    final_start = end - final_fraction * (end - enable_time)

    # final values
    peak_times, peaks = envelope(time, signal)
    later = peak_times > enable_time
    peak_times, peaks = peak_times[later], peaks[later]
    edges = crossings(time, signal, 0.0, "rise")
    edges = edges[edges > enable_time]

    final_edges = edges[edges >= final_start]
    if len(final_edges) - 1 < minimum_final_cycles:
        raise MeasureError(f"{max(len(final_edges) - 1, 0)} cycles after {final_start * 1e9:.3f} ns, "
                           f"at least {minimum_final_cycles} needed for a final value")
    final_peaks = peaks[peak_times >= final_start]
    final_amplitude = float(np.mean(final_peaks))
    final_frequency = (len(final_edges) - 1) / (final_edges[-1] - final_edges[0])

    # A growing or dying oscillation would give a final value that is no final value.
    if np.max(np.abs(final_peaks - final_amplitude)) > (1 - amplitude_fraction) * final_amplitude:
        raise MeasureError(f"the envelope is not steady after {final_start * 1e9:.3f} ns")

    # amplitude condition
    threshold = amplitude_fraction * final_amplitude
    low = np.nonzero(peaks < threshold)[0]
    if len(low):
        k = low[-1]
        share = (threshold - peaks[k]) / (peaks[k + 1] - peaks[k])
        amplitude_time = peak_times[k] + share * (peak_times[k + 1] - peak_times[k])
    else:
        amplitude_time = peak_times[0]

    # frequency condition
    cycle_frequency = 1 / np.diff(edges)
    wrong = np.nonzero(np.abs(cycle_frequency - final_frequency) > frequency_tolerance * final_frequency)[0]
    frequency_time = edges[wrong[-1] + 1] if len(wrong) else enable_time

    settled = max(amplitude_time, frequency_time)
    if settled >= final_start:
        raise MeasureError(f"the oscillation does not settle before {final_start * 1e9:.3f} ns")
    return settled - enable_time
