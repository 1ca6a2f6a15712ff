# ----------------------------------------------------------------------------
# test_layout_check_rules.py : tests of the LU.b and wide-line measurement
# ----------------------------------------------------------------------------
"""Runs layout/check_rules.py on small layouts written into tmp_path."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


# ---------------------------------------------------------------- helpers
def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for pair, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(text, rule):
    found = re.search(rf"{re.escape(rule)}\s+\S.*?(\d+\.\d+) um, limit", text)
    assert found, text
    return float(found.group(1))


def tie(x=0.0):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.1, -0.1, x + 1.1, 1.1))]


def nplus(x):
    return [(ACTIV, (x, 0, x + 1, 1))]


# ---------------------------------------------------------------- LU.b
def test_latchup_known_distance_passes(tmp_path):
    # the far edge of the N+ box lies 19.9 um from the tie's edge at x = 1
    code, text = run(write(tmp_path / "a.gds", tie() + nplus(19.9)))
    assert code == 0, text
    assert figure(text, "LU.b") == pytest.approx(19.9, abs=0.05)


def test_latchup_small_excess_fails(tmp_path):
    code, text = run(write(tmp_path / "a.gds", tie() + nplus(20.1)))
    assert code == 1, text
    assert figure(text, "LU.b") == pytest.approx(20.1, abs=0.05)
    assert "VIOLATION" in text


@pytest.mark.parametrize("order", [(5.0, 12.0), (12.0, 5.0)])
def test_latchup_picks_the_farthest_in_both_orders(tmp_path, order):
    left, right = order
    shapes = tie() + nplus(-left - 1.0) + nplus(right)
    code, text = run(write(tmp_path / "a.gds", shapes))
    assert code == 0, text
    assert figure(text, "LU.b") == pytest.approx(max(left + 1.0, right), abs=0.05)


def test_latchup_ignores_n_plus_inside_nwell(tmp_path):
    shapes = tie() + nplus(30.0) + [(NWELL, (29.0, -1.0, 32.0, 2.0))] + nplus(5.0)
    code, text = run(write(tmp_path / "a.gds", shapes))
    assert code == 0, text
    assert figure(text, "LU.b") == pytest.approx(5.0, abs=0.05)


def test_latchup_without_tie_fails(tmp_path):
    code, text = run(write(tmp_path / "a.gds", nplus(0.0)))
    assert code == 1, text
    assert "beyond" in text


# ---------------------------------------------------------------- wide lines
def lines(layer, space, wide=0.4, narrow=0.16, run=5.0):
    return [(layer, (0, 0, wide, run)), (layer, (wide + space, 0, wide + space + narrow, run))]


def test_metal1_wide_space_small_shortfall_fails(tmp_path):
    code, text = run(write(tmp_path / "a.gds", lines(METAL1, 0.215)))
    assert code == 1, text
    assert figure(text, "M1.e") == pytest.approx(0.215, abs=1e-3)


def test_metal1_wide_space_small_margin_passes(tmp_path):
    code, text = run(write(tmp_path / "a.gds", lines(METAL1, 0.225)))
    assert code == 0, text
    assert figure(text, "M1.e") == pytest.approx(0.225, abs=1e-3)


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    code, text = run(write(tmp_path / "a.gds", lines(METAL1, 0.2, wide=0.3)))
    assert code == 0, text
    assert "no line wider than 0.3" in text


def test_metal1_short_run_is_not_judged(tmp_path):
    code, text = run(write(tmp_path / "a.gds", lines(METAL1, 0.2, run=0.95)))
    assert code == 0, text


@pytest.mark.parametrize("order", [(0.25, 0.3), (0.3, 0.25)])
def test_metal1_picks_the_least_space_in_both_orders(tmp_path, order):
    left, right = order
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (-left - 0.16, 0, -left, 5)), (METAL1, (0.5 + right, 0, 0.66 + right, 5))]
    code, text = run(write(tmp_path / "a.gds", shapes))
    assert code == 0, text
    assert figure(text, "M1.e") == pytest.approx(0.25, abs=1e-3)


def test_metal2_uses_its_own_width_and_space(tmp_path):
    code, text = run(write(tmp_path / "a.gds", lines(METAL2, 0.235, wide=0.4)))
    assert code == 1, text
    assert figure(text, "M2.e") == pytest.approx(0.235, abs=1e-3)
    code, text = run(write(tmp_path / "b.gds", lines(METAL2, 0.2, wide=0.39)))
    assert code == 0, text


def test_very_wide_line_needs_0p6(tmp_path):
    code, text = run(write(tmp_path / "a.gds", lines(METAL2, 0.55, wide=10.5, run=10.5)))
    assert code == 1, text
    assert figure(text, "M2.f") == pytest.approx(0.55, abs=1e-3)
    code, text = run(write(tmp_path / "b.gds", lines(METAL2, 0.65, wide=10.5, run=10.5)))
    assert code == 0, text


# ---------------------------------------------------------------- inputs
def test_missing_file_fails(tmp_path):
    code, text = run(tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout")
    code, text = run(path)
    assert code == 2, text


def test_no_argument_fails():
    code, _ = run()
    assert code == 2
