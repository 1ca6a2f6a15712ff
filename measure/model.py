# ----------------------------------------------------------------------------
# model.py : tank and bank parameters of dco_model from .ac tables
# ----------------------------------------------------------------------------
"""Turns the small-signal tables of the model bench into dco_model's parameters.

    python3 -m measure.model BANK_FOLDER TANK_FOLDER --out PARAMETERS

The bank tables (model_bank.sp) hold the differential admittance of the bank
alone at 2.55, 3.8 and 5.05 GHz, one table a code word. Each bit's capacitance
C_k is Im(Y)/w with the bit on, less the same with all bits off, at the centre
of each band. The tank tables (model_tank.sp) hold the admittance of the tank
with EN low at 0x00 and 0xFF of each band, and the impedance of the band
switch alone, on.

The tank resonates where Im(Y) rises through zero. The low band obeys
w^2 C = 1/L2 with C = C_fixed + sum d_k C_k, so its two resonances and the
bank's swing, the sum of the C_k, give C_fixed and L2. The on switch's
reactance at the high band's centre is X = -2 / (w Cb), with Cb the DC block
of each side, which gives Cb through the switch's ports. The high band
obeys w^2 C = 1/L2 + 1/(L1 - 2/(w^2 Cb)). With L2 from the low band and Cb
from the switch, its two resonances give C_fixed and L1 of the high band.

The parameters file holds one `name value` line each, in SI units, for
dco_model. The large-signal terms, which the agree bench measures, are left
neutral here. The script prints the parameters in natural units as
`name = value` lines. Any table that is missing, garbled or cannot be
measured stops it with status 1 before it writes or prints anything.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError

# ---------------------------------------------------------------- plan
BITS        = 8
CENTRES     = {"lo": 2.55e9, "hi": 5.05e9}      # Hz, where each C_k is taken
TOLERANCE   = 1e-6                              # relative, to find a table's frequency
ITERATIONS  = 200                               # bisection of the high-band L1

BANK_CODES  = (0, *(1 << bit for bit in range(BITS)), 255)
TANK_CODES  = (0, 255)


# ---------------------------------------------------------------- tables
def read_ac(path, name):
    """Frequency and complex values of a wrdata table of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")

    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    if header != ["frequency", name, name]:
        raise MeasureError(f"{path}: header {' '.join(header)!r} is not 'frequency {name} {name}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for 3 columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None

    if not rows:
        raise MeasureError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def value_at(frequency, values, wanted):
    index = np.nonzero(np.abs(frequency / wanted - 1) <= TOLERANCE)[0]
    if len(index) != 1:
        raise MeasureError(f"the table holds no point at {wanted / 1e9:.4f} GHz")
    return values[index[0]]


# ---------------------------------------------------------------- bank
def capacitance(frequency, admittance, wanted):
    return float(np.imag(value_at(frequency, admittance, wanted)) / (2 * math.pi * wanted))


def bit_capacitances(off, each_bit, wanted):
    """C_k = C(bit k alone) - C(all off), each a (frequency, admittance) pair."""
    if len(each_bit) != BITS:
        raise MeasureError(f"{len(each_bit)} bit tables, {BITS} needed")
    base = capacitance(*off, wanted)
    return [capacitance(*table, wanted) - base for table in each_bit]


# ---------------------------------------------------------------- tank
def resonance(frequency, admittance):
    """The one frequency where Im(Y) rises through zero, by linear interpolation."""
    susceptance = np.imag(admittance)
    before, after = susceptance[:-1], susceptance[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    if len(index) != 1:
        raise MeasureError(f"{len(index)} parallel resonances from {frequency[0] / 1e9:.3f} to "
                           f"{frequency[-1] / 1e9:.3f} GHz, one needed")
    low = index[0]
    fraction = before[low] / (before[low] - after[low])
    return float(frequency[low] + fraction * (frequency[low + 1] - frequency[low]))


def _ends(f_top, f_bottom, swing):
    if not f_top > f_bottom > 0:
        raise MeasureError(f"0x00 at {f_top / 1e9:.4f} GHz does not lie above 0xFF at {f_bottom / 1e9:.4f} GHz")
    if not swing > 0:
        raise MeasureError(f"bank swing of {swing * 1e15:.3f} fF is not positive")
    return 2 * math.pi * f_top, 2 * math.pi * f_bottom


def low_band(f_top, f_bottom, swing):
    """C_fixed and L2 from w_top^2 C_fixed = w_bottom^2 (C_fixed + swing) = 1/L2."""
    w_top, w_bottom = _ends(f_top, f_bottom, swing)
    c_fixed = swing * w_bottom**2 / (w_top**2 - w_bottom**2)
    return c_fixed, 1 / (w_top**2 * c_fixed)


def block_capacitance(frequency, impedance, wanted):
    """Cb of each side from the on switch's reactance X = -2 / (w Cb)."""
    reactance = float(np.imag(value_at(frequency, impedance, wanted)))
    if not reactance < 0:
        raise MeasureError(f"band switch reactance of {reactance:.4g} Ohm at {wanted / 1e9:.4f} GHz is not capacitive")
    return -2 / (2 * math.pi * wanted * reactance)


def high_inductance(omega, l2, l1, cb):
    """1/L of the tank in the high band, L1 with its series blocks beside L2."""
    return 1 / l2 + 1 / (l1 - 2 / (omega**2 * cb))


def high_band(f_top, f_bottom, swing, l2, cb):
    """C_fixed and L1 of the high band, by bisection on L1."""
    w_top, w_bottom = _ends(f_top, f_bottom, swing)

    def residual(l1):
        c_top    = high_inductance(w_top, l2, l1, cb) / w_top**2
        c_bottom = high_inductance(w_bottom, l2, l1, cb) / w_bottom**2
        return c_top + swing - c_bottom

    # The branch must be inductive at both ends, so L1 starts above 2/(w^2 Cb).
    low, high = 2 / (w_bottom**2 * cb) * (1 + 1e-9), 1e-6
    if not residual(low) < 0 < residual(high):
        raise MeasureError("no L1 up to 1 uH fits the high band's resonances and bank swing")
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if residual(middle) < 0 else (low, middle)
    l1 = (low + high) / 2
    return high_inductance(w_top, l2, l1, cb) / w_top**2, l1


# ---------------------------------------------------------------- parameters
def parameters(bank_folder, tank_folder):
    bank_folder, tank_folder = Path(bank_folder), Path(tank_folder)
    bank = {code: read_ac(bank_folder / f"bank_{code}.txt", "y") for code in BANK_CODES}
    tank = {(band, code): read_ac(tank_folder / f"tank_{band}_{code}.txt", "y")
            for band in CENTRES for code in TANK_CODES}
    switch = read_ac(tank_folder / "switch.txt", "z")

    found, figures = {}, []
    for band, centre in CENTRES.items():
        bits = bit_capacitances(bank[0], [bank[1 << bit] for bit in range(BITS)], centre)
        swing = sum(bits)
        whole = capacitance(*bank[255], centre) - capacitance(*bank[0], centre)
        found |= {f"c_{band}_{bit}": value for bit, value in enumerate(bits)}
        figures += [(f"c_{band}_{bit}_fF", value * 1e15) for bit, value in enumerate(bits)]
        figures += [(f"swing_{band}_fF", swing * 1e15),
                    (f"superposition_{band}_pct", (swing / whole - 1) * 100)]
        found[f"swing_{band}"] = swing

    f_lo = [resonance(*tank["lo", code]) for code in TANK_CODES]
    f_hi = [resonance(*tank["hi", code]) for code in TANK_CODES]
    found["c_fixed_lo"], found["l2"] = low_band(*f_lo, found.pop("swing_lo"))
    found["cb"] = block_capacitance(*switch, CENTRES["hi"])
    found["c_fixed_hi"], found["l1"] = high_band(*f_hi, found.pop("swing_hi"), found["l2"], found["cb"])

    figures += [
        ("tank_lo_top_GHz",    f_lo[0] / 1e9),
        ("tank_lo_bottom_GHz", f_lo[1] / 1e9),
        ("tank_hi_top_GHz",    f_hi[0] / 1e9),
        ("tank_hi_bottom_GHz", f_hi[1] / 1e9),
        ("c_fixed_lo_fF",      found["c_fixed_lo"] * 1e15),
        ("c_fixed_hi_fF",      found["c_fixed_hi"] * 1e15),
        ("l2_nH",              found["l2"] * 1e9),
        ("l1_nH",              found["l1"] * 1e9),
        ("cb_pF",              found["cb"] * 1e12),
    ]
    return found, figures


# The small-signal runs alone leave the large-signal terms neutral: no added
# capacitance, unit scale and no pushing about the corner's supply.
NEUTRAL = {"c_large_lo": 0.0, "c_large_hi": 0.0, "scale_lo": 1.0, "scale_hi": 1.0, "k_push": 0.0}

PARAMETER_NAMES = ["c_fixed_lo", "c_fixed_hi", "l2", "l1", "cb", *NEUTRAL, "vdd_0",
                   *(f"c_{band}_{bit}" for band in CENTRES for bit in range(BITS))]


def write_parameters(path, found):
    missing = [name for name in PARAMETER_NAMES if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"{name:<12} {found[name]:.9e}\n" for name in PARAMETER_NAMES))


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.model", description="Write dco_model's parameters.")
    parser.add_argument("bank", type=Path, help="run folder of model_bank.sp")
    parser.add_argument("tank", type=Path, help="run folder of model_tank.sp")
    parser.add_argument("--out", type=Path, required=True, help="parameters file to write")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the runs, volts")
    arguments = parser.parse_args(argv)

    try:
        if not 0.5 < arguments.vdd < 2.0:
            raise MeasureError(f"supply of {arguments.vdd} V is not a supply in volts")
        found, figures = parameters(arguments.bank, arguments.tank)
        write_parameters(arguments.out, found | NEUTRAL | {"vdd_0": arguments.vdd})
    except MeasureError as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
