import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import make_datasheet_plots as plots  # noqa: E402
from olistep_measure.measure import MeasureError  # noqa: E402


def write_posts(spec, settling, wake, pd_current):
    for bench, corners in (("settling", settling), ("wake", wake), ("pd_current", pd_current)):
        for corner, figures in corners.items():
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def settling_figures(scale):
    return {"glitch_rise_mv": 100 * scale, "glitch_fall_mv": 120 * scale, "glitch_area_rise_pvs": 9 * scale,
            "glitch_area_fall_pvs": 11 * scale, "vddag_v": 1.19}


WAKE = {"vddag_ready_ns": 57.1, "ipeak_ma": 66.6}
PD = {"ipd_ref_on_ua": 4.198, "vddag_v": 0.00026}


def cells_of(table, parameter):
    lines = table.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 6]]


def test_bench_figures_put_each_corner_in_its_column(tmp_path):
    write_posts(tmp_path, {"tt": settling_figures(1), "ss_cold": settling_figures(0.5), "ff_hot": settling_figures(2)},
                {corner: WAKE for corner in plots.CORNERS}, {"ff_hot": PD})
    table = plots.bench_figures(tmp_path, "run")
    assert cells_of(table, "Output glitch, wrong-way peak, rising step") == ["code 0 to 255", "100", "50", "200", "mV"]
    assert cells_of(table, "Output glitch area, falling step") == ["code 255 to 0", "11", "5.5", "22", "pV s"]
    assert cells_of(table, "VDDAG in power-down")[1:4] == ["", "", "0.00026"]


def test_a_garbled_post_line_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("glitch_rise_mv = 114.5\nglitch_fall_mv 120.3\n")
    with pytest.raises(MeasureError, match="not a figure"):
        plots.read_post(path)


def test_a_missing_figure_fails(tmp_path):
    figures = settling_figures(1)
    del figures["glitch_area_rise_pvs"]
    write_posts(tmp_path, {"tt": figures}, {"tt": WAKE}, {"ff_hot": PD})
    with pytest.raises(MeasureError, match="no glitch_area_rise_pvs"):
        plots.bench_figures(tmp_path, "run")


def test_a_bench_that_never_ran_fails(tmp_path):
    write_posts(tmp_path, {"tt": settling_figures(1)}, {}, {"ff_hot": PD})
    with pytest.raises(MeasureError, match="no run"):
        plots.bench_figures(tmp_path, "run")
