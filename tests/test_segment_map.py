import collections
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


segment_map = load("make_segment_map")
make_array = load("make_array")


@pytest.fixture(scope="module")
def grid():
    return segment_map.build()


def inner_cells(grid):
    for row in range(16):
        for column in range(16):
            yield grid[row + 1][column + 1], column - 7.5, row - 7.5


def test_every_segment_has_its_units(grid):
    counts = collections.Counter(token for row in grid for token in row)
    for segment in range(15):
        assert counts[f"T{segment:02d}"] == 16
    assert [counts[f"B{bit}"] for bit in range(4)] == [1, 2, 4, 8]
    assert counts["DU"] == 1
    assert sum(counts[token] for token in ("RD", "P0", "P1", "P2", "P3")) == 68


def test_every_segment_is_centred_and_balanced(grid):
    moments = collections.defaultdict(lambda: [0.0] * 5)
    for token, x, y in inner_cells(grid):
        sums = moments[token]
        for k, value in enumerate((x, y, x * x, y * y, x * y)):
            sums[k] += value
    reference = moments["T00"]
    for segment in range(15):
        sums = moments[f"T{segment:02d}"]
        assert sums[0] == sums[1] == sums[4] == 0
        assert sums[2] == sums[3] == reference[2]
    # B3 carries half a thermometer segment's second moment
    assert moments["B3"][2] == pytest.approx(reference[2] / 2)


def test_every_driver_sees_sixteen_switch_pairs():
    netlist = make_array.netlist(make_array.read_map(ROOT / "array" / "segment_map.txt"))
    loads = collections.Counter(re.findall(r"^xu_\d+_\d+ OUTP OUTN SWP(\d+) ", netlist, re.M))
    assert {int(driver): count for driver, count in loads.items()} == {driver: 16 for driver in range(19)}


def test_active_units_carry_the_bias():
    netlist = make_array.netlist(make_array.read_map(ROOT / "array" / "segment_map.txt"))
    assert len(re.findall(r" VBN VBC VSS olistep_unit$", netlist, re.M)) == 255


def test_unknown_token_fails(tmp_path):
    rows = [["RD"] * 18 for _ in range(18)]
    rows[5][5] = "T15"
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(SystemExit):
        make_array.netlist(make_array.read_map(path))


def test_short_map_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("RD RD\n")
    with pytest.raises(SystemExit):
        make_array.read_map(path)
