#!/usr/bin/env python3
"""Self-checking Icarus bench of the decoder inside the real-number model, with nominal parameters."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from olistep_measure import model  # noqa: E402
from olistep_measure.measure import MeasureError  # noqa: E402

SOURCES = ["tb/olistep_logic_tb.sv", "model/olistep_model.sv", "rtl/olistep_decoder.sv"]
ARRAY = "spice/olistep_array.spice"
VDDA_V = 1.2
TIMEOUT_S = 600

SUMMARY = re.compile(r"^LOGIC SUMMARY checks=(\d+) levels=(\d+) failures=(\d+) reset_unknowns=(\d+)$")


class BenchError(Exception):
    pass


def parse_summary(text):
    """Counts from the bench's last line, which must be its summary."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the bench printed nothing")
    for line in lines:
        if line.startswith("LOGIC FAIL"):
            raise BenchError(line)
    match = SUMMARY.match(lines[-1])
    if not match:
        if lines[-1].startswith("LOGIC SUMMARY"):
            raise BenchError(f"unparsed summary: {lines[-1]!r}")
        raise BenchError(f"no summary line; the bench ended with {lines[-1]!r}")
    checks, levels, failures, unknowns = (int(group) for group in match.groups())
    return {"checks": checks, "levels": levels, "bench_failures": failures, "reset_unknowns": unknowns}


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "nominal.params"
    try:
        model.write_parameters(parameters, model.nominal_from_netlist(ROOT / ARRAY, VDDA_V), ARRAY)
    except MeasureError as error:
        raise BenchError(f"model parameters: {error}") from None
    binary = folder / "olistep_logic_tb.vvp"
    binary.unlink(missing_ok=True)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES],
                                capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-800:]}")
    return binary, parameters


def run(binary, parameters, folder):
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+olistep_params={parameters}"], capture_output=True,
                                text=True, timeout=TIMEOUT_S, check=False)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"the bench ran for more than {TIMEOUT_S} s") from None
    (folder / "olistep_logic_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}: {(result.stdout + result.stderr).strip()[-800:]}")
    return parse_summary(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--build-only", action="store_true", help="write the parameters and compile, run nothing")
    args = parser.parse_args(argv)

    try:
        binary, parameters = build(args.out)
        if args.build_only:
            return 0
        counts = run(binary, parameters, args.out)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"logic bench: {counts['checks']} output checks, {counts['levels']} level checks")
    print(f"bench_failures = {counts['bench_failures']}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
