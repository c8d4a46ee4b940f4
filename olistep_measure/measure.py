"""Figures of the Olistep benches, computed from the tables that the decks write with wrdata."""
import math
import os
import sys
from pathlib import Path

from olistep_measure import codes
from olistep_measure.codes import BINARY, CODES, DRIVERS, THERMOMETER

FULL_SCALE_A = 8.0e-3
SIDE_LOAD_OHM = 25.0  # 50 ohm on chip beside the 50 ohm bench termination
SIDE_LSB_V = FULL_SCALE_A * SIDE_LOAD_OHM / (CODES - 1)
LSB_UNITS = CODES - 1
SIDE_INDEX = {"p": 0, "n": 1}  # column of each side in a level pair
GATE_TOLERANCE_V = 0.050
CLOCK_PERIOD_S = 2.5e-9
HOLD_CYCLES = 1  # each code of the function pattern is held this many clock periods
FUNCTION_START_S = 0.0  # the function deck's operating point already holds the first code, 0
SINE_START_S = 10e-9  # reset is released and the clock runs before the first sine code
CODE_EDGE_S = 50e-12
PIPELINE_S = 2 * CLOCK_PERIOD_S  # D to the switches: two decoder stages, then the retimer half a cycle on
GATED_SUPPLY_BAND_V = 0.010  # VDDAG counts as up within 10 mV of its final level
BIAS_ERROR_AFTER_S = 2.0e-9  # VBN error judged from this long after a step's capture edge
START_WINDOW_S = 5e-9  # the power deck's first nanoseconds, whose current shows a latch left at mid-rail


class MeasureError(Exception):
    """A table that is missing, garbled or does not hold the answer asked of it."""


# TABLES

