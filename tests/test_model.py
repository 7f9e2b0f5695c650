"""Behavioural model tests against hand-computed cases."""

import numpy as np
import pytest

from sugarcap import model
from sugarcap.measure import spectrum

POINTS = 128


def interleaved(offsets, gains=None, amplitude=0.1, fund_bin=7, first_path=0):
    """128 samples of a tone through eight paths with their own offsets and gains."""
    n = np.arange(POINTS)
    paths = (first_path + n) % 8
    gains = np.ones(8) if gains is None else np.asarray(gains)
    carrier = amplitude * np.sin(2 * np.pi * fund_bin * n / POINTS + 0.4)
    return gains[paths] * carrier + np.asarray(offsets)[paths]


# Gain

def test_zoh_gain_at_a_quarter_of_the_sample_rate():
    # sin(pi/4) / (pi/4) = 2 sqrt(2) / pi
    assert model.zoh_gain(100e6) == pytest.approx(0.9003163, rel=1e-7)
    assert model.zoh_gain(100e6, fs=200e6) == pytest.approx(0.6366198, rel=1e-7)


def test_gain_db_combines_hold_and_poles():
    # 2 sqrt(2) / pi times 1 / sqrt(2) is 2 / pi, or -3.9224 dB
    assert model.gain_db(100e6, sampler_bandwidth=100e6) == pytest.approx(-3.9224, abs=1e-4)
    assert model.gain_db(100e6, output_bandwidth=100e6) == pytest.approx(-3.9224, abs=1e-4)
    assert model.pole_gain(300e6, 300e6) == pytest.approx(2**-0.5)


def test_gain_from_21_875_to_146_875_mhz_is_the_hold_roll_off():
    # sinc(0.3671875) / sinc(0.0546875) = 0.79253 / 0.99509
    flatness = model.gain_db(146.875e6) - model.gain_db(21.875e6)
    assert flatness == pytest.approx(-1.977, abs=1e-3)


# Offset spurs

def test_single_path_offset_spreads_over_every_fs8_line():
    # c_k = d / 8, so lines 1 to 3 hold 2 (d/8)**2 and the Nyquist line (d/8)**2 against A**2 / 2
    spurs = model.offset_spurs_dbc([8e-3, 0, 0, 0, 0, 0, 0, 0], 0.1)
    assert spurs[16] == pytest.approx(-33.98, abs=0.01)
    assert spurs[32] == pytest.approx(-33.98, abs=0.01)
    assert spurs[48] == pytest.approx(-33.98, abs=0.01)
    assert spurs[64] == pytest.approx(-36.99, abs=0.01)


def test_alternating_offsets_land_only_at_nyquist():
    spurs = model.offset_spurs_dbc([1e-3, -1e-3] * 4, 0.1)
    assert spurs[64] == pytest.approx(-36.99, abs=0.01)
    assert spurs[16] < -250 and spurs[32] < -250 and spurs[48] < -250


@pytest.mark.parametrize("large, small", [(1, 3), (3, 1)])
def test_fs8_spur_picks_the_largest_line_either_way(large, small):
    # An offset pattern a cos(2 pi k p / 8) gives a line of a / A at k Fs/8
    path = np.arange(8)
    offsets = 5e-3 * np.cos(2 * np.pi * large * path / 8)
    offsets += 1e-3 * np.cos(2 * np.pi * small * path / 8 + 1)
    level, bin_index = model.fs8_spur_dbc(offsets, 0.05)
    assert bin_index == 16 * large
    assert level == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("first_path", [0, 5])
def test_offset_spur_agrees_with_the_measured_spectrum(first_path):
    rng = np.random.default_rng(11)
    offsets = 7e-3 * rng.standard_normal(8)
    measured = spectrum(interleaved(offsets, first_path=first_path), 7)
    level, bin_index = model.fs8_spur_dbc(offsets, 0.1)
    assert bin_index == measured["fs8_spur_bin"]
    assert level == pytest.approx(measured["fs8_spur_dbc"], abs=0.1)


def test_offset_spurs_reject_garbled_input():
    with pytest.raises(ValueError):
        model.offset_spurs_dbc(np.zeros(7), 0.1)
    with pytest.raises(ValueError):
        model.offset_spurs_dbc(np.r_[np.zeros(7), np.nan], 0.1)
    with pytest.raises(ValueError):
        model.offset_spurs_dbc(np.zeros(8), 0.0)


# Gain-error spurs

def test_gain_error_spurs_sit_at_fs8_plus_and_minus_the_tone():
    # Gains 1 + g cos(2 pi p / 8) give lines of g / 2 at Fs/8 + f and Fs/8 - f
    path = np.arange(8)
    spurs = model.gain_spurs_dbc(1 + 0.02 * np.cos(2 * np.pi * path / 8), 21.875e6)
    assert spurs[71.875e6] == pytest.approx(-40.0, abs=1e-9)
    assert spurs[28.125e6] == pytest.approx(-40.0, abs=1e-9)
    assert max(spurs.values()) == pytest.approx(-40.0, abs=1e-9)
    assert sum(level > -200 for level in spurs.values()) == 2


