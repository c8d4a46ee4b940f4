import math

import numpy as np
import pytest

from olistep_measure import measure, spectrum
from olistep_measure.measure import MeasureError

START, STOP = 20e-9, 100e-9
PERIOD = STOP - START
CLOCK = 2.5e-9
DELAY, TAU = 0.35e-9, 60e-12
SWING = 0.4  # OUTP - OUTN from code 0 to code 255; code 255 pulls OUTP down


def deck_codes(length=40):
    return np.array([round(127.5 + 127.5 * math.sin(2 * math.pi * 11 * (n % 32) / 32)) for n in range(length)],
                    dtype=float)


def settled_output(times):
    """OUTP - OUTN of an ideal 8-bit DAC: code n reaches the switches on the falling edge at 15 ns + n 2.5 ns,
    and the output moves DELAY later with a first-order response."""
    codes = deck_codes()
    level = np.full_like(times, codes[0])
    for n in range(1, len(codes)):
        edge = 15e-9 + n * CLOCK + DELAY
        after = times > edge
        level[after] += (codes[n] - codes[n - 1]) * -np.expm1(-(times[after] - edge) / TAU)
    return SWING / 2 - SWING * level / 255


def simulator_times():
    """Uneven steps of 1 to 3 ps over the deck's 101 ns."""
    steps = np.random.default_rng(7).uniform(1e-12, 3e-12, 70000)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < 101e-9], 101e-9)


@pytest.fixture(scope="module")
def ideal():
    times = simulator_times()
    return times, settled_output(times)


def tone(times, bin_, level, phase):
    return 2 * level * np.cos(2 * np.pi * bin_ * (times - START) / PERIOD + phase)


def db(ratio):
    return 20 * math.log10(ratio)


# BINS

def test_ramp_bins_are_exact():
    # a straight line is its own piecewise-linear waveform, so three points give exact bins
    t = [0.0, 37e-9, 150e-9]
    v = [3.0 + 2e7 * time for time in t]
    start = 13e-9
    bins = spectrum.fourier_bins(t, v, start, PERIOD, 5)
    assert bins[0] == pytest.approx(3.0 + 2e7 * start + 2e7 * PERIOD / 2, rel=1e-12)
    for k in range(1, 6):
        assert bins[k].real == pytest.approx(0.0, abs=1e-12)
        assert bins[k].imag == pytest.approx(2e7 * PERIOD / (2 * math.pi * k), rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, 1.0, -2.0])
def test_cosine_gives_half_its_amplitude_at_its_phase(phase):
    t = np.linspace(START - 1e-9, STOP + 1e-9, 20001)
    v = 0.7 + 0.3 * np.cos(2 * np.pi * 11 * (t - START) / PERIOD + phase)
    bins = spectrum.fourier_bins(t, v, START, PERIOD, 16)
    assert bins[11] == pytest.approx(0.15 * complex(math.cos(phase), math.sin(phase)), abs=1e-6)
    assert bins[0].real == pytest.approx(0.7, abs=1e-9)
    assert max(abs(bins[k]) for k in range(1, 17) if k != 11) < 1e-6


def test_sine_bin_is_negative_imaginary():
    t = np.linspace(START, STOP, 8001)
    bins = spectrum.fourier_bins(t, np.sin(2 * np.pi * 3 * (t - START) / PERIOD), START, PERIOD, 4)
    assert bins[3] == pytest.approx(-0.5j, abs=1e-6)


@pytest.mark.parametrize("t, v", [
    ([0.0], [1.0]),
    ([0.0, 50e-9, 120e-9], [1.0, float("nan"), 1.0]),
    ([0.0, 50e-9, 120e-9], [1.0, float("inf"), 1.0]),
    ([0.0, 60e-9, 50e-9, 120e-9], [1.0, 2.0, 3.0, 4.0]),
    ([0.0, 50e-9, 50e-9, 120e-9], [1.0, 2.0, 3.0, 4.0]),
    ([0.0, 50e-9, 90e-9], [1.0, 2.0, 3.0]),
    ([25e-9, 50e-9, 120e-9], [1.0, 2.0, 3.0]),
    ([0.0, 50e-9, 120e-9], [1.0, 2.0]),
])
def test_bad_table_fails(t, v):
    with pytest.raises(MeasureError):
        spectrum.fourier_bins(t, v, START, PERIOD, 16)


