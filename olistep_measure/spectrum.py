"""Spectrum of the power deck's sine: continuous output, held levels and the error record."""
import math

import numpy as np

from olistep_measure.measure import (CLOCK_PERIOD_S, PIPELINE_S, SINE_START_S, MeasureError, read_table,
                                     sine_pattern, window_mean)

SAMPLES = 32
CYCLES = 11
ZONE = SAMPLES // 2
HELD_WINDOW_S = 0.5e-9  # each held level is the mean over this long before its ending clock edge
WINDOW_TOLERANCE_S = 1e-12
FIRST_SWITCH_S = SINE_START_S + PIPELINE_S  # the first sine code reaches the switches on this falling edge
MAX_TABLE_STEP_S = CLOCK_PERIOD_S / 10
FINE_STEP_S = 2.5e-12
SERIES_LIMIT = 0.05  # below this |omega h| the segment weights come from their power series

# FIT OF THE SETTLED CODES
DELAY_RANGE_S = (0.0, 2.0e-9)
TAU_RANGE_S = (1e-12, 0.5e-9)
DELAY_GRID = 41
TAU_GRID = 13
REFINE_ROUNDS = 4
GOLDEN_STEPS = 30
GOLDEN = (math.sqrt(5) - 1) / 2


# BINS

def segment_weights(u):
    """Integrals over s in [0, 1] of (1 - s) e^(u s) and s e^(u s), for the two ends of a linear segment."""
    small = np.abs(u) < SERIES_LIMIT
    safe = np.where(small, 1.0, u)
    exp = np.exp(safe)
    first = (exp - 1 - safe) / safe ** 2
    second = (exp * (safe - 1) + 1) / safe ** 2
    # closed forms cancel badly for small u; the series terms are u^n / (n + 2)! and u^n / (n! (n + 2))
    series_first = np.zeros_like(u)
    series_second = np.zeros_like(u)
    power = np.ones_like(u)
    for n in range(8):
        series_first = series_first + power / math.factorial(n + 2)
        series_second = series_second + power / (math.factorial(n) * (n + 2))
        power = power * u
    return np.where(small, series_first, first), np.where(small, series_second, second)


def fourier_bins(t, v, start, period, count):
    """Fourier coefficients c[0..count] of v over [start, start + period], the waveform taken as linear between
    its points and integrated exactly: c_k = (1/period) integral of v(t) exp(-j 2 pi k (t - start) / period) dt."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("times and values differ in shape")
    if len(t) < 2:
        raise MeasureError(f"a table of {len(t)} points is too short for a spectrum")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the table holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the table's times do not increase")
    if not (period > 0 and count >= 0):
        raise MeasureError(f"a period of {period:.4g} s and {count} bins make no spectrum")
    stop = start + period
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    left = times[:-1] - start
    width = np.diff(times)

    # one bin at a time keeps the memory to one row of segments
    bins = np.empty(count + 1, dtype=complex)
    for k in range(count + 1):
        omega = 2 * np.pi * k / period
        first, second = segment_weights(-1j * omega * width)
        bins[k] = np.sum(np.exp(-1j * omega * left) * width * (values[:-1] * first + values[1:] * second)) / period
    return bins


def largest_spur(bins, tone):
    """Bin and magnitude of the largest bin other than DC and the tone."""
    magnitudes = np.abs(np.asarray(bins, dtype=complex))
    if not np.all(np.isfinite(magnitudes)):
        raise MeasureError("a bin is not finite")
    if len(magnitudes) < 3 or not 1 <= tone < len(magnitudes):
        raise MeasureError(f"tone bin {tone} does not fit {len(magnitudes)} bins with room for a spur")
    others = [k for k in range(1, len(magnitudes)) if k != tone]
    spur = max(others, key=lambda k: magnitudes[k])
    return spur, magnitudes[spur]


def sfdr_db(bins, tone):
    """20 log10 of the tone's bin against the largest other bin, DC excluded."""
    _, spur = largest_spur(bins, tone)
    level = abs(bins[tone])
    if level <= spur:
        raise MeasureError(f"the tone at bin {tone} is not the largest bin")
    if spur == 0:
        raise MeasureError("the record has no spur at all, so it is not an output")
    return 20 * math.log10(level / spur)


