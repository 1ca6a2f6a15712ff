# ----------------------------------------------------------------------------
# test_layout_net_resistance.py : tests of the extracted net resistance solve
# ----------------------------------------------------------------------------
"""Runs layout/net_resistance.py on small extracted netlists and broken copies."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
SCRIPT   = ROOT / "layout" / "net_resistance.py"
CASES    = ROOT / "tests" / "cases"
CHAIN    = CASES / "net_resistance_chain.spice"
REVERSED = CASES / "net_resistance_chain_reversed.spice"
GATES    = ["--device", "sg13_lv_nmos", "--pin", "2", "--param", "w=3u", "--param", "l=0.15u"]

sys.path.insert(0, str(ROOT / "layout"))
import net_resistance  # noqa: E402


# ---------------------------------------------------------------- helpers
def run(path, *arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s+= (\S+)$", done.stdout, re.M))
    return done, {name: float(value) for name, value in figures.items()}


def solve(text, port="LP", model="sg13_lv_nmos", pin=2, **wanted):
    return net_resistance.resistance(text, port, model, pin, wanted)


def agrees(figures, terminals, mean, worst, best, joined):
    assert figures["terminals"] == terminals
    for name, value in (("mean_ohm", mean), ("worst_ohm", worst), ("best_ohm", best), ("joined_ohm", joined)):
        assert figures[name] == pytest.approx(value, rel=1e-6), name


def written(path, text):
    path.write_text(text)
    return path


def fails(path, *arguments, message):
    done, figures = run(path, *arguments)
    assert done.returncode != 0
    assert figures == {}
    assert message in done.stderr, done.stderr


# ---------------------------------------------------------------- known answer
def test_two_gates_on_a_chain():
    done, figures = run(CHAIN, "--port", "LP", *GATES)
    assert done.returncode == 0, done.stderr
    agrees(figures, 2, 15.0, 20.0, 10.0, 10.0)


def test_figures_are_aligned():
    done, _ = run(CHAIN, "--port", "LP", *GATES)
    lines = done.stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["terminals", "mean_ohm", "worst_ohm", "best_ohm", "joined_ohm"]
    assert len({line.index("=") for line in lines}) == 1


def test_other_order_gives_the_same_figures():
    forward = solve(CHAIN.read_text(), w="3u", l="0.15u")
    backward = solve(REVERSED.read_text(), w="3u", l="0.15u")
    assert backward["worst_ohm"] == pytest.approx(20.0, rel=1e-6)
    assert backward["best_ohm"] == pytest.approx(10.0, rel=1e-6)
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)


def test_every_gate_without_a_filter():
    # shares of 1/3 A: 10 V at LP__n0, 10 + 20 * 2/3 at LP__n1, then 100 * 1/3 more
    figures = solve(CHAIN.read_text())
    agrees(figures, 3, 30.0, 170.0 / 3.0, 10.0, 10.0)


def test_parameter_filter_excludes_a_device():
    figures = solve(CHAIN.read_text(), w="2u")
    assert figures["terminals"] == 1
    assert figures["mean_ohm"] == pytest.approx(130.0, rel=1e-6)
    assert figures["joined_ohm"] == pytest.approx(130.0, rel=1e-6)


def test_drain_pin_reads_its_own_nodes():
    figures = solve(CHAIN.read_text(), pin=1, w="3u")
    assert figures["terminals"] == 2
    assert figures["mean_ohm"] == pytest.approx(15.0, rel=1e-6)


def test_other_net_has_its_own_wiring():
    figures = solve(CHAIN.read_text(), port="LN", w="3u", l="0.15u")
    agrees(figures, 2, 1750.0, 2500.0, 1000.0, 1000.0)


def test_other_net_resistors_do_not_count():
    changed = CHAIN.read_text().replace("Rw3 LN LN__n0 1k", "Rw3 LN LN__n0 1").replace(
        "Rw4 LN__n0 LN__n1 3k", "Rw4 LN__n0 LN__n1 7")
    figures = solve(changed, w="3u")
    assert figures["mean_ohm"] == pytest.approx(15.0, rel=1e-6)
    assert figures["worst_ohm"] == pytest.approx(20.0, rel=1e-6)


def test_terminal_on_the_port_reads_zero():
    # the other half ampere still crosses both resistors to LP__n1
    figures = solve(CHAIN.read_text().replace("X1 LN__n0 LP__n0", "X1 LN__n0 LP"), w="3u")
    assert figures["best_ohm"] == 0.0
    assert figures["worst_ohm"] == pytest.approx(15.0, rel=1e-6)
    assert figures["mean_ohm"] == pytest.approx(7.5, rel=1e-6)
    assert figures["joined_ohm"] == 0.0


def test_port_without_wiring_reads_zero():
    figures = solve(CHAIN.read_text(), port="VSS", model="cap_cmim", pin=2, w="26u")
    assert figures == {"terminals": 1, "mean_ohm": 0.0, "worst_ohm": 0.0, "best_ohm": 0.0, "joined_ohm": 0.0}


def test_zero_ohm_resistor_joins_its_nodes():
    figures = solve(CHAIN.read_text().replace("Rw0 LP LP__n0 10", "Rw0 LP LP__n0 0"), w="3u")
    assert figures["best_ohm"] == 0.0
    assert figures["worst_ohm"] == pytest.approx(10.0, rel=1e-6)
    assert figures["joined_ohm"] == 0.0


def test_parallel_wiring_halves():
    figures = solve(CHAIN.read_text().replace("Rw0 LP LP__n0 10", "Rw0 LP LP__n0 10\nRw9 LP__n0 LP 10"), w="3u")
    assert figures["best_ohm"] == pytest.approx(5.0, rel=1e-6)
    assert figures["worst_ohm"] == pytest.approx(15.0, rel=1e-6)


# ---------------------------------------------------------------- broken input
def test_missing_file_fails(tmp_path):
    fails(tmp_path / "none.spice", "--port", "LP", *GATES, message="No such file")


def test_unreadable_file_fails(tmp_path):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbled")
    fails(binary, "--port", "LP", *GATES, message="can't decode")
    fails(tmp_path, "--port", "LP", *GATES, message="Is a directory")


def test_missing_subckt_fails(tmp_path):
    path = written(tmp_path / "open.spice", CHAIN.read_text().replace(".subckt chain LP LN VSS\n", ""))
    fails(path, "--port", "LP", *GATES, message="no .subckt")


def test_missing_ends_fails(tmp_path):
    path = written(tmp_path / "open.spice", CHAIN.read_text().replace(".ends chain\n", ""))
    fails(path, "--port", "LP", *GATES, message="no .ends")


def test_garbled_device_line_fails(tmp_path):
    path = written(tmp_path / "garbled.spice", CHAIN.read_text().replace("w=2u l=0.15u pre_layout=0", "w=2u l pre_layout=0"))
    fails(path, "--port", "LP", *GATES, message="unreadable device line")
    with pytest.raises(net_resistance.NetError):
        solve(CHAIN.read_text().replace("X6 LP__n2 VSS cap_cmim", "X6 cap_cmim"))


def test_garbled_resistor_line_fails(tmp_path):
    path = written(tmp_path / "garbled.spice", CHAIN.read_text().replace("Rw2 LP__n1 LP__n2 100", "Rw2 LP__n1 LP__n2 100x"))
    fails(path, "--port", "LP", *GATES, message="unreadable value")
    with pytest.raises(net_resistance.NetError):
        solve(CHAIN.read_text().replace("Rw3 LN LN__n0 1k", "Rw3 LN LN__n0"), port="LN")


def test_no_matching_terminal_fails(tmp_path):
    fails(CHAIN, "--port", "LP", "--device", "sg13_hv_nmos", "--pin", "2", message="no pin 2")
    fails(CHAIN, "--port", "LP", *GATES, "--param", "ng=2", message="no pin 2")
    fails(CHAIN, "--port", "VSS", *GATES, message="no pin 2")


def test_pin_beyond_the_device_fails():
    fails(CHAIN, "--port", "LP", "--device", "cap_cmim", "--pin", "3", message="no pin 3 on cap_cmim")
    fails(CHAIN, "--port", "LP", "--device", "cap_cmim", "--pin", "0", message="pins count from 1")


def test_unreached_terminal_fails(tmp_path):
    island = "X7 VSS LP__island VSS VSS sg13_lv_nmos w=3u l=0.15u\n.ends chain"
    path = written(tmp_path / "island.spice", CHAIN.read_text().replace(".ends chain", island))
    fails(path, "--port", "LP", *GATES, message="X7: pin 2 at LP__island is not reached from LP")


def test_singular_network_fails(tmp_path):
    # a negative resistor cancels the only path from LP to the chain
    cancelled = CHAIN.read_text().replace("Rw0 LP LP__n0 10", "Rw0 LP LP__n0 10\nRw9 LP LP__n0 -10")
    path = written(tmp_path / "singular.spice", cancelled)
    fails(path, "--port", "LP", *GATES, message="singular")
