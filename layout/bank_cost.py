#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bank_cost.py : device count and transient time, schematic against extracted
# ----------------------------------------------------------------------------
"""Counts the devices of the bank's schematic and extracted netlists and
times the same 5 ns transient on each (layout/bank_cost.sp), one thread, at
the typical corner. Each run is repeated and the shortest time kept, since
the machine is shared.

    signoff extract signoff/core.toml cap_bank
    python3 layout/bank_cost.py
"""

import re
import subprocess
import sys
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
DECK   = ROOT / "layout" / "bank_cost.sp"
RUNS   = ROOT / "build" / "runs"
REPEAT = 3
SOURCES = {
    "schematic": ROOT / "circuits" / "cap_bank.spice",
    "extracted": ROOT / "build" / "extracted" / "cap_bank.spice",
}


# ---------------------------------------------------------------- counting
def devices(path):
    """{'transistors', 'capacitors', 'wiring'} of a netlist, subcircuits expanded."""
    bodies, calls = {}, {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name], calls[name] = {"transistors": 0, "capacitors": 0, "wiring": 0}, []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            model = next((word.lower() for word in words[1:] if "=" not in word and word.lower() in MODELS), None)
            kind = words[0][0].lower()
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                bodies[name]["transistors"] += 1
            elif model == "cap_cmim":
                bodies[name]["capacitors"] += 1
            elif model == "cparasitic" or kind == "c":
                bodies[name]["wiring"] += 1
            elif kind == "x":
                callee = next((word.lower() for word in reversed(words[1:]) if "=" not in word), None)
                calls[name].append(callee)

    def total(cell):
        found = dict(bodies[cell])
        for callee in calls[cell]:
            if callee not in bodies:
                raise SystemExit(f"bank_cost: {path} calls {callee}, which it does not hold")
            for key, value in total(callee).items():
                found[key] += value
        return found

    return total("cap_bank")


MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "cparasitic"}


# ---------------------------------------------------------------- timing
def timed(kind, source):
    folder = RUNS / f"bank_cost_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    text = DECK.read_text().replace("../circuits/", f"{ROOT}/circuits/").replace("../benches/", f"{ROOT}/benches/")
    deck.write_text(text.replace(".include NETLIST", f".include {source}"))
    start = time.monotonic()
    subprocess.run([sys.executable, str(ROOT / "tools" / "spice_run.py"), str(deck), "--quiet", "--corner", "typical",
                    "--dir", str(folder)], check=True)
    wall = time.monotonic() - start
    log = (folder / "run.log").read_text(errors="replace")
    found = re.search(r"(?im)^\s*Transient analysis time\s*=\s*([\d.eE+-]+)", log)
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", log)
    if not found or not points:
        raise SystemExit(f"bank_cost: no transient time in {folder / 'run.log'}")
    return float(found.group(1)), int(points.group(1)), wall


def main():
    for kind, source in SOURCES.items():
        if not source.is_file():
            raise SystemExit(f"bank_cost: no {kind} netlist {source}")
    print(f"{'netlist':10s} {'transistors':>11s} {'MIM':>5s} {'wiring C':>9s} {'tran s':>8s} {'points':>7s} {'wall s':>7s}")
    for kind, source in SOURCES.items():
        count = devices(source)
        seconds, points, wall = min(timed(kind, source) for _ in range(REPEAT))
        print(f"{kind:10s} {count['transistors']:11d} {count['capacitors']:5d} {count['wiring']:9d} "
              f"{seconds:8.2f} {points:7d} {wall:7.2f}")


if __name__ == "__main__":
    main()
