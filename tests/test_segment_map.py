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


def test_every_driver_loads_its_own_units_alone():
    netlist = make_array.netlist(make_array.read_map(ROOT / "array" / "segment_map.txt"))
    loads = collections.Counter(re.findall(r"^xu_\d+_\d+ OUTP OUTN SWP(\d+) SWN(\d+) VBN VBC VSS olistep_unit$", netlist, re.M))
    expected = {(driver, driver): 16 for driver in range(15)}
    expected.update({(15 + bit, 15 + bit): 1 << bit for bit in range(4)})
    assert {(int(p), int(n)): count for (p, n), count in loads.items()} == expected
    assert len(re.findall(r"^xu_.*\bSW[PN]\d+\b", netlist, re.M)) == 255


def test_output_dummies_hold_their_gates_at_vss():
    rows = make_array.read_map(ROOT / "array" / "segment_map.txt")
    units = re.findall(r"^xu_(\d+)_(\d+) (.+) VSS olistep_unit$", make_array.netlist(rows), re.M)
    assert len(units) == 18 * 18
    pins = collections.defaultdict(collections.Counter)
    for row, column, nets in units:
        token = rows[int(row)][int(column)]
        kind = "output dummy" if token == "DU" or token[0] == "P" else token if token == "RD" else "live"
        pins[kind][nets] += 1
    assert pins["output dummy"] == {"OUTP OUTN VSS VSS VSS VSS": 49}
    assert pins["RD"] == {"VSS VSS VSS VSS VSS VSS": 324 - 255 - 49}
    assert sum(pins["live"].values()) == 255
    # both outputs keep a drain of every live unit and every output dummy
    drains = sum(count for kind in pins.values() for nets, count in kind.items() if nets.startswith("OUTP OUTN "))
    assert drains == 304


@pytest.mark.parametrize("token, nets", [
    ("T00", ["OUTP", "OUTN", "SWP0", "SWN0", "VBN", "VBC"]),
    ("T14", ["OUTP", "OUTN", "SWP14", "SWN14", "VBN", "VBC"]),
    ("B0", ["OUTP", "OUTN", "SWP15", "SWN15", "VBN", "VBC"]),
    ("B3", ["OUTP", "OUTN", "SWP18", "SWN18", "VBN", "VBC"]),
    ("P0", ["OUTP", "OUTN", "VSS", "VSS", "VSS", "VSS"]),
    ("P3", ["OUTP", "OUTN", "VSS", "VSS", "VSS", "VSS"]),
    ("DU", ["OUTP", "OUTN", "VSS", "VSS", "VSS", "VSS"]),
    ("RD", ["VSS"] * 6),
])
def test_pins_of_each_token(token, nets):
    assert make_array.pins_of(token) == nets


@pytest.mark.parametrize("token", ["T15", "B4", "P4", "P", "D", "XX"])
def test_pins_of_an_unknown_token_fail(token):
    with pytest.raises(SystemExit):
        make_array.pins_of(token)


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


# CENTROIDS AND SOURCE DROP
vss_drop = load("vss_drop")
COMMITTED = ROOT / "array" / "segment_map.txt"
THERMOMETER = [f"T{segment:02d}" for segment in range(15)]
COARSE_OHM = 0.5  # ten times the strap resistance the mesh tests use, where a drop slip shows
STRAP_OHMS = (0.05, COARSE_OHM)


def uniform_mesh(path, ohms):
    lines = ["* uniform VSS mesh, one strap per pitch, every ring position one pitch from the port"]
    for row in range(18):
        for column in range(18):
            if column < 17:
                lines.append(f"Rh_{row}_{column} s_{row}_{column} s_{row}_{column + 1} {ohms}")
            if row < 17:
                lines.append(f"Rv_{row}_{column} s_{row}_{column} s_{row + 1}_{column} {ohms}")
            if row in (0, 17) or column in (0, 17):
                lines.append(f"Re_{row}_{column} s_{row}_{column} VSS {ohms}")
    path.write_text("\n".join(lines) + "\n")
    return vss_drop.read_grid(path)


@pytest.fixture(scope="module")
def meshes(tmp_path_factory):
    directory = tmp_path_factory.mktemp("mesh")
    return {ohms: uniform_mesh(directory / f"mesh_{ohms}.spice", ohms) for ohms in STRAP_OHMS}


@pytest.fixture
def committed():
    return make_array.read_map(COMMITTED)


