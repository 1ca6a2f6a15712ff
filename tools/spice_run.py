#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_run.py : runs one bench deck at one corner in ngspice
# ----------------------------------------------------------------------------
"""Runs a bench deck at one corner, by hand or inside a command bench.

The deck stays free of models and temperature, as signoff wants it. This script
puts the corner's model sections, temperature and supply in front of the deck,
writes an ngspice start-up file beside it and runs ngspice in batch mode. Inside
a signoff command bench, --header and --netlist take signoff's own header and
cells in place of the corner's models and the schematics.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "morsil.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
CONFIG = ROOT / "signoff" / "morsil.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


# ---------------------------------------------------------------- corners
def corner(name):
    entries = tomllib.loads(LIMITS.read_text())["corner"] + tomllib.loads(CROSSINGS.read_text())["corner"]
    corners = {entry["name"]: entry for entry in entries}
    if name not in corners:
        raise SystemExit(f"spice_run: no corner {name!r}; the corners are {', '.join(corners)}")
    return corners[name]


def model_lines(entry, mismatch):
    folder = Path(os.environ["PDK_ROOT"]) / MODELS
    end = "_mismatch" if mismatch else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES":   f"res_{entry.get('res', 'typ')}{end}",
        "CAP":   f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT":   f"hbt_{entry.get('hbt', 'typ')}{end}",
        "DIO":   f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    return [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]


# ---------------------------------------------------------------- deck
def options():
    """The simulator options of the sign-off configuration, so that hand runs match it."""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def corner_lines(entry, seed):
    head = [*model_lines(entry, seed is not None), f".option seed={seed or 1} {options()}", f".temp {entry['temp']}"]
    return head, [f".param vdd={entry['vdd']}"]


def given_lines(header, netlist):
    text = header.read_text()
    head = [f".include {header.resolve()}", *([f".include {netlist.resolve()}"] if netlist else [])]
    return head, re.findall(r"(?im)^\.param .*$", text)


def cosim_links(body, folder):
    """ngspice lowers the case of a path in sim_args, so each file is linked into the run folder."""

    def link(match):
        place = folder / f"cosim{match.start()}{Path(match[2]).suffix}"
        place.unlink(missing_ok=True)
        place.symlink_to(Path(match[2]).resolve())
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\+?.*sim_args\s*=\s*\[\s*")([^"]+)', link, body)


def extracted_circuit(cells, folder):
    """A copy of circuit.spice that takes each block found in cells from there, as extracted."""
    found = sorted(path.stem for path in cells.glob("*.spice"))
    if not found:
        raise SystemExit(f"spice_run: no extracted netlist in {cells}")

    lines = []
    for line in (ROOT / "benches" / "circuit.spice").read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+\S*/(\w+)\.spice\s*$", line)
        if match:
            name = match[1]
            line = f".include {(cells / f'{name}.spice').resolve() if name in found else (ROOT / 'circuits' / f'{name}.spice')}"
            found = [cell for cell in found if cell != name]
        lines.append(line)
    if found:
        raise SystemExit(f"spice_run: {', '.join(found)} extracted but not in circuit.spice")

    copy = folder / "circuit.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def build(deck, head_lines, corner_params, params, folder, cells=None):
    text = deck.read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    head = [title, *head_lines]

    # The last .param wins, so the corner's come after the deck's defaults.
    tail = [*corner_params, *(f".param {name}={value}" for name, value in params), ".end"]

    # Relative includes are taken from the deck's own folder.
    circuit = extracted_circuit(cells, folder) if cells else None

    def absolute(match):
        path = Path(match[2])
        path = path if path.is_absolute() else (deck.parent / path).resolve()
        if circuit and path == ROOT / "benches" / "circuit.spice":
            path = circuit.resolve()
        return match[1] + str(path)

    body = re.sub(r"(?im)^(\.include\s+['\"]?)([^'\"\s]+)", absolute, body)
    body = re.sub(r"(?im)^\.end\s*\Z", "", body.rstrip())
    body = cosim_links(body, folder)
    return "\n".join([*head, body, *tail]) + "\n"


def start_file(folder):
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / OSDI).glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner.")
    parser.add_argument("deck", type=Path, nargs="?")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the corner's")
    parser.add_argument("--dir", type=Path, help="run folder, one for each run")
    parser.add_argument("--seed", type=int, help="mismatch sample; none for the nominal models")
    parser.add_argument("--header", type=Path, help="signoff's header, in place of --corner and --seed")
    parser.add_argument("--netlist", type=Path, help="signoff's cells, ahead of the deck's own")
    parser.add_argument("--extracted", type=Path, help="folder of extracted blocks, in place of their schematics")
    parser.add_argument("--quiet", action="store_true", help="print nothing of the log")
    parser.add_argument("--show-vdd", action="store_true", help="print the corner's supply and stop")
    args = parser.parse_args()

    if args.show_vdd:
        print(corner(args.corner)["vdd"])
        return
    if args.deck is None or args.dir is None:
        parser.error("a deck and --dir are needed")

    params = [item.split("=", 1) for item in args.param]
    if any(len(pair) != 2 for pair in params):
        raise SystemExit("spice_run: --param takes NAME=VALUE")

    args.dir.mkdir(parents=True, exist_ok=True)
    start_file(args.dir)
    if args.header:
        head, corner_params = given_lines(args.header, args.netlist)
    else:
        head, corner_params = corner_lines(corner(args.corner), args.seed)
    (args.dir / "run.sp").write_text(build(args.deck, head, corner_params, params, args.dir, args.extracted))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(args.dir.resolve()), PDK="ihp-sg13g2", SIGNOFF_DIR=str(args.dir.resolve()))
    with open(args.dir / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.dir, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (args.dir / "run.log").read_text(errors="replace")
    if not args.quiet:
        sys.stdout.write(text)
    if done.returncode or re.search(r"(?m)^(Error|.*\bfatal\b)", text):
        raise SystemExit(f"spice_run: ngspice failed, see {args.dir / 'run.log'}")


if __name__ == "__main__":
    main()
