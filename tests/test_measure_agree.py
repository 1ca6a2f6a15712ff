# ----------------------------------------------------------------------------
# test_measure_agree.py : tests of the agree bench's fit and comparison
# ----------------------------------------------------------------------------
"""Known tanks and sine records against the fit, the points and dco_model."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.agree import (ANCHOR_END, CODES, compare, fit, fit_band, main, points, push_coefficient,
                           read_parameters, resonance, step_windows)
from measure.model import PARAMETER_NAMES
from measure.waveform import MeasureError

TWO_PI = 2 * math.pi

# A tank near the typical extracted core, bits of unequal weight.
BASE = {"c_fixed_lo": 756e-15, "c_fixed_hi": 320e-15, "l2": 4.18e-9, "l1": 4.10e-9, "cb": 19.7e-12,
        "c_large_lo": 0.0, "c_large_hi": 0.0, "scale_lo": 1.0, "scale_hi": 1.0, "k_push": 0.0, "vdd_0": 1.2}
BITS = [1.22e-15, 2.48e-15, 5.06e-15, 10.2e-15, 20.4e-15, 41.0e-15, 82.0e-15, 163.7e-15]
BASE |= {f"c_{band}_{bit}": value for band in ("lo", "hi") for bit, value in enumerate(BITS)}

# large-signal terms of the known answer
LARGE = {"lo": (18e-15, 0.9970), "hi": (-6e-15, 0.9930)}


# ---------------------------------------------------------------- helpers
def model_frequency(band, code, parameters, vdd=None):
    added, scale = parameters[f"c_large_{band}"], parameters[f"scale_{band}"]
    capacitance = parameters[f"c_fixed_{band}"] + added + sum(
        parameters[f"c_{band}_{bit}"] for bit in range(8) if code >> bit & 1)
    pushed = 1 + parameters["k_push"] * ((vdd or parameters["vdd_0"]) - parameters["vdd_0"])
    return scale * resonance(band, capacitance, parameters) * pushed


def known():
    parameters = dict(BASE)
    for band, (added, scale) in LARGE.items():
        parameters[f"c_large_{band}"] = added
        parameters[f"scale_{band}"] = scale
    return parameters


def write_sine(path, segments, step=2e-12, supply=None):
    """A tank record whose frequency is constant over each (start, stop, hertz) segment, phase continuous."""
    stop = segments[-1][1]
    time = np.arange(0, stop + step / 2, step)
    hertz = np.zeros_like(time)
    for begin, end, value in segments:
        hertz[(time >= begin) & (time <= end)] = value
    phase = np.concatenate([[0.0], np.cumsum(TWO_PI * hertz[1:] * step)])
    columns = [time, 0.6 * np.sin(phase + 0.3)]
    header = " time tank"
    if supply is not None:
        columns.append(np.full_like(time, supply))
        header += " supply"
    rows = np.column_stack(columns)
    Path(path).write_text(header + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {parameters[name]:.12e}\n" for name in PARAMETER_NAMES))
    return Path(path)


def write_anchors(folder, parameters, push_pair=((1.17, 1.23), 20e6)):
    folder.mkdir(parents=True, exist_ok=True)
    for band in ("lo", "hi"):
        for code in (0, 255):
            write_sine(folder / f"anchor_{band}_{code}.txt", [(0, ANCHOR_END, model_frequency(band, code, parameters))])
    (v_low, v_high), slope = push_pair
    centre = model_frequency("hi", 40, parameters)
    for side, supply in (("low", v_low), ("high", v_high)):
        value = centre + slope * (supply - (v_low + v_high) / 2)
        write_sine(folder / f"push_{side}.txt", [(0, ANCHOR_END, value)], supply=supply)


# ---------------------------------------------------------------- tank
def test_resonance_solves_both_tank_equations():
    c = 600e-15
    low = resonance("lo", c, BASE)
    assert low == pytest.approx(1 / (TWO_PI * math.sqrt(BASE["l2"] * c)), rel=1e-12)

    w = TWO_PI * resonance("hi", c, BASE)
    inverse = 1 / BASE["l2"] + 1 / (BASE["l1"] - 2 / (w * w * BASE["cb"]))
    assert w * w * c == pytest.approx(inverse, rel=1e-9)
    assert w / TWO_PI > 1.3 * low


def test_resonance_needs_positive_capacitance():
    with pytest.raises(MeasureError, match="not positive"):
        resonance("lo", -1e-15, BASE)


# ---------------------------------------------------------------- fit
@pytest.mark.parametrize("band", ["lo", "hi"])
def test_fit_band_known_answer(band):
    truth = known()
    top, bottom = model_frequency(band, 0, truth), model_frequency(band, 255, truth)
    added, scale = fit_band(band, top, bottom, BASE)
    assert added == pytest.approx(LARGE[band][0], rel=1e-6)
    assert scale == pytest.approx(LARGE[band][1], rel=1e-9)


def test_fit_band_rejects_swapped_anchors():
    truth = known()
    top, bottom = model_frequency("lo", 0, truth), model_frequency("lo", 255, truth)
    with pytest.raises(MeasureError, match="does not lie above"):
        fit_band("lo", bottom, top, BASE)


def test_fit_band_rejects_a_ratio_out_of_reach():
    with pytest.raises(MeasureError, match="no added capacitance"):
        fit_band("lo", 10.0e9, 1.0e9, BASE)


def test_push_coefficient_sign_and_scale():
    assert push_coefficient(5.19e9, 1.17, 5.21e9, 1.23) == pytest.approx(0.02e9 / 0.06 / 5.2e9, rel=1e-12)
    assert push_coefficient(5.21e9, 1.17, 5.19e9, 1.23) == pytest.approx(-0.02e9 / 0.06 / 5.2e9, rel=1e-12)
    with pytest.raises(MeasureError, match="apart, rising"):
        push_coefficient(5.19e9, 1.23, 5.21e9, 1.17)


def test_fit_end_to_end_from_records(tmp_path):
    truth = known()
    write_anchors(tmp_path / "anchors", truth, push_pair=((1.17, 1.23), 30e6))
    base = write_parameters(tmp_path / "base.txt", BASE)
    parameters, figures = fit(base, tmp_path / "anchors", 1.2)

    for band, (added, scale) in LARGE.items():
        assert parameters[f"c_large_{band}"] == pytest.approx(added, rel=2e-3, abs=0.05e-15)
        assert parameters[f"scale_{band}"] == pytest.approx(scale, rel=1e-5)
    centre = model_frequency("hi", 40, truth)
    assert parameters["k_push"] == pytest.approx(30e6 / centre, rel=1e-3)
    assert dict(figures)["pushing_MHz_per_V"] == pytest.approx(30.0, rel=1e-3)
    assert parameters["vdd_0"] == 1.2


def test_fit_refuses_a_base_that_is_already_fitted(tmp_path):
    write_anchors(tmp_path / "anchors", known())
    with pytest.raises(MeasureError, match="already set"):
        fit(write_parameters(tmp_path / "base.txt", known()), tmp_path / "anchors", 1.2)


def test_fit_fails_on_a_missing_anchor(tmp_path):
    write_anchors(tmp_path / "anchors", known())
    (tmp_path / "anchors" / "anchor_hi_255.txt").unlink()
    with pytest.raises(MeasureError, match="no such waveform file"):
        fit(write_parameters(tmp_path / "base.txt", BASE), tmp_path / "anchors", 1.2)


def test_read_parameters_fails_on_garbled_or_missing_lines(tmp_path):
    path = write_parameters(tmp_path / "base.txt", BASE)
    path.write_text(path.read_text().replace("l1 ", "l1 x"))
    with pytest.raises(MeasureError, match="unparsed line"):
        read_parameters(path)
    path = write_parameters(tmp_path / "base.txt", BASE)
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(MeasureError, match="no value for c_fixed_lo"):
        read_parameters(path)


# ---------------------------------------------------------------- points
def stepped(path, band, parameters):
    windows = step_windows()
    starts = [0.0] + [stop for _, stop in windows[:-1]]
    write_sine(path, [(start, stop, model_frequency(band, code, parameters))
                      for start, (_, stop), code in zip(starts, windows, CODES)])


def test_points_read_each_code_in_its_window(tmp_path):
    truth = known()
    stepped(tmp_path / "lo.txt", "lo", truth)
    stepped(tmp_path / "hi.txt", "hi", truth)
    write_anchors(tmp_path / "anchors", truth)
    found = points(tmp_path / "lo.txt", tmp_path / "hi.txt", tmp_path / "anchors")

    steps = [line for line in found if line[0] == "step"]
    assert [(band, code) for _, band, code, _ in steps] == [(band, code) for band in ("lo", "hi") for code in CODES]
    for _, band, code, value in steps:
        assert value == pytest.approx(model_frequency(band, code, truth), rel=2e-5)
    assert len([line for line in found if line[0] == "anchor"]) == 4


def test_points_fail_on_a_short_record(tmp_path):
    write_sine(tmp_path / "lo.txt", [(0, 200e-9, 2.5e9)])
    stepped(tmp_path / "hi.txt", "hi", known())
    write_anchors(tmp_path / "anchors", known())
    with pytest.raises(MeasureError, match="record ends"):
        points(tmp_path / "lo.txt", tmp_path / "hi.txt", tmp_path / "anchors")


# ---------------------------------------------------------------- compare
def write_compare(tmp_path, errors):
    """Points at 1 GHz times a code's index, and model lines off by errors[(band, code)] percent."""
    measured, modelled = [], []
    for band in ("lo", "hi"):
        for index, code in enumerate(CODES):
            value = 1e9 * (index + 2)
            measured.append(f"step {band} {code} {value:.3f}")
            modelled.append(f"{band} {code} {value * (1 + errors.get((band, code), 0.0) / 100):.3f}")
        for code in (0, 255):
            measured.append(f"anchor {band} {code} 3000000000.0")
            modelled.append(f"{band} {code} 3000000000.0")
    (tmp_path / "points.txt").write_text("\n".join(measured) + "\n")
    (tmp_path / "modelled.txt").write_text("\n".join(modelled) + "\n")
    return tmp_path / "points.txt", tmp_path / "modelled.txt"


