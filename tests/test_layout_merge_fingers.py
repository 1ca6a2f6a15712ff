# ----------------------------------------------------------------------------
# test_layout_merge_fingers.py : tests of the finger merge of extracted netlists
# ----------------------------------------------------------------------------
"""Runs layout/merge_fingers.py on a small extracted netlist and broken copies."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE   = ROOT / "tests" / "cases" / "merge_fingers" / "switch.spice"

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


# ---------------------------------------------------------------- helpers
def sizes(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.e]+)", line)}


def devices(text):
    return [line for line in text.splitlines() if " sg13_" in line]


# ---------------------------------------------------------------- known answer
def test_four_fingers_become_one_device():
    text, fingers, count = merge_fingers.merge(CASE.read_text())
    assert (fingers, count) == (5, 2)
    switch = [line for line in devices(text) if " G " in line and "w=1e-05" in line]
    assert len(switch) == 1
    values = sizes(switch[0])
    assert values["m"] == 4
    assert values["ng"] == 1

    # A is the drain of X1 and X2 and the source of X3 and X4, B the other side
    first, second = switch[0].split()[1], switch[0].split()[3]
    assert (first, second) == ("A", "B")
    assert values["ad"] * 4 == pytest.approx(7.6e-12, rel=1e-6)
    assert values["as"] * 4 == pytest.approx(10.6e-12, rel=1e-6)
    assert values["pd"] * 4 == pytest.approx(41.52e-6, rel=1e-6)
    assert values["ps"] * 4 == pytest.approx(62.12e-6, rel=1e-6)


def test_sides_follow_the_nets_not_the_order():
    swapped = CASE.read_text().replace("as=3.4p ps=20.68u w=10u", "as=5.0p ps=30.00u w=10u", 1)
    text, _, _ = merge_fingers.merge(swapped)
    values = sizes([line for line in devices(text) if "m=4" in line][0])
    assert values["as"] * 4 == pytest.approx(12.2e-12, rel=1e-6)
    assert values["ad"] * 4 == pytest.approx(7.6e-12, rel=1e-6)


def test_other_lines_pass_unchanged():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    assert "C1 A VSS 2.5f" in text
    assert ".subckt switch A B G VSS" in text
    assert any("w=1e-06" in line and "m=1" in line for line in devices(text))


# ---------------------------------------------------------------- broken input
def test_garbled_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.read_text().replace("ad=1.9p", "ad=1.9q", 1))


def test_missing_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.read_text().replace(" pd=10.38u", "", 1))


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A\nC1 A 0 1f\n.ends empty\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(empty), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no MOS device" in done.stderr


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