def read_table(path, names):
    """Columns of a wrdata file: (x, {name: values}); wrdata writes an x before every vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    x, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        x.append(values[0])
        for k, name in enumerate(names):
            columns[name].append(values[2 * k + 1])
    if not x:
        raise MeasureError(f"{path}: empty table")
    return x, columns


def crossings(t, v, level, falling):
    """Interpolated times at which v passes level in the given direction."""
    found = []
    for k in range(1, len(t)):
        before, after = v[k - 1] - level, v[k] - level
        if (falling and before > 0 >= after) or (not falling and before < 0 <= after):
            found.append(t[k - 1] + (t[k] - t[k - 1]) * before / (before - after))
    return found


def segments(t, v, start, stop):
    """The pieces of a piecewise-linear waveform inside [start, stop]: (left, right, value at left, value at
    right) for each sample interval that overlaps it, clipped to it."""
    for k in range(1, len(t)):
        left, right = max(t[k - 1], start), min(t[k], stop)
        if right <= left:
            continue
        slope = (v[k] - v[k - 1]) / (t[k] - t[k - 1])
        yield left, right, v[k - 1] + slope * (left - t[k - 1]), v[k - 1] + slope * (right - t[k - 1])


def window_mean(t, v, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    area = sum(0.5 * (value_left + value_right) * (right - left)
               for left, right, value_left, value_right in segments(t, v, start, stop))
    return area / (stop - start)


# LINEARITY

def endpoint_linearity(levels):
    """Largest |INL| and |DNL| in LSB of a code sweep, against the line through its end points."""
    if len(levels) < 3:
        raise MeasureError("a code sweep needs at least three codes")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise MeasureError("the end points are equal, so there is no LSB")
    inl = [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]
    dnl = [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, len(levels))]
    return max(map(abs, inl)), max(map(abs, dnl))


def driver_states(code):
    """Intended state of each of the 19 drivers for a code (thermometer first, then BIN0 to BIN3)."""
    try:
        return codes.driver_states(code)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def gate_error(code, swp, swn, vdda):
    """Largest distance of any switch gate from its intended rail at one code."""
    worst = 0.0
    for state, high, low in zip(driver_states(code), swp, swn):
        worst = max(worst, abs(high - (vdda if state else 0.0)), abs(low - (0.0 if state else vdda)))
    return worst


def gate_names():
    return [f"swp{k}" for k in range(DRIVERS)] + [f"swn{k}" for k in range(DRIVERS)]


def check_gates(visited, columns, vdda, where):
    """Fail when any switch gate sits more than 50 mV from its intended level."""
    worst, at = 0.0, None
    for index, code in enumerate(visited):
        swp = [columns[f"swp{k}"][index] for k in range(DRIVERS)]
        swn = [columns[f"swn{k}"][index] for k in range(DRIVERS)]
        error = gate_error(code, swp, swn, vdda)
        if error > worst:
            worst, at = error, code
    if worst > GATE_TOLERANCE_V:
        raise MeasureError(f"{where}: a switch gate sits {worst * 1e3:.1f} mV from its level at code {at}")
    return worst


def swept_levels(path, order, vdda):
    """Output levels of a DC sweep over a code order, by code, after the switch-gate check."""
    visited = codes.ORDERS[order]()
    x, everything = read_table(path, ["outp", "outn"] + gate_names())
    # half steps are the drivers' make states between two codes, and are not judged
    rows = [k for k, value in enumerate(x) if abs(value - round(value)) < 1e-6]
    if [round(x[k]) for k in rows] != list(range(len(visited))):
        raise MeasureError(f"{path}: the sweep must hold steps 0 to {len(visited) - 1} of the {order} order")
    columns = {name: [values[k] for k in rows] for name, values in everything.items()}
    gate = check_gates(visited, columns, vdda, path)
    levels = {code: (columns["outp"][k], columns["outn"][k]) for k, code in enumerate(visited)}
    return levels, gate


def linearity_figures(outp, outn):
    differential = [p - n for p, n in zip(outp, outn)]
    inl, dnl = endpoint_linearity(differential)
    inl_p, dnl_p = endpoint_linearity(outp)
    inl_n, dnl_n = endpoint_linearity(outn)
    return {"inl_lsb": inl, "dnl_lsb": dnl, "inl_se_lsb": max(inl_p, inl_n), "dnl_se_lsb": max(dnl_p, dnl_n)}


def impedances(path):
    """Small-signal impedance of OUTP and OUTN from one AC point (real part of OUTP, imaginary part of OUTN)."""
    _, columns = read_table(path, ["zp", "zn"])
    zp, zn = columns["zp"][0], columns["zn"][0]
    if zp <= 0 or zn <= 0:
        raise MeasureError(f"{path}: an output impedance is not positive ({zp:.4g}, {zn:.4g} ohm)")
    return zp, zn


def cell_drops(measured, impedance_zero, impedance_full, vdda):
    """Each side's rho, its free drop at code 0, and each cell's W in driver order (THERM0 to THERM14, BIN0
    to BIN3), from the cell codes and the impedances at codes 0 and 255.

    Each side's drop is u = W / (1 + rho n), where n units steer into it, rho is one unit's output conductance
    times the side's load, and W is the drop that the steered currents would give at zero output conductance.
    W adds up cell by cell, and each cell's W is the step that it adds to the cell code before it."""
    (zp_zero, zn_zero), (zp_full, zn_full) = impedance_zero, impedance_full
    rho = {"p": (zp_zero / zp_full - 1) / LSB_UNITS, "n": (zn_full / zn_zero - 1) / LSB_UNITS}
    if min(rho.values()) < 0:
        raise MeasureError("an output's impedance rises with the units steered into it")
    for code in codes.cell_codes():
        if code not in measured:
            raise MeasureError(f"cell code {code} is missing")

    def drop_free(side, code):
        return (vdda - measured[code][SIDE_INDEX[side]]) * (1 + rho[side] * side_units(side, code))

    zero, cells = {}, {}
    for side in "pn":
        zero[side] = drop_free(side, 0)
        cells[side] = [drop_free(side, 16 * level + 31) - drop_free(side, 16 * level + 15) for level in range(THERMOMETER)]
        cells[side] += [drop_free(side, (2 << bit) - 1) - drop_free(side, (1 << bit) - 1) for bit in range(BINARY)]
    return rho, zero, cells


def side_units(side, code):
    """Units steered into a side at a code."""
    return code if side == "p" else LSB_UNITS - code


