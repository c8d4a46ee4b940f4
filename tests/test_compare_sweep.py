import importlib.util
from pathlib import Path

import pytest

from olistep_measure import measure
from olistep_measure.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("compare_sweep", ROOT / "scripts" / "compare_sweep.py")
compare_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_sweep)

LSB = measure.SIDE_LSB_V


def ramp(bump_code=None, bump_lsb=0.0):
    outp = [1.2 - LSB * code + (bump_lsb * LSB if code == bump_code else 0.0) for code in range(256)]
    outn = [1.2 - LSB * (255 - code) for code in range(256)]
    return outp, outn


def write_run(folder, samples):
    for number, (outp, outn) in enumerate(samples, 1):
        path = folder / f"tt_sample_{number}"
        path.mkdir(parents=True)
        measure.write_levels(path / "levels.dat", outp, outn)
    return folder


def test_equal_runs_agree(tmp_path):
    write_run(tmp_path / "sweep", [ramp(), ramp(40, 0.2)])
    write_run(tmp_path / "cells", [ramp(), ramp(40, 0.2)])
    rows, worst = compare_sweep.compare(tmp_path / "sweep", tmp_path / "cells", "tt")
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert rows[1][1]["inl_se_lsb"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("first, second", [((40, 0.05), (40, 0.0)), ((40, 0.0), (40, 0.05))])
def test_difference_is_found_in_either_run(tmp_path, first, second):
    write_run(tmp_path / "sweep", [ramp(), ramp(*first)])
    write_run(tmp_path / "cells", [ramp(), ramp(*second)])
    _, worst = compare_sweep.compare(tmp_path / "sweep", tmp_path / "cells", "tt")
    # a 0.05 LSB bump moves the single-ended INL by 0.05 and the DNL of both of its steps
    assert worst == pytest.approx(0.05, abs=2e-3)


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path / "sweep", [ramp(), ramp()])
    write_run(tmp_path / "cells", [ramp()])
    with pytest.raises(MeasureError, match="different samples"):
        compare_sweep.compare(tmp_path / "sweep", tmp_path / "cells", "tt")


def test_no_samples_fails(tmp_path):
    (tmp_path / "sweep").mkdir()
    write_run(tmp_path / "cells", [ramp()])
    with pytest.raises(MeasureError, match="no tt samples"):
        compare_sweep.compare(tmp_path / "sweep", tmp_path / "cells", "tt")
