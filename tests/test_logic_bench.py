# ----------------------------------------------------------------------------
# test_logic_bench.py : tests of the counter's logic bench and reset test
# ----------------------------------------------------------------------------
"""benches/logic.sh on copies of logic/ and benches/, with planted counter bugs."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "logic"
FAULTS  = ROOT / "tests" / "faults"
TWO_PI  = 2 * math.pi
FIGURE  = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")
PASSED  = re.compile(r"pass (\w+): (\d+) counts against (\d+\.\d\d)")

# A tank near the typical one, with each band's scale set for LOW_TOP and
# HIGH_TOP at code 0x00. A 160 ns gate then holds 12.8 and 25.6 divided
# cycles there, and a 40.96 us gate 3276.8 and 6553.6.
LOW_TOP    = 2.56e9
HIGH_TOP   = 5.12e9
C_FIXED_LO = 756e-15
C_FIXED_HI = 321e-15
L2         = 4.18e-9
L1         = 4.10e-9
CB         = 19.7e-12
BITS       = [1.22e-15, 2.48e-15, 5.06e-15, 10.2e-15, 20.4e-15, 41.0e-15, 82.0e-15, 164.0e-15]


# ---------------------------------------------------------------- helpers
def tools():
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is needed for the logic bench"


def project(tmp_path, patch=None, known=True):
    """A copy of logic/ and benches/, with the known-answer tank unless told."""
    tools()
    root = tmp_path / "project"
    shutil.copytree(ROOT / "logic", root / "logic")
    shutil.copytree(ROOT / "benches", root / "benches")
    if known:
        write_known(root / "logic" / "dco_typical.txt")
    if patch:
        done = subprocess.run(["patch", "-p1", "--forward", "--input", str(patch)], cwd=root,
                              capture_output=True, text=True, timeout=30)
        assert done.returncode == 0, done.stdout + done.stderr
    return root


def bench(root, **environment):
    folder = root.parent / "run"
    variables = dict(os.environ, SIGNOFF_DIR=str(folder)) | environment
    variables = {name: value for name, value in variables.items() if value is not None}
    return subprocess.run([shutil.which("bash"), str(root / "benches" / "logic.sh")], cwd=root, env=variables,
                          capture_output=True, text=True, timeout=300)


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := FIGURE.fullmatch(line):
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = int(match[2])
    return found


def assert_no_figure(done):
    assert done.returncode != 0
    assert not any(FIGURE.fullmatch(line) for line in done.stdout.splitlines()), done.stdout


def high_resonance(capacitance):
    # (x C - 1/L2)(x Cb L1 - 2) = x Cb with x = w^2, the larger root
    a = capacitance * CB * L1
    b = -(2 * capacitance + CB * L1 / L2 + CB)
    c = 2 / L2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)) / TWO_PI


def write_known(path):
    values = {"c_fixed_lo": C_FIXED_LO, "c_fixed_hi": C_FIXED_HI, "l2": L2, "l1": L1, "cb": CB,
              "c_large_lo": 0.0, "c_large_hi": 0.0, "k_push": 0.0, "vdd_0": 1.2,
              "scale_lo": LOW_TOP * TWO_PI * math.sqrt(L2 * C_FIXED_LO),
              "scale_hi": HIGH_TOP / high_resonance(C_FIXED_HI)}
    values |= {f"c_lo_{bit}": value for bit, value in enumerate(BITS)}
    values |= {f"c_hi_{bit}": value for bit, value in enumerate(BITS)}
    path.write_text("# known-answer tank\n" + "".join(f"{name} {value:.12e}\n" for name, value in values.items()))


# ---------------------------------------------------------------- clean counter
def test_clean_counter_passes_on_the_typical_tank(tmp_path):
    done = bench(project(tmp_path, known=False))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout) == {"failures": 0, "reset_unknowns": 0}
    assert "fail " not in done.stdout
    assert len(re.findall(r"^pass ", done.stdout, re.M)) == 17
    assert "pass saturation_hi_00: 8191 counts against 8448.00" in done.stdout


def test_expected_counts_known_answer(tmp_path):
    done = bench(project(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout)["failures"] == 0

    counts = {match[1]: (int(match[2]), float(match[3])) for match in PASSED.finditer(done.stdout)}
    for name, product in (("short_lo_00", 12.8), ("long_lo_00", 3276.8), ("short_hi_00", 25.6),
                          ("long_hi_00", 6553.6), ("saturation_hi_00", 8448.0)):
        count, against = counts[name]
        assert against == pytest.approx(product, abs=0.006)
        assert count in ((8191,) if name == "saturation_hi_00" else (math.floor(product), math.ceil(product)))


# ---------------------------------------------------------------- planted bugs
def test_inverted_gate_fault_is_caught(tmp_path):
    done = bench(project(tmp_path, FAULTS / "gate_select_inverted.patch", known=False))
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["failures"] > 0
    assert found["reset_unknowns"] == 0
    assert "fail short_lo_00: expected" in done.stdout
    assert "fail long_hi_ff: expected" in done.stdout


@pytest.mark.parametrize("patch, failing", [
    ("count_one_extra.patch", "fail short_lo_00: expected 11.80 to 13.80 counts at 2.560000 GHz, seen 14 counts"),
    ("count_one_short.patch", "fail long_hi_00: expected 6552.60 to 6554.60 counts at 5.120000 GHz, seen 6552 counts"),
    ("done_never_set.patch",  "fail short_lo_00: expected DONE within 1160 ns of TM_EN, seen no DONE"),
    ("count_wraps.patch",     "fail saturation_hi_00: expected 8191.00 to 8191.00 counts at 6.600000 GHz, seen 256 counts"),
])
def test_counter_bugs_are_caught(tmp_path, patch, failing):
    done = bench(project(tmp_path, CASES / patch))
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["failures"] == len(re.findall(r"^fail ", done.stdout, re.M)) > 0
    assert failing in done.stdout


def test_wrapping_count_fails_the_saturation_run_alone(tmp_path):
    done = bench(project(tmp_path, CASES / "count_wraps.patch"))
    assert re.findall(r"^fail (\w+)", done.stdout, re.M) == ["saturation_hi_00"]
    assert figures(done.stdout)["failures"] == 1


def test_output_register_without_reset_is_caught(tmp_path):
    done = bench(project(tmp_path, CASES / "output_without_reset.patch"))
    assert done.returncode == 0, done.stdout + done.stderr
    # 14 output bits, three counters, two checks
    assert figures(done.stdout)["reset_unknowns"] == 84


# ---------------------------------------------------------------- broken runs
@pytest.mark.parametrize("name", ["dco_typical.txt", "tm_counter.sv", "tm_counter_bench.sv",
                                  "tm_counter_reset.sv", "dco_model.sv"])
def test_missing_file_stops_the_bench(tmp_path, name):
    root = project(tmp_path)
    (root / "logic" / name).unlink()
    done = bench(root)
    assert_no_figure(done)
    assert f"logic/{name} is missing" in done.stderr


@pytest.mark.parametrize("damage, text", [
    (lambda text: text.replace("scale_hi", "scale_top"),                 "unknown parameter scale_top"),
    (lambda text: re.sub(r"(?m)^l2 .*$", "l2 many", text),               "unreadable line"),
    (lambda text: re.sub(r"(?m)^c_hi_3 .*\n", "", text),                 "26 parameters, 27 needed"),
])
def test_garbled_parameters_stop_the_bench(tmp_path, damage, text):
    root = project(tmp_path)
    path = root / "logic" / "dco_typical.txt"
    path.write_text(damage(path.read_text()))
    done = bench(root)
    assert_no_figure(done)
    assert text in done.stderr


def test_syntax_error_stops_the_bench(tmp_path):
    root = project(tmp_path)
    path = root / "logic" / "tm_counter.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    done = bench(root)
    assert_no_figure(done)
    assert "does not compile" in done.stderr


def test_stray_output_stops_the_bench(tmp_path):
    done = bench(project(tmp_path, CASES / "stray_output.patch"))
    assert_no_figure(done)
    assert "tm_counter: stray line" in done.stderr


def test_missing_tool_stops_the_bench(tmp_path):
    root = project(tmp_path)
    tools_folder = tmp_path / "bin"
    tools_folder.mkdir()
    for tool in ("dirname", "mkdir", "cat", "grep", "sed", "awk", "tail", "vvp"):
        (tools_folder / tool).symlink_to(shutil.which(tool))
    done = bench(root, PATH=str(tools_folder))
    assert_no_figure(done)
    assert "iverilog not found" in done.stderr


def test_unset_run_folder_stops_the_bench(tmp_path):
    done = bench(project(tmp_path), SIGNOFF_DIR=None)
    assert_no_figure(done)


# The bench runs for about 540 us of simulated time and the reset test for 0.5 us.
@pytest.mark.parametrize("top, files, arguments, limit", [
    ("tm_counter_bench", ["tm_counter.sv", "dco_model.sv", "tm_counter_bench.sv"],
     [f"+dco_parameters={ROOT / 'logic' / 'dco_typical.txt'}"], 50),
    ("tm_counter_reset", ["tm_counter.sv", "tm_counter_reset.sv"], [], 0),
])
def test_watchdog_ends_a_run(tmp_path, top, files, arguments, limit):
    tools()
    program = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-P{top}.WATCHDOG_US={limit}", "-s", top, "-o", str(program),
                    *[str(ROOT / "logic" / name) for name in files]], check=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert f"watchdog at {limit} us" in done.stdout
    assert not any(FIGURE.fullmatch(line) for line in done.stdout.splitlines())


def test_bench_needs_its_parameters(tmp_path):
    tools()
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tm_counter_bench", "-o", str(program),
                    *[str(ROOT / "logic" / name) for name in ("tm_counter.sv", "dco_model.sv", "tm_counter_bench.sv")]],
                   check=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    # the model or the bench stops first, both at time 0
    assert done.returncode != 0
    assert "dco_parameters" in done.stdout
    assert "failures" not in done.stdout
