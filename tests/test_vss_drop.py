import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "vss_drop.py"

spec = importlib.util.spec_from_file_location("vss_drop", SCRIPT)
vss_drop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vss_drop)

UNIT = 33.4e-6


def write_map(directory, units):
    rows = [["RD"] * 18 for _ in range(18)]
    for (row, column), token in units.items():
        rows[row][column] = token
    path = directory / "map.txt"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return path


def write_grid(directory, text):
    path = directory / "grid.spice"
    path.write_text(text)
    return path


def run(directory, units, grid, *options):
    command = [sys.executable, str(SCRIPT), str(write_grid(directory, grid)), "--map", str(write_map(directory, units))]
    return subprocess.run(command + list(options), capture_output=True, text=True)


def drops(directory, units, grid):
    rows = vss_drop.read_segment_map(write_map(directory, units))
    return vss_drop.source_drops(rows, vss_drop.read_grid(write_grid(directory, grid)))


def mean_of(output, group):
    return float(re.search(rf"^{group} +mean source (\S+) mV$", output, re.M).group(1))


def spread_of(output, label):
    return re.search(rf"^{label} differ by (\S+) mV \((\S+) above (\S+)\), limit \S+ mV, (\w+)$", output, re.M).groups()


# KNOWN ANSWERS
def test_two_resistors_in_series(tmp_path):
    result = run(tmp_path, {(1, 1): "T00"}, "* series\nR1 s_1_1 mid 10\nR2 mid VSS 20\n")
    assert result.returncode == 0, result.stderr
    assert mean_of(result.stdout, "T00") == pytest.approx(30 * UNIT * 1e3, abs=1e-4)


def test_unit_current_scales_the_drop(tmp_path):
    result = run(tmp_path, {(1, 1): "T00"}, "R1 s_1_1 mid 10\nR2 mid VSS 20\n", "--unit-current", "66.8")
    assert mean_of(result.stdout, "T00") == pytest.approx(60 * UNIT * 1e3, abs=1e-4)


# VSS - T00 - T01 - T00 - T01 - VSS, 1 ohm each: the outer sources sit at 2 I, the inner ones at 3 I
CHAIN = "R1 VSS s_1_1 1\nR2 s_1_1 s_1_2 1\nR3 s_1_2 s_1_3 1\nR4 s_1_3 s_1_4 1\nR5 s_1_4 VSS 1\n"


def test_symmetric_chain_gives_equal_means(tmp_path):
    means, units = drops(tmp_path, {(1, 1): "T00", (1, 2): "T01", (1, 3): "T00", (1, 4): "T01"}, CHAIN)
    assert means["T00"] == pytest.approx(2.5 * UNIT, rel=1e-12)
    assert means["T01"] == pytest.approx(2.5 * UNIT, rel=1e-12)
    assert units["s_1_1"] == pytest.approx(2 * UNIT, rel=1e-12)
    assert units["s_1_2"] == pytest.approx(3 * UNIT, rel=1e-12)


def test_asymmetric_chain_gives_unequal_means(tmp_path):
    # with 2 ohm at the far end, 7/3 of a unit current leaves through R1: sources at 7/3, 11/3, 4 and 10/3 I
    grid = CHAIN.replace("R5 s_1_4 VSS 1", "R5 s_1_4 VSS 2")
    means, units = drops(tmp_path, {(1, 1): "T00", (1, 2): "T01", (1, 3): "T00", (1, 4): "T01"}, grid)
    assert [units[f"s_1_{column}"] / UNIT for column in range(1, 5)] == pytest.approx([7 / 3, 11 / 3, 4, 10 / 3])
    assert means["T00"] == pytest.approx(19 / 6 * UNIT, rel=1e-12)
    assert means["T01"] == pytest.approx(21 / 6 * UNIT, rel=1e-12)


def test_binary_group_and_idle_cells(tmp_path):
    # B0 feeds VSS through the dummy unit's node, which must carry no current of its own
    units = {(1, 1): "B0", (1, 2): "B3", (2, 2): "DU", (1, 3): "T00", (0, 0): "P0"}
    grid = "R1 s_1_1 s_2_2 1\nR2 s_2_2 VSS 1\nR3 s_1_2 VSS 2\nR4 s_1_3 VSS 2\nR5 s_0_0 VSS 1\n"
    means, units = drops(tmp_path, units, grid)
    assert means == {"T00": pytest.approx(2 * UNIT), vss_drop.BINARY: pytest.approx(2 * UNIT)}
    assert sorted(units) == ["s_1_1", "s_1_2", "s_1_3"]


