# ----------------------------------------------------------------------------
# agree.py : large-signal fit of dco_model and its agreement
# ----------------------------------------------------------------------------
"""The agree bench's measurements, from its transient runs.

    python3 -m measure.agree codes
    python3 -m measure.agree fit BASE ANCHOR_FOLDER --vdd VOLTS --out PARAMETERS
    python3 -m measure.agree points STEP_LO STEP_HI ANCHOR_FOLDER --out POINTS
    python3 -m measure.agree compare POINTS MODELLED [--committed]

codes prints the eight code words of the stepped runs, in their order.

fit reads the small-signal parameters of measure.model (BASE) and the settled
anchors at 0x00 and 0xFF of both bands. In each band the model's frequency is
F = s f(C_fixed + C_large + sum d_k C_k), where f is the small-signal tank
resonance. Two anchors a band fix its C_large and its scale s: C_large sets
the ratio of the two ends, and s the level. The supply pair at the high-band
code nearest 5.2 GHz gives K_push, the relative frequency change per volt.
It writes the whole parameters file for dco_model and prints the anchors and
the fitted terms.

points measures the tank frequency in the last 10 ns of every code of the two
stepped runs, and of the four anchors, and writes one `kind band code hertz`
line each. compare reads those points and dco_model's frequencies at the same
codes (`band code hertz` lines) and prints every stepped code's error and the
largest, max_error_pct, in percent of the transistor frequency. The model
must meet its own anchors within 0.01%, or the fit and the model do not hold
the same equation.

compare --committed judges a model whose parameters were fitted elsewhere,
the committed typical file, against the same points. It reads the stepped
codes alone, since such a model need not meet this run's anchors, and prints
only the largest error, committed_error_pct.

Any missing, garbled or unmeasurable input stops a command with status 1
before it writes or prints anything.
"""

import argparse
import math
import sys
from pathlib import Path

from measure.figures import slope
from measure.model import BITS, CENTRES, NEUTRAL, PARAMETER_NAMES, write_parameters
from measure.waveform import MeasureError, frequency, mean, read_table

# ---------------------------------------------------------------- plan
CODES          = (0x13, 0x2C, 0x55, 0x7F, 0x80, 0xAA, 0xD3, 0xEC)
FIRST_HOLD     = 40e-9     # first code of a stepped run
HOLD           = 30e-9     # each later code
SPAN           = 10e-9     # measured, at the end of each code
ANCHOR_END     = 45e-9
ANCHOR_CODES   = (0, 255)
PUSH_RANGE     = (0.01, 0.2)          # V between the supply pair
ANCHOR_LIMIT   = 0.01                 # %, the model at its own anchors
ITERATIONS     = 200
BANDS          = tuple(CENTRES)       # lo, hi
TWO_PI         = 2 * math.pi


# ---------------------------------------------------------------- tank
def resonance(band, capacitance, parameters):
    """Small-signal tank frequency in Hz, as dco_model solves it."""
    l2 = parameters["l2"]
    if not capacitance > 0:
        raise MeasureError(f"tank capacitance of {capacitance * 1e15:.3f} fF is not positive")
    if band == "lo":
        return 1 / (TWO_PI * math.sqrt(l2 * capacitance))

    # (x C - 1/L2)(x Cb L1 - 2) = x Cb with x = w^2, the root above the L1
    # branch's series mode
    l1, cb = parameters["l1"], parameters["cb"]
    a = capacitance * cb * l1
    b = -(2 * capacitance + cb * l1 / l2 + cb)
    c = 2 / l2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)) / TWO_PI


def swing(band, parameters):
    return sum(parameters[f"c_{band}_{bit}"] for bit in range(BITS))


