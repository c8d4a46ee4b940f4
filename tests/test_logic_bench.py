import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

BenchError = logic_bench.BenchError


# SUMMARY
def test_known_counts_in_their_own_fields():
    text = "  error at 175000: decoder outputs\nLOGIC SUMMARY checks=3237 levels=1574 failures=3 reset_unknowns=7\n"
    counts = logic_bench.parse_summary(text)
    assert counts == {"checks": 3237, "levels": 1574, "bench_failures": 3, "reset_unknowns": 7}


def test_clean_bench_reads_zero():
    counts = logic_bench.parse_summary("LOGIC SUMMARY checks=3237 levels=1574 failures=0 reset_unknowns=0\n")
    assert counts["bench_failures"] == 0 and counts["reset_unknowns"] == 0


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="no summary"):
        logic_bench.parse_summary("  error at 10: unknown output\n")


def test_summary_that_is_not_last_fails():
    with pytest.raises(BenchError, match="no summary"):
        logic_bench.parse_summary("LOGIC SUMMARY checks=1 levels=1 failures=0 reset_unknowns=0\nmore\n")


@pytest.mark.parametrize("line", [
    "LOGIC SUMMARY checks=3237 levels=1574 failures=x reset_unknowns=0",
    "LOGIC SUMMARY checks=3237 levels=1574 failures=0",
    "LOGIC SUMMARY checks=3237 levels=1574 reset_unknowns=0 failures=0",
])
def test_garbled_summary_fails(line):
    with pytest.raises(BenchError, match="unparsed"):
        logic_bench.parse_summary(line + "\n")


def test_watchdog_fails_even_with_a_summary():
    text = "LOGIC FAIL watchdog expired at 40000000\nLOGIC SUMMARY checks=1 levels=1 failures=0 reset_unknowns=0\n"
    with pytest.raises(BenchError, match="watchdog"):
        logic_bench.parse_summary(text)


def test_empty_output_fails():
    with pytest.raises(BenchError, match="nothing"):
        logic_bench.parse_summary("\n")


# SIMULATION
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    binary, parameters = logic_bench.build(folder)
    return folder, binary, parameters


def test_bench_passes_on_the_decoder(built):
    folder, binary, parameters = built
    counts = logic_bench.run(binary, parameters, folder)
    assert counts["bench_failures"] == 0
    assert counts["reset_unknowns"] == 0
    assert counts["checks"] > 3000 and counts["levels"] > 1500


def test_parameter_file_missing_a_value_fails(built, tmp_path):
    folder, binary, parameters = built
    short = tmp_path / "short.params"
    short.write_text("".join(line + "\n" for line in parameters.read_text().splitlines() if "tau_s" not in line))
    with pytest.raises(BenchError, match="vvp exited"):
        logic_bench.run(binary, short, tmp_path)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "SOURCES", logic_bench.SOURCES + ["rtl/missing_decoder.sv"])
    with pytest.raises(BenchError, match="iverilog failed"):
        logic_bench.build(tmp_path)
