# ----------------------------------------------------------------------------
# test_measure_flow.py : tests of the flow bench's route and slack figures
# ----------------------------------------------------------------------------
"""Reports of the flow and its corner timing, and hand-made variants of them."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow import corner_slacks, figures, main, route_violations, worst_slacks
from measure.waveform import MeasureError

FIXTURES = ROOT / "tests" / "fixtures" / "flow"
CASES    = ROOT / "tests" / "cases" / "flow"

ROUTE_CLEAN      = FIXTURES / "route_clean.log"
ROUTE_VIOLATIONS = FIXTURES / "route_violations.log"
SLOW             = FIXTURES / "timing_slow.rpt"
FAST             = FIXTURES / "timing_fast.rpt"


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# ---------------------------------------------------------------- route
def test_route_takes_the_last_iteration():
    # the iterations report 57, 17, 15 and 0
    assert route_violations(ROUTE_CLEAN) == 0


def test_route_reads_violations_left():
    # routing stopped after the second iteration, with 57 then 17
    assert route_violations(ROUTE_VIOLATIONS) == 17


@pytest.mark.parametrize("name, message", [
    ("route_unfinished.log", "never completed"),
    ("route_garbled.log", "unparsed line"),
])
def test_route_rejects_bad_logs(name, message):
    with pytest.raises(MeasureError, match=message):
        route_violations(CASES / name)


def test_route_rejects_an_iteration_after_completion(tmp_path):
    path = tmp_path / "route.log"
    path.write_text(ROUTE_CLEAN.read_text() + "[INFO DRT-0199]   Number of violations = 3.\n")
    with pytest.raises(MeasureError, match="after the last completion"):
        route_violations(path)


def test_route_rejects_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError, match="no such report"):
        route_violations(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("\n")
    with pytest.raises(MeasureError, match="empty report"):
        route_violations(empty)


# ---------------------------------------------------------------- one corner
def test_corner_slacks_of_the_routed_counter():
    assert corner_slacks(SLOW) == ("slow", pytest.approx(0.9987, abs=1e-9), pytest.approx(0.2867, abs=1e-9))
    assert corner_slacks(FAST) == ("fast", pytest.approx(1.5834, abs=1e-9), pytest.approx(0.1209, abs=1e-9))


def test_negative_slack_stays_negative():
    corner, setup, hold = corner_slacks(CASES / "timing_slow_negative.rpt")
    assert corner == "slow"
    assert setup == pytest.approx(-0.25, abs=1e-9)
    assert hold == pytest.approx(-0.03, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("timing_slow_garbled.rpt", "unparsed line"),
    ("timing_fast_truncated.rpt", "0 'worst slack min' lines"),
])
def test_corner_rejects_bad_reports(name, message):
    with pytest.raises(MeasureError, match=message):
        corner_slacks(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    (" time 1ns", " time 1ps", "time unit"),
    ("corner slow\n", "", "0 corner lines"),
    ("worst slack max 0.9987", "worst slack max INF", "no constrained path"),
    ("worst slack min 0.2867", "worst slack min 0.2867\nworst slack min 0.3000", "2 'worst slack min' lines"),
    ("corner slow\n", "corner slow\nError: timing.tcl, 5 no such file\n", "Error"),
])
def test_corner_rejects_altered_reports(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        corner_slacks(variant(tmp_path, SLOW, old, new))


def test_corner_rejects_missing_report(tmp_path):
    with pytest.raises(MeasureError, match="no such report"):
        corner_slacks(tmp_path / "timing_slow.rpt")


# ---------------------------------------------------------------- worst of two
@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_setup_at_slow_and_hold_at_fast(order):
    setup, hold = worst_slacks(order)
    assert setup == pytest.approx(0.9987, abs=1e-9)
    assert hold == pytest.approx(0.1209, abs=1e-9)


@pytest.mark.parametrize("order", [
    (SLOW, CASES / "timing_fast_setup_worse.rpt"),
    (CASES / "timing_fast_setup_worse.rpt", SLOW),
])
def test_worst_setup_at_fast(order):
    setup, hold = worst_slacks(order)
    assert setup == pytest.approx(0.3125, abs=1e-9)
    assert hold == pytest.approx(0.1209, abs=1e-9)


@pytest.mark.parametrize("order", [
    (CASES / "timing_slow_hold_worse.rpt", FAST),
    (FAST, CASES / "timing_slow_hold_worse.rpt"),
])
def test_worst_hold_at_slow(order):
    setup, hold = worst_slacks(order)
    assert setup == pytest.approx(0.9987, abs=1e-9)
    assert hold == pytest.approx(0.0420, abs=1e-9)


def test_worst_keeps_negative_slack():
    setup, hold = worst_slacks([FAST, CASES / "timing_slow_negative.rpt"])
    assert setup == pytest.approx(-0.25, abs=1e-9)
    assert hold == pytest.approx(-0.03, abs=1e-9)


@pytest.mark.parametrize("reports, message", [
    ([SLOW], "are not"),
    ([SLOW, SLOW], "named twice"),
])
def test_worst_needs_both_corners_once(reports, message):
    with pytest.raises(MeasureError, match=message):
        worst_slacks(reports)


# ---------------------------------------------------------------- command
def test_figures_in_order():
    assert figures(ROUTE_VIOLATIONS, [SLOW, FAST]) == [
        ("route_violations", "17"), ("setup_slack_ns", "0.9987"), ("hold_slack_ns", "0.1209")]


def test_command_prints_three_lines(capsys):
    assert main(["--route", str(ROUTE_CLEAN), "--timing", str(SLOW), str(FAST)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 0.9987", "hold_slack_ns = 0.1209"]


def test_command_prints_no_figure_on_failure(capsys):
    code = main(["--route", str(ROUTE_CLEAN), "--timing", str(SLOW), str(CASES / "timing_fast_truncated.rpt")])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "worst slack min" in captured.err