def test_gain_error_spurs_agree_with_the_measured_spectrum():
    rng = np.random.default_rng(5)
    gains = 1 + 0.01 * rng.standard_normal(8)
    samples = interleaved(np.zeros(8), gains)
    power = np.abs(np.fft.rfft(samples)) ** 2
    for frequency, level in model.gain_spurs_dbc(gains, 21.875e6).items():
        bin_index = int(round(frequency / 3.125e6))
        assert level == pytest.approx(10 * np.log10(power[bin_index] / power[7]), abs=0.01)


def test_gain_error_spurs_refuse_coinciding_images():
    with pytest.raises(ValueError):
        model.gain_spurs_dbc(np.ones(8), 25e6)
    with pytest.raises(ValueError):
        model.gain_spurs_dbc(np.zeros(8), 21.875e6)


# Jitter, droop and noise

def test_jitter_snr():
    jitter = 1e-3 / (2 * np.pi * 100e6)
    assert model.jitter_snr_db(jitter, 100e6) == pytest.approx(60.0, abs=1e-9)
    assert model.jitter_snr_db(jitter, 200e6) == pytest.approx(53.98, abs=0.01)


def test_droop_and_its_gain_change_between_codes():
    # 1 nA for 300 ns on 500 fF is 0.6 mV, and 20 log10(49.36 / 49.96) is -0.1049 dB
    assert model.droop(1e-9, 500e-15, 300e-9) == pytest.approx(0.6e-3)
    change = model.droop_gain_change_db(1e-9, 500e-15, 50e-3, 20e-9, 320e-9)
    assert change == pytest.approx(-0.1049, abs=1e-4)
    reverse = model.droop_gain_change_db(1e-9, 500e-15, 50e-3, 320e-9, 20e-9)
    assert reverse == pytest.approx(0.1049, abs=1e-4)
    with pytest.raises(ValueError):
        model.droop_gain_change_db(1e-6, 500e-15, 50e-3, 20e-9, 320e-9)


def test_ktc_noise_of_differential_stages():
    # 2 k T / C at 85 C with 500 fF per side is (140.6 uV)**2, and three stages give sqrt(3) times
    assert model.ktc_noise([500e-15], 358.15) == pytest.approx(140.6e-6, rel=1e-3)
    assert model.ktc_noise([500e-15] * 3, 358.15) == pytest.approx(243.6e-6, rel=1e-3)
    assert model.ktc_noise([500e-15], 358.15, gains=[0.5]) == pytest.approx(281.3e-6, rel=1e-3)


@pytest.mark.parametrize(
    "capacitances, temperature, gains",
    [
        ([0.0], 300.0, None),
        ([1e-12], 0.0, None),
        ([1e-12], 300.0, [0.0]),
        ([1e-12, 1e-12], 300.0, [1.0]),
    ],
)
def test_ktc_noise_rejects_bad_input(capacitances, temperature, gains):
    with pytest.raises(ValueError):
        model.ktc_noise(capacitances, temperature, gains)


def test_combine_noise_adds_powers():
    assert model.combine_noise([3.0, 4.0]) == pytest.approx(5.0)
    budget = {
        "bias resistors": 74e-6,
        "stage 1": 230e-6,
        "stage 2": 235e-6,
        "read and stage 3": 150e-6,
        "output": 130e-6,
    }
    assert model.combine_noise(budget) == pytest.approx(391.2e-6, abs=0.1e-6)
    for sources in ([], [1.0, -1.0], [np.nan]):
        with pytest.raises(ValueError):
            model.combine_noise(sources)


# Combined figures

def test_predict_combines_the_effects():
    path = np.arange(8)
    parameters = model.Parameters(
        sampler_bandwidth=np.inf,
        output_bandwidth=np.inf,
        offsets=5e-3 * np.cos(2 * np.pi * path / 8),
        gains=1 + 0.02 * np.cos(2 * np.pi * path / 8),
        output_amplitude=0.05,
        jitter=1e-3 / (2 * np.pi * 146.875e6),
        leak_current=1e-9,
        hold_capacitance=500e-15,
        held_amplitude=50e-3,
        temperature=358.15,
        sampling_capacitances=[500e-15] * 3,
        sampling_gains=[1.0] * 3,
        noise_sources={"buffers": 300e-6},
    )
    figures = model.predict(parameters)
    assert figures["flatness_db"] == pytest.approx(-1.977, abs=1e-3)
    assert figures["gain_change_db"] == pytest.approx(-0.1049, abs=1e-4)
    assert figures["offset_spur_dbc"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["gain_spur_dbc"] == pytest.approx(-40.0, abs=1e-9)
    assert figures["jitter_snr_db"] == pytest.approx(60.0, abs=1e-9)
    assert figures["noise_rms"] == pytest.approx(np.hypot(300e-6, 243.6e-6), rel=1e-3)
