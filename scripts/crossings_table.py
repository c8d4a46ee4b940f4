#!/usr/bin/env python3
"""Collect the crossing runs of signoff sim and of the block runner into one table."""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

VERDICT = re.compile(r"^BLOCK (PASS|FAIL)\b(.*)$", re.M)
SCHEMATIC = re.compile(r"Schematic of ([^;]+);")

# figures that a block deck echoes, with the deck's own limit
BLOCK_FIGURES = {
    "decoder": [
        (re.compile(r"clock to output, worst rise (\S+) s, worst fall \S+ s"), "clock_to_output_rise", 1e9, "ns", 0.6),
        (re.compile(r"clock to output, worst rise \S+ s, worst fall (\S+) s"), "clock_to_output_fall", 1e9, "ns", 0.6),
    ],
}


class Entry:
    def __init__(self, bench, row, corner, value=None, unit="", limit="", margin=None, passed=False, note=""):
        self.bench, self.row, self.corner = bench, row, corner
        self.value, self.unit, self.limit, self.margin = value, unit, limit, margin
        self.passed, self.note = passed, note


def number(text):
    """A finite float, or None for anything else."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def margin(value, low, high):
    """Distance to the nearer limit, negative when the value lies outside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


# SIGNOFF RUNS

def read_spec_table(path):
    """Rows of signoff's spec/table.md by their description: (worst, status)."""
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: a row with {len(cells)} columns, expected 8")
        about, _, worst, _, _, _, _, status = cells
        rows[about] = (worst, status)
    return rows


def bench_entries(config, runs, corners):
    entries, schematic = [], {}
    for bench in config.get("bench", []):
        name = bench["name"]
        rows = [row for row in config.get("spec", []) if row["figure"].split(".")[0] == name]
        for corner in corners:
            folder = runs / name / corner
            table = folder / "spec" / "table.md"
            found, problem = {}, ""
            if not table.is_file():
                problem = f"no run ({table} missing)"
            else:
                try:
                    found = read_spec_table(table)
                except ValueError as error:
                    problem = str(error)
            log = runs / name / f"{corner}.log"
            if log.is_file():
                match = SCHEMATIC.search(log.read_text())
                if match:
                    schematic[name] = match.group(1).strip()
            for row in rows:
                low, high = row.get("min"), row.get("max")
                entry = Entry(name, row["name"], corner, unit=row.get("unit", ""), limit=limit_text(low, high))
                if problem:
                    entry.note = problem
                elif row["about"] not in found:
                    entry.note = "no such row in the run's table"
                else:
                    worst, status = found[row["about"]]
                    entry.value = number(worst)
                    entry.note = status
                    if entry.value is None:
                        entry.note = f"{status}, no value" if not worst else f"{status}, figure {worst!r} is not a number"
                    else:
                        entry.margin = margin(entry.value, low, high)
                        entry.passed = status.startswith("met")
                entries.append(entry)
    return entries, schematic


# BLOCK RUNS

def block_entries(blocks, block_runs, corners):
    entries = []
    for block in blocks:
        for corner in corners:
            log = block_runs / f"{block}_{corner}" / "run.log"
            text = log.read_text() if log.is_file() else None
            verdicts = VERDICT.findall(text) if text is not None else []
            entry = Entry(block, "verdict", corner)
            if text is None:
                entry.note = f"no run ({log} missing)"
            elif not verdicts:
                entry.note = "no verdict in run.log"
            else:
                outcome, rest = verdicts[-1]
                entry.passed = outcome == "PASS"
                entry.note = f"BLOCK {outcome}{rest}"
            entries.append(entry)
            for pattern, row, scale, unit, high in BLOCK_FIGURES.get(block, []):
                entry = Entry(block, row, corner, unit=unit, limit=limit_text(None, high))
                match = pattern.findall(text) if text is not None else []
                value = number(match[-1]) if match else None
                if text is None:
                    entry.note = "no run"
                elif not match:
                    entry.note = "not printed"
                elif value is None:
                    entry.note = f"figure {match[-1]!r} is not a number"
                else:
                    entry.value = value * scale
                    entry.margin = margin(entry.value, None, high)
                    entry.passed = entry.margin >= 0
                    entry.note = "met" if entry.passed else "missed"
                entries.append(entry)
    return entries


# TABLE

def render(entries, schematic, extracted):
    lines = [
        "<!-- Generated by scripts/crossings_table.py from the run folders of make crossings. -->",
        "# Crossings",
        "",
        "| Bench | Row | Corner | Value | Unit | Limit | Margin | Verdict | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        value = "" if entry.value is None else f"{entry.value:.4g}"
        slack = "" if entry.margin is None else f"{entry.margin:+.4g}"
        verdict = "pass" if entry.passed else "FAIL"
        lines.append(f"| {entry.bench} | {entry.row} | {entry.corner} | {value} | {entry.unit} | {entry.limit} "
                     f"| {slack} | {verdict} | {entry.note} |")
    failed = [entry for entry in entries if not entry.passed]
    lines += ["", f"{len(entries) - len(failed)} of {len(entries)} entries pass."]
    if extracted:
        lines.append(f"Extracted from layout: {', '.join(extracted)}.")
    for bench, cells in schematic.items():
        lines.append(f"Schematics in {bench}: {cells}.")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config", type=Path)
    parser.add_argument("runs", type=Path, help="folder of the signoff sim runs, BENCH/CORNER")
    parser.add_argument("block_runs", type=Path, help="folder of the block runner's BLOCK_CORNER runs")
    parser.add_argument("--blocks", nargs="*", default=[])
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    config = tomllib.loads(args.config.read_text())
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise SystemExit(f"{args.config}: no corners")
    extracted = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]

    entries, schematic = bench_entries(config, args.runs, corners)
    entries += block_entries(args.blocks, args.block_runs, corners)
    text, failed = render(entries, schematic, extracted)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    sys.stdout.write(text)
    return 1 if failed or not entries else 0


if __name__ == "__main__":
    sys.exit(main())
