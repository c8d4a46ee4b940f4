import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ci_times", ROOT / "scripts" / "ci_times.py")
ci_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_times)


def make_run(folder, start, minutes, first="run.sp", last="run.log"):
    folder.mkdir(parents=True)
    deck, log = folder / first, folder / last
    deck.write_text("title\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (start + 60 * minutes, start + 60 * minutes))


def test_runs_are_grouped_and_summed(tmp_path):
    make_run(tmp_path / "olistep" / "spec" / "linearity" / "tt_sample_1", 1000, 3.0)
    make_run(tmp_path / "olistep" / "spec" / "linearity" / "tt_sample_2", 2000, 5.0)
    make_run(tmp_path / "olistep" / "spec" / "wake" / "ss_cold", 3000, 8.0)
    make_run(tmp_path / "olistep.sim.wake" / "spec" / "wake" / "tt", 3000, 99.0)
    groups = ci_times.collect(tmp_path)
    assert groups[("olistep", "spec/linearity", "tt")] == pytest.approx([3.0, 5.0])
    assert ("olistep.sim.wake", "spec/wake", "tt") not in groups
    text, total, longest = ci_times.table(groups)
    assert total == pytest.approx(16.0)
    assert longest == pytest.approx(8.0)
    assert "| olistep | spec/linearity | tt | 2 | 4.0, 5.0 | 8.0 |" in text


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no run folders"):
        ci_times.collect(tmp_path)


def test_command_runs_are_counted(tmp_path):
    make_run(tmp_path / "olistep" / "spec" / "wake" / "tt", 1000, 8.0)
    for sample, minutes in ((1, 4.0), (2, 6.0)):
        make_run(tmp_path / "olistep" / "spec" / "model" / f"tt_sample_{sample}", 1000, minutes,
                 first="command.log.cmd", last="command.log")
    groups = ci_times.collect(tmp_path)
    assert groups[("olistep", "spec/model", "tt")] == pytest.approx([4.0, 6.0])
    text, total, longest = ci_times.table(groups)
    assert total == pytest.approx(18.0)

