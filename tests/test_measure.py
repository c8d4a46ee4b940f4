import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from olistep_measure import codes, measure
from olistep_measure.measure import MeasureError


def write_table(path, x, columns):
    lines = []
    for k, value in enumerate(x):
        lines.append(" ".join(f"{value:.12e} {column[k]:.12e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def gates_for(code, vdda):
    states = measure.driver_states(code)
    return [vdda if on else 0.0 for on in states] + [0.0 if on else vdda for on in states]


def sweep_table(path, order, outp, outn, vdda=1.2, gate_fault=None, make_states=True):
    """A DC sweep table as the benches write it: the codes of an order, with or without a make state
    between two steps (the sweep deck visits them, the linearity deck steps whole codes)."""
    visited = codes.ORDERS[order]()
    gates = {code: gates_for(code, vdda) for code in visited}
    if gate_fault:
        code, line, value = gate_fault
        gates[code][line] = value
    x, rows = [], []
    for step, code in enumerate(visited):
        x.append(step)
        rows.append(code)
        if make_states and step < len(visited) - 1:
            # make states between two steps carry junk that must not count
            x.append(step + 0.5)
            rows.append(None)
    columns = []
    for line in range(40):
        values = []
        for code in rows:
            if code is None:
                values.append(5.0)
            elif line == 0:
                values.append(outp[code])
            elif line == 1:
                values.append(outn[code])
            else:
                values.append(gates[code][line - 2])
        columns.append(values)
    return write_table(path, x, columns)


class ModelDac:
    """Cell currents, output conductance and load of a DAC with a known answer at every code."""

    def __init__(self, vdda=1.2, load=25.0, unit=31.4e-6, rho=2e-6, errors=None, side_n_scale=1.0):
        self.vdda, self.load, self.rho = vdda, load, rho
        weights = [1, 2, 4, 8] + [16] * 15
        errors = errors or {}
        self.cells = [unit * (weight + errors.get(k, 0.0)) for k, weight in enumerate(weights)]
        self.side_n_scale = side_n_scale

    def on(self, code):
        states = measure.driver_states(code)
        return states[15:] + states[:15]

    def level(self, side, code):
        states = self.on(code)
        if side == "p":
            current, units = sum(c for c, s in zip(self.cells, states) if s), code
        else:
            current, units = self.side_n_scale * sum(c for c, s in zip(self.cells, states) if not s), 255 - code
        return self.vdda - self.load * current / (1 + self.rho * units)

    def levels(self):
        return [self.level("p", c) for c in range(256)], [self.level("n", c) for c in range(256)]

    def impedance(self, code):
        return self.load / (1 + self.rho * code), self.load / (1 + self.rho * (255 - code))

    def write_cell_run(self, folder, gate_fault=None, make_states=True):
        outp, outn = self.levels()
        sweep_table(folder / "linearity.dat", "cell", outp, outn, self.vdda, gate_fault, make_states)
        for code in (0, 255):
            zp, zn = self.impedance(code)
            write_table(folder / f"impedance_{code}.dat", [1e3], [[zp], [zn]])
        return folder


def exponential_step(start, low, high, tau, stop, step=5e-12):
    t, v = [], []
    time = 0.0
    while time <= stop:
        v.append(low if time < start else high + (low - high) * math.exp(-(time - start) / tau))
        t.append(time)
        time += step
    return t, v


# TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        measure.read_table(tmp_path / "absent.dat", ["a"])


@pytest.mark.parametrize("text, names, message", [
    ("0 1\n1 x\n", ["a"], "not a number"),
    ("0 1 0 2\n1 1\n", ["a", "b"], "columns"),
    ("0 nan\n", ["a"], "finite"),
    ("\n", ["a"], "empty"),
])
def test_garbled_table_fails(tmp_path, text, names, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, names)


def test_window_mean_of_a_ramp():
    assert measure.window_mean([0, 1, 2], [0, 1, 2], 0.5, 1.5) == pytest.approx(1.0)
    assert measure.window_mean([0, 1, 2], [0, 0, 4], 1.0, 2.0) == pytest.approx(2.0)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.window_mean([0, 1], [0, 1], 0.5, 2.0)


# LINEARITY

def test_ideal_ramp_has_no_error():
    inl, dnl = measure.endpoint_linearity([0.2 - 1e-3 * k for k in range(256)])
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


def test_one_wide_code_gives_its_dnl_and_inl():
    levels = [1e-3 * k for k in range(256)]
    levels = [level + (0.4e-3 if k >= 128 else 0) for k, level in enumerate(levels)]
    inl, dnl = measure.endpoint_linearity(levels)
    # the end-point line absorbs the step: LSB grows by 0.4/255
    lsb = 1e-3 + 0.4e-3 / 255
    assert dnl == pytest.approx((1.4e-3 / lsb) - 1, rel=1e-6)
    assert inl == pytest.approx(0.4e-3 / lsb * 127 / 255, rel=1e-6)


def test_bow_gives_known_inl_in_both_directions():
    bow = [1e-3 * k + 0.5e-3 * math.sin(math.pi * k / 255) for k in range(256)]
    inl_up, _ = measure.endpoint_linearity(bow)
    inl_down, _ = measure.endpoint_linearity([-level for level in bow])
    assert inl_up == pytest.approx(0.5, rel=1e-3)
    assert inl_down == pytest.approx(0.5, rel=1e-3)


def test_flat_sweep_fails():
    with pytest.raises(MeasureError):
        measure.endpoint_linearity([0.1] * 256)


def test_driver_states_follow_the_segment_map():
    assert measure.driver_states(0) == [False] * 19
    assert measure.driver_states(16) == [True] + [False] * 18
    assert measure.driver_states(255) == [True] * 19
    assert measure.driver_states(1) == [False] * 15 + [True, False, False, False]
    assert measure.driver_states(8) == [False] * 15 + [False, False, False, True]


def test_cell_levels_rebuild_every_code(tmp_path):
    dac = ModelDac(errors={7: 0.3, 2: -0.1})
    outp, outn = dac.levels()
    figures = measure.linearity(dac.write_cell_run(tmp_path), dac.vdda)
    built_p, built_n = measure.read_levels(tmp_path / "levels.dat")
    assert max(abs(a - b) for a, b in zip(built_p + built_n, outp + outn)) < 1e-9
    assert figures == pytest.approx({**measure.linearity_figures(outp, outn), "gate_error_mv": 0.0,
                                     "closure_lsb": 0.0}, abs=1e-6)


def test_whole_steps_read_like_steps_with_make_states(tmp_path):
    dac = ModelDac(errors={7: 0.3, 2: -0.1})
    (tmp_path / "half").mkdir()
    (tmp_path / "whole").mkdir()
    with_make = measure.linearity(dac.write_cell_run(tmp_path / "half"), dac.vdda)
    whole = measure.linearity(dac.write_cell_run(tmp_path / "whole", make_states=False), dac.vdda)
    assert whole == pytest.approx(with_make, abs=1e-12)
    assert whole["dnl_lsb"] > 0.1


def test_one_heavy_segment_gives_its_dnl(tmp_path):
    # thermometer segment 3 carries 16.4 units, so the step from code 63 to 64 is 1.4 units
    dac = ModelDac(rho=0.0, errors={4 + 3: 0.4})
    figures = measure.linearity(dac.write_cell_run(tmp_path), dac.vdda)
    assert figures["dnl_lsb"] == pytest.approx(1.4 * 255 / 255.4 - 1, abs=1e-4)
    assert figures["dnl_se_lsb"] == pytest.approx(figures["dnl_lsb"], abs=2e-3)


def test_output_conductance_bows_a_single_side(tmp_path):
    # the units' own conductance bends each side but not the difference
    dac = ModelDac(rho=2e-4)
    figures = measure.linearity(dac.write_cell_run(tmp_path), dac.vdda)
    outp, outn = dac.levels()
    assert figures["inl_se_lsb"] == pytest.approx(measure.linearity_figures(outp, outn)["inl_se_lsb"], rel=1e-6)
    assert figures["inl_se_lsb"] > 0.5
    assert figures["inl_lsb"] < 0.05
    # the same cells read without their conductance give a different single-ended INL
    flat = ModelDac(rho=0.0)
    assert measure.linearity_figures(*flat.levels())["inl_se_lsb"] < 1e-6


def test_worse_side_is_taken_in_both_orders(tmp_path):
    dac = ModelDac()
    base = measure.linearity(dac.write_cell_run(tmp_path), dac.vdda)["inl_se_lsb"]
    outp, outn = dac.levels()
    bump = [0.3 * measure.SIDE_LSB_V if code == 95 else 0.0 for code in range(256)]
    sweep_table(tmp_path / "linearity.dat", "cell", outp, [a + b for a, b in zip(outn, bump)])
    on_n = measure.linearity(tmp_path, dac.vdda)["inl_se_lsb"]
    sweep_table(tmp_path / "linearity.dat", "cell", [a + b for a, b in zip(outp, bump)], outn)
    on_p = measure.linearity(tmp_path, dac.vdda)["inl_se_lsb"]
    assert on_n == pytest.approx(on_p, rel=0.02)
    assert on_n > base + 0.2


def test_closure_reports_a_code_254_off_the_cell_sum(tmp_path):
    dac = ModelDac()
    outp, outn = dac.levels()
    outp[254] -= 0.25 * measure.SIDE_LSB_V
    sweep_table(tmp_path / "linearity.dat", "cell", outp, outn)
    dac.write_cell_run(tmp_path)
    sweep_table(tmp_path / "linearity.dat", "cell", outp, outn)
    assert measure.linearity(tmp_path, dac.vdda)["closure_lsb"] == pytest.approx(0.25, rel=1e-3)


def test_swapped_impedances_fail(tmp_path):
    dac = ModelDac()
    dac.write_cell_run(tmp_path)
    zero, full = (tmp_path / "impedance_0.dat").read_text(), (tmp_path / "impedance_255.dat").read_text()
    (tmp_path / "impedance_0.dat").write_text(full)
    (tmp_path / "impedance_255.dat").write_text(zero)
    with pytest.raises(MeasureError, match="rises"):
        measure.linearity(tmp_path, dac.vdda)


def test_missing_impedance_fails(tmp_path):
    dac = ModelDac()
    dac.write_cell_run(tmp_path)
    (tmp_path / "impedance_255.dat").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        measure.linearity(tmp_path, dac.vdda)


def test_sweep_in_gray_order_and_worse_side(tmp_path):
    vdda, lsb = 1.2, measure.SIDE_LSB_V
    outp = [vdda - lsb * k for k in range(256)]
    outn = [vdda - lsb * (255 - k) + (0.3 * lsb if k == 100 else 0) for k in range(256)]
    sweep_table(tmp_path / "sweep.dat", "gray", outp, outn)
    figures = measure.sweep(tmp_path, vdda)
    assert figures["inl_se_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["dnl_se_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.15, abs=1e-3)
    assert measure.read_levels(tmp_path / "levels.dat")[1] == pytest.approx(outn, abs=1e-9)
    outp = [level + (0.3 * lsb if k == 100 else 0) for k, level in enumerate(outp)]
    outn = [vdda - lsb * (255 - k) for k in range(256)]
    sweep_table(tmp_path / "sweep.dat", "gray", outp, outn)
    assert measure.sweep(tmp_path, vdda)["inl_se_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_sweep_in_the_wrong_order_fails(tmp_path):
    outp = [1.2 - 1e-3 * k for k in range(256)]
    outn = outp[::-1]
    sweep_table(tmp_path / "sweep.dat", "cell", outp, outn)
    with pytest.raises(MeasureError, match="gray order"):
        measure.sweep(tmp_path, 1.2)


def test_stray_switch_gate_fails_the_sweep(tmp_path):
    dac = ModelDac()
    dac.write_cell_run(tmp_path, gate_fault=(79, 3, 0.3))
    with pytest.raises(MeasureError, match="switch gate"):
        measure.linearity(tmp_path, dac.vdda)


def test_swapped_switch_gates_fail():
    gates = gates_for(200, 1.2)
    swapped = gates[19:] + gates[:19]
    assert measure.gate_error(200, gates[:19], gates[19:], 1.2) == 0
    assert measure.gate_error(200, swapped[:19], swapped[19:], 1.2) == pytest.approx(1.2)


def test_gate_within_tolerance_passes(tmp_path):
    dac = ModelDac()
    dac.write_cell_run(tmp_path, gate_fault=(79, 3, 1.16))
    assert measure.linearity(tmp_path, dac.vdda)["gate_error_mv"] == pytest.approx(40, rel=1e-6)


@pytest.mark.parametrize("text", ["0 1.1 1.2\n2 1.1 1.2\n", "0 1.1\n", "zero 1 2\n", "0 1.1 1.2\n"])
def test_garbled_levels_fail(tmp_path, text):
    path = tmp_path / "levels.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_levels(path)


def test_code_orders_move_one_driver_a_step():
    gray = codes.gray_codes()
    assert sorted(gray) == list(range(256))
    for before, after in zip(gray, gray[1:]):
        assert sum(a != b for a, b in zip(codes.driver_states(before), codes.driver_states(after))) == 1
    cell = codes.cell_codes()
    assert cell == [0, 1, 3, 7, 15] + [16 * t + 15 for t in range(1, 16)] + [254]
    for before, after in zip(cell, cell[1:]):
        assert sum(a != b for a, b in zip(codes.driver_states(before), codes.driver_states(after))) == 1


# SETTLING

def test_settling_time_of_an_exponential():
    tau, swing = 0.1e-9, 0.4
    t, v = exponential_step(1e-9, 0.2, -0.2, tau, 10e-9)
    band = 0.5 * swing / 255
    time, final = measure.settling_time(t, v, 1e-9, 9.99e-9, band)
    assert final == pytest.approx(-0.2, abs=1e-6)
    assert time == pytest.approx(tau * math.log(swing / band), rel=0.01)


def test_unsettled_signal_fails():
    t, v = exponential_step(1e-9, 0.2, -0.2, 5e-9, 10e-9)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settling_time(t, v, 1e-9, 9.99e-9, 1e-3)


def clock(t, vdda, period=2.5e-9, rise=1.25e-9):
    """Square wave with 20 ps edges, rising at rise + n period and falling half a period later."""
    values = []
    for time in t:
        phase = (time - rise) % period
        if phase < 20e-12:
            values.append(vdda * phase / 20e-12)
        elif phase < period / 2:
            values.append(vdda)
        elif phase < period / 2 + 20e-12:
            values.append(vdda * (1 - (phase - period / 2) / 20e-12))
        else:
            values.append(0.0)
    return values


def test_capture_edge_is_the_falling_one():
    t = [k * 5e-12 for k in range(2000)]
    clk = clock(t, 1.2)
    # rising at 1.25 ns, falling at 2.5 ns
    assert measure.capture_edge(t, clk, 1.0e-9, 1.2) == pytest.approx(2.51e-9, abs=2e-12)


def test_settling_bench_times_each_step_from_its_edge(tmp_path):
    vdda, tau = 1.2, 0.12e-9
    t = [k * 5e-12 for k in range(int(30e-9 / 5e-12) + 1)]
    clk = clock(t, vdda)
    rise_edge, fall_edge = 5.01e-9 + 0.0, 15.01e-9
    lag_rise, lag_fall = 0.6e-9, 0.8e-9  # unequal, so a swap of the two steps shows
    v = []
    for time in t:
        if time < rise_edge + lag_rise:
            v.append(0.2)
        elif time < fall_edge + lag_fall:
            v.append(-0.2 + 0.4 * math.exp(-(time - rise_edge - lag_rise) / tau))
        else:
            v.append(0.2 - 0.4 * math.exp(-(time - fall_edge - lag_fall) / tau))
    table = write_table(tmp_path / "s.dat", t, [v, clk])
    figures = measure.settling(table, vdda, 4.0e-9, 14.0e-9, 30e-9)
    expected = tau * math.log(0.4 / (0.5 * 0.4 / 255))
    assert figures["settle_rise_ns"] == pytest.approx((lag_rise + expected) * 1e9, rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx((lag_fall + expected) * 1e9, rel=0.01)
    assert figures["step_mv"] == pytest.approx(400, rel=1e-3)


def glitch_steps(rise, fall, stop=30e-9, step=5e-12, tau=0.12e-9, high=0.2):
    """vdiff of the settling bench: code 0 to 255 at 5 ns moves it from +high to -high, and back at 15 ns.
    Each step first makes a triangle of (start, width, peak) against its direction, then settles
    exponentially from the pre-step level; a peak of 0 leaves the triangle out."""
    t = [k * step for k in range(int(round(stop / step)) + 1)]
    v = []
    for time in t:
        if time < 15e-9:
            (start, width, peak), level, target = rise, high, -high
        else:
            (start, width, peak), level, target = fall, -high, high
        wrong = 1 if target < level else -1
        age = time - start
        if age < 0:
            value = level
        elif age < width:
            value = level + wrong * peak * (1 - abs(2 * age / width - 1))
        else:
            value = target + (level - target) * math.exp(-(age - width) / tau)
        v.append(value if time >= 5e-9 or age < 0 else high)
    return t, v


def test_glitch_peak_and_area_of_each_step(tmp_path):
    # unequal, so a swap of rise and fall, a factor of 2 or a turned sign shows
    rise, fall = (5.5e-9, 0.1e-9, 0.12), (15.6e-9, 0.2e-9, 0.08)
    t, v = glitch_steps(rise, fall)
    figures = measure.settling(write_table(tmp_path / "s.dat", t, [v, clock(t, 1.2)]), 1.2, 4.0e-9, 14.0e-9, 30e-9)
    assert figures["glitch_rise_mv"] == pytest.approx(120, rel=0.01)
    assert figures["glitch_fall_mv"] == pytest.approx(80, rel=0.01)
    assert figures["glitch_area_rise_pvs"] == pytest.approx(6.0, rel=0.01)
    assert figures["glitch_area_fall_pvs"] == pytest.approx(8.0, rel=0.01)


def test_positive_area_splits_segments_at_zero():
    # coarse samples that cross zero between points, and a window that cuts a segment
    t, v = [0.0, 1.0, 2.0, 3.0], [0.3, -0.1, 0.2, -0.2]
    assert measure.positive_area(t, v, 0.0, 3.0) == pytest.approx(0.3 * 0.75 / 2 + 0.2 * (2 / 3 + 0.5) / 2)
    assert measure.positive_area(t, v, 0.5, 1.0) == pytest.approx(0.1 * 0.25 / 2)


def test_glitch_worst_is_taken_in_both_orders(tmp_path):
    # the taller glitch is the narrower, so the worst peak and the worst area come from different steps
    tall, wide = (0.5e-9, 0.1e-9, 0.12), (0.6e-9, 0.2e-9, 0.08)
    for name, rise, fall in (("a", tall, wide), ("b", wide, tall)):
        t, v = glitch_steps((5e-9 + rise[0],) + rise[1:], (15e-9 + fall[0],) + fall[1:])
        figures = measure.settling_glitch(t, v, 5.0e-9, 15.0e-9, 30e-9)
        assert figures["glitch_mv"] == pytest.approx(120, rel=0.01)
        assert figures["glitch_area_pvs"] == pytest.approx(8.0, rel=0.01)
    assert figures["glitch_rise_mv"] == pytest.approx(80, rel=0.01)
    assert figures["glitch_area_fall_pvs"] == pytest.approx(6.0, rel=0.01)


def test_glitch_is_zero_without_wrong_way_motion():
    t, v = glitch_steps((5.5e-9, 0.1e-9, 0.0), (15.5e-9, 0.1e-9, 0.0))
    figures = measure.settling_glitch(t, v, 5.0e-9, 15.0e-9, 30e-9)
    assert figures == {name: pytest.approx(0.0, abs=1e-9) for name in figures}


def test_glitch_counts_only_up_to_the_crossing_back():
    # overshoot at the far level lies past the half-way point and is not a glitch
    t, v = glitch_steps((5.5e-9, 0.1e-9, 0.05), (15.5e-9, 0.1e-9, 0.0))
    v = [value - 0.03 * math.exp(-(time - 6.0e-9) / 0.3e-9) if 6.0e-9 <= time < 15e-9 else value
         for time, value in zip(t, v)]
    figures = measure.settling_glitch(t, v, 5.0e-9, 15.0e-9, 30e-9)
    assert figures["glitch_rise_mv"] == pytest.approx(50, rel=0.01)
    assert figures["glitch_area_rise_pvs"] == pytest.approx(2.5, rel=0.01)


def test_glitch_of_a_missing_step_fails():
    t, v = glitch_steps((5.5e-9, 0.1e-9, 0.05), (15.5e-9, 0.1e-9, 0.05))
    v = [-0.2 if time >= 15e-9 else value for time, value in zip(t, v)]
    with pytest.raises(MeasureError, match="step at 1.5e-08 s"):
        measure.settling_glitch(t, v, 5.0e-9, 15.0e-9, 30e-9)


def test_glitch_without_a_fall_edge_fails(tmp_path):
    t, v = glitch_steps((5.5e-9, 0.1e-9, 0.05), (15.5e-9, 0.1e-9, 0.05))
    clk = [value if time < 12e-9 else 1.2 for time, value in zip(t, clock(t, 1.2))]
    with pytest.raises(MeasureError, match="no falling CLK edge"):
        measure.settling(write_table(tmp_path / "s.dat", t, [v, clk]), 1.2, 4.0e-9, 14.0e-9, 30e-9)


def test_garbled_settling_table_fails(tmp_path):
    t, v = glitch_steps((5.5e-9, 0.1e-9, 0.05), (15.5e-9, 0.1e-9, 0.05))
    table = write_table(tmp_path / "s.dat", t, [v, clock(t, 1.2)])
    lines = table.read_text().splitlines()
    lines[1200] = lines[1200].replace("e-01", "e-0l", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.settling(table, 1.2, 4.0e-9, 14.0e-9, 30e-9)


def bias_table(path, kicks, stop=20e-9, base=0.42, dips=None, step=5e-12):
    """VBN with a triangular spike and an exponential tail after each (edge, lag, spike, tail, tau); 19 CS columns."""
    t = [k * step for k in range(int(stop / step) + 1)]
    vbn = []
    for time in t:
        value = base
        for edge, lag, spike, tail, tau in kicks:
            age = time - edge - lag
            if age >= 0:
                value += tail * math.exp(-age / tau) + spike * max(0.0, 1 - abs(age - 0.2e-9) / 0.2e-9)
        vbn.append(value)
    cs = [[0.65] * len(t) for _ in range(measure.DRIVERS)]
    for column, at, low in dips or []:
        cs[column] = [low if abs(time - at) < 50e-12 else 0.65 for time in t]
    return write_table(path, t, [vbn] + cs)


def expected_kick(lag, spike, tail, tau):
    return spike + tail * math.exp(-0.2e-9 / tau), abs(tail) * math.exp(-(2e-9 - lag) / tau)


def test_bias_kick_of_a_spike_and_tail(tmp_path):
    # the rise tail has died out by the fall edge, so each step's reference is its own baseline
    rise_edge, fall_edge = 5e-9, 16e-9
    rise, fall = (rise_edge, 0.3e-9, 2e-3, 0.3e-3, 1e-9), (fall_edge, 0.6e-9, 1e-3, 0.1e-3, 1e-9)
    table = bias_table(tmp_path / "b.dat", [rise, fall], stop=25e-9)
    figures = measure.settling_bias(table, rise_edge, fall_edge, 25e-9)
    rise_excursion, rise_error = expected_kick(*rise[1:])
    _, fall_error = expected_kick(*fall[1:])
    assert figures["vbn_excursion_mv"] == pytest.approx(rise_excursion * 1e3, rel=0.01)
    assert figures["vbn_error_rise_mv"] == pytest.approx(rise_error * 1e3, rel=0.01)
    assert figures["vbn_error_fall_mv"] == pytest.approx(fall_error * 1e3, rel=0.01)
    assert figures["vbn_error_mv"] == pytest.approx(rise_error * 1e3, rel=0.01)


def test_bias_kick_takes_the_worse_step_in_both_orders(tmp_path):
    rise_edge, fall_edge = 5e-9, 12e-9
    small, large = (0.5e-9, 1e-3, 0.1e-3, 1e-9), (0.2e-9, -2.5e-3, -0.4e-3, 1.5e-9)
    excursion, error = expected_kick(*large)
    for name, rise, fall in (("a", small, large), ("b", large, small)):
        table = bias_table(tmp_path / f"{name}.dat", [(rise_edge,) + rise, (fall_edge,) + fall])
        figures = measure.settling_bias(table, rise_edge, fall_edge, 20e-9)
        assert figures["vbn_excursion_mv"] == pytest.approx(abs(excursion) * 1e3, rel=0.01)
        assert figures["vbn_error_mv"] == pytest.approx(error * 1e3, rel=0.01)


def test_bias_error_is_the_largest_after_the_point(tmp_path):
    # a ringing tail through zero at exactly 2 ns must still count its later peak
    edge, tau, period = 5e-9, 2e-9, 1.6e-9
    t = [k * 5e-12 for k in range(int(12e-9 / 5e-12) + 1)]
    vbn = [0.42 + (1e-3 * math.sin(2 * math.pi * (time - edge - 2e-9) / period) * math.exp(-(time - edge) / tau)
                   if time > edge else 0.0) for time in t]
    cs = [[0.65] * len(t)] * measure.DRIVERS
    table = write_table(tmp_path / "r.dat", t, [vbn] + cs)
    figures = measure.settling_bias(table, edge, 8e-9, 12e-9)
    peak = 1e-3 * math.exp(-(2e-9 + period / 4) / tau)
    assert figures["vbn_error_rise_mv"] == pytest.approx(peak * 1e3, rel=0.05)


def test_cs_min_takes_the_lowest_unit_in_both_orders(tmp_path):
    rise_edge, fall_edge = 5e-9, 12e-9
    quiet = [(rise_edge, 0.3e-9, 0.0, 0.0, 1e-9)]
    first = measure.settling_bias(bias_table(tmp_path / "a.dat", quiet, dips=[(3, 5.5e-9, 0.41), (12, 12.5e-9, 0.33)]),
                                  rise_edge, fall_edge, 20e-9)
    second = measure.settling_bias(bias_table(tmp_path / "b.dat", quiet, dips=[(3, 12.5e-9, 0.33), (12, 5.5e-9, 0.41)]),
                                   rise_edge, fall_edge, 20e-9)
    assert first["cs_min_v"] == pytest.approx(0.33)
    assert second["cs_min_v"] == pytest.approx(0.33)


def test_bias_window_too_short_fails(tmp_path):
    table = bias_table(tmp_path / "s.dat", [(5e-9, 0.3e-9, 1e-3, 0.1e-3, 1e-9)])
    with pytest.raises(MeasureError, match="before the error is judged"):
        measure.settling_bias(table, 5e-9, 6.5e-9, 20e-9)


def test_settling_bench_without_bias_table_fails(tmp_path):
    t = [k * 5e-12 for k in range(int(20e-9 / 5e-12) + 1)]
    write_table(tmp_path / "settling.dat", t, [[0.2 if time < 6e-9 else -0.2 for time in t], clock(t, 1.2)])
    with pytest.raises(MeasureError, match="settling_bias.dat: no such table"):
        measure.settling_bench(tmp_path, 1.2, 4.0e-9, 11.0e-9, 20e-9)


def test_bias_table_with_a_missing_unit_fails(tmp_path):
    t = [k * 1e-10 for k in range(200)]
    table = write_table(tmp_path / "g.dat", t, [[0.42] * 200] + [[0.65] * 200] * (measure.DRIVERS - 1))
    with pytest.raises(MeasureError, match="columns"):
        measure.settling_bias(table, 5e-9, 12e-9, 19e-9)



def supply_table(path, dips, levels=(1.195, 1.193), stop=20e-9, step=5e-12):
    """VDDAG and VDDAGK, each at its level before the fall edge at 12 ns and the one before it until then,
    with a triangular dip of (start, depth) on top; each column has its own list of dips."""
    t = [k * step for k in range(int(round(stop / step)) + 1)]
    columns = []
    for column in dips:
        values = []
        for time in t:
            value = levels[0] if time < 10e-9 else levels[1]
            for start, depth in column:
                value -= depth * max(0.0, 1 - abs(time - start - 0.2e-9) / 0.2e-9)
            values.append(value)
        columns.append(values)
    return write_table(path, t, columns)


def test_supply_dip_of_each_rail(tmp_path):
    # the fall step's dip is read from its own, lower level; from the rise step's it would read 5 mV on VDDAGK
    dips = [[(6e-9, 4e-3), (13e-9, 2.5e-3)], [(6.5e-9, 1.5e-3), (12.5e-9, 3e-3)]]
    figures = measure.settling_supply(supply_table(tmp_path / "s.dat", dips), 5e-9, 12e-9, 20e-9)
    assert figures["vddag_dip_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vddagk_dip_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vddag_v"] == pytest.approx(1.193, abs=1e-6)


def test_supply_dip_takes_the_worse_step_in_both_orders(tmp_path):
    for name, rise, fall in (("a", 5e-3, 2e-3), ("b", 2e-3, 5e-3)):
        dips = [[(6e-9, rise), (13e-9, fall)], [(6e-9, fall), (13e-9, rise)]]
        table = supply_table(tmp_path / f"{name}.dat", dips, levels=(1.19, 1.19))
        figures = measure.settling_supply(table, 5e-9, 12e-9, 20e-9)
        assert figures["vddag_dip_mv"] == pytest.approx(5.0, rel=1e-3)
        assert figures["vddagk_dip_mv"] == pytest.approx(5.0, rel=1e-3)


def test_supply_level_is_the_lower_of_the_two_steps(tmp_path):
    for levels in ((1.195, 1.191), (1.191, 1.195)):
        table = supply_table(tmp_path / "s.dat", [[], []], levels=levels)
        assert measure.settling_supply(table, 5e-9, 12e-9, 20e-9)["vddag_v"] == pytest.approx(1.191, abs=1e-6)


def test_supply_dip_before_the_edge_does_not_count(tmp_path):
    # the retimer inputs change ahead of the capture edge; only what follows the edge is a dip
    dips = [[(3.5e-9, 6e-3), (6e-9, 1e-3)], [(6e-9, 1e-3)]]
    figures = measure.settling_supply(supply_table(tmp_path / "s.dat", dips, levels=(1.19, 1.19)), 5e-9, 12e-9, 20e-9)
    assert figures["vddag_dip_mv"] == pytest.approx(1.0, rel=1e-3)


def test_supply_without_a_dip_reads_zero(tmp_path):
    # a rail that only rises after the edge has no dip, not a negative one
    t = [k * 5e-12 for k in range(4001)]
    rising = [1.19 + (1e-3 if time > 5e-9 else 0.0) for time in t]
    figures = measure.settling_supply(write_table(tmp_path / "s.dat", t, [rising, rising]), 5e-9, 12e-9, 20e-9)
    assert figures["vddag_dip_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vddagk_dip_mv"] == pytest.approx(0.0, abs=1e-9)


def test_supply_at_zero_fails(tmp_path):
    table = supply_table(tmp_path / "s.dat", [[], []], levels=(0.0, 0.0))
    with pytest.raises(MeasureError, match="supply sits at"):
        measure.settling_supply(table, 5e-9, 12e-9, 20e-9)


def test_supply_table_with_one_rail_fails(tmp_path):
    table = supply_table(tmp_path / "s.dat", [[]])
    with pytest.raises(MeasureError, match="columns"):
        measure.settling_supply(table, 5e-9, 12e-9, 20e-9)


def test_settling_bench_reads_the_supplies(tmp_path):
    t, v = glitch_steps((5.5e-9, 0.1e-9, 0.05), (15.5e-9, 0.1e-9, 0.05))
    write_table(tmp_path / "settling.dat", t, [v, clock(t, 1.2)])
    bias_table(tmp_path / "settling_bias.dat", [(5e-9, 0.3e-9, 1e-3, 0.1e-3, 1e-9)], stop=30e-9)
    with pytest.raises(MeasureError, match="settling_supply.dat: no such table"):
        measure.settling_bench(tmp_path, 1.2, 4.0e-9, 14.0e-9, 30e-9)
    supply_table(tmp_path / "settling_supply.dat", [[(5.3e-9, 3e-3)], [(15.4e-9, 2e-3)]], stop=30e-9)
    with pytest.raises(MeasureError, match="settling_clock.dat: no such table"):
        measure.settling_bench(tmp_path, 1.2, 4.0e-9, 14.0e-9, 30e-9)
    write_table(tmp_path / "settling_clock.dat", t, list(clock_pair(t, {})))
    figures = measure.settling_bench(tmp_path, 1.2, 4.0e-9, 14.0e-9, 30e-9)
    assert figures["ck_delay_ps"] == pytest.approx(300, abs=5)
    assert figures["vddag_dip_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vddagk_dip_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["glitch_rise_mv"] == pytest.approx(50, rel=0.01)

def clock_pair(t, late, delay=300e-12, vdda=1.2):
    """CLK and an inverted CK that follows each falling CLK edge by delay, plus late[k] for edge k."""
    clk = clock(t, vdda)
    falls = [k * 2.5e-9 for k in range(int(t[-1] / 2.5e-9) + 1)]
    ck = []
    for time in t:
        level = vdda
        for k, fall in enumerate(falls):
            edge = fall + 10e-12 + delay + late.get(k, 0.0)
            rise_at = edge + 1.25e-9
            if edge <= time < rise_at:
                level = 0.0
        ck.append(vdda - level)
    return clk, ck


def test_clock_shift_of_known_delays_in_both_orders():
    t = [k * 2e-12 for k in range(int(15e-9 / 2e-12) + 1)]
    first = measure.clock_shift(t, *clock_pair(t, {1: 20e-12, 3: -30e-12}), 1.2)
    second = measure.clock_shift(t, *clock_pair(t, {1: -30e-12, 3: 20e-12}), 1.2)
    for figures in (first, second):
        assert figures["ck_delay_ps"] == pytest.approx(300, abs=2)
        assert figures["ck_shift_ps"] == pytest.approx(30, abs=2)


def test_clock_shift_of_a_steady_clock_is_zero():
    t = [k * 2e-12 for k in range(int(15e-9 / 2e-12) + 1)]
    assert measure.clock_shift(t, *clock_pair(t, {}), 1.2)["ck_shift_ps"] == pytest.approx(0, abs=1)


def test_clock_shift_without_a_ck_swing_fails():
    t = [k * 2e-12 for k in range(int(15e-9 / 2e-12) + 1)]
    clk, _ = clock_pair(t, {})
    with pytest.raises(MeasureError, match="swings less"):
        measure.clock_shift(t, clk, [0.01] * len(t), 1.2)


def test_clock_shift_with_a_missing_ck_edge_fails():
    t = [k * 2e-12 for k in range(int(15e-9 / 2e-12) + 1)]
    clk, ck = clock_pair(t, {})
    ck = [0.0 if 7.4e-9 < time < 10.2e-9 else level for time, level in zip(t, ck)]
    with pytest.raises(MeasureError, match="no CK edge"):
        measure.clock_shift(t, clk, ck, 1.2)


# WAKE-UP

def wake_table(path, tau_p, tau_n, stop=220e-9, vdda=1.2, release=20e-9, tail=None):
    t = [k * 50e-12 for k in range(int(stop / 50e-12) + 1)]
    pd = [vdda if time < release else 0.0 for time in t]
    outp, outn = [], []
    for time in t:
        age = max(0.0, time - release)
        outp.append(1.1 + 0.1 * (1 - math.exp(-age / tau_p)) if time >= release else 1.2)
        outn.append(1.1 + 0.1 * (1 - math.exp(-age / tau_n)) if time >= release else 1.2)
    if tail:
        outp = [level + tail * (time - release) for time, level in zip(t, outp)]
    return write_table(path, t, [outp, outn, pd])


def expected_wake(tau):
    return tau * math.log(0.1 / (0.5 * measure.SIDE_LSB_V))


def test_wake_takes_the_later_output_in_both_orders(tmp_path):
    slow, fast = 8e-9, 4e-9
    first = measure.wake(wake_table(tmp_path / "a.dat", slow, fast), 1.2, 220e-9)
    second = measure.wake(wake_table(tmp_path / "b.dat", fast, slow), 1.2, 220e-9)
    assert first["wake_ns"] == pytest.approx(expected_wake(slow) * 1e9, rel=0.02)
    assert second["wake_ns"] == pytest.approx(expected_wake(slow) * 1e9, rel=0.02)
    assert first["wake_n_ns"] == pytest.approx(expected_wake(fast) * 1e9, rel=0.02)


def test_wake_with_a_slow_tail_fails(tmp_path):
    # 0.2 LSB of drift over the last 50 ns hides behind an early final value
    drift = 0.2 * measure.SIDE_LSB_V / 50e-9
    table = wake_table(tmp_path / "tail.dat", 4e-9, 4e-9, tail=drift)
    with pytest.raises(MeasureError, match="drifts"):
        measure.wake(table, 1.2, 220e-9)


def test_wake_without_release_fails(tmp_path):
    t = [k * 1e-9 for k in range(200)]
    table = write_table(tmp_path / "n.dat", t, [[1.2] * 200, [1.2] * 200, [1.2] * 200])
    with pytest.raises(MeasureError, match="PD never falls"):
        measure.wake(table, 1.2, 199e-9)


# SUPPLY

def test_supply_current_of_a_known_draw(tmp_path):
    t = [k * 1e-9 for k in range(101)]
    current = [-2e-6 - (1e-6 if k % 2 else 0.0) for k in range(101)]
    table = write_table(tmp_path / "i.dat", t, [current])
    assert measure.supply_current(table, 10e-9, 90e-9) == pytest.approx(2.5e-6, rel=0.01)


def test_reversed_supply_current_fails(tmp_path):
    t = [k * 1e-9 for k in range(101)]
    table = write_table(tmp_path / "r.dat", t, [[3e-6] * 101])
    with pytest.raises(MeasureError, match="takes in"):
        measure.supply_current(table, 10e-9, 90e-9)


# POWER

def power_tables(folder, start_current=10e-3, running_current=13e-3):
    """The power deck's two tables: VDDA current, and the outputs of an ideal DAC playing the sine with a
    first-order response of 80 ps, 0.4 ns after each code's falling clock edge."""
    t = [k * 5e-12 for k in range(round(101e-9 / 5e-12) + 1)]
    current = [-(start_current if k <= 1000 else running_current) for k in range(len(t))]
    write_table(folder / "power.dat", t, [current])
    codes = measure.sine_pattern()
    outp, outn = [], []
    for time in t:
        level = float(codes[0])
        for n in range(1, len(codes)):
            age = time - (15e-9 + n * 2.5e-9 + 0.4e-9)
            if age > 0:
                level += (codes[n] - codes[n - 1]) * (1 - math.exp(-age / 80e-12))
        outp.append(1.0 - 0.2 * level / 255)
        outn.append(0.8 + 0.2 * level / 255)
    write_table(folder / "power_output.dat", t, [outp, outn])


def test_power_command_gives_power_start_current_and_spectrum(monkeypatch, tmp_path):
    power_tables(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures = measure.main(["power", "20e-9", "100e-9"])
    assert figures["pa_mw"] == pytest.approx(15.6, rel=1e-6)
    assert figures["start_ma"] == pytest.approx(10.0, rel=1e-6)
    assert figures["sfdr_dbc"] == pytest.approx(53.5, abs=0.1)
    assert figures["held_sfdr_dbc"] == pytest.approx(54.1, abs=0.05)
    assert figures["spur_bin"] == 9
    assert figures["error_dbc"] < -70
    assert figures["fit_delay_ps"] == pytest.approx(400, abs=5)


def test_power_command_without_the_output_table_fails(tmp_path):
    power_tables(tmp_path)
    (tmp_path / "power_output.dat").unlink()
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    run = subprocess.run([sys.executable, "-m", "olistep_measure.measure", "power", "20e-9", "100e-9"],
                         cwd=Path(__file__).resolve().parents[1], env=environment, capture_output=True, text=True)
    assert run.returncode == 1
    assert "measure error:" in run.stderr and "no such table" in run.stderr
    assert "Traceback" not in run.stderr


def test_power_command_reports_the_start_current_alone(monkeypatch, tmp_path):
    power_tables(tmp_path, start_current=14e-3, running_current=13e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures = measure.main(["power", "20e-9", "100e-9"])
    assert figures["start_ma"] == pytest.approx(14.0, rel=1e-6)
    assert figures["pa_mw"] == pytest.approx(15.6, rel=1e-6)


# FUNCTION

def function_table(path, errors=None, swing=0.4, lag=0.75e-9):
    codes = measure.function_pattern()
    hold = measure.HOLD_CYCLES * measure.CLOCK_PERIOD_S
    start = measure.FUNCTION_START_S
    stop = start + len(codes) * hold + measure.PIPELINE_S + hold + 1e-9
    t = [k * 20e-12 for k in range(int(stop / 20e-12) + 1)]
    v = []
    for time in t:
        index = math.floor((time - start - measure.PIPELINE_S - lag) / hold)
        code = codes[min(max(index, 0), len(codes) - 1)] if index >= 0 else 0
        level = swing / 2 - swing * code / 255
        if errors and index in errors:
            level += errors[index] * swing / 255
        v.append(level)
    return write_table(path, t, [v])


def test_function_of_an_ideal_dac(tmp_path):
    figures = measure.code_error(function_table(tmp_path / "f.dat"), measure.FUNCTION_START_S)
    assert figures["code_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["fs_swing_mv"] == pytest.approx(400, rel=1e-6)


def test_function_error_at_one_code(tmp_path):
    # pattern position 10 is code 31; 0.7 LSB off there
    figures = measure.code_error(function_table(tmp_path / "e.dat", errors={10: 0.7}), measure.FUNCTION_START_S)
    assert figures["code_error_lsb"] == pytest.approx(0.7, rel=1e-3)


def test_function_half_swing_shows(tmp_path):
    figures = measure.code_error(function_table(tmp_path / "h.dat", swing=0.2), measure.FUNCTION_START_S)
    assert figures["fs_swing_mv"] == pytest.approx(200, rel=1e-6)


def test_function_pattern_visits_every_boundary():
    codes = measure.function_pattern()
    for segment in range(1, 16):
        assert 16 * segment - 1 in codes and 16 * segment in codes
    assert {0, 255, 1, 2, 4, 8} <= set(codes)


# COMMAND LINE

def test_command_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.main(["linearity"])


def test_unknown_command_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="unknown"):
        measure.main(["nothing"])


def test_stimulus_holds_each_code(tmp_path):
    measure.write_stimulus(tmp_path)
    text = (tmp_path / "function_codes.inc").read_text()
    assert text.count("pwl(") == 8
    sine = measure.sine_pattern()
    assert min(sine) == 0 or min(sine) < 10
    assert max(sine) > 245


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time), level) for time, level in zip(words[::2], words[1::2])]


def test_function_code_edges_end_with_the_falling_clock_edge(tmp_path):
    measure.write_stimulus(tmp_path)
    text = (tmp_path / "function_codes.inc").read_text()
    codes = measure.function_pattern()
    for bit in range(8):
        points = pwl_points(text, f"vcode{bit}")
        assert len(points) == 2 * len(codes) - 1
        assert points[0] == (0.0, f"{{{codes[0] >> bit & 1}*vdd}}")
        for index in range(1, len(codes)):
            (before, old), (after, new) = points[2 * index - 1], points[2 * index]
            assert before == pytest.approx(index * 2.5e-9 - 50e-12, abs=1e-15)
            assert after == pytest.approx(index * 2.5e-9, abs=1e-15)
            assert old == f"{{{codes[index - 1] >> bit & 1}*vdd}}"
            assert new == f"{{{codes[index] >> bit & 1}*vdd}}"


def test_sine_codes_keep_their_start(tmp_path):
    measure.write_stimulus(tmp_path)
    points = pwl_points((tmp_path / "sine_codes.inc").read_text(), "vcode7")
    assert points[1][0] == pytest.approx(12.5e-9, abs=1e-15)
    assert points[2][0] == pytest.approx(12.55e-9, abs=1e-15)


def test_function_deck_starts_at_code_0_and_reaches_the_last_window():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "function.sp").read_text().lower()
    held = set(re.findall(r"v\(xdut\.xcore\.xretime(\d+)\.(mb|s)\)=0\b", deck))
    assert held == {(str(k), node) for k in range(19) for node in ("mb", "s")}
    stop = float(re.search(r"^tran\s+\S+\s+([\d.]+)n\s*$", deck, re.M).group(1)) * 1e-9
    hold = measure.HOLD_CYCLES * measure.CLOCK_PERIOD_S
    last = measure.FUNCTION_START_S + (len(measure.function_pattern()) - 1) * hold + measure.PIPELINE_S + hold
    assert last <= stop < last + hold


def test_settling_deck_starts_every_retimer_at_code_0():
    text = (Path(__file__).resolve().parents[1] / "benches" / "settling.sp").read_text().lower()
    held = set(re.findall(r"v\(xdut\.xretime(\d+)\.(mb|s)\)=0\b", text))
    assert held == {(str(k), node) for k in range(19) for node in ("mb", "s")}


# FULL SCALE AT DC

def full_scale_tables(folder, levels, vdda=1.2, gate_fault=None):
    """Operating-point tables of codes 0 and 255; levels maps a code to (OUTP, OUTN)."""
    for code in (0, 255):
        gates = gates_for(code, vdda)
        if gate_fault and gate_fault[0] == code:
            gates[gate_fault[1]] += gate_fault[2]
        outp, outn = levels[code]
        write_table(folder / f"full_scale_{code}.dat", [outp], [[outp], [outn]] + [[value] for value in gates])


def test_full_scale_dc_known_swing(tmp_path):
    full_scale_tables(tmp_path, {0: (1.2, 1.0), 255: (1.0, 1.2)})
    figures = measure.full_scale_dc(tmp_path, 1.2)
    assert figures["fs_swing_mv"] == pytest.approx(400.0, abs=1e-6)
    assert figures["gate_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_full_scale_dc_half_swing_shows(tmp_path):
    full_scale_tables(tmp_path, {0: (1.2, 1.1), 255: (1.1, 1.2)})
    assert measure.full_scale_dc(tmp_path, 1.2)["fs_swing_mv"] == pytest.approx(200.0, abs=1e-6)


def test_full_scale_dc_uneven_sides(tmp_path):
    full_scale_tables(tmp_path, {0: (1.19, 0.99), 255: (0.98, 1.2)})
    assert measure.full_scale_dc(tmp_path, 1.2)["fs_swing_mv"] == pytest.approx(420.0, abs=1e-6)


def test_full_scale_dc_swapped_outputs_fail(tmp_path):
    full_scale_tables(tmp_path, {0: (1.0, 1.2), 255: (1.2, 1.0)})
    with pytest.raises(MeasureError, match="does not fall"):
        measure.full_scale_dc(tmp_path, 1.2)


@pytest.mark.parametrize("larger, smaller", [((0, 3, 0.030), (255, 30, -0.012)), ((255, 30, -0.030), (0, 3, 0.012))])
def test_full_scale_dc_worst_gate_either_code(tmp_path, larger, smaller):
    levels = {0: (1.2, 1.0), 255: (1.0, 1.2)}
    for code in (0, 255):
        gates = gates_for(code, 1.2)
        for fault_code, line, offset in (larger, smaller):
            if fault_code == code:
                gates[line] += offset
        outp, outn = levels[code]
        write_table(tmp_path / f"full_scale_{code}.dat", [outp], [[outp], [outn]] + [[value] for value in gates])
    assert measure.full_scale_dc(tmp_path, 1.2)["gate_error_mv"] == pytest.approx(30.0, abs=1e-6)


def test_full_scale_dc_gate_judged_against_its_own_code(tmp_path):
    # the gates of code 0 under the outputs of code 255 sit a whole supply from their rails
    full_scale_tables(tmp_path, {0: (1.2, 1.0), 255: (1.0, 1.2)})
    write_table(tmp_path / "full_scale_255.dat", [1.0], [[1.0], [1.2]] + [[value] for value in gates_for(0, 1.2)])
    assert measure.full_scale_dc(tmp_path, 1.2)["gate_error_mv"] == pytest.approx(1200.0, abs=1e-6)


def test_full_scale_dc_missing_table_fails(tmp_path):
    full_scale_tables(tmp_path, {0: (1.2, 1.0), 255: (1.0, 1.2)})
    (tmp_path / "full_scale_255.dat").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        measure.full_scale_dc(tmp_path, 1.2)


def test_full_scale_dc_garbled_table_fails(tmp_path):
    full_scale_tables(tmp_path, {0: (1.2, 1.0), 255: (1.0, 1.2)})
    path = tmp_path / "full_scale_0.dat"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        measure.full_scale_dc(tmp_path, 1.2)


def test_full_scale_dc_needs_one_operating_point(tmp_path):
    full_scale_tables(tmp_path, {0: (1.2, 1.0), 255: (1.0, 1.2)})
    path = tmp_path / "full_scale_0.dat"
    path.write_text(path.read_text() * 2)
    with pytest.raises(MeasureError, match="one operating point"):
        measure.full_scale_dc(tmp_path, 1.2)


def test_full_scale_dc_command(monkeypatch, tmp_path):
    full_scale_tables(tmp_path, {0: (1.08, 0.88), 255: (0.88, 1.08)}, vdda=1.08)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    figures = measure.main(["full_scale_dc"])
    assert figures["fs_swing_mv"] == pytest.approx(400.0, abs=1e-6)


# GATED SUPPLY

def gated_wake_table(path, tau_gated, tau_clock, pulses, stop=170e-9, release=20e-9, low=0.2, high=1.19, sign=1):
    t = [k * 50e-12 for k in range(round(stop / 50e-12) + 1)]
    columns = [[], [], []]
    for time in t:
        age = max(0.0, time - release)
        columns[0].append(high - (high - low) * math.exp(-age / tau_gated))
        columns[1].append(high - (high - low) * math.exp(-age / tau_clock))
        drawn = 1e-3 + sum(height * math.exp(-((time - at) / 1e-9) ** 2) for at, height in pulses)
        columns[2].append(-sign * drawn)
    return write_table(path, t, columns)


def test_wake_supply_times_each_ramp_and_takes_the_higher_peak_in_both_orders(tmp_path):
    expected = {tau: tau * math.log((1.19 - 0.2) / 0.010) * 1e9 for tau in (3e-9, 1e-9)}
    first = measure.wake_supply(gated_wake_table(tmp_path / "a.dat", 3e-9, 1e-9, [(25e-9, 0.08), (60e-9, 0.02)]),
                                20e-9, 170e-9)
    second = measure.wake_supply(gated_wake_table(tmp_path / "b.dat", 1e-9, 3e-9, [(25e-9, 0.02), (60e-9, 0.08)]),
                                 20e-9, 170e-9)
    assert first["vddag_ready_ns"] == pytest.approx(expected[3e-9], rel=0.02)
    assert first["vddagk_ready_ns"] == pytest.approx(expected[1e-9], rel=0.02)
    assert second["vddag_ready_ns"] == pytest.approx(expected[1e-9], rel=0.02)
    assert second["vddagk_ready_ns"] == pytest.approx(expected[3e-9], rel=0.02)
    for figures in (first, second):
        assert figures["ipeak_ma"] == pytest.approx(81.0, rel=0.01)
        assert figures["vddag_pd_v"] == pytest.approx(0.2, abs=1e-6)
        assert figures["vddag_v"] == pytest.approx(1.19, abs=1e-4)


def test_wake_supply_with_a_reversed_current_fails(tmp_path):
    table = gated_wake_table(tmp_path / "r.dat", 3e-9, 1e-9, [(25e-9, 0.08)], sign=-1)
    with pytest.raises(MeasureError, match="never delivers"):
        measure.wake_supply(table, 20e-9, 170e-9)


def test_wake_supply_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        measure.wake_supply(tmp_path / "missing.dat", 20e-9, 170e-9)


def test_gated_levels_of_known_supplies(tmp_path):
    t = [k * 1e-9 for k in range(31)]
    gated = [0.30 if k % 2 else 0.34 for k in range(31)]
    table = write_table(tmp_path / "g.dat", t, [gated, [0.05] * 31])
    levels = measure.gated_levels(table, 10e-9, 20e-9)
    assert levels["vddag_v"] == pytest.approx(0.32, abs=1e-3)
    assert levels["vddagk_v"] == pytest.approx(0.05, abs=1e-9)


def test_gated_levels_of_a_short_row_fail(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 0.3 0\n1e-9 0.3\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.gated_levels(path, 0.0, 1e-9)