def test_held_bins_scale_like_fourier_bins():
    levels = [0.2 * math.cos(2 * math.pi * 11 * m / 32 + 0.5) for m in range(32)]
    bins = spectrum.held_bins(levels)
    assert len(bins) == 17
    assert bins[11] == pytest.approx(0.1 * complex(math.cos(0.5), math.sin(0.5)), abs=1e-12)


# SFDR

@pytest.mark.parametrize("first, second, worst", [(0.01, 0.001, 2), (0.001, 0.01, 7)])
def test_sfdr_takes_the_larger_spur_in_both_orders(first, second, worst):
    bins = np.zeros(17, dtype=complex)
    bins[0], bins[5], bins[2], bins[7] = 50.0, 1.0j, first, -second
    assert spectrum.sfdr_db(bins, 5) == pytest.approx(40.0)
    assert spectrum.largest_spur(bins, 5)[0] == worst


def test_sfdr_fails_when_the_tone_is_not_largest():
    bins = np.array([0, 0.1, 0.5, 0.3], dtype=complex)
    with pytest.raises(MeasureError, match="not the largest"):
        spectrum.sfdr_db(bins, 1)


def test_sfdr_fails_on_a_bin_that_is_not_finite():
    bins = np.array([0, 1.0, float("nan"), 0.1], dtype=complex)
    with pytest.raises(MeasureError, match="not finite"):
        spectrum.sfdr_db(bins, 1)


# THE DECK'S RECORD

def ceilings(tau):
    """SFDR of the codes' own DFT (held levels), and of the continuous output, whose bin k the zero-order
    hold scales by sinc(k / 32) and the first-order settling by 1 / |1 + j omega tau|."""
    codes = deck_codes(32)
    held = np.abs(np.fft.fft(codes))[:17]
    k = np.arange(17)
    continuous = held * np.abs(np.sinc(k / 32)) / np.abs(1 + 2j * np.pi * k / PERIOD * tau)
    spurs = [j for j in range(1, 17) if j != 11]
    return db(held[11] / held[spurs].max()), db(continuous[11] / continuous[spurs].max())


def test_ideal_output_reaches_the_record_ceiling(ideal):
    held_ceiling, continuous_ceiling = ceilings(TAU)
    assert held_ceiling == pytest.approx(54.1, abs=0.05)
    assert continuous_ceiling == pytest.approx(53.5, abs=0.05)
    figures = spectrum.output_figures(*ideal, START, STOP)
    assert figures["sfdr_dbc"] == pytest.approx(continuous_ceiling, abs=0.02)
    assert figures["held_sfdr_dbc"] == pytest.approx(held_ceiling, abs=0.02)
    assert figures["spur_bin"] == 9
    assert figures["error_dbc"] < -90
    assert figures["fit_delay_ps"] == pytest.approx(DELAY * 1e12, abs=2)
    assert figures["fit_tau_ps"] == pytest.approx(TAU * 1e12, rel=0.02)


def planted(ideal, spurs):
    """The ideal output with tones at given bins and levels (dBc), each in quadrature with that bin's own
    quantization content, and the SFDR that follows exactly from the bins."""
    times, values = ideal
    bins = spectrum.fourier_bins(times, values, START, PERIOD, 16)
    fundamental = abs(bins[11])
    for bin_, level in spurs:
        phase = np.angle(bins[bin_]) + np.pi / 2
        values = values + tone(times, bin_, fundamental * 10 ** (level / 20), phase)
    bins = spectrum.fourier_bins(times, values, START, PERIOD, 16)
    expected = db(fundamental / max(abs(bins[k]) for k in range(1, 17) if k != 11))
    return values, expected