# LIMITS, in both orders
@pytest.mark.parametrize("low, high", [("T00", "T01"), ("T01", "T00")])
def test_segment_means_limit(tmp_path, low, high):
    units = {(1, 1): low, (1, 2): high}
    result = run(tmp_path, units, "R1 s_1_1 VSS 1\nR2 s_1_2 VSS 6\n")
    assert result.returncode == 1
    assert spread_of(result.stdout, "segment means") == ("0.1670", high, low, "missed")
    result = run(tmp_path, units, "R1 s_1_1 VSS 1\nR2 s_1_2 VSS 5\n")
    assert result.returncode == 0
    assert spread_of(result.stdout, "segment means") == ("0.1336", high, low, "met")


@pytest.mark.parametrize("low, high", [((1, 1), (1, 2)), ((1, 2), (1, 1))])
def test_unit_sources_limit(tmp_path, low, high):
    units = {(1, 1): "T03", (1, 2): "T03"}
    name = {position: f"s_{position[0]}_{position[1]}" for position in units}
    result = run(tmp_path, units, f"R1 {name[low]} VSS 10\nR2 {name[high]} VSS 160\n")
    assert result.returncode == 1
    assert spread_of(result.stdout, "unit sources") == ("5.0100", name[high], name[low], "missed")
    assert spread_of(result.stdout, "segment means")[3] == "met"
    result = run(tmp_path, units, f"R1 {name[low]} VSS 10\nR2 {name[high]} VSS 150\n")
    assert result.returncode == 0
    assert spread_of(result.stdout, "unit sources") == ("4.6760", name[high], name[low], "met")


# BROKEN INPUT
def test_missing_unit_node_fails(tmp_path):
    result = run(tmp_path, {(1, 1): "T00", (1, 2): "T01"}, "R1 s_1_1 VSS 1\n")
    assert result.returncode == 2
    assert "s_1_2" in result.stderr


def test_grid_without_port_fails(tmp_path):
    assert run(tmp_path, {(1, 1): "T00"}, "R1 s_1_1 mid 1\n").returncode == 2


def test_floating_island_fails(tmp_path):
    result = run(tmp_path, {(1, 1): "T00", (1, 2): "T01"}, "R1 s_1_1 VSS 1\nR2 s_1_2 island 1\n")
    assert result.returncode == 2
    assert "not connected" in result.stderr


@pytest.mark.parametrize("line", ["R1 s_1_1 VSS", "R1 s_1_1 VSS ten", "R1 s_1_1 VSS 1k", "R1 s_1_1 VSS -1",
                                  "R1 s_1_1 VSS 0", "R1 s_1_1 VSS nan", "C1 s_1_1 VSS 1", "R s_1_1 VSS 1",
                                  "R1 s_1_1 s_1_1 1", "R1 s_1_1 VSS 1 2", "R9 s_1_1 VSS 1"])
def test_garbled_line_fails(tmp_path, line):
    assert run(tmp_path, {(1, 1): "T00"}, f"R9 s_1_1 VSS 2\n{line}\n").returncode == 2


def test_empty_grid_fails(tmp_path):
    assert run(tmp_path, {(1, 1): "T00"}, "* nothing\n").returncode == 2


def test_missing_grid_fails(tmp_path):
    command = [sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "--map", str(write_map(tmp_path, {(1, 1): "T00"}))]
    assert subprocess.run(command, capture_output=True).returncode == 2


def test_missing_map_fails(tmp_path):
    command = [sys.executable, str(SCRIPT), str(write_grid(tmp_path, "R1 s_1_1 VSS 1\n")), "--map", str(tmp_path / "none")]
    assert subprocess.run(command, capture_output=True).returncode == 2


def test_unknown_token_fails(tmp_path):
    assert run(tmp_path, {(1, 1): "T1"}, "R1 s_1_1 VSS 1\n").returncode == 2


def test_map_without_active_units_fails(tmp_path):
    assert run(tmp_path, {}, "R1 s_1_1 VSS 1\n").returncode == 2
