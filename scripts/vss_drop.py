#!/usr/bin/env python3
import argparse
import math
import os
import sys
from collections import defaultdict
from pathlib import Path

# One BLAS thread, set before numpy loads: the grids are small, and a pool spinning on every
# core of a shared machine makes a solve slower, not faster.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_array  # noqa: E402

PORT = "VSS"
UNIT_CURRENT = 33.4e-6  # ff_hot unit current
MEANS_LIMIT = 0.15e-3
UNITS_LIMIT = 5e-3
BINARY = "binary"
THERMOMETER = [f"T{segment:02d}" for segment in range(make_array.THERMOMETER)]
BINARY_SEGMENTS = {f"B{bit}" for bit in range(4)}
IDLE = {"DU", "RD", "P0", "P1", "P2", "P3"}  # no current


class GridError(Exception):
    pass


def read_grid(path):
    """Resistors of a list of 'R<name> <node> <node> <ohms>' lines, as (node, node, ohms)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: {error}")
    names = set()
    resistors = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 4 or not fields[0].startswith("R") or len(fields[0]) < 2:
            raise GridError(f"{where}: expected 'R<name> <node> <node> <ohms>', got {line.strip()!r}")
        name, first, second, value = fields
        try:
            ohms = float(value)
        except ValueError:
            raise GridError(f"{where}: resistance {value!r} is not a number")
        if not math.isfinite(ohms) or ohms <= 0:
            raise GridError(f"{where}: resistance {value} must be positive")
        if first == second:
            raise GridError(f"{where}: {name} has both ends on {first}")
        if name in names:
            raise GridError(f"{where}: {name} appears twice")
        names.add(name)
        resistors.append((first, second, ohms))
    if not resistors:
        raise GridError(f"{path}: no resistors")
    return resistors


def read_segment_map(path):
    try:
        return make_array.read_map(path)
    except (OSError, UnicodeDecodeError, SystemExit) as error:
        raise GridError(f"{path}: {error}")


def active_units(rows):
    """Source node of every active unit, by thermometer segment and the binary group."""
    groups = {group: [] for group in THERMOMETER + [BINARY]}
    for row, tokens in enumerate(rows):
        for column, token in enumerate(tokens):
            if token in THERMOMETER:
                groups[token].append(f"s_{row}_{column}")
            elif token in BINARY_SEGMENTS:
                groups[BINARY].append(f"s_{row}_{column}")
            elif token not in IDLE:
                raise GridError(f"unknown token {token!r} in the segment map")
    groups = {group: members for group, members in groups.items() if members}
    if not groups:
        raise GridError("no active unit in the segment map")
    return groups


def solve(resistors, currents):
    """Node voltages above VSS with the given current (A) driven into each node."""
    neighbours = defaultdict(set)
    for first, second, _ in resistors:
        neighbours[first].add(second)
        neighbours[second].add(first)
    if PORT not in neighbours:
        raise GridError(f"no resistor reaches {PORT}")
    missing = sorted(set(currents) - set(neighbours))
    if missing:
        raise GridError(f"{len(missing)} active unit nodes are not in the grid: {' '.join(missing[:8])}")

    reached = {PORT}
    frontier = [PORT]
    while frontier:
        for node in neighbours[frontier.pop()] - reached:
            reached.add(node)
            frontier.append(node)
    floating = sorted(set(neighbours) - reached)
    if floating:
        raise GridError(f"{len(floating)} nodes are not connected to {PORT}: {' '.join(floating[:8])}")

    nodes = sorted(set(neighbours) - {PORT})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        for node, other in ((first, second), (second, first)):
            if node != PORT:
                conductance[index[node], index[node]] += 1 / ohms
                if other != PORT:
                    conductance[index[node], index[other]] -= 1 / ohms
    injected = np.zeros(len(nodes))
    for node, current in currents.items():
        injected[index[node]] += current
    voltages = np.linalg.solve(conductance, injected)
    return dict(zip(nodes, voltages))


def source_drops(rows, resistors, unit_current=UNIT_CURRENT):
    """Mean source voltage of each group and the voltage of each active unit's source."""
    groups = active_units(rows)
    currents = {node: unit_current for members in groups.values() for node in members}
    voltages = solve(resistors, currents)
    means = {group: float(np.mean([voltages[node] for node in members])) for group, members in groups.items()}
    units = {node: voltages[node] for node in currents}
    return means, units


def widest(values):
    """(difference, lowest key, highest key) of a dictionary of values."""
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return values[high] - values[low], low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Source voltages of the active units on the drawn VSS grid.")
    parser.add_argument("grid", help="resistor list of the VSS grid")
    parser.add_argument("--map", default="array/segment_map.txt", help="segment map")
    parser.add_argument("--unit-current", type=float, default=UNIT_CURRENT * 1e6, help="unit current in uA")
    options = parser.parse_args(argv)
    try:
        means, units = source_drops(read_segment_map(options.map), read_grid(options.grid),
                                    options.unit_current * 1e-6)
    except GridError as error:
        print(f"vss_drop: {error}", file=sys.stderr)
        return 2

    print(f"unit current {options.unit_current:.2f} uA")
    for group, value in means.items():
        print(f"{group:7s} mean source {value * 1e3:.4f} mV")
    ok = True
    for label, values, limit in (("segment means", means, MEANS_LIMIT), ("unit sources", units, UNITS_LIMIT)):
        spread, low, high = widest(values)
        verdict = "met" if spread <= limit else "missed"
        ok = ok and spread <= limit
        print(f"{label} differ by {spread * 1e3:.4f} mV ({high} above {low}), limit {limit * 1e3:g} mV, {verdict}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