def test_planted_spur_reads_in_the_sfdr_and_the_error_record(ideal):
    values, expected = planted(ideal, [(13, -45.0)])
    figures = spectrum.output_figures(ideal[0], values, START, STOP)
    assert expected == pytest.approx(45.0, abs=0.5)
    assert figures["sfdr_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["spur_bin"] == 13
    assert figures["error_dbc"] == pytest.approx(-45.0, abs=0.1)
    assert figures["error_bin"] == 13
    assert figures["held_sfdr_dbc"] < 50


@pytest.mark.parametrize("spurs, worst, level", [([(5, -50.0), (13, -47.0)], 13, -47.0),
                                                 ([(5, -47.0), (13, -50.0)], 5, -47.0)])
def test_error_record_takes_the_larger_bin_in_both_orders(ideal, spurs, worst, level):
    values, _ = planted(ideal, spurs)
    figures = spectrum.output_figures(ideal[0], values, START, STOP)
    assert figures["error_bin"] == worst
    assert figures["error_dbc"] == pytest.approx(level, abs=0.1)


def test_error_record_leaves_the_fundamental_out(ideal):
    # 5 % of the fundamental added out of phase leaves bin 11 of the error near -34 dBc; the fit moves its
    # delay to follow, which turns the quantization bins a little and leaves them near -83 dBc
    times, values = ideal
    bins = spectrum.fourier_bins(times, values, START, PERIOD, 16)
    bent = values + tone(times, 11, 0.05 * abs(bins[11]), np.angle(bins[11]) + 0.3)
    assert spectrum.output_figures(times, bent, START, STOP)["error_dbc"] < -70


@pytest.mark.parametrize("start, stop, message", [
    (20e-9, 99e-9, "whole period"),
    (20e-9, 140e-9, "whole period"),
    (21e-9, 101e-9, "falling clock edge"),
    (10e-9, 90e-9, "before the sine codes"),
])
def test_window_that_is_not_the_record_fails(ideal, start, stop, message):
    with pytest.raises(MeasureError, match=message):
        spectrum.output_figures(*ideal, start, stop)


def test_record_that_ends_early_fails(ideal):
    times, values = ideal
    keep = times < 60e-9
    with pytest.raises(MeasureError, match="outside the record"):
        spectrum.output_figures(times[keep], values[keep], START, STOP)


def test_coarse_table_fails():
    times = np.linspace(0, 101e-9, 203)
    with pytest.raises(MeasureError, match="steps more than"):
        spectrum.output_figures(times, settled_output(times), START, STOP)


def test_flat_output_fails():
    times = np.linspace(0, 101e-9, 4041)
    with pytest.raises(MeasureError):
        spectrum.output_figures(times, np.full_like(times, 0.1), START, STOP)


# TABLES

def write_output(path, times, outp, outn):
    path.write_text("".join(f"{t:.15e} {p:.15e} {t:.15e} {n:.15e}\n" for t, p, n in zip(times, outp, outn)))
    return path


def test_output_table_reads_the_difference(tmp_path, ideal):
    times, values = ideal
    path = write_output(tmp_path / "power_output.dat", times, 1.2 + values / 2, 1.2 - values / 2)
    figures = spectrum.output_table(path, START, STOP)
    assert figures["sfdr_dbc"] == pytest.approx(spectrum.output_figures(times, values, START, STOP)["sfdr_dbc"],
                                                abs=0.01)


def test_output_with_common_mode_alone_fails(tmp_path, ideal):
    times, values = ideal
    path = write_output(tmp_path / "power_output.dat", times, 1.2 + values / 2, 1.2 + values / 2)
    with pytest.raises(MeasureError):
        spectrum.output_table(path, START, STOP)


@pytest.mark.parametrize("text", ["0 1.1 0 1.1\n1e-9 1.1 garbled 1.1\n", "0 1.1 0 1.1\n", "0 1.1 1.1\n", ""])
def test_garbled_or_short_output_table_fails(tmp_path, text):
    path = tmp_path / "power_output.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        spectrum.output_table(path, START, STOP)


def test_missing_output_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        spectrum.output_table(tmp_path / "power_output.dat", START, STOP)