def fit_band(band, f_top, f_bottom, parameters):
    """C_large and scale of one band from its anchors at 0x00 and 0xFF."""
    if not f_top > f_bottom > 0:
        raise MeasureError(f"{band} band: 0x00 at {f_top / 1e9:.4f} GHz does not lie above "
                           f"0xFF at {f_bottom / 1e9:.4f} GHz")
    fixed, total = parameters[f"c_fixed_{band}"], swing(band, parameters)

    def ratio(added):
        return resonance(band, fixed + added, parameters) / resonance(band, fixed + added + total, parameters)

    # The ratio of the ends falls as fixed capacitance is added.
    wanted = f_top / f_bottom
    low, high = -0.95 * fixed, 10 * fixed
    if not ratio(low) > wanted > ratio(high):
        raise MeasureError(f"{band} band: no added capacitance from {low * 1e15:.1f} to {high * 1e15:.1f} fF "
                           f"gives the anchors' ratio of {wanted:.5f}")
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > wanted else (low, middle)
    added = (low + high) / 2
    return added, f_top / resonance(band, fixed + added, parameters)


def push_coefficient(f_low, vdd_low, f_high, vdd_high):
    """Relative frequency change per volt between two supplies."""
    if not PUSH_RANGE[0] <= vdd_high - vdd_low <= PUSH_RANGE[1]:
        raise MeasureError(f"supply pair {vdd_low:.4f} and {vdd_high:.4f} V is not {PUSH_RANGE[0]} to "
                           f"{PUSH_RANGE[1]} V apart, rising")
    return slope(f_low, vdd_low, f_high, vdd_high) / ((f_high + f_low) / 2)