def centroids(rows):
    sums = collections.defaultdict(lambda: [0.0, 0.0, 0])
    for row, tokens in enumerate(rows):
        for column, token in enumerate(tokens):
            sums[token][0] += column - 8.5
            sums[token][1] += 8.5 - row
            sums[token][2] += 1
    return {token: (x / count, y / count) for token, (x, y, count) in sums.items()}


def placement_faults(rows, resistors):
    faults = [f"{token} centroid at {centre}" for token, centre in centroids(rows).items()
              if token in THERMOMETER + ["B1", "B2", "B3"] and max(map(abs, centre)) > 1e-9]
    means, units = vss_drop.source_drops(rows, resistors)
    spread, low, high = vss_drop.widest(means)
    if spread > vss_drop.MEANS_LIMIT:
        faults.append(f"{high} mean {spread * 1e3:.3f} mV above {low}")
    if vss_drop.widest(units)[0] > vss_drop.UNITS_LIMIT:
        faults.append("unit sources spread")
    return faults


def mirrors(row, column):
    return {(row, column), (row, 17 - column), (17 - row, column), (17 - row, 17 - column)}


def driver_loads(rows):
    return collections.Counter(re.findall(r"^xu_\d+_\d+ OUTP OUTN SWP(\d+) ", make_array.netlist(rows), re.M))


def test_committed_map_has_its_centroids_at_the_centre(committed):
    tokens = THERMOMETER + ["B1", "B2", "B3"]
    found = centroids(committed)
    assert {token: found[token] for token in tokens} == {token: pytest.approx((0.0, 0.0), abs=1e-12) for token in tokens}


@pytest.mark.parametrize("ohms", STRAP_OHMS)
def test_committed_map_keeps_segment_means_together(committed, meshes, ohms):
    assert placement_faults(committed, meshes[ohms]) == []
    means, units = vss_drop.source_drops(committed, meshes[ohms])
    assert set(means) == set(THERMOMETER + [vss_drop.BINARY])
    assert len(units) == 255
    # the drop of a resistive mesh scales with the strap resistance
    reference, _ = vss_drop.source_drops(committed, meshes[0.05])
    assert all(means[group] == pytest.approx(reference[group] * ohms / 0.05) for group in means)


def test_swap_of_two_units_in_one_quadrant_fails(committed, meshes):
    swapped = [row[:] for row in committed]
    first = next((r, c) for r in range(1, 9) for c in range(9, 17) if committed[r][c] == "T00")
    second = next((r, c) for r in range(1, 9) for c in range(9, 17) if committed[r][c] == "T01")
    swapped[first[0]][first[1]], swapped[second[0]][second[1]] = "T01", "T00"

    # LVS sees the same loads on every driver
    assert driver_loads(swapped) == driver_loads(committed)
    faults = placement_faults(swapped, meshes[0.05])
    assert [fault.split()[0] for fault in faults] == ["T00", "T01"]

    # the currents do not move, so each mean shifts by exactly one sixteenth of the two sources' difference
    before, units = vss_drop.source_drops(committed, meshes[0.05])
    after, _ = vss_drop.source_drops(swapped, meshes[0.05])
    shift = (units["s_{}_{}".format(*second)] - units["s_{}_{}".format(*first)]) / 16
    assert after["T00"] - before["T00"] == pytest.approx(shift, abs=1e-15)
    assert after["T01"] - before["T01"] == pytest.approx(-shift, abs=1e-15)


def test_segment_drawn_to_the_centre_fails_on_its_drop(committed, meshes):
    # T00 takes the four mirrored groups of thermometer units nearest the centre, so every
    # centroid stays put and LVS sees nothing, but T00 sits deeper in the VSS bowl
    quadrant = [(r, c) for r in range(1, 9) for c in range(1, 9)]
    own = [position for position in quadrant if committed[position[0]][position[1]] == "T00"]
    nearest = sorted((position for position in quadrant if committed[position[0]][position[1]] in THERMOMETER[1:]),
                     key=lambda position: (position[0] - 8.5) ** 2 + (position[1] - 8.5) ** 2)[:4]
    moved = [row[:] for row in committed]
    for mine, theirs in zip(own, nearest):
        token = committed[theirs[0]][theirs[1]]
        for row, column in mirrors(*mine):
            moved[row][column] = token
        for row, column in mirrors(*theirs):
            assert committed[row][column] == token
            moved[row][column] = "T00"

    assert driver_loads(moved) == driver_loads(committed)
    assert centroids(moved)["T00"] == pytest.approx((0.0, 0.0), abs=1e-12)
    faults = placement_faults(moved, meshes[COARSE_OHM])
    assert len(faults) == 1 and faults[0].startswith("T00 mean")
