#!/usr/bin/env python3
"""Slack of the routed decoder at the slow and the fast corner, and the detailed router's violations."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "olistep_decoder" / "base"
LOGS = ROOT / "build" / "flow" / "logs" / "ihp-sg13g2" / "olistep_decoder" / "base"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMEOUT_S = 600

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
OUTPUT_ARRIVAL = re.compile(r"^output arrival (\S+) (\S+)$")
OUTPUTS = [f"THERM[{k}]" for k in range(15)] + [f"BIN[{k}]" for k in range(4)]
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite, so nothing was timed")
    return value


def parse_timing(text):
    """Worst setup and hold slack and the latest output arrival from one corner's session."""
    found = {}
    arrivals = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise ReportError(f"timer error: {line}")
        if line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unparsed line: {line!r}")
            key = "setup" if match.group(1) == "max" else "hold"
            if key in found:
                raise ReportError(f"{key} slack given twice")
            found[key] = number(match.group(2), f"{key} slack")
        elif line.startswith("output arrival"):
            match = OUTPUT_ARRIVAL.match(line)
            if not match:
                raise ReportError(f"unparsed line: {line!r}")
            port = match.group(1)
            if port in arrivals:
                raise ReportError(f"output {port} given twice")
            arrivals[port] = number(match.group(2), f"arrival at {port}")
    missing = [key for key in ("setup", "hold") if key not in found]
    absent = [port for port in OUTPUTS if port not in arrivals]
    if missing or absent:
        raise ReportError(f"missing from the timing report: {', '.join(missing + absent)}")
    unknown = sorted(set(arrivals) - set(OUTPUTS))
    if unknown:
        raise ReportError(f"unknown outputs in the timing report: {', '.join(unknown)}")
    found["output"] = max(arrivals.values())
    return found


def parse_route(text):
    """Violations left after the detailed router's last iteration, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{ROUTE_KEY} is {value!r}, not a count")
    return value


def session(corner, liberty, results, sdc):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {sdc}",
        f"read_spef {results / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        # The committed SDC sets the derate too. It is set again so that these figures never go without it.
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "foreach port [get_ports {THERM[*] BIN[*]}] {",
        "  set path [find_timing_paths -to $port -path_delay max]",
        "  set arrival [get_property [lindex [get_property $path points] end] arrival]",
        "  puts \"output arrival [get_full_name $port] [format %.4f $arrival]\"",
        "}",
        "",
    ])


def time_corner(corner, results, sdc, folder):
    liberty = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]
    for path in (liberty, results / "6_final.odb", results / "6_final.spef", sdc):
        if not path.is_file():
            raise ReportError(f"missing {path}")
    script = folder / f"sta_{corner}.tcl"
    script.write_text(session(corner, liberty, results, sdc))
    try:
        run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                             timeout=TIMEOUT_S, check=False)
    except FileNotFoundError:
        raise ReportError("openroad is not installed") from None
    except subprocess.TimeoutExpired:
        raise ReportError(f"openroad timed the {corner} corner for more than {TIMEOUT_S} s") from None
    (folder / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"openroad exited with {run.returncode} at the {corner} corner")
    return parse_timing(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--logs", type=Path, default=LOGS)
    parser.add_argument("--sdc", type=Path, default=SDC)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "sta")))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    try:
        figures = {}
        for corner in ("slow", "fast"):
            timing = time_corner(corner, args.results, args.sdc, args.out)
            figures[f"setup_slack_{corner}_ns"] = timing["setup"]
            figures[f"hold_slack_{corner}_ns"] = timing["hold"]
            figures[f"clock_to_output_{corner}_ns"] = timing["output"]
        route = args.logs / "5_2_route.json"
        if not route.is_file():
            raise ReportError(f"missing {route}")
        figures["route_violations"] = parse_route(route.read_text())
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