def cell_levels(measured, impedance_zero, impedance_full, vdda):
    """Every code's output levels summed from the cells' W (cell_drops); code 254, summed and measured, gives
    the closure."""
    rho, zero, cells = cell_drops(measured, impedance_zero, impedance_full, vdda)
    levels = {"p": [], "n": []}
    for code in range(CODES):
        states = driver_states(code)
        for side in "pn":
            drop = zero[side] + sum(weight for weight, state in zip(cells[side], states) if state)
            levels[side].append(vdda - drop / (1 + rho[side] * side_units(side, code)))
    check = CODES - 2
    closure = max(abs(levels[side][check] - measured[check][SIDE_INDEX[side]]) for side in "pn")
    return levels["p"], levels["n"], closure / SIDE_LSB_V


def write_levels(path, outp, outn):
    lines = [f"{code} {p:.9e} {n:.9e}" for code, (p, n) in enumerate(zip(outp, outn))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_levels(path, order=None):
    """Both output levels of each code of a table, one line a code, in the order given (default 0 to 255)."""
    order = list(range(CODES)) if order is None else list(order)
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    outp, outn = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            code, p, n = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: expected a code and two levels") from None
        if len(words) != 3 or len(outp) >= len(order) or code != order[len(outp)]:
            raise MeasureError(f"{path}:{number}: the codes do not follow the expected order")
        if not (math.isfinite(p) and math.isfinite(n)):
            raise MeasureError(f"{path}:{number}: not a finite level")
        outp.append(p)
        outn.append(n)
    if len(outp) != len(order):
        raise MeasureError(f"{path}: {len(outp)} codes, expected {len(order)}")
    return outp, outn


def linearity(folder, vdda):
    """INL and DNL from the cell codes of the linearity bench; the 256 levels are kept in levels.dat."""
    measured, gate = swept_levels(folder / "linearity.dat", "cell", vdda)
    outp, outn, closure = cell_levels(measured, impedances(folder / "impedance_0.dat"),
                                      impedances(folder / "impedance_255.dat"), vdda)
    write_levels(folder / "levels.dat", outp, outn)
    return {**linearity_figures(outp, outn), "gate_error_mv": gate * 1e3, "closure_lsb": closure}


def sweep(folder, vdda):
    """INL and DNL of the full 256-code sweep; the levels are kept in levels.dat."""
    levels, gate = swept_levels(folder / "sweep.dat", "gray", vdda)
    outp = [levels[code][0] for code in range(CODES)]
    outn = [levels[code][1] for code in range(CODES)]
    write_levels(folder / "levels.dat", outp, outn)
    return {**linearity_figures(outp, outn), "gate_error_mv": gate * 1e3}


# SETTLING

def settling_time(t, v, start, stop, band):
    """Time from start to the last entry into final +- band, final being the mean of the last tenth of [start, stop]."""
    tail = start + 0.9 * (stop - start)
    final = window_mean(t, v, tail, stop)
    inside = [start <= time <= stop for time in t]
    points = [(time, value) for time, value, keep in zip(t, v, inside) if keep]
    if not points:
        raise MeasureError("no samples in the settling window")
    last_out = None
    for k, (time, value) in enumerate(points):
        if abs(value - final) > band:
            last_out = k
    if last_out is None:
        return 0.0, final
    if points[last_out][0] >= tail:
        raise MeasureError(f"the signal is still outside the band at {points[last_out][0]:.4g} s, in the final window")
    (t0, v0), (t1, v1) = points[last_out], points[last_out + 1]
    edge = final + band if v0 > final else final - band
    entry = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
    return entry - start, final


def capture_edge(t, clk, after, vdda):
    """The first falling 50 % crossing of CLK after a time: the retimers' capture edge."""
    edges = [time for time in crossings(t, clk, vdda / 2, falling=True) if time > after]
    if not edges:
        raise MeasureError(f"no falling CLK edge after {after:.4g} s")
    return edges[0]


def step_edges(t, clk, vdda, rise_at, fall_at, stop):
    """Capture edges of the two full-scale steps, whose retimer inputs change at rise_at and fall_at."""
    rise_edge = capture_edge(t, clk, rise_at, vdda)
    fall_edge = capture_edge(t, clk, fall_at, vdda)
    if not rise_at < rise_edge < fall_at < fall_edge < stop:
        raise MeasureError("the steps and their capture edges are out of order")
    return rise_edge, fall_edge


def settling(path, vdda, rise_at, fall_at, stop):
    """Full-scale steps: the retimer inputs rise at rise_at and fall at fall_at, each timed from its capture edge,
    with the wrong-way glitch of each."""
    t, columns = read_table(path, ["vdiff", "clk"])
    rise_edge, fall_edge = step_edges(t, columns["clk"], vdda, rise_at, fall_at, stop)
    return step_figures(t, columns["vdiff"], rise_edge, fall_edge, stop)


def step_figures(t, v, rise_edge, fall_edge, stop):
    figures = step_settling(t, v, rise_edge, fall_edge, stop)
    figures.update(settling_glitch(t, v, rise_edge, fall_edge, stop))
    return figures


def step_settling(t, v, rise_edge, fall_edge, stop):
    low = window_mean(t, v, rise_edge - 1e-9, rise_edge)
    high = window_mean(t, v, fall_edge - 1e-9, fall_edge)
    lsb = abs(high - low) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("the step has no swing")
    rise_time, _ = settling_time(t, v, rise_edge, fall_edge, 0.5 * lsb)
    fall_time, _ = settling_time(t, v, fall_edge, stop, 0.5 * lsb)
    return {"settle_rise_ns": rise_time * 1e9, "settle_fall_ns": fall_time * 1e9, "step_mv": abs(high - low) * 1e3}


def interpolate(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    for k in range(1, len(t)):
        if t[k] >= time:
            if t[k] == t[k - 1]:
                return v[k]
            return v[k - 1] + (v[k] - v[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1])
    return v[-1]


def bias_kick(t, v, edge, end, after=BIAS_ERROR_AFTER_S, before=1e-9):
    """Largest distance of a bias line from its mean over the nanosecond before edge: (from edge to end, from edge + after to end)."""
    if end <= edge + after:
        raise MeasureError(f"the step window ends {(end - edge) * 1e9:.3g} ns after its edge, before the error is judged")
    reference = window_mean(t, v, edge - before, edge)
    late = [abs(interpolate(t, v, edge + after) - reference)]
    excursion = late[0]
    for time, value in zip(t, v):
        if edge <= time <= end:
            excursion = max(excursion, abs(value - reference))
            if time >= edge + after:
                late.append(abs(value - reference))
    return excursion, max(late)


def settling_bias(path, rise_edge, fall_edge, stop):
    """VBN kick of both steps and the lowest common-source voltage of the probed units, from the steps' capture edges."""
    names = ["vbn"] + [f"cs{k}" for k in range(DRIVERS)]
    t, columns = read_table(path, names)
    rise_excursion, rise_error = bias_kick(t, columns["vbn"], rise_edge, fall_edge)
    fall_excursion, fall_error = bias_kick(t, columns["vbn"], fall_edge, stop)
    during = [k for k, time in enumerate(t) if rise_edge <= time <= stop]
    if not during:
        raise MeasureError(f"{path}: no samples during the steps")
    cs_min = min(columns[name][k] for name in names[1:] for k in during)
    return {"vbn_error_mv": max(rise_error, fall_error) * 1e3, "vbn_error_rise_mv": rise_error * 1e3,
            "vbn_error_fall_mv": fall_error * 1e3, "vbn_excursion_mv": max(rise_excursion, fall_excursion) * 1e3,
            "cs_min_v": cs_min}


def positive_area(t, v, start, stop):
    """Integral of max(v, 0) over [start, stop] of a piecewise-linear waveform, each zero crossing interpolated."""
    area = 0.0
    for left, right, value_left, value_right in segments(t, v, start, stop):
        if value_left >= 0 and value_right >= 0:
            area += 0.5 * (value_left + value_right) * (right - left)
        elif value_left > 0 or value_right > 0:
            high = max(value_left, value_right)
            area += 0.5 * high * (right - left) * high / abs(value_right - value_left)
    return area


def step_glitch(t, v, edge, end, direction, before=1e-9):
    """Wrong-way peak (V) and glitch area (V s) of one step whose capture edge is edge.

    The reference is the mean of v over the nanosecond before edge, and direction is +1 for a step
    that moves v up and -1 for one that moves it down. The wrong-way excursion is
    w(t) = -direction (v(t) - reference), positive while v stands beyond the pre-step level on the
    side away from the step. The window opens at edge and closes where v first crosses back through
    the reference after the wrong-way peak. The peak is the largest w in that window, and the area
    the integral of max(w, 0) over it. The peak is sought only up to the time at which v has covered
    half the step, so overshoot at the far level never counts. A step with no wrong-way motion gives
    (0, 0). A step that never covers half its swing before end is an error.
    """
    if direction not in (1, -1):
        raise MeasureError(f"step direction {direction!r} is neither +1 nor -1")
    reference = window_mean(t, v, edge - before, edge)
    final = window_mean(t, v, edge + 0.9 * (end - edge), end)
    half = 0.5 * direction * (final - reference)
    if half <= 0:
        raise MeasureError(f"the step at {edge:.4g} s does not move in its direction")
    wrong = [-direction * (value - reference) for value in v]
    first = next((k for k, time in enumerate(t) if time >= edge), None)
    if first is None:
        raise MeasureError(f"no samples after the edge at {edge:.4g} s")
    halfway = next((k for k in range(first, len(t)) if t[k] <= end and wrong[k] <= -half), None)
    if halfway is None:
        raise MeasureError(f"the step at {edge:.4g} s never covers half its swing before {end:.4g} s")
    peak_index = max(range(first, halfway + 1), key=lambda k: wrong[k])
    peak = wrong[peak_index]
    if peak <= 0:
        return 0.0, 0.0
    back = next(time for time in crossings(t[peak_index:halfway + 1], wrong[peak_index:halfway + 1], 0.0,
                                           falling=True))
    return peak, positive_area(t, wrong, edge, back)


def settling_glitch(t, v, rise_edge, fall_edge, stop):
    """Wrong-way peak and area of the step to full scale (rise) and back to zero (fall)."""
    low = window_mean(t, v, rise_edge - 1e-9, rise_edge)
    high = window_mean(t, v, fall_edge - 1e-9, fall_edge)
    if high == low:
        raise MeasureError("the step has no swing")
    direction = 1 if high > low else -1
    rise_peak, rise_area = step_glitch(t, v, rise_edge, fall_edge, direction)
    fall_peak, fall_area = step_glitch(t, v, fall_edge, stop, -direction)
    return {"glitch_rise_mv": rise_peak * 1e3, "glitch_fall_mv": fall_peak * 1e3,
            "glitch_area_rise_pvs": rise_area * 1e12, "glitch_area_fall_pvs": fall_area * 1e12,
            "glitch_mv": max(rise_peak, fall_peak) * 1e3, "glitch_area_pvs": max(rise_area, fall_area) * 1e12}


def supply_dip(t, v, edge, end, before=1e-9):
    """Settled level of a supply (its mean over the nanosecond before edge) and its largest drop below that
    level from edge to end, zero when it never falls below."""
    settled = window_mean(t, v, edge - before, edge)
    if settled <= 0:
        raise MeasureError(f"the supply sits at {settled:.4g} V before the edge at {edge:.4g} s")
    lowest = min([interpolate(t, v, edge), interpolate(t, v, end)]
                 + [value for time, value in zip(t, v) if edge <= time <= end])
    return settled, max(settled - lowest, 0.0)


def settling_supply(path, rise_edge, fall_edge, stop):
    """Worse dip of VDDAG and of VDDAGK over the two steps, each from its own pre-step level, and the lower
    pre-step level of VDDAG."""
    t, columns = read_table(path, ["vddag", "vddagk"])
    figures, levels = {}, {}
    for name in ("vddag", "vddagk"):
        rise_level, rise_dip = supply_dip(t, columns[name], rise_edge, fall_edge)
        fall_level, fall_dip = supply_dip(t, columns[name], fall_edge, stop)
        figures[f"{name}_dip_mv"] = max(rise_dip, fall_dip) * 1e3
        levels[name] = min(rise_level, fall_level)
    figures["vddag_v"] = levels["vddag"]
    return figures


def clock_shift(t, clk, ck, vdda):
    """Delay from each falling CLK edge to the CK edge that follows it, and the largest change of that delay
    from the first edge's, which the retimers see as data-dependent clock timing. CK is judged at the
    middle of its own swing, and every CK edge must have the same sense and come before the next CLK edge."""
    edges = crossings(t, clk, vdda / 2, falling=True)
    if len(edges) < 2:
        raise MeasureError("fewer than two falling CLK edges")
    middle = 0.5 * (max(ck) + min(ck))
    if max(ck) - min(ck) < vdda / 2:
        raise MeasureError("CK swings less than half the supply")
    ends = edges[1:] + [t[-1]]
    delays, senses = [], set()
    for edge, end in zip(edges, ends):
        following = [(time, False) for time in crossings(t, ck, middle, falling=False) if edge < time < end]
        following += [(time, True) for time in crossings(t, ck, middle, falling=True) if edge < time < end]
        if not following:
            if end == t[-1]:
                continue
            raise MeasureError(f"no CK edge between the CLK edges at {edge:.4g} and {end:.4g} s")
        time, falling = min(following)
        senses.add(falling)
        delays.append(time - edge)
    if len(senses) != 1 or len(delays) < 2:
        raise MeasureError("CK edges change sense or are too few to compare")
    shift = max(abs(delay - delays[0]) for delay in delays[1:])
    return {"ck_delay_ps": delays[0] * 1e12, "ck_shift_ps": shift * 1e12}


def settling_bench(folder, vdda, rise_at, fall_at, stop):
    t, columns = read_table(folder / "settling.dat", ["vdiff", "clk"])
    rise_edge, fall_edge = step_edges(t, columns["clk"], vdda, rise_at, fall_at, stop)
    figures = step_figures(t, columns["vdiff"], rise_edge, fall_edge, stop)
    figures.update(settling_bias(folder / "settling_bias.dat", rise_edge, fall_edge, stop))
    figures.update(settling_supply(folder / "settling_supply.dat", rise_edge, fall_edge, stop))
    t, columns = read_table(folder / "settling_clock.dat", ["clk", "ck"])
    figures.update(clock_shift(t, columns["clk"], columns["ck"], vdda))
    return figures


# WAKE-UP

def wake(path, vdda, stop, drift_window=50e-9, drift_limit_lsb=0.1):
    """Power-down released: time from the PD fall to the later output's last entry into 0.5 LSB of its final value."""
    t, columns = read_table(path, ["outp", "outn", "pd"])
    return wake_release(t, columns, vdda, stop, drift_window, drift_limit_lsb)[0]


def wake_release(t, columns, vdda, stop, drift_window=50e-9, drift_limit_lsb=0.1):
    """The wake figures of a table already read, and the time at which PD falls."""
    releases = crossings(t, columns["pd"], vdda / 2, falling=True)
    if not releases:
        raise MeasureError("PD never falls")
    release = releases[0]
    if stop - release < 2 * drift_window:
        raise MeasureError("the record after release is too short to judge the final value")
    times = []
    for side in ("outp", "outn"):
        v = columns[side]
        early = window_mean(t, v, stop - drift_window, stop - drift_window + 5e-9)
        late = window_mean(t, v, stop - 5e-9, stop)
        if abs(late - early) > drift_limit_lsb * SIDE_LSB_V:
            raise MeasureError(f"{side} still drifts {abs(late - early) / SIDE_LSB_V:.2f} LSB over the last "
                               f"{drift_window * 1e9:.0f} ns, so its final value is not reached")
        time, _ = settling_time(t, v, release, stop, 0.5 * SIDE_LSB_V)
        times.append(time)
    return {"wake_ns": max(times) * 1e9, "wake_p_ns": times[0] * 1e9, "wake_n_ns": times[1] * 1e9}, release


def wake_supply(path, release, stop, band=GATED_SUPPLY_BAND_V):
    """Gated supplies after release: each one's level just before release (in power-down), its final level, the
    time from release to its last entry into final +- band, and the peak current drawn from VDDA after release."""
    t, columns = read_table(path, ["vddag", "vddagk", "isupply"])
    if not t[0] + 5e-9 <= release < stop <= t[-1]:
        raise MeasureError(f"{path}: release at {release:.4g} s and stop at {stop:.4g} s do not fit the record")
    figures = {}
    for name in ("vddag", "vddagk"):
        time, final = settling_time(t, columns[name], release, stop, band)
        figures[f"{name}_pd_v"] = window_mean(t, columns[name], release - 5e-9, release)
        figures[f"{name}_v"] = final
        figures[f"{name}_ready_ns"] = time * 1e9
    drawn = [-current for time, current in zip(t, columns["isupply"]) if release <= time <= stop]
    if max(drawn) <= 0:
        raise MeasureError(f"{path}: VDDA never delivers current after release, so the table is garbled or reversed")
    figures["ipeak_ma"] = max(drawn) * 1e3
    return figures


def wake_bench(folder, vdda, stop):
    t, columns = read_table(folder / "wake.dat", ["outp", "outn", "pd"])
    figures, release = wake_release(t, columns, vdda, stop)
    figures.update(wake_supply(folder / "wake_supply.dat", release, stop))
    return figures


# SUPPLY

def gated_levels(path, start, stop):
    """Mean levels of VDDAG and VDDAGK over a window."""
    t, columns = read_table(path, ["vddag", "vddagk"])
    return {f"{name}_v": window_mean(t, columns[name], start, stop) for name in ("vddag", "vddagk")}


def supply_current(path, start, stop):
    """Mean current drawn from a supply source over a window (ngspice gives a sourcing supply a negative current)."""
    t, columns = read_table(path, ["isupply"])
    drawn = -window_mean(t, columns["isupply"], start, stop)
    if drawn < 0:
        raise MeasureError(f"{path}: the supply takes in {-drawn:.3g} A on average, so the table is garbled or reversed")
    return drawn


def power(folder, vdd, start, stop):
    """Analog supply power over [start, stop], the current drawn before the sine starts, and the spectrum
    figures of OUTP - OUTN over the same window."""
    from olistep_measure import spectrum

    figures = {"pa_mw": supply_current(folder / "power.dat", start, stop) * vdd * 1e3,
               "start_ma": supply_current(folder / "power.dat", 0.0, START_WINDOW_S) * 1e3}
    figures.update(spectrum.output_table(folder / "power_output.dat", start, stop))
    return figures


# FUNCTION

def function_pattern():
    """Codes of the function bench: both end points, every binary weight and both sides of every segment boundary."""
    codes = [0, 255, 1, 2, 4, 8]
    for segment in range(1, 16):
        codes += [16 * segment - 1, 16 * segment]
    return codes + [254, 0]


def sine_pattern(samples=32, cycles=11, length=40):
    """Codes of a coherent sine near one third of the sample rate, repeated to the given length."""
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * cycles * (n % samples) / samples)) for n in range(length)]


