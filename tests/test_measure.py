"""Measurement tests on signals with known answers."""

import numpy as np
import pytest

from sugarcap.measure import (
    MeasureError,
    fit_delay,
    onset_time,
    sine_fit,
    slot_samples,
    spectrum,
    tone_gain,
)

SLOT = 2.5e-9
FS = 400e6
POINTS = 128


def staircase(freq, count, amplitude=0.1, edge=20e-12, seed=1):
    """Zero-order hold of a sine with linear edges and uneven time steps, as a transient gives."""
    rng = np.random.default_rng(seed)
    times, values = [], []
    previous = 0.0
    for n in range(count):
        held = amplitude * np.sin(2 * np.pi * freq * n * SLOT)
        start = n * SLOT
        inner = start + edge + np.cumsum(rng.uniform(5e-12, 40e-12, 200))
        inner = inner[inner < start + SLOT - 1e-12]
        times += [start, start + edge, *inner]
        values += [previous, held, *[held] * inner.size]
        previous = held
    return np.array(times), np.array(values)


def tone(bin_index, amplitude=1.0, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * bin_index * n / POINTS + phase)


def line(bin_index, amplitude, phase=1.1):
    n = np.arange(POINTS)
    return amplitude * np.cos(2 * np.pi * bin_index * n / POINTS + phase)


# Slot sampling

def test_slot_samples_interpolate_a_ramp():
    t = np.array([0.0, 100e-9])
    y = 2e6 * t
    samples = slot_samples(t, y, 1e-9, 4)
    assert samples == pytest.approx([2e-3, 7e-3, 12e-3, 17e-3])


def test_slot_samples_take_the_value_held_before_the_edge():
    # Build slots holding 0, 1, 2, ... with 50 ps rising edges at each slot start
    edges = np.arange(1, 10) * SLOT
    t = np.concatenate([[0.0], np.ravel(np.column_stack([edges, edges + 50e-12]))])
    y = np.concatenate([[0.0], np.ravel(np.column_stack([np.arange(0, 9), np.arange(1, 10)]))])
    at_end = slot_samples(t, y, SLOT - 10e-12, 8)
    assert at_end == pytest.approx(np.arange(8))
    at_edge = slot_samples(t, y, SLOT + 25e-12, 8)
    assert at_edge == pytest.approx(np.arange(8) + 0.5)


@pytest.mark.parametrize("t_first, count", [(-1e-9, 4), (95e-9, 4), (0.0, 42), (0.0, 0)])
def test_slot_samples_outside_the_data_fail(t_first, count):
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        slot_samples(t, t, t_first, count)


def test_slot_samples_keep_an_instant_on_the_last_point():
    t = np.linspace(0, 560e-9, 57)
    assert slot_samples(t, t, 0.0, 225)[-1] == pytest.approx(560e-9)


@pytest.mark.parametrize(
    "t, y",
    [
        ([0, 1, 2], [0, 1]),
        ([0, 2, 1], [0, 1, 2]),
        ([0, 1, 2], [0, np.nan, 2]),
        ([], []),
        ([[0, 1]], [[0, 1]]),
    ],
)
def test_garbled_waveforms_fail(t, y):
    with pytest.raises(MeasureError):
        slot_samples(t, y, 0.0, 1)


# Sine fit and delay

def test_sine_fit_recovers_amplitude_phase_offset_and_residual():
    n = np.arange(POINTS)
    times = n / FS
    freq = 7 * FS / POINTS
    values = -0.05 + 0.3 * np.sin(2 * np.pi * freq * times + 0.7) + 0.002 * (-1.0) ** n
    amplitude, phase, offset, residual = sine_fit(times, values, freq)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)
    assert offset == pytest.approx(-0.05, abs=1e-12)
    assert residual == pytest.approx(0.002, rel=1e-9)


def test_sine_fit_of_an_inverted_tone_is_half_a_turn_off():
    times = np.arange(32) * SLOT
    freq = 46.875e6
    _, phase, _, _ = sine_fit(times, -np.sin(2 * np.pi * freq * times + 0.7), freq)
    assert phase == pytest.approx(0.7 - np.pi, abs=1e-9)


@pytest.mark.parametrize(
    "times, values, freq", [(np.arange(3), np.ones(3), 1.0), (np.arange(8), np.ones(8), 0.0)])
def test_sine_fit_rejects_unusable_input(times, values, freq):
    with pytest.raises(MeasureError):
        sine_fit(times, values, freq)


def delayed_output(delay, freq=46.875e6, t_on=20e-9, gain=0.8, sign=1.0):
    # Take 32 samples at the ends of slots after the delayed tone has started
    times = 200e-9 + SLOT * np.arange(1, 33)
    values = 0.6 + sign * gain * 0.1 * np.sin(2 * np.pi * freq * (times - t_on - delay))
    return times, values