# ---------------------------------------------------------------- files
def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameters file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in PARAMETER_NAMES:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        if fields[0] in found:
            raise MeasureError(f"{path}:{number}: {fields[0]} given twice")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    missing = [name for name in PARAMETER_NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def window_frequency(path, start, stop):
    time, tank = read_table(path, ("time", "tank"))
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    try:
        return frequency(time, tank, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def supply_level(path, start, stop):
    time, supply = read_table(path, ("time", "supply"))
    try:
        return mean(time, supply, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def anchors(folder):
    folder = Path(folder)
    return {(band, code): window_frequency(folder / f"anchor_{band}_{code}.txt", ANCHOR_END - SPAN, ANCHOR_END)
            for band in BANDS for code in ANCHOR_CODES}


def step_windows():
    """(start, stop) of the measured part of each code of a stepped run."""
    ends = [FIRST_HOLD + index * HOLD for index in range(len(CODES))]
    return [(end - SPAN, end) for end in ends]


# ---------------------------------------------------------------- commands
def fit(base_path, anchor_folder, vdd):
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply of {vdd} V is not a supply in volts")
    parameters = read_parameters(base_path)
    if any(parameters[name] != value for name, value in NEUTRAL.items()):
        raise MeasureError(f"{base_path}: the large-signal terms are already set")

    found = anchors(anchor_folder)
    figures = []
    for band in BANDS:
        added, scale = fit_band(band, found[band, 0], found[band, 255], parameters)
        parameters[f"c_large_{band}"] = added
        parameters[f"scale_{band}"] = scale
        figures += [(f"anchor_{band}_top_GHz",    found[band, 0] / 1e9),
                    (f"anchor_{band}_bottom_GHz", found[band, 255] / 1e9),
                    (f"c_large_{band}_fF",        added * 1e15),
                    (f"scale_{band}",             scale)]

    folder = Path(anchor_folder)
    start, stop = ANCHOR_END - SPAN, ANCHOR_END
    f_low, f_high = (window_frequency(folder / f"push_{side}.txt", start, stop) for side in ("low", "high"))
    v_low, v_high = (supply_level(folder / f"push_{side}.txt", start, stop) for side in ("low", "high"))
    parameters["k_push"] = push_coefficient(f_low, v_low, f_high, v_high)
    parameters["vdd_0"] = vdd
    figures += [("push_GHz", (f_low + f_high) / 2e9),
                ("pushing_MHz_per_V", slope(f_low, v_low, f_high, v_high) / 1e6)]
    return parameters, figures


def points(step_lo, step_hi, anchor_folder):
    lines = []
    for band, path in zip(BANDS, (step_lo, step_hi)):
        for code, (start, stop) in zip(CODES, step_windows()):
            lines.append(("step", band, code, window_frequency(path, start, stop)))
    for (band, code), value in anchors(anchor_folder).items():
        lines.append(("anchor", band, code, value))
    return lines


def read_lines(path, fields, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {what} file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != fields or parts[-3] not in BANDS:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            code, value = int(parts[-2]), float(parts[-1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not (0 <= code <= 255 and math.isfinite(value) and value > 0):
            raise MeasureError(f"{path}:{number}: code or frequency out of range in {line.strip()!r}")
        rows.append((*parts[:-3], parts[-3], code, value))
    if not rows:
        raise MeasureError(f"{path}: no {what}")
    return rows


def model_errors(points_path, modelled_path, anchored):
    """(band, code, percent) of each stepped code, after the anchors are checked if anchored."""
    measured = read_lines(points_path, 4, "points")
    modelled = {}
    for band, code, value in read_lines(modelled_path, 3, "model"):
        modelled[band, code] = value

    errors, anchor_errors = [], []
    for kind, band, code, value in measured:
        if kind not in ("step", "anchor"):
            raise MeasureError(f"{points_path}: unknown kind {kind!r}")
        if kind == "anchor" and not anchored:
            continue
        if (band, code) not in modelled:
            raise MeasureError(f"{modelled_path}: no model frequency at {band} {code:#04x}")
        error = (modelled[band, code] / value - 1) * 100
        (errors if kind == "step" else anchor_errors).append((band, code, error))

    wanted = len(BANDS) * len(CODES)
    if len(errors) != wanted:
        raise MeasureError(f"{points_path}: {len(errors)} stepped codes, {wanted} needed")
    if not anchored:
        return errors
    if len(anchor_errors) != len(BANDS) * len(ANCHOR_CODES):
        raise MeasureError(f"{points_path}: {len(anchor_errors)} anchors, {len(BANDS) * len(ANCHOR_CODES)} needed")
    worst_anchor = max(abs(error) for _, _, error in anchor_errors)
    if worst_anchor > ANCHOR_LIMIT:
        raise MeasureError(f"the model misses its own anchors by {worst_anchor:.4f}%, so the fit and "
                           f"the model differ")
    return errors


def compare(points_path, modelled_path, committed=False):
    errors = model_errors(points_path, modelled_path, anchored=not committed)
    band, code, error = max(errors, key=lambda item: abs(item[2]))
    if committed:
        return [("committed_error_pct", abs(error))]

    figures = [(f"error_{band}_{code:02x}_pct", error) for band, code, error in errors]
    figures += [("worst_code", code), ("worst_band_hi", int(band == "hi")), ("max_error_pct", abs(error))]
    return figures


# ---------------------------------------------------------------- main
def _print(figures):
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.agree", description="Fit and judge dco_model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("codes")
    fitting = commands.add_parser("fit")
    fitting.add_argument("base", type=Path)
    fitting.add_argument("anchors", type=Path)
    fitting.add_argument("--vdd", type=float, required=True)
    fitting.add_argument("--out", type=Path, required=True)
    pointing = commands.add_parser("points")
    pointing.add_argument("step_lo", type=Path)
    pointing.add_argument("step_hi", type=Path)
    pointing.add_argument("anchors", type=Path)
    pointing.add_argument("--out", type=Path, required=True)
    comparing = commands.add_parser("compare")
    comparing.add_argument("points", type=Path)
    comparing.add_argument("modelled", type=Path)
    comparing.add_argument("--committed", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "codes":
            print(" ".join(str(code) for code in CODES))
        elif arguments.command == "fit":
            parameters, figures = fit(arguments.base, arguments.anchors, arguments.vdd)
            write_parameters(arguments.out, parameters)
            _print(figures)
        elif arguments.command == "points":
            lines = points(arguments.step_lo, arguments.step_hi, arguments.anchors)
            arguments.out.write_text("".join(f"{kind} {band} {code} {value:.6f}\n" for kind, band, code, value in lines))
        else:
            _print(compare(arguments.points, arguments.modelled, arguments.committed))
    except MeasureError as error:
        print(f"measure.agree {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
