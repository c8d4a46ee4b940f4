import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

ReportError = flow_figures.ReportError


def arrivals(values):
    return [f"output arrival {port} {value:.4f}" for port, value in zip(flow_figures.OUTPUTS, values)]


def report(setup="-0.2222", hold="0.2796", outputs=None):
    lines = ["OpenROAD 26Q2", f"worst slack max {setup}", f"worst slack min {hold}"]
    lines += arrivals(outputs if outputs is not None else [0.4] * 19)
    return "\n".join(lines) + "\n"


# TIMING
def test_known_slacks_keep_their_sign():
    timing = flow_figures.parse_timing(report(setup="-0.2222", hold="0.2796"))
    assert timing["setup"] == pytest.approx(-0.2222)
    assert timing["hold"] == pytest.approx(0.2796)


def test_setup_and_hold_are_not_swapped_when_min_comes_first():
    text = report(setup="0.1241", hold="0.0500")
    lines = text.splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    timing = flow_figures.parse_timing("\n".join(lines))
    assert timing["setup"] == pytest.approx(0.1241)
    assert timing["hold"] == pytest.approx(0.05)


@pytest.mark.parametrize("late", [0, 18])
def test_latest_output_is_picked_in_either_place(late):
    values = [0.30] * 19
    values[late] = 0.61
    values[9 if late == 0 else 0] = 0.45
    assert flow_figures.parse_timing(report(outputs=values))["output"] == pytest.approx(0.61)


def test_missing_output_fails():
    text = "\n".join(line for line in report().splitlines() if "BIN[3]" not in line)
    with pytest.raises(ReportError, match=r"BIN\[3\]"):
        flow_figures.parse_timing(text)


def test_unknown_output_fails():
    with pytest.raises(ReportError, match="unknown"):
        flow_figures.parse_timing(report() + "output arrival CLK 0.1000\n")


@pytest.mark.parametrize("line", ["worst slack max", "worst slack max -0.2 ns", "worst slack typ 0.1"])
def test_garbled_slack_line_fails(line):
    with pytest.raises(ReportError, match="unparsed"):
        flow_figures.parse_timing(report() + line + "\n")


@pytest.mark.parametrize("value", ["INF", "nan", "abc"])
def test_slack_that_is_no_finite_number_fails(value):
    with pytest.raises(ReportError):
        flow_figures.parse_timing(report(setup=value))


def test_missing_hold_slack_fails():
    text = "\n".join(line for line in report().splitlines() if "min" not in line)
    with pytest.raises(ReportError, match="hold"):
        flow_figures.parse_timing(text)


def test_repeated_slack_fails():
    with pytest.raises(ReportError, match="twice"):
        flow_figures.parse_timing(report() + "worst slack max 0.5\n")


def test_timer_error_fails():
    with pytest.raises(ReportError, match="timer error"):
        flow_figures.parse_timing("[ERROR STA-0001] cannot read file\n" + report())


def test_empty_report_fails():
    with pytest.raises(ReportError, match="missing"):
        flow_figures.parse_timing("")


# ROUTING
def test_known_violation_count():
    metrics = {"detailedroute__route__drc_errors__iter:0": 51, flow_figures.ROUTE_KEY: 3}
    assert flow_figures.parse_route(json.dumps(metrics)) == 3


def test_clean_route_reads_zero():
    assert flow_figures.parse_route(json.dumps({flow_figures.ROUTE_KEY: 0})) == 0


def test_route_metrics_without_the_count_fail():
    with pytest.raises(ReportError, match="no detailedroute"):
        flow_figures.parse_route(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))


@pytest.mark.parametrize("value", ["0", 1.5, True, -1, None])
def test_count_that_is_no_count_fails(value):
    with pytest.raises(ReportError, match="not a count"):
        flow_figures.parse_route(json.dumps({flow_figures.ROUTE_KEY: value}))


def test_garbled_route_metrics_fail():
    with pytest.raises(ReportError, match="not JSON"):
        flow_figures.parse_route('{"detailedroute__route__drc_errors": ')


# WHOLE SCRIPT
def test_missing_results_exit_non_zero(tmp_path, capsys):
    code = flow_figures.main(["--results", str(tmp_path / "none"), "--logs", str(tmp_path), "--out", str(tmp_path)])
    assert code == 1
    assert "missing" in capsys.readouterr().err