# RECORD

def record_periods(start, stop):
    """Whole periods of the sine in [start, stop]."""
    length = SAMPLES * CLOCK_PERIOD_S
    periods = round((stop - start) / length)
    if periods < 1 or abs(stop - start - periods * length) > WINDOW_TOLERANCE_S:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not a whole period of the sine "
                           f"({length * 1e9:.4g} ns)")
    return periods


def held_levels(t, v, start, count):
    """Mean of v over the last 0.5 ns before each falling clock edge that ends a sample, for count samples
    from start, which must be a falling edge."""
    edges = start / CLOCK_PERIOD_S
    if abs(edges - round(edges)) * CLOCK_PERIOD_S > WINDOW_TOLERANCE_S:
        raise MeasureError(f"the window starts at {start:.4g} s, not on a falling clock edge")
    ends = [start + (index + 1) * CLOCK_PERIOD_S for index in range(count)]
    t, v = list(t), list(v)
    return np.array([window_mean(t, v, end - HELD_WINDOW_S, end) for end in ends])


def held_bins(levels):
    """Bins 0 to half the record of a list of held levels, scaled as fourier_bins scales them."""
    levels = np.asarray(levels, dtype=float)
    return np.fft.fft(levels)[:len(levels) // 2 + 1] / len(levels)


# ERROR RECORD

def settled_codes(times, delay, tau, count):
    """First-order response to the sine codes as they reach the switches: code n is applied delay after the
    falling edge at FIRST_SWITCH_S + n T and approached with time constant tau, the first code taken as
    settled before its own edge."""
    stimulus = len(sine_pattern())
    if count > stimulus:
        raise MeasureError(f"the record needs {count} codes, and the deck presents {stimulus}")
    codes = np.array(sine_pattern(SAMPLES, CYCLES, count), dtype=float)
    edges = FIRST_SWITCH_S + delay + CLOCK_PERIOD_S * np.arange(count)
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("the record starts before the first sine code reaches the switches")

    decay = math.exp(-CLOCK_PERIOD_S / tau)
    reached = np.empty(count)
    reached[0] = codes[0]
    for n in range(1, count):
        reached[n] = codes[n - 1] + (reached[n - 1] - codes[n - 1]) * decay
    return codes[index] + (reached[index] - codes[index]) * np.exp(-(times - edges[index]) / tau)


def linear_fit(basis, values):
    """Gain, offset and squared residual of values against basis."""
    # plain sums, not np.dot: a BLAS thread pool costs more than these short vectors
    centred = basis - basis.mean()
    spread = np.sum(centred * centred)
    if spread == 0:
        raise MeasureError("the settled codes are flat")
    gain = np.sum(centred * (values - values.mean())) / spread
    offset = values.mean() - gain * basis.mean()
    residual = values - gain * basis - offset
    return gain, offset, np.sum(residual * residual)


def golden_search(cost, low, high):
    """Minimum of a one-dimensional cost over [low, high] in a fixed number of golden-section steps."""
    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    cost_c, cost_d = cost(c), cost(d)
    for _ in range(GOLDEN_STEPS):
        if cost_c < cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - GOLDEN * (b - a)
            cost_c = cost(c)
        else:
            a, c, cost_c = c, d, cost_d
            d = a + GOLDEN * (b - a)
            cost_d = cost(d)
    return (c, cost_c) if cost_c < cost_d else (d, cost_d)


def fit_settled(times, values, count):
    """Delay and time constant of the settled codes that fit values best, with their gain and offset.

    A grid over both finds the valley, then alternating golden-section searches on the delay and on the
    logarithm of tau refine it, each bracketed by one grid step either side."""
    def cost(delay, log_tau):
        return linear_fit(settled_codes(times, delay, math.exp(log_tau), count), values)[2]

    low_tau, high_tau = math.log(TAU_RANGE_S[0]), math.log(TAU_RANGE_S[1])
    delays = np.linspace(*DELAY_RANGE_S, DELAY_GRID)
    log_taus = np.linspace(low_tau, high_tau, TAU_GRID)
    _, delay, log_tau = min((cost(delay, log_tau), delay, log_tau) for delay in delays for log_tau in log_taus)

    delay_step, tau_step = delays[1] - delays[0], log_taus[1] - log_taus[0]
    for _ in range(REFINE_ROUNDS):
        delay, _ = golden_search(lambda trial: cost(trial, log_tau), max(delay - delay_step, DELAY_RANGE_S[0]),
                                 min(delay + delay_step, DELAY_RANGE_S[1]))
        log_tau, _ = golden_search(lambda trial: cost(delay, trial), max(log_tau - tau_step, low_tau),
                                   min(log_tau + tau_step, high_tau))

    # a fit that ends on a bound has not found the response, so the record is not judged
    if min(delay - DELAY_RANGE_S[0], DELAY_RANGE_S[1] - delay) < 0.01 * delay_step:
        raise MeasureError(f"the fitted delay of {delay * 1e12:.4g} ps sits on its bound")
    if min(log_tau - low_tau, high_tau - log_tau) < 0.01 * tau_step:
        raise MeasureError(f"the fitted time constant of {math.exp(log_tau) * 1e12:.4g} ps sits on its bound")
    tau = math.exp(log_tau)
    gain, offset, _ = linear_fit(settled_codes(times, delay, tau, count), values)
    return {"delay": delay, "tau": tau, "gain": gain, "offset": offset}


def error_record(t, v, start, stop):
    """Fourier bins of the output less the fitted settled codes, with the fit.

    The ideal is exponential, so both waveforms are taken on a uniform 2.5 ps grid (the output interpolated
    linearly between its points) and integrated there."""
    steps = int(round((stop - start) / FINE_STEP_S))
    times = np.linspace(start, stop, steps + 1)
    values = np.interp(times, t, v)
    count = int((stop - FIRST_SWITCH_S) / CLOCK_PERIOD_S) + 2
    fit = fit_settled(times, values, count)
    ideal = fit["gain"] * settled_codes(times, fit["delay"], fit["tau"], count) + fit["offset"]
    zone = ZONE * record_periods(start, stop)
    return fourier_bins(times, values - ideal, start, stop - start, zone), fit


# FIGURES

def check_table(t, start, stop):
    """A table coarser than a tenth of a clock period cannot resolve the code edges."""
    t = np.asarray(t, dtype=float)
    inside = t[(t >= start) & (t <= stop)]
    if len(inside) < 2 or np.max(np.diff(inside)) > MAX_TABLE_STEP_S:
        raise MeasureError(f"the table steps more than {MAX_TABLE_STEP_S * 1e12:.0f} ps inside the window")


def output_figures(t, v, start, stop):
    """SFDR of the continuous output and of its held levels, and the error record's largest first-zone bin
    with the fundamental's own bin left out, over the whole periods in [start, stop]."""
    periods = record_periods(start, stop)
    if start < FIRST_SWITCH_S + 2 * CLOCK_PERIOD_S:
        raise MeasureError(f"the window starts at {start:.4g} s, before the sine codes hold the switches")
    tone, zone = CYCLES * periods, ZONE * periods
    bins = fourier_bins(t, v, start, stop - start, zone)
    check_table(t, start, stop)
    spur_bin, _ = largest_spur(bins, tone)

    held = held_bins(held_levels(t, v, start, SAMPLES * periods))
    errors, fit = error_record(t, v, start, stop)
    error_bin, error = largest_spur(errors, tone)
    if error == 0:
        raise MeasureError("the error record is exactly zero, so the output is not a simulation")
    return {"sfdr_dbc": sfdr_db(bins, tone), "spur_bin": spur_bin, "held_sfdr_dbc": sfdr_db(held, tone),
            "error_dbc": 20 * math.log10(error / abs(bins[tone])), "error_bin": error_bin,
            "fit_delay_ps": fit["delay"] * 1e12, "fit_tau_ps": fit["tau"] * 1e12}


def output_table(path, start, stop):
    t, columns = read_table(path, ["outp", "outn"])
    v = [p - n for p, n in zip(columns["outp"], columns["outn"])]
    return output_figures(t, v, start, stop)
