import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import drawing  # noqa: E402
import latchup  # noqa: E402
import wide_spacing  # noqa: E402

spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)


def counts(path):
    return {rule: len(places) for rule, places in check_rules.check(path, drawing.TOP).items()}


def run(path, top=drawing.TOP):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True)


# CASES
@pytest.mark.parametrize("name", sorted(latchup.CASES))
def test_latchup(name, tmp_path):
    draw, expected = latchup.CASES[name]
    found = counts(draw().save(tmp_path / f"{name}.gds"))
    assert found == {rule: expected if rule == "LU.b" else 0 for rule in check_rules.RULES}


@pytest.mark.parametrize("name", sorted(wide_spacing.CASES))
def test_wide_spacing(name, tmp_path):
    draw, expected = wide_spacing.CASES[name]
    found = counts(draw().save(tmp_path / f"{name}.gds"))
    assert found == {rule: expected.get(rule, 0) for rule in check_rules.RULES}


def test_place_of_a_gap(tmp_path):
    draw, _ = wide_spacing.CASES["M2.e_space_below"]
    [box] = check_rules.check(draw().save(tmp_path / "gap.gds"), drawing.TOP)["M2.e"]
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0.0, 0.0, 0.23, 2.0))


def test_part_beyond_reach_is_the_place(tmp_path):
    [box] = check_rules.check(latchup.strip_past_reach().save(tmp_path / "strip.gds"), drawing.TOP)["LU.b"]
    assert (box.left, box.right) == pytest.approx((21.0, 30.0), abs=0.002)


# COMMAND LINE
def test_clean_layout_passes(tmp_path):
    path = latchup.beside(19.0)().save(tmp_path / "clean.gds")
    result = run(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines] == check_rules.RULES
    assert all(line.split()[1:] == ["violations", "0"] for line in lines)


def test_violation_fails_and_names_its_rule(tmp_path):
    path = wide_spacing.CASES["TM2.bR_run_above"][0]().save(tmp_path / "wide.gds")
    result = run(path)
    assert result.returncode == 1
    line = next(line for line in result.stdout.splitlines() if line.startswith("TM2.bR"))
    assert re.fullmatch(r"TM2\.bR +violations 1 at \(0\.000,0\.000;4\.990,50\.010\)", line)


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds").returncode not in (0, 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert run(path).returncode not in (0, 1)


def test_empty_cell_fails(tmp_path):
    path = drawing.Drawing().save(tmp_path / "empty.gds")
    assert run(path).returncode not in (0, 1)


def test_unknown_cell_fails(tmp_path):
    path = latchup.beside(19.0)().save(tmp_path / "clean.gds")
    assert run(path, "olistep_array").returncode not in (0, 1)


# KIT VALUES
def kit_deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    deck = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    assert deck.is_dir(), f"{deck} is missing"
    return deck


def test_limits_match_the_kit():
    rules = json.loads((kit_deck() / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert check_rules.LATCHUP_REACH == rules["LU_b"]
    for rule, layer, width, run, space in check_rules.WIDE_SPACING:
        key = "TM2_bR" if rule == "TM2.bR" else ("M1_" if layer == "Metal1" else "Mn_") + rule[-1]
        assert (width, run, space) == (rules[f"{key}_w"], rules[f"{key}_cr"], rules[key]), rule


def test_layers_match_the_kit():
    text = (kit_deck() / "layers_def.drc").read_text()
    kit = {name: (int(layer), int(datatype))
           for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    ours = {"activ_drw": check_rules.ACTIV, "nsd_block": check_rules.NSD_BLOCK, "psd_drw": check_rules.PSD,
            "nwell_drw": check_rules.NWELL, "pwell_block": check_rules.PWELL_BLOCK, "digisub_drw": check_rules.DIGISUB}
    ours.update({name.lower() + "_drw": layer for name, layer in check_rules.METAL.items()})
    assert {name: kit[name] for name in ours} == ours