def test_fit_delay_recovers_a_known_delay():
    times, values = delayed_output(163.4e-9)
    delay = fit_delay(times, values, 46.875e6, 20e-9, nominal=163e-9)
    assert delay == pytest.approx(163.4e-9, abs=1e-15)


def test_fit_delay_takes_the_period_nearest_nominal():
    period = 1 / 46.875e6
    times, values = delayed_output(163.4e-9)
    delay = fit_delay(times, values, 46.875e6, 20e-9, nominal=163e-9 + period)
    assert delay == pytest.approx(163.4e-9 + period, abs=1e-15)


def test_fit_delay_of_an_inverted_output_is_half_a_period_off():
    half_period = 0.5 / 46.875e6
    times, values = delayed_output(163.4e-9, sign=-1.0)
    delay = fit_delay(times, values, 46.875e6, 20e-9, nominal=163e-9)
    assert abs(delay - 163.4e-9) == pytest.approx(half_period, abs=1e-15)


def test_fit_delay_depends_on_the_tone_onset():
    times, values = delayed_output(163.4e-9, t_on=25e-9)
    delay = fit_delay(times, values, 46.875e6, 25e-9, nominal=163e-9)
    assert delay == pytest.approx(163.4e-9, abs=1e-15)
    shifted = fit_delay(times, values, 46.875e6, 20e-9, nominal=163e-9)
    assert shifted == pytest.approx(168.4e-9, abs=1e-15)


def test_fit_delay_without_a_tone_fails():
    rng = np.random.default_rng(7)
    times = SLOT * np.arange(32)
    values = 0.6 + 1e-3 * rng.standard_normal(32) + 1e-5 * np.sin(2 * np.pi * 46.875e6 * times)
    with pytest.raises(MeasureError, match="no tone"):
        fit_delay(times, values, 46.875e6, 20e-9, nominal=163e-9)
    with pytest.raises(MeasureError, match="no tone"):
        fit_delay(times, np.full(32, 0.6), 46.875e6, 20e-9, nominal=163e-9)


# Onset

def test_onset_of_a_tone_on_a_quiet_baseline():
    freq, t_on = 46.875e6, 20e-9
    times = np.arange(0, 40e-9, 5e-12)
    for sign in (1.0, -1.0):
        values = 0.6 + sign * 0.05 * np.sin(2 * np.pi * freq * (times - t_on)) * (times >= t_on)
        expected = t_on + np.arcsin(0.2) / (2 * np.pi * freq)
        assert onset_time(times, values, 0.01) == pytest.approx(expected, abs=1e-13)


def test_onset_is_the_first_edge_of_a_pulse():
    times = np.array([0, 1, 2, 3.0, 3.1, 6.0, 6.1, 9]) * 1e-9
    rising = np.array([0, 0, 0, 0, 1, 1, 0, 0.0])
    assert onset_time(times, rising, 0.5, quiet=3) == pytest.approx(3.05e-9)
    falling = 1 - rising
    assert onset_time(times, falling, 0.25, quiet=3) == pytest.approx(3.025e-9)


def test_onset_uses_a_given_baseline():
    times = np.arange(6) * 1e-9
    values = np.array([0.6, 0.6, 0.6, 0.7, 0.8, 0.9])
    assert onset_time(times, values, 0.15, baseline=0.6) == pytest.approx(3.5e-9)
    with pytest.raises(MeasureError, match="at the start"):
        onset_time(times, values, 0.1, baseline=0.75)


@pytest.mark.parametrize(
    "values, threshold",
    [([0.6] * 20, 0.01), ([0.6] * 3 + [1.0] * 17, 0.01), ([0.6] * 20, 0.0)],
)
def test_onset_fails_without_a_clear_start(values, threshold):
    with pytest.raises(MeasureError):
        onset_time(np.arange(20) * 1e-9, values, threshold)


# Tone gain

def test_tone_gain_matches_the_zero_order_hold():
    for freq in (21.875e6, 146.875e6):
        times, values = staircase(freq, POINTS + 1)
        window = times <= POINTS * SLOT
        gain = tone_gain(times[window], values[window], freq)
        hold = np.sinc(freq * SLOT) * np.sinc(freq * 20e-12)
        expected = 0.1 * hold * np.exp(-1j * np.pi * freq * (SLOT + 20e-12))
        assert abs(gain) == pytest.approx(abs(expected), rel=2e-4)
        assert np.angle(gain / expected) == pytest.approx(0.0, abs=2e-4)