def code_error(path, start):
    """Worst error in LSB of the held levels of the function pattern, against its own end points."""
    t, columns = read_table(path, ["vdiff"])
    hold = HOLD_CYCLES * CLOCK_PERIOD_S
    levels = []
    for index, code in enumerate(function_pattern()):
        # the last period before the next code reaches the switches
        end = start + index * hold + PIPELINE_S + hold
        levels.append((code, window_mean(t, columns["vdiff"], end - 1.0e-9, end)))
    zero = [level for code, level in levels if code == 0]
    full = [level for code, level in levels if code == 255]
    base, top = sum(zero) / len(zero), sum(full) / len(full)
    lsb = (top - base) / 255
    if lsb == 0:
        raise MeasureError("code 0 and code 255 give the same output")
    worst = max(abs((level - base) / lsb - code) for code, level in levels)
    return {"code_error_lsb": worst, "fs_swing_mv": abs(top - base) * 1e3}


# STIMULUS

def bit_sources(name, codes, bits, start, hold, vdd, edge=CODE_EDGE_S):
    """PWL sources, one a bit, that present each code for one hold from start on."""
    lines = []
    for bit in range(bits):
        points = [(0.0, codes[0] >> bit & 1)]
        for index in range(1, len(codes)):
            change = start + index * hold
            points += [(change, codes[index - 1] >> bit & 1), (change + edge, codes[index] >> bit & 1)]
        text = " ".join(f"{time:.4e} {{{level}*{vdd}}}" for time, level in points)
        lines.append(f"v{name}{bit} {name}{bit}_src 0 pwl({text})")
    return lines


