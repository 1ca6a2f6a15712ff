#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_results.py : datasheet plots from named bench runs
# ----------------------------------------------------------------------------
"""Writes the datasheet's PNG plots, each from the folder of one bench run.

    python3 tools/plot_results.py tuning        FOLDER --corner C --run-name TEXT
    python3 tools/plot_results.py startup       FOLDER --corner C --run-name TEXT
    python3 tools/plot_results.py divided-clock FOLDER --corner C --run-name TEXT
    python3 tools/plot_results.py band-toggle   FOLDER --corner C --run-name TEXT

Each sub-command reads the files of one run folder and writes one PNG into
doc/plots, or into the folder given by --output-dir. A run folder holds no
commit, so the caller names the run with --run-name, and the title gives the
bench, the corner, the netlist (--netlist, extracted core unless told) and
that name.

tuning compiles logic/dco_model.sv with logic/dco_model_sweep.sv in Icarus,
runs it with the folder's dco_parameters.txt and +table, and draws every code
of both bands with the agree bench's transistor points (points.txt) as
markers. startup draws startup_lo.txt and startup_hi.txt with the enable edge
and the start-up time t90. divided-clock draws dco_lo.txt and dco_hi.txt over
a stretch of divided periods and in a zoom of a few tank cycles. band-toggle
draws band_toggle.txt and the cycle-by-cycle tank frequency from its rising
zero crossings.

A missing or garbled input stops the command with status 1 before any PNG is
written.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot                                   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.waveform import (MeasureError, crossings, frequency,  # noqa: E402
                              read_table, settle_time)

# ---------------------------------------------------------------- figures
OUTPUT      = ROOT / "doc" / "plots"
SIZE        = (7.0, 4.5)     # inches
DPI         = 90
TITLE_SIZE  = 9
LABEL_SIZE  = 8

# ---------------------------------------------------------------- bench plans
BANDS            = ("lo", "hi")
BAND_NAMES       = {"lo": "low band", "hi": "high band"}
SPEC_EDGES       = {"lo": (2.45e9, 2.65e9), "hi": (4.90e9, 5.20e9)}
CODES            = 256
STEPS_PER_BAND   = 8
ANCHOR_CODES     = (0x00, 0xFF)
MODEL_SOURCES    = ("logic/dco_model.sv", "logic/dco_model_sweep.sv")
TABLE_HEADER     = ["code", "f_lo_GHz", "f_hi_GHz"]

DCO_START        = 25e-9     # the dco bench's measured part
DCO_ZOOM         = 2e-9      # tank cycles around one CKDIV edge
TOGGLE_RISE      = 50e-9     # BAND edges of the band_toggle bench
TOGGLE_FALL      = 350e-9


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- model
def read_model_table(text):
    """Every code's frequency in Hz, {band: array of 256}, from the +table output."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split() == TABLE_HEADER]
    if len(starts) != 1:
        raise PlotError(f"{len(starts)} table headers {' '.join(TABLE_HEADER)!r} in the model's output, not one")

    rows = lines[starts[0] + 1:starts[0] + 1 + CODES]
    table = {band: np.empty(CODES) for band in BANDS}
    for word in range(CODES):
        line = rows[word] if word < len(rows) else ""
        fields = line.split()
        if len(fields) != 3 or fields[0].lower() != f"0x{word:02x}":
            raise PlotError(f"model table row {word}: unparsed line {line.strip()!r}, code 0x{word:02x} expected")
        try:
            values = [float(field) * 1e9 for field in fields[1:]]
        except ValueError:
            raise PlotError(f"model table row {word}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise PlotError(f"model table row {word}: frequency not positive in {line.strip()!r}")
        for band, value in zip(BANDS, values):
            table[band][word] = value
    return table


def model_table(parameters):
    """Runs dco_model_sweep on a parameters file and returns its table."""
    parameters = Path(parameters).resolve()
    if not parameters.is_file():
        raise PlotError(f"{parameters}: no such parameters file")

    with tempfile.TemporaryDirectory(prefix="plot_results_") as folder:
        program = Path(folder) / "dco_model_sweep.vvp"
        steps = (["iverilog", "-g2012", "-Wall", "-o", str(program), *(str(ROOT / name) for name in MODEL_SOURCES)],
                 ["vvp", "-n", str(program), f"+dco_parameters={parameters}", "+table"])
        for command in steps:
            try:
                done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise PlotError(f"{command[0]}: {error}") from None
            if done.returncode != 0:
                tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
                raise PlotError(f"{command[0]} ended with status {done.returncode}: {' | '.join(tail)}")
    return read_model_table(done.stdout)


def read_points(path):
    """The agree bench's points, {(kind, band): ([codes], [hertz])}, in full."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such points file")

    points = {(kind, band): ([], []) for kind in ("step", "anchor") for band in BANDS}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or (fields[0], fields[1]) not in points:
            raise PlotError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            code, value = int(fields[2]), float(fields[3])
        except ValueError:
            raise PlotError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not (0 <= code < CODES and math.isfinite(value) and value > 0):
            raise PlotError(f"{path}:{number}: code or frequency out of range in {line.strip()!r}")
        codes, values = points[fields[0], fields[1]]
        codes.append(code)
        values.append(value)

    # complete plan
    for band in BANDS:
        steps, anchors = points["step", band][0], points["anchor", band][0]
        if len(set(steps)) != STEPS_PER_BAND or len(steps) != STEPS_PER_BAND:
            raise PlotError(f"{path}: {len(steps)} stepped codes in the {BAND_NAMES[band]}, "
                            f"{STEPS_PER_BAND} different ones needed")
        if sorted(anchors) != list(ANCHOR_CODES):
            raise PlotError(f"{path}: anchors {anchors} in the {BAND_NAMES[band]}, 0 and 255 needed")
    return points


# ---------------------------------------------------------------- waveforms
def cycle_frequency(time, signal):
    """Frequency of each whole cycle between rising zero crossings, at its middle."""
    edges = crossings(time, signal, 0.0, "rise")
    if len(edges) < 2:
        raise MeasureError("fewer than two rising zero crossings")
    return (edges[:-1] + edges[1:]) / 2, 1 / np.diff(edges)


def first_rise(time, signal, path, name):
    level = (np.max(signal) + np.min(signal)) / 2
    edges = crossings(time, signal, level, "rise")
    if not len(edges):
        raise MeasureError(f"{path}: {name} never rises")
    return edges[0]


def measured(path, work):
    try:
        return work()
    except MeasureError as error:
        text = str(error)
        raise PlotError(text if text.startswith(str(path)) else f"{path}: {text}") from None


# ---------------------------------------------------------------- output
def title(figure, what, bench, options):
    figure.suptitle(f"{what}\n{bench}, {options.corner}, {options.netlist}, {options.run_name}",
                    fontsize=TITLE_SIZE)


def save(figure, options, name):
    """Writes the PNG under a temporary name first, so a failure leaves no PNG."""
    figure.text(0.005, 0.005, f"generated by tools/plot_results.py {options.plot}", fontsize=6, color="grey")
    options.output_dir.mkdir(parents=True, exist_ok=True)
    target = options.output_dir / name
    partial = target.with_name(f".{name}.partial")
    try:
        figure.savefig(partial, dpi=DPI, format="png")
        os.replace(partial, target)
    finally:
        plot.close(figure)
        partial.unlink(missing_ok=True)
    return target


def style(axis):
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=LABEL_SIZE)


# ---------------------------------------------------------------- tuning
def tuning(options):
    folder = options.folder
    points = read_points(folder / "points.txt")
    model = model_table(folder / "dco_parameters.txt")

    figure, axes = plot.subplots(1, 2, figsize=SIZE)
    codes = np.arange(CODES)
    for axis, band in zip(axes, BANDS):
        axis.plot(codes, model[band] / 1e9, linewidth=1.2, label="dco_model, every code")
        step_codes, step_values = points["step", band]
        anchor_codes, anchor_values = points["anchor", band]
        axis.plot(step_codes, np.array(step_values) / 1e9, "o", markersize=5, markerfacecolor="none",
                  label="agree bench, stepped codes")
        axis.plot(anchor_codes, np.array(anchor_values) / 1e9, "s", markersize=5, label="agree bench, anchors")
        for edge in SPEC_EDGES[band]:
            axis.axhline(edge / 1e9, color="black", linestyle="--", linewidth=0.8)
        axis.text(CODES - 4, SPEC_EDGES[band][1] / 1e9, "specified band edges", fontsize=7, ha="right", va="bottom")
        axis.set_title(BAND_NAMES[band], fontsize=LABEL_SIZE + 1)
        axis.set_xlim(-6, CODES + 5)
        axis.set_xticks(range(0, CODES, 64))
        axis.set_xticklabels([f"0x{code:02X}" for code in range(0, CODES, 64)])
        axis.set_xlabel("code D[7:0]", fontsize=LABEL_SIZE)
        style(axis)
    axes[0].set_ylabel("tank frequency (GHz)", fontsize=LABEL_SIZE)
    axes[0].legend(loc="lower left", fontsize=7)

    title(figure, "Tank frequency against code, dco_model (line) and transistor runs (markers)",
          "agree bench", options)
    figure.tight_layout()
    return save(figure, options, "tuning.png")


# ---------------------------------------------------------------- startup
def startup(options):
    records = {}
    for band in BANDS:
        path = options.folder / f"startup_{band}.txt"
        time, tank, enable = measured(path, lambda: read_table(path, ("time", "tank", "en")))
        edge = measured(path, lambda: first_rise(time, enable, path, "EN"))
        settled = measured(path, lambda: settle_time(time, tank, edge))
        records[band] = (time, tank, enable, edge, settled)

    figure, axes = plot.subplots(2, 1, figsize=SIZE, sharex=True)
    for axis, band in zip(axes, BANDS):
        time, tank, enable, edge, settled = records[band]
        axis.plot(time * 1e9, tank, linewidth=0.3, label="tank, LP - LN (V)")
        axis.plot(time * 1e9, enable, linewidth=1.2, label="EN (V)")
        axis.axvline((edge + settled) * 1e9, color="black", linestyle="--", linewidth=0.8)
        axis.text((edge + settled) * 1e9 + 0.8, 0.93, f"t90 = {settled * 1e9:.2f} ns after EN",
                  transform=axis.get_xaxis_transform(), fontsize=7, va="top")
        axis.set_ylabel(f"{BAND_NAMES[band]}, 0xFF", fontsize=LABEL_SIZE)
        style(axis)
    axes[0].legend(loc="lower right", bbox_to_anchor=(1.0, 1.0), fontsize=7, ncol=2, frameon=False)
    axes[1].set_xlabel("time (ns)", fontsize=LABEL_SIZE)
    axes[1].set_xlim(0, records["lo"][0][-1] * 1e9)

    title(figure, "Start-up from EN at code 0xFF", "startup bench", options)
    figure.tight_layout()
    return save(figure, options, "startup.png")


# ---------------------------------------------------------------- divided clock
def divided_clock(options):
    records = {}
    for band in BANDS:
        path = options.folder / f"dco_{band}.txt"
        time, tank, divided = measured(path, lambda: read_table(path, ("time", "tank", "divclk")))
        if not time[-1] > DCO_START:
            raise PlotError(f"{path}: record ends at {time[-1] * 1e9:.3f} ns, before {DCO_START * 1e9:.0f} ns")
        level = (np.max(divided) + np.min(divided)) / 2
        f_divided = measured(path, lambda: frequency(time, divided, DCO_START, time[-1], level, 2))
        f_tank = measured(path, lambda: frequency(time, tank, DCO_START, time[-1]))
        edges = crossings(time, divided, level, "rise")
        middle = edges[edges > DCO_START][0]
        records[band] = (time, tank, divided, f_tank, f_divided, middle)

    figure, axes = plot.subplots(2, 2, figsize=SIZE, gridspec_kw={"width_ratios": (2.2, 1)})
    for row, band in zip(axes, BANDS):
        time, tank, divided, f_tank, f_divided, middle = records[band]
        wide, zoom = row
        keep = time >= DCO_START
        wide.plot(time[keep] * 1e9, tank[keep], linewidth=0.3, label="tank, LP - LN")
        wide.plot(time[keep] * 1e9, divided[keep], linewidth=1.0, label="CKDIV")
        wide.axvspan((middle - DCO_ZOOM / 2) * 1e9, (middle + DCO_ZOOM / 2) * 1e9, color="grey", alpha=0.25)
        wide.set_xlim(DCO_START * 1e9, time[-1] * 1e9)
        wide.set_ylim(np.min(tank[keep]) - 0.75, np.max(divided) + 0.15)
        wide.set_ylabel(f"{BAND_NAMES[band]}, 0x80 (V)", fontsize=LABEL_SIZE)
        wide.set_title(f"tank {f_tank / 1e9:.4f} GHz, CKDIV {f_divided / 1e6:.2f} MHz, "
                       f"ratio {f_tank / f_divided:.3f}", fontsize=LABEL_SIZE)

        near = (time >= middle - DCO_ZOOM / 2) & (time <= middle + DCO_ZOOM / 2)
        zoom.plot(time[near] * 1e9, tank[near], linewidth=1.0)
        zoom.plot(time[near] * 1e9, divided[near], linewidth=1.0)
        zoom.set_xlim((middle - DCO_ZOOM / 2) * 1e9, (middle + DCO_ZOOM / 2) * 1e9)
        zoom.set_title("zoom on the shaded span", fontsize=LABEL_SIZE)
        for axis in row:
            style(axis)
    axes[0][0].legend(loc="lower left", fontsize=7, ncol=2)
    for axis in axes[1]:
        axis.set_xlabel("time (ns)", fontsize=LABEL_SIZE)

    title(figure, "Tank and divided clock CKDIV at code 0x80", "dco bench", options)
    figure.tight_layout()
    return save(figure, options, "divided_clock.png")


# ---------------------------------------------------------------- band toggle
def band_toggle(options):
    path = options.folder / "band_toggle.txt"
    time, tank, band = measured(path, lambda: read_table(path, ("time", "tank", "band")))
    if not time[-1] > TOGGLE_FALL:
        raise PlotError(f"{path}: record ends at {time[-1] * 1e9:.3f} ns, before the falling BAND edge")
    middles, hertz = measured(path, lambda: cycle_frequency(time, tank))

    figure, axes = plot.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": (1.3, 1)})
    upper, lower = axes
    upper.plot(middles * 1e9, hertz / 1e9, linewidth=0.8)
    for low, high in SPEC_EDGES.values():
        upper.axhspan(low / 1e9, high / 1e9, color="green", alpha=0.12)
    upper.set_ylabel("cycle frequency (GHz)", fontsize=LABEL_SIZE)

    # Crossings of a tank that has nearly stopped give cycles far outside both bands.
    upper.set_ylim(0.6 * SPEC_EDGES["lo"][0] / 1e9, 1.25 * SPEC_EDGES["hi"][1] / 1e9)
    upper.text(0.99, 0.04, "shaded: specified bands", transform=upper.transAxes, fontsize=7, ha="right")

    lower.plot(time * 1e9, tank, linewidth=0.2, label="tank, LP - LN (V)")
    lower.plot(time * 1e9, band, linewidth=1.2, label="BAND (V)")
    lower.set_ylabel("volts", fontsize=LABEL_SIZE)
    lower.set_xlabel("time (ns)", fontsize=LABEL_SIZE)
    lower.legend(loc="lower right", fontsize=7, ncol=2)
    lower.set_xlim(0, time[-1] * 1e9)
    for axis in axes:
        for edge in (TOGGLE_RISE, TOGGLE_FALL):
            axis.axvline(edge * 1e9, color="black", linestyle="--", linewidth=0.8)
        style(axis)

    title(figure, "BAND toggled while the tank runs at code 0x80", "band_toggle bench", options)
    figure.tight_layout()
    return save(figure, options, "band_toggle.png")


# ---------------------------------------------------------------- main
PLOTS = {
    "tuning":        tuning,
    "startup":       startup,
    "divided-clock": divided_clock,
    "band-toggle":   band_toggle,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_results", description="Datasheet plots from named bench runs.")
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("folder", type=Path, help="the bench's run folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run-name", required=True, help="words naming the run, e.g. its commit")
    parser.add_argument("--netlist", default="extracted core")
    parser.add_argument("--output-dir", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)

    try:
        if not options.folder.is_dir():
            raise PlotError(f"{options.folder}: no such run folder")
        written = PLOTS[options.plot](options)
    except (PlotError, MeasureError) as error:
        print(f"plot_results {options.plot}: {error}", file=sys.stderr)
        return 1
    print(f"plot_results: {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