def test_tone_gain_ratio_gives_the_hold_roll_off():
    gains = {}
    for freq in (21.875e6, 146.875e6):
        times, values = staircase(freq, POINTS + 1)
        window = times <= POINTS * SLOT
        gains[freq] = abs(tone_gain(times[window], values[window], freq))
    ratio_db = 20 * np.log10(gains[146.875e6] / gains[21.875e6])
    assert ratio_db == pytest.approx(-1.977, abs=0.01)


def test_tone_gain_fits_images_on_a_part_window():
    # End the window partway through a frame so that the images are not orthogonal to the tone
    freq = 96.875e6
    times, values = staircase(freq, POINTS + 1)
    window = times <= 116 * SLOT + 0.3e-9
    expected = 0.1 * np.sinc(freq * SLOT) * np.sinc(freq * 20e-12)
    with_images = tone_gain(times[window], values[window], freq)
    without_images = tone_gain(times[window], values[window], freq, images=0)
    assert abs(with_images) == pytest.approx(expected, rel=5e-4)
    assert abs(without_images) != pytest.approx(expected, rel=5e-4)


@pytest.mark.parametrize("freq", [0.0, 200e6, 400e6, 30e9])
def test_tone_gain_rejects_unusable_frequencies(freq):
    times, values = staircase(21.875e6, 16)
    with pytest.raises(MeasureError):
        tone_gain(times, values, freq)


def test_tone_gain_rejects_garbled_data():
    times, values = staircase(21.875e6, 16)
    values[5] = np.nan
    with pytest.raises(MeasureError):
        tone_gain(times, values, 21.875e6)
    with pytest.raises(MeasureError):
        tone_gain(times[::-1], values, 21.875e6)


# Spectrum

def test_spectrum_of_a_clean_tone():
    result = spectrum(0.6 + tone(15, amplitude=0.2), 15)
    assert result["fundamental_power"] == pytest.approx(0.02, rel=1e-12)
    assert result["sndr_db"] > 250


def test_spectrum_hd3_and_sndr():
    samples = tone(15, 0.1) + line(45, 0.001) + line(20, 0.0005)
    result = spectrum(samples, 15)
    assert result["hd3_bin"] == 45
    assert result["hd3_dbc"] == pytest.approx(-40.0, abs=1e-9)
    noise = 0.001**2 + 0.0005**2
    assert result["sndr_db"] == pytest.approx(10 * np.log10(0.1**2 / noise), abs=1e-9)


@pytest.mark.parametrize("fund_bin, hd3_bin", [(7, 21), (15, 45), (31, 35), (47, 13)])
def test_spectrum_hd3_folds_about_nyquist(fund_bin, hd3_bin):
    # Put a decoy one bin off on either side, so that an off-by-one pick reads the wrong level
    decoys = line(hd3_bin - 1, 0.1) + line(hd3_bin + 1, 0.001)
    samples = tone(fund_bin) + line(hd3_bin, 0.01) + decoys
    result = spectrum(samples, fund_bin)
    assert result["hd3_bin"] == hd3_bin
    assert result["hd3_dbc"] == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("large, small", [(20, 40), (40, 20)])
def test_spectrum_sfdr_picks_the_largest_spur_either_way(large, small):
    samples = tone(7) + line(large, 0.01) + line(small, 0.003)
    result = spectrum(samples, 7)
    assert result["sfdr_bin"] == large
    assert result["sfdr_db"] == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("large, small", [(16, 48), (48, 16), (32, 64), (64, 32)])
def test_spectrum_fs8_spur_picks_the_largest_either_way(large, small):
    n = np.arange(POINTS)

    # Draw the Nyquist line as a cosine, whose power a**2 is twice that of any other line
    def fs8_line(index, amplitude):
        return amplitude * np.cos(np.pi * n) if index == 64 else line(index, amplitude)

    samples = tone(7) + fs8_line(large, 0.01) + fs8_line(small, 0.003)
    result = spectrum(samples, 7)
    expected = -40.0 + (10 * np.log10(2) if large == 64 else 0.0)
    assert result["fs8_spur_bin"] == large
    assert result["fs8_spur_dbc"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "samples, fund_bin",
    [
        (np.zeros(127), 7),
        (np.zeros(256), 7),
        (np.zeros((2, 64)), 7),
        (np.r_[np.full(127, 0.1), np.nan], 7),
        (tone(7), 0),
        (tone(7), 64),
        (tone(7), 16),
        (tone(7), 7.0),
        (tone(7), "7"),
        (tone(7) * 0, 7),
    ],
)
def test_spectrum_rejects_garbled_input(samples, fund_bin):
    with pytest.raises(MeasureError):
        spectrum(samples, fund_bin)