def write_stimulus(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    hold = HOLD_CYCLES * CLOCK_PERIOD_S
    # Each function code edge ends where the clock's falling edge ends, so the two share their
    # breakpoints and the transient restarts its step once a falling edge, not twice.
    function = bit_sources("code", function_pattern(), 8, FUNCTION_START_S - CODE_EDGE_S, hold, "vdd")
    (folder / "function_codes.inc").write_text("* generated by olistep_measure/measure.py stimulus\n" + "\n".join(function) + "\n")
    sine = bit_sources("code", sine_pattern(), 8, SINE_START_S, CLOCK_PERIOD_S, "vdd")
    (folder / "sine_codes.inc").write_text("* generated by olistep_measure/measure.py stimulus\n" + "\n".join(sine) + "\n")



# FULL SCALE AT DC

def full_scale_dc(folder, vdda):
    """Differential full-scale swing and the worst switch gate from operating points at codes 0 and 255."""
    names = ["outp", "outn"] + gate_names()
    differential, worst = {}, 0.0
    for code in (0, CODES - 1):
        path = Path(folder) / f"full_scale_{code}.dat"
        _, columns = read_table(path, names)
        if len(columns["outp"]) != 1:
            raise MeasureError(f"{path}: {len(columns['outp'])} rows, expected one operating point")
        swp = [columns[f"swp{k}"][0] for k in range(DRIVERS)]
        swn = [columns[f"swn{k}"][0] for k in range(DRIVERS)]
        worst = max(worst, gate_error(code, swp, swn, vdda))
        differential[code] = columns["outp"][0] - columns["outn"][0]
    # code 255 steers the full scale into OUTP, which therefore falls
    swing = differential[0] - differential[CODES - 1]
    if swing <= 0:
        raise MeasureError(f"OUTP does not fall against OUTN from code 0 to code 255 ({swing * 1e3:.1f} mV)")
    return {"fs_swing_mv": swing * 1e3, "gate_error_mv": worst * 1e3}


# COMMAND LINE

def environment_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(argv):
    if not argv:
        raise MeasureError("usage: measure.py linearity|sweep|rout|settling|wake|pd_current|power|function|full_scale_dc|stimulus ...")
    command, args = argv[0], argv[1:]
    if command == "stimulus":
        write_stimulus(args[0] if args else "build/stimulus")
        return {}
    folder = run_folder()
    vdd = environment_vdd()
    if command == "linearity":
        return linearity(folder, vdd)
    if command == "sweep":
        return sweep(folder, vdd)
    if command == "rout":
        names = gate_names()
        for table, code in (("rout_p.dat", 255), ("rout_n.dat", 0)):
            x, columns = read_table(folder / table, names)
            check_gates([code] * len(x), columns, vdd, table)
        return {}
    if command == "settling":
        rise_at, fall_at, stop = map(float, args)
        return settling_bench(folder, vdd, rise_at, fall_at, stop)
    if command == "wake":
        return wake_bench(folder, vdd, float(args[0]))
    if command == "pd_current":
        start, stop = map(float, args)
        figures = {"ipd_ua": supply_current(folder / "pd_off.dat", start, stop) * 1e6,
                   "ipd_ref_on_ua": supply_current(folder / "pd_on.dat", start, stop) * 1e6}
        figures.update(gated_levels(folder / "pd_gated.dat", start, stop))
        return figures
    if command == "power":
        return power(folder, vdd, *map(float, args))
    if command == "function":
        return code_error(folder / "function.dat", FUNCTION_START_S)
    if command == "full_scale_dc":
        return full_scale_dc(folder, vdd)
    raise MeasureError(f"unknown measurement {command!r}")


if __name__ == "__main__":
    # Run the imported module, not this __main__ copy, so that spectrum.py raises the same MeasureError
    # that is caught here.
    from olistep_measure import measure

    try:
        figures = measure.main(sys.argv[1:])
    except (measure.MeasureError, ValueError) as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