def test_compare_picks_the_worst_in_either_order(tmp_path):
    for first, second in (((0.2, "lo"), (-0.3, "hi")), ((0.3, "lo"), (-0.2, "hi"))):
        errors = {(first[1], 0x55): first[0], (second[1], 0xAA): second[0]}
        figures = dict(compare(*write_compare(tmp_path, errors)))
        worst = max((first, second), key=lambda item: abs(item[0]))
        assert figures["max_error_pct"] == pytest.approx(abs(worst[0]), rel=1e-6)
        assert figures["worst_band_hi"] == int(worst[1] == "hi")
        assert figures["worst_code"] == (0x55 if worst is first else 0xAA)
        assert figures["error_lo_55_pct"] == pytest.approx(errors.get(("lo", 0x55), 0.0), abs=1e-6)


def test_compare_error_is_relative_to_the_transistors(tmp_path):
    figures = dict(compare(*write_compare(tmp_path, {("hi", 0x7F): 1.0})))
    assert figures["max_error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_compare_fails_when_the_model_misses_its_anchors(tmp_path):
    points_path, modelled_path = write_compare(tmp_path, {})
    modelled_path.write_text(modelled_path.read_text().replace("hi 255 3000000000.0", "hi 255 3003000000.0"))
    with pytest.raises(MeasureError, match="misses its own anchors"):
        compare(points_path, modelled_path)


@pytest.mark.parametrize("committed", [False, True])
@pytest.mark.parametrize("damage, text", [
    (lambda p, m: m.write_text("\n".join(m.read_text().splitlines()[1:])), "no model frequency"),
    (lambda p, m: p.write_text("\n".join(p.read_text().splitlines()[1:])), "15 stepped codes"),
    (lambda p, m: p.write_text(p.read_text().replace("step lo 19", "step lo nineteen")), "unparsed line"),
    (lambda p, m: m.write_text(m.read_text().replace("hi 170 ", "hi 170 x")), "unparsed line"),
    (lambda p, m: m.unlink(), "no such model file"),
    (lambda p, m: p.unlink(), "no such points file"),
    (lambda p, m: m.write_text(""), "no model"),
])
def test_compare_fails_on_damaged_input(tmp_path, damage, text, committed):
    points_path, modelled_path = write_compare(tmp_path, {})
    damage(points_path, modelled_path)
    with pytest.raises(MeasureError, match=text):
        compare(points_path, modelled_path, committed)


# ---------------------------------------------------------------- committed parameters
def test_committed_error_known_answer(tmp_path):
    # 4% above the transistors reads 3.846% if taken against the model
    for offset in (4.0, -4.0):
        figures = compare(*write_compare(tmp_path, {("lo", 0x2C): offset}), committed=True)
        assert figures == [("committed_error_pct", pytest.approx(4.0, rel=1e-6))]


def test_committed_error_picks_the_worst_in_either_order(tmp_path):
    for first, second in ((0.2, -0.3), (0.3, -0.2)):
        errors = {("lo", 0x55): first, ("hi", 0xD3): second}
        figures = dict(compare(*write_compare(tmp_path, errors), committed=True))
        assert figures["committed_error_pct"] == pytest.approx(max(abs(first), abs(second)), rel=1e-6)


def test_committed_error_leaves_the_anchors_out(tmp_path):
    points_path, modelled_path = write_compare(tmp_path, {("hi", 0x80): 0.1})
    modelled_path.write_text(modelled_path.read_text().replace("lo 0 3000000000.0", "lo 0 3030000000.0"))
    assert dict(compare(points_path, modelled_path, committed=True))["committed_error_pct"] == \
        pytest.approx(0.1, rel=1e-6)
    with pytest.raises(MeasureError, match="misses its own anchors"):
        compare(points_path, modelled_path)

    points_path.write_text("".join(line + "\n" for line in points_path.read_text().splitlines()
                                   if not line.startswith("anchor")))
    assert dict(compare(points_path, modelled_path, committed=True))["committed_error_pct"] == \
        pytest.approx(0.1, rel=1e-6)
    with pytest.raises(MeasureError, match="0 anchors, 4 needed"):
        compare(points_path, modelled_path)


def test_main_prints_the_committed_error_alone(tmp_path, capsys):
    points_path, modelled_path = write_compare(tmp_path, {("hi", 0xEC): -0.25})
    assert main(["compare", str(points_path), str(modelled_path), "--committed"]) == 0
    assert capsys.readouterr().out == "committed_error_pct = 0.250000\n"

    modelled_path.unlink()
    assert main(["compare", str(points_path), str(modelled_path), "--committed"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such model file" in captured.err


# ---------------------------------------------------------------- dco_model in Icarus
@pytest.fixture(scope="module")
def program(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for the model"
    path = tmp_path_factory.mktemp("icarus") / "points.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "logic/dco_model.sv"),
                    str(ROOT / "logic/dco_model_points.sv")], check=True, timeout=120)
    return path


def model_points(program, parameters, points_path):
    done = subprocess.run(["vvp", "-n", str(program), f"+dco_parameters={parameters}", f"+points={points_path}"],
                          capture_output=True, text=True, timeout=120)
    found = [line.split() for line in done.stdout.splitlines() if line.split()[:1] in (["lo"], ["hi"])]
    return done, found


def test_dco_model_meets_the_fit_at_every_point(tmp_path, program):
    truth = known() | {"k_push": 0.004}
    parameters = write_parameters(tmp_path / "parameters.txt", truth)
    lines = [f"step {band} {code} 1.0" for band in ("lo", "hi") for code in (*CODES, 0, 255)]
    (tmp_path / "points.txt").write_text("\n".join(lines) + "\n")

    done, found = model_points(program, parameters, tmp_path / "points.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(found) == len(lines)
    for band, code, value in found:
        assert float(value) == pytest.approx(model_frequency(band, int(code), truth), rel=1e-9)


# The agree bench feeds dco_model the committed parameters file, and a file it
# cannot read must stop the run before any frequency is printed.
@pytest.mark.parametrize("damage", [
    lambda path: path.unlink(),
    lambda path: path.write_text(""),
    lambda path: path.write_text(path.read_text().replace("scale_hi ", "scale_hi x")),
    lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n"),
])
def test_dco_model_stops_on_a_damaged_parameters_file(tmp_path, program, damage):
    parameters = write_parameters(tmp_path / "parameters.txt", known())
    (tmp_path / "points.txt").write_text("step lo 19 1.0\nstep hi 236 1.0\n")
    damage(parameters)
    done, found = model_points(program, parameters, tmp_path / "points.txt")
    assert done.returncode != 0
    assert found == []


def test_main_prints_the_codes(capsys):
    assert main(["codes"]) == 0
    assert capsys.readouterr().out.split() == [str(code) for code in CODES]
