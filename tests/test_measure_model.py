# ----------------------------------------------------------------------------
# test_measure_model.py : tests of the model bench's parameters and sweep
# ----------------------------------------------------------------------------
"""Known tanks written as ngspice tables, and dco_model against closed forms."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.model import (BANK_CODES, bit_capacitances, block_capacitance, capacitance, high_band,
                           low_band, parameters, read_ac, resonance)
from measure.waveform import MeasureError

TWO_PI = 2 * math.pi

# A tank near the typical schematic, with bits of unequal weight so that a
# swapped or shifted bit shows.
C_OFF      = 168e-15
BITS       = [1.49e-15, 2.83e-15, 5.66e-15, 11.3e-15, 22.6e-15, 45.2e-15, 90.5e-15, 181.0e-15]
C_FIXED_LO = 422e-15
C_FIXED_HI = 255e-15
L2         = 6.33e-9
L1         = 3.63e-9
CB         = 19.5e-12
G_TANK     = 2e-3
SWITCH_R   = 2.0


# ---------------------------------------------------------------- helpers
def write(path, name, frequency, values):
    rows = np.column_stack([frequency, np.real(values), np.imag(values)])
    text = f" frequency {name} {name}\n" + "".join(" ".join(f"{x:.10e}" for x in row) + "\n" for row in rows)
    Path(path).write_text(text)


def bank_capacitance(code, bits=BITS):
    return C_OFF + sum(value for bit, value in enumerate(bits) if code >> bit & 1)


def tank_admittance(omega, capacitance_total, band):
    admittance = G_TANK + 1j * omega * capacitance_total + 1 / (1j * omega * L2)
    if band == "hi":
        admittance += 1 / (1j * omega * L1 + 2 / (1j * omega * CB))
    return admittance


def high_resonance(capacitance_total, l1=L1):
    # (x C - 1/L2)(x Cb L1 - 2) = x Cb with x = w^2, the larger root
    a = capacitance_total * CB * l1
    b = -(2 * capacitance_total + CB * l1 / L2 + CB)
    c = 2 / L2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)) / TWO_PI


def write_tables(bank_folder, tank_folder, bits=BITS):
    bank_folder.mkdir(parents=True, exist_ok=True)
    tank_folder.mkdir(parents=True, exist_ok=True)
    centres = np.array([2.55e9, 3.8e9, 5.05e9])
    for code in BANK_CODES:
        omega = TWO_PI * centres
        write(bank_folder / f"bank_{code}.txt", "y", centres, 3e-5 + 1j * omega * bank_capacitance(code, bits))

    swing = sum(bits)
    for band, low, high, fixed in (("lo", 1.5e9, 4e9, C_FIXED_LO), ("hi", 3.5e9, 8e9, C_FIXED_HI)):
        frequency = np.linspace(low, high, 501 if band == "lo" else 901)
        for code, added in ((0, 0.0), (255, swing)):
            write(tank_folder / f"tank_{band}_{code}.txt", "y", frequency,
                  tank_admittance(TWO_PI * frequency, fixed + added, band))

    frequency = np.linspace(3.5e9, 8e9, 901)
    write(tank_folder / "switch.txt", "z", frequency, SWITCH_R + 2 / (1j * TWO_PI * frequency * CB))


def run_model(bank_folder, tank_folder, out):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "measure.model", str(bank_folder), str(tank_folder), "--out", str(out), "--vdd", "1.2"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def printed(text):
    lines = text.splitlines()
    matches = [re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line) for line in lines]
    assert all(matches), lines
    return {match[1]: float(match[2]) for match in matches}


# ---------------------------------------------------------------- bank
def test_bit_capacitances_known_answer(tmp_path):
    write_tables(tmp_path / "bank", tmp_path / "tank")
    tables = {code: read_ac(tmp_path / "bank" / f"bank_{code}.txt", "y") for code in BANK_CODES}
    for centre in (2.55e9, 5.05e9):
        found = bit_capacitances(tables[0], [tables[1 << bit] for bit in range(8)], centre)
        assert found == pytest.approx(BITS, rel=1e-6)


def test_capacitance_sign_and_scale():
    frequency = np.array([2.55e9])
    assert capacitance(frequency, np.array([1j * TWO_PI * 2.55e9 * 100e-15]), 2.55e9) == pytest.approx(100e-15, rel=1e-9)
    assert capacitance(frequency, np.array([-1j * TWO_PI * 2.55e9 * 100e-15]), 2.55e9) == pytest.approx(-100e-15, rel=1e-9)


def test_capacitance_needs_the_centre_frequency():
    with pytest.raises(MeasureError, match="no point at 5.0500 GHz"):
        capacitance(np.array([2.55e9]), np.array([1j]), 5.05e9)


def test_bit_capacitances_need_eight_bits():
    table = (np.array([2.55e9]), np.array([1j]))
    with pytest.raises(MeasureError, match="7 bit tables"):
        bit_capacitances(table, [table] * 7, 2.55e9)


# ---------------------------------------------------------------- tank
def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(1.5e9, 4e9, 501)
    found = resonance(frequency, tank_admittance(TWO_PI * frequency, 500e-15, "lo"))
    assert found == pytest.approx(1 / (TWO_PI * math.sqrt(L2 * 500e-15)), rel=1e-5)


def test_resonance_needs_exactly_one():
    frequency = np.linspace(1.5e9, 4e9, 501)
    with pytest.raises(MeasureError, match="0 parallel resonances"):
        resonance(frequency, 1j * TWO_PI * frequency * 1e-12)
    twice = np.sin(TWO_PI * frequency / 1e9) * 1j
    with pytest.raises(MeasureError, match="parallel resonances"):
        resonance(frequency, twice)


def test_low_band_known_answer():
    top    = 1 / (TWO_PI * math.sqrt(L2 * C_FIXED_LO))
    bottom = 1 / (TWO_PI * math.sqrt(L2 * (C_FIXED_LO + 360e-15)))
    c_fixed, l2 = low_band(top, bottom, 360e-15)
    assert c_fixed == pytest.approx(C_FIXED_LO, rel=1e-9)
    assert l2 == pytest.approx(L2, rel=1e-9)


def test_low_band_rejects_swapped_ends():
    with pytest.raises(MeasureError, match="does not lie above"):
        low_band(2.26e9, 3.08e9, 360e-15)


def test_high_band_known_answer():
    top, bottom = high_resonance(C_FIXED_HI), high_resonance(C_FIXED_HI + 360e-15)
    c_fixed, l1 = high_band(top, bottom, 360e-15, L2, CB)
    assert c_fixed == pytest.approx(C_FIXED_HI, rel=1e-7)
    assert l1 == pytest.approx(L1, rel=1e-7)


def test_high_band_rejects_a_negative_swing():
    with pytest.raises(MeasureError, match="not positive"):
        high_band(6.59e9, 4.28e9, -360e-15, L2, CB)


def test_block_capacitance_known_answer():
    frequency = np.linspace(3.5e9, 8e9, 901)
    impedance = SWITCH_R + 2 / (1j * TWO_PI * frequency * CB)
    assert block_capacitance(frequency, impedance, 5.05e9) == pytest.approx(CB, rel=1e-9)


def test_block_capacitance_rejects_an_inductive_switch():
    frequency = np.array([5.05e9])
    with pytest.raises(MeasureError, match="not capacitive"):
        block_capacitance(frequency, np.array([2 + 1j * TWO_PI * 5.05e9 * 1e-9]), 5.05e9)


# ---------------------------------------------------------------- whole bench
def test_parameters_known_answer(tmp_path):
    write_tables(tmp_path / "bank", tmp_path / "tank")
    found, figures = parameters(tmp_path / "bank", tmp_path / "tank")
    assert found["c_fixed_lo"] == pytest.approx(C_FIXED_LO, rel=1e-4)
    assert found["l2"]         == pytest.approx(L2, rel=1e-4)
    assert found["cb"]         == pytest.approx(CB, rel=1e-6)
    assert found["c_fixed_hi"] == pytest.approx(C_FIXED_HI, rel=1e-3)
    assert found["l1"]         == pytest.approx(L1, rel=1e-3)
    assert [found[f"c_lo_{bit}"] for bit in range(8)] == pytest.approx(BITS, rel=1e-6)
    assert dict(figures)["superposition_lo_pct"] == pytest.approx(0.0, abs=1e-6)


def test_main_writes_parameters_and_figures(tmp_path):
    write_tables(tmp_path / "bank", tmp_path / "tank")
    done = run_model(tmp_path / "bank", tmp_path / "tank", tmp_path / "dco_parameters.txt")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["c_lo_7_fF"] == pytest.approx(181.0, rel=1e-5)
    assert figures["cb_pF"] == pytest.approx(19.5, rel=1e-5)

    lines = (tmp_path / "dco_parameters.txt").read_text().splitlines()
    names = [line.split()[0] for line in lines]
    assert len(names) == 27 and len(set(names)) == 27
    assert float(dict(line.split() for line in lines)["l2"]) == pytest.approx(L2, rel=1e-4)


@pytest.mark.parametrize("damage, text", [
    (lambda bank, tank: (bank / "bank_16.txt").unlink(),                                  "no such table"),
    (lambda bank, tank: (tank / "switch.txt").unlink(),                                   "no such table"),
    (lambda bank, tank: (bank / "bank_0.txt").write_text(""),                             "header"),
    (lambda bank, tank: (tank / "tank_lo_0.txt").write_text(" time y y\n 1 2 3\n"),       "header"),
    (lambda bank, tank: (bank / "bank_4.txt").write_text(" frequency y y\n 2.55e9 1 x\n"), "unparsed line"),
    (lambda bank, tank: (bank / "bank_4.txt").write_text(" frequency y y\n 2.55e9 1\n"),   "2 fields"),
    (lambda bank, tank: (bank / "bank_4.txt").write_text(" frequency y y\n 2.55e9 nan 1\n 5.05e9 1 1\n"), "non-finite"),
    (lambda bank, tank: (tank / "tank_hi_255.txt").write_text(" frequency y y\n"),        "no rows"),
])
def test_main_fails_on_a_missing_or_garbled_table(tmp_path, damage, text):
    write_tables(tmp_path / "bank", tmp_path / "tank")
    damage(tmp_path / "bank", tmp_path / "tank")
    done = run_model(tmp_path / "bank", tmp_path / "tank", tmp_path / "dco_parameters.txt")
    assert done.returncode != 0
    assert done.stdout == ""
    assert text in done.stderr
    assert not (tmp_path / "dco_parameters.txt").exists()


# ---------------------------------------------------------------- dco_model in Icarus
def sweep(tmp_path, parameter_file):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for the model sweep"
    program = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "logic/dco_model.sv"),
                    str(ROOT / "logic/dco_model_sweep.sv")], check=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(program), f"+dco_parameters={parameter_file}"],
                          capture_output=True, text=True, timeout=120)


def write_parameters(path, bits_lo=BITS, bits_hi=BITS, skip=()):
    values = {"c_fixed_lo": C_FIXED_LO, "c_fixed_hi": C_FIXED_HI, "l2": L2, "l1": L1, "cb": CB}
    values |= {f"c_lo_{bit}": value for bit, value in enumerate(bits_lo)}
    values |= {f"c_hi_{bit}": value for bit, value in enumerate(bits_hi)}
    values |= {"c_large_lo": 0.0, "c_large_hi": 0.0, "scale_lo": 1.0, "scale_hi": 1.0, "k_push": 0.0, "vdd_0": 1.2}
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items() if name not in skip))
    return path


def expected_sweep(frequencies):
    steps = np.diff(frequencies)
    return int(np.count_nonzero(steps > 0)), float(np.max(np.abs(steps)) / np.mean(np.abs(steps)))


def test_sweep_against_closed_forms(tmp_path):
    done = sweep(tmp_path, write_parameters(tmp_path / "parameters.txt"))
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout)

    codes = range(256)
    f_lo = [1 / (TWO_PI * math.sqrt(L2 * (C_FIXED_LO + bank_capacitance(code) - C_OFF))) for code in codes]
    f_hi = [high_resonance(C_FIXED_HI + bank_capacitance(code) - C_OFF) for code in codes]
    assert figures["f_lo_top_GHz"]    == pytest.approx(f_lo[0] / 1e9, rel=1e-6)
    assert figures["f_lo_bottom_GHz"] == pytest.approx(f_lo[-1] / 1e9, rel=1e-6)
    assert figures["f_hi_top_GHz"]    == pytest.approx(f_hi[0] / 1e9, rel=1e-6)
    assert figures["f_hi_bottom_GHz"] == pytest.approx(f_hi[-1] / 1e9, rel=1e-6)

    for band, frequencies in (("lo", f_lo), ("hi", f_hi)):
        reversals, ratio = expected_sweep(frequencies)
        assert figures[f"reversals_{band}"] == reversals == 0
        assert figures[f"step_ratio_{band}"] == pytest.approx(ratio, rel=1e-5)


def test_sweep_counts_a_short_msb_in_either_band(tmp_path):
    short = [*BITS[:7], BITS[7] * 7 / 8]
    for bits_lo, bits_hi, band in ((short, BITS, "lo"), (BITS, short, "hi")):
        done = sweep(tmp_path, write_parameters(tmp_path / "parameters.txt", bits_lo, bits_hi))
        figures = printed(done.stdout)
        other = "hi" if band == "lo" else "lo"
        assert figures[f"reversals_{band}"] == 1
        assert figures[f"largest_step_code_{band}"] == 128
        assert figures[f"reversals_{other}"] == 0


def test_sweep_fails_on_a_missing_parameter(tmp_path):
    done = sweep(tmp_path, write_parameters(tmp_path / "parameters.txt", skip=("c_hi_3",)))
    assert done.returncode != 0
    assert "26 parameters, 27 needed" in done.stdout + done.stderr
    assert "reversals" not in done.stdout


def test_sweep_fails_on_a_missing_file(tmp_path):
    done = sweep(tmp_path, tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_sweep_fails_on_a_repeated_parameter(tmp_path):
    path = write_parameters(tmp_path / "parameters.txt", skip=("c_lo_5",))
    path.write_text(path.read_text() + "c_lo_4 2.26e-14\n")
    done = sweep(tmp_path, path)
    assert done.returncode != 0
    assert "c_lo_4 given twice" in done.stdout + done.stderr


def test_sweep_reads_comment_lines_and_refuses_trailing_text(tmp_path):
    path = write_parameters(tmp_path / "parameters.txt")
    path.write_text("# ----\n# generated\n" + path.read_text())
    done = sweep(tmp_path, path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed(done.stdout)["reversals_lo"] == 0

    lines = path.read_text().splitlines()
    lines = [line + " henry" if line.startswith("l2 ") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    done = sweep(tmp_path, path)
    assert done.returncode != 0
    assert "unreadable line" in done.stdout + done.stderr


def test_main_refuses_a_supply_in_millivolts(tmp_path):
    write_tables(tmp_path / "bank", tmp_path / "tank")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "measure.model", str(tmp_path / "bank"), str(tmp_path / "tank"),
                           "--out", str(tmp_path / "dco_parameters.txt"), "--vdd", "1200"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and done.stdout == ""
    assert "not a supply in volts" in done.stderr
    assert not (tmp_path / "dco_parameters.txt").exists()
