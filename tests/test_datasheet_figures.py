import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import make_datasheet_plots as plots  # noqa: E402
from olistep_measure.measure import MeasureError  # noqa: E402


def power_figures(pa_mw):
    return {"pa_mw": pa_mw, "sfdr_dbc": 50.1, "held_sfdr_dbc": 54.1, "error_dbc": -50.3}


POWER = {"tt": power_figures(13.8), "ss_cold": power_figures(11.7), "ff_hot": power_figures(17.1)}


def write_posts(spec, settling, wake, pd_current, power=POWER):
    for bench, corners in (("settling", settling), ("wake", wake), ("pd_current", pd_current), ("power", power)):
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
    assert cells_of(table, "Analog supply power") == ["32-sample sine near fs/3", "13.8", "11.7", "17.1", "mW"]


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


def write_dynamic(folder, transistor_spur, model_spur):
    """A dynamic-bench folder whose records hold the tone at bin 11 and one spur each, (bin, dBc)."""
    folder.mkdir(parents=True, exist_ok=True)
    period = 80e-9

    def wave(t, spur):
        bin_, level = spur
        tone = 0.2 * np.sin(2 * np.pi * 11 * t / period)
        return tone + 0.2 * 10 ** (level / 20) * np.sin(2 * np.pi * bin_ * t / period + 0.3)

    t = np.arange(0, 101e-9 + 1e-15, 5e-12)
    v = wave(t - 20e-9, transistor_spur)
    rows = "".join(f" {x:.10e} {1.0 + y / 2:.10e} {x:.10e} {1.0 - y / 2:.10e}\n" for x, y in zip(t, v))
    (folder / "sine.dat").write_text(rows)
    tm = np.arange(8001) * 0.01  # ns, the model's 10 ps step over one period
    (folder / "sine_model_wave.txt").write_text(
        "".join(f"{135 + x:.3f} {y:.12e}\n" for x, y in zip(tm, wave(tm * 1e-9, model_spur))))


@pytest.mark.parametrize("transistor_spur, model_spur", [((5, -45.0), (3, -60.0)), ((3, -60.0), (5, -45.0))])
def test_dynamic_levels_read_each_record_and_its_spur(tmp_path, transistor_spur, model_spur):
    write_dynamic(tmp_path, transistor_spur, model_spur)
    transistors, modelled, tone = plots.dynamic_levels(tmp_path)
    assert tone == 11
    assert transistors[10] == pytest.approx(0.0) and modelled[10] == pytest.approx(0.0)
    assert transistors[transistor_spur[0] - 1] == pytest.approx(transistor_spur[1], abs=0.1)
    assert modelled[model_spur[0] - 1] == pytest.approx(model_spur[1], abs=0.1)
    assert max(np.delete(transistors, [10, transistor_spur[0] - 1])) < -80
    assert max(np.delete(modelled, [10, model_spur[0] - 1])) < -80


def test_dynamic_levels_fail_without_the_model_record(tmp_path):
    write_dynamic(tmp_path, (5, -45.0), (3, -60.0))
    (tmp_path / "sine_model_wave.txt").unlink()
    with pytest.raises(MeasureError, match="no such record"):
        plots.dynamic_levels(tmp_path)


def test_dynamic_levels_fail_on_a_short_model_record(tmp_path):
    write_dynamic(tmp_path, (5, -45.0), (3, -60.0))
    path = tmp_path / "sine_model_wave.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:4000]))
    with pytest.raises(MeasureError, match="expected 8001 points"):
        plots.dynamic_levels(tmp_path)
