#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# net_resistance.py : DC wiring resistance of one extracted net
# ----------------------------------------------------------------------------
"""Solves the DC wiring resistance of one net from its port to device pins.

    python3 layout/net_resistance.py NETLIST --port LP --device sg13_lv_nmos --pin 2 \\
        [--param w=3u --param l=0.15u]

NETLIST is one subcircuit extracted by Magic with wiring resistance. The net
is the port's node and every node named PORT__..., and its wiring is the set
of Rw resistors connected to the port. The terminals are pin PIN, counted
from 1, of every X device of the model whose parameters equal each --param
as written and whose node at that pin lies on the net.

One ampere enters the terminals in equal shares and leaves at the port, so
each terminal voltage reads in ohms. The figures are the count of terminals,
the mean, largest and smallest terminal voltage, and the resistance from the
port to all terminals shorted together. A terminal on the port itself reads
0 Ohm. Resistors of zero ohms join their two nodes.

The tool exits 1 on a missing or unreadable netlist, a line it cannot read, no
terminal, a terminal the wiring does not reach, or a singular network.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

NUMBER     = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAMETER  = re.compile(r"([^=\s]+)=(\S+)")

# A conductance matrix above this condition number counts as singular, since
# its solve would keep fewer than four significant digits.
CONDITION  = 1e12


class NetError(Exception):
    pass


# ---------------------------------------------------------------- reading
def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetError(f"{where}: unreadable value {text!r}")
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def statements(text):
    """The subcircuit's element lines, continuations joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise NetError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)

    opened = [index for index, line in enumerate(joined) if line.lower().startswith(".subckt")]
    if not opened:
        raise NetError("no .subckt line")
    if len(opened) > 1:
        raise NetError("more than one subcircuit")
    closed = [index for index, line in enumerate(joined) if index > opened[0] and line.lower().startswith(".ends")]
    if not closed:
        raise NetError("no .ends line after .subckt")
    return joined[opened[0] + 1:closed[0]]


def device(line):
    tokens = line.split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    nodes, model = tokens[1:first - 1], tokens[first - 1] if first >= 2 else None
    parameters = [PARAMETER.fullmatch(token) for token in tokens[first:]]
    if not nodes or model is None or not all(parameters):
        raise NetError(f"unreadable device line: {line}")
    return tokens[0], nodes, model, {match[1]: match[2] for match in parameters}


def resistor(line):
    tokens = line.split()
    if len(tokens) != 4:
        raise NetError(f"unreadable resistor line: {line}")
    name, first, second, value = tokens
    return name, first, second, number(value, name)


def read(text):
    """The wiring resistors and the X devices of one subcircuit."""
    wiring = []
    devices = []
    for line in statements(text):
        letter = line[0].lower()
        if letter == "x":
            devices.append(device(line))
        elif letter == "r":
            found = resistor(line)
            if found[0].lower().startswith("rw"):
                wiring.append(found)
    return wiring, devices


# ---------------------------------------------------------------- terminals
def on_net(node, port):
    return node == port or node.startswith(port + "__")


def terminals(devices, port, model, pin, wanted):
    """The net's nodes at the chosen pin of every matching device."""
    found = []
    for name, nodes, kind, parameters in devices:
        if kind != model or any(parameters.get(key) != value for key, value in wanted.items()):
            continue
        if pin > len(nodes):
            raise NetError(f"{name}: no pin {pin} on {kind}")
        node = nodes[pin - 1]
        if on_net(node, port):
            found.append((name, node))
    if not found:
        filters = "".join(f"{key}={value} " for key, value in wanted.items())
        raise NetError(f"no pin {pin} of {model} {filters}on {port}")
    return found


# ---------------------------------------------------------------- network
def shorts(wiring):
    """A map of every node joined by zero-ohm resistors to one node of its group."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for _, first, second, ohms in wiring:
        if ohms == 0:
            parent[root(first)] = root(second)
    return root


def component(wiring, port, root):
    """The nodes reached from the port through resistors, and the resistors among them."""
    neighbours = {}
    for _, first, second, ohms in wiring:
        if ohms != 0:
            neighbours.setdefault(root(first), set()).add(root(second))
            neighbours.setdefault(root(second), set()).add(root(first))

    reached = {root(port)}
    pending = [root(port)]
    while pending:
        node = pending.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                pending.append(other)

    edges = [(root(first), root(second), ohms) for _, first, second, ohms in wiring
             if ohms != 0 and root(first) in reached]
    return reached, edges


def solve(edges, column, size, current):
    """Node voltages of the grounded network driven by the given currents."""
    matrix = np.zeros((size, size))
    for first, second, ohms in edges:
        a, b = column[first], column[second]
        if a == b:
            continue
        conductance = 1.0 / ohms
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                matrix[i, j] += sign * conductance

    if size == 0:
        return np.zeros(0)
    try:
        if np.linalg.cond(matrix) > CONDITION:
            raise np.linalg.LinAlgError
        voltages = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise NetError("the network is singular") from None
    if not np.all(np.isfinite(voltages)):
        raise NetError("the network is singular")
    return voltages


# ---------------------------------------------------------------- figures
def resistance(text, port, model, pin, wanted):
    """The terminal count and the mean, worst, best and joined resistance in ohms."""
    if pin < 1:
        raise NetError(f"pin {pin}: pins count from 1")
    wiring, devices = read(text)
    found = terminals(devices, port, model, pin, wanted)
    root = shorts(wiring)
    reached, edges = component(wiring, port, root)

    # every terminal on a node the port's wiring reaches
    for name, node in found:
        if root(node) not in reached:
            raise NetError(f"{name}: pin {pin} at {node} is not reached from {port} through resistors")

    # equal shares of one ampere into the terminals
    ground = root(port)
    inner = sorted(reached - {ground})
    column = {node: index for index, node in enumerate(inner)}
    column[ground] = None
    current = np.zeros(len(inner))
    for _, node in found:
        if column[root(node)] is not None:
            current[column[root(node)]] += 1.0 / len(found)
    voltages = solve(edges, column, len(inner), current)
    drops = [0.0 if column[root(node)] is None else voltages[column[root(node)]] for _, node in found]

    # all terminals shorted into one node
    joined_nodes = {root(node) for _, node in found}
    if ground in joined_nodes:
        joined = 0.0
    else:
        rest = [node for node in inner if node not in joined_nodes]
        merged = {node: index + 1 for index, node in enumerate(rest)}
        merged.update({node: 0 for node in joined_nodes})
        merged[ground] = None
        current = np.zeros(len(rest) + 1)
        current[0] = 1.0
        joined = solve(edges, merged, len(rest) + 1, current)[0]

    return {"terminals": len(found), "mean_ohm": float(np.mean(drops)), "worst_ohm": float(max(drops)),
            "best_ohm": float(min(drops)), "joined_ohm": float(joined)}


# ---------------------------------------------------------------- main
def pair(text):
    match = PARAMETER.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    return match[1], match[2]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--port", required=True)
    parser.add_argument("--device", required=True)
    parser.add_argument("--pin", type=int, required=True)
    parser.add_argument("--param", type=pair, action="append", default=[])
    options = parser.parse_args(argv)

    try:
        text = options.netlist.read_text()
        figures = resistance(text, options.port, options.device, options.pin, dict(options.param))
    except (OSError, UnicodeDecodeError, NetError) as error:
        raise SystemExit(f"net_resistance: {options.netlist}: {error}")

    for name, value in figures.items():
        shown = str(value) if name == "terminals" else f"{value:.6g}"
        print(f"{name:<10} = {shown}")


if __name__ == "__main__":
    main(sys.argv[1:])
