#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py : extracted core netlists with fingers merged back
# ----------------------------------------------------------------------------
"""Merges the parallel MOS fingers of an extracted netlist into one device each.

    python3 layout/merge_fingers.py build/extracted/CELL.spice ... --out build/merged

Magic extracts one device a finger, and every finger costs a device evaluation
in each time step. Fingers that share model, gate, bulk, width, length and
finger count and join the same two nets become one kit device with m set to
their number and the mean diffusion areas and perimeters of each side, so
that every junction keeps its summed area and perimeter. A single device with
the summed width and ng fingers reads about a quarter less junction
capacitance in the kit's PSP model, which takes the gate-side perimeter from
the finger count. Capacitors, resistors and every other line pass through
unchanged, so the netlist keeps all of Magic's capacitance.
"""

import argparse
import re
import sys
from pathlib import Path

MOS     = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$", re.I)
SIZE    = re.compile(r"(\w+)=(\S+)")
SUFFIX  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED  = ("w", "ad", "as", "pd", "ps")
NEEDED  = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


# ---------------------------------------------------------------- values
def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable value {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def device(line):
    match = MOS.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    sizes = dict(SIZE.findall(rest))
    missing = [key for key in NEEDED if key not in sizes]
    if missing:
        raise MergeError(f"{name}: no {', '.join(missing)}")
    values = {key: number(sizes[key]) for key in NEEDED}
    values["ng"] = int(sizes.get("ng", "1"))
    return name, drain, gate, source, bulk, model, values, sizes.get("pre_layout")


# ---------------------------------------------------------------- merge
def merge(text):
    """The netlist with its parallel fingers merged, and the device counts before and after."""
    lines = text.splitlines()
    groups = {}
    order = []
    kept = []
    fingers = 0

    for line in lines:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        fingers += 1
        name, drain, gate, source, bulk, model, values, pre_layout = found

        # one side of the pair of nets is the drain, the lower name by sort
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, values["w"], values["l"], values["ng"], pre_layout)
        if key not in groups:
            groups[key] = {"name": name, "count": 0,
                           "a_first": 0.0, "a_second": 0.0, "p_first": 0.0, "p_second": 0.0}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        on_first = drain == first
        group["a_first"] += values["ad"] if on_first else values["as"]
        group["a_second"] += values["as"] if on_first else values["ad"]
        group["p_first"] += values["pd"] if on_first else values["ps"]
        group["p_second"] += values["ps"] if on_first else values["pd"]

    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        model, gate, bulk, first, second, width, length, fingers_each, pre_layout = entry
        group = groups[entry]
        count = group["count"]
        tail = f" pre_layout={pre_layout}" if pre_layout is not None else ""
        out.append(f"{group['name']} {first} {gate} {second} {bulk} {model} "
                   f"ad={group['a_first'] / count:.6g} pd={group['p_first'] / count:.6g} "
                   f"as={group['a_second'] / count:.6g} ps={group['p_second'] / count:.6g} "
                   f"w={width:.6g} l={length:.6g} ng={fingers_each} m={count}{tail}")
    if fingers == 0:
        raise MergeError("no MOS device found")
    return "\n".join(out) + "\n", fingers, len(order)


# ---------------------------------------------------------------- main
def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)

    options.out.mkdir(parents=True, exist_ok=True)
    for path in options.netlists:
        try:
            text, fingers, devices = merge(path.read_text())
        except (OSError, MergeError) as error:
            raise SystemExit(f"merge_fingers: {path}: {error}")
        target = options.out / path.name
        if target.resolve() == path.resolve():
            raise SystemExit(f"merge_fingers: {path}: the output would overwrite the extraction")
        header = f"* {target.name}: generated by layout/merge_fingers.py from {path}\n"
        target.write_text(header + text)
        print(f"merge_fingers: {path.stem}, {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
