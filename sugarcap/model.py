"""Delay line behavioural model."""

from dataclasses import dataclass

import numpy as np
from scipy.constants import Boltzmann

FS = 400e6
PATHS = 8
SPECTRUM_POINTS = 128
FLATNESS_LOW = 21.875e6
FLATNESS_HIGH = 146.875e6
SPUR_TONE = 21.875e6
FRAME = 20e-9


def zoh_gain(freq, fs=FS):
    """Magnitude of the zero-order hold, |sinc(f / fs)|."""
    return np.abs(np.sinc(np.asarray(freq, dtype=float) / fs))


def pole_gain(freq, bandwidth):
    """Magnitude of a one-pole roll-off with the given -3 dB bandwidth."""
    return 1 / np.sqrt(1 + (np.asarray(freq, dtype=float) / bandwidth) ** 2)


def gain_db(freq, fs=FS, sampler_bandwidth=np.inf, output_bandwidth=np.inf):
    """Gain in dB at freq, relative to DC, of the hold with the sampler and output poles."""
    poles = pole_gain(freq, sampler_bandwidth) * pole_gain(freq, output_bandwidth)
    return 20 * np.log10(zoh_gain(freq, fs) * poles)


def _path_series(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (PATHS,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be {PATHS} finite values, got {values!r}")
    return np.fft.fft(values) / PATHS


def offset_spurs_dbc(offsets, amplitude):
    """Spur in dBc at k Fs/8 (k = 1 .. 4) from per-path output offsets, keyed by 128-point bin."""
    if not amplitude > 0:
        raise ValueError(f"carrier amplitude must be positive, got {amplitude!r}")
    coefficients = _path_series(offsets, "offsets")
    carrier = amplitude**2 / 2
    spurs = {}
    for k in range(1, PATHS // 2 + 1):
        # Take the Nyquist line once, as it has no mirror
        power = abs(coefficients[k]) ** 2 * (1 if k == PATHS // 2 else 2)
        with np.errstate(divide="ignore"):
            spurs[k * SPECTRUM_POINTS // PATHS] = float(10 * np.log10(power / carrier))
    return spurs


def fs8_spur_dbc(offsets, amplitude):
    """Largest offset spur at k Fs/8 in dBc, with its 128-point bin."""
    spurs = offset_spurs_dbc(offsets, amplitude)
    worst = max(spurs, key=spurs.get)
    return spurs[worst], worst


# Read stage, a read inverter into a self-biased copy of itself
READ_GAIN = -1.0


def read_bus_offsets(write_offsets, load_offsets=None, read_gain=READ_GAIN):
    """Path offsets on the read buses: each written offset through the read stage, plus the
    trip point of the path's read-bus load, which sets the bus level one to one."""
    written = np.asarray(write_offsets, dtype=float)
    loads = np.zeros(PATHS) if load_offsets is None else np.asarray(load_offsets, dtype=float)
    _path_series(written, "write offsets")
    _path_series(loads, "read-bus load offsets")
    return read_gain * written + loads


def bank_spur_dbc(write_offsets, write_amplitude, load_offsets=None, read_gain=READ_GAIN):
    """Pre-trim Fs/8 spur in dBc from the written path offsets and carrier of the bank and the
    read-bus load offsets, all referred to the read buses."""
    offsets = read_bus_offsets(write_offsets, load_offsets, read_gain)
    spur, _ = fs8_spur_dbc(offsets, abs(read_gain) * write_amplitude)
    return spur


def gain_spurs_dbc(gains, freq, fs=FS):
    """Spurs in dBc at k Fs/8 +- freq from per-path gains, keyed by frequency within 0 .. Fs/2."""
    coefficients = _path_series(gains, "gains")
    if coefficients[0] == 0:
        raise ValueError("the mean path gain is zero")
    spurs = {}
    for k in range(1, PATHS):
        # Fold the image of path harmonic k, which lands at k Fs/8 + freq
        image = (k * fs / PATHS + freq) % fs
        folded = min(image, fs - image)

        # Refuse images that land on each other, the carrier, DC or Nyquist, because they would add
        taken = [*spurs, freq, 0, fs / 2]
        if np.any(np.isclose(folded, taken, rtol=0, atol=1e-6 * fs)):
            raise ValueError(
                f"the image of path harmonic {k} at {folded:.6g} Hz meets another line")
        with np.errstate(divide="ignore"):
            spurs[folded] = float(20 * np.log10(abs(coefficients[k]) / abs(coefficients[0])))
    return spurs


def jitter_snr_db(jitter, freq):
    """SNR in dB that rms sampling jitter leaves on a tone at freq."""
    return float(-20 * np.log10(2 * np.pi * freq * jitter))


def droop(leak_current, capacitance, hold_time):
    """Voltage that a held sample loses through a constant leak current."""
    return leak_current * hold_time / capacitance


def droop_gain_change_db(leak_current, capacitance, amplitude, hold_short, hold_long):
    """Gain change in dB from the short to the long hold, for a droop that follows the signal."""
    # A leak that does not follow the signal only shifts every held level alike,
    # which is an offset, so give the leak current at the peak of the carrier.
    held_short = amplitude - droop(leak_current, capacitance, hold_short)
    held_long = amplitude - droop(leak_current, capacitance, hold_long)
    if not (held_short > 0 and held_long > 0):
        raise ValueError("the droop exceeds the held amplitude")
    return float(20 * np.log10(held_long / held_short))


def ktc_noise(capacitances, temperature, gains=None):
    """Input-referred rms differential kT/C noise of sampling stages with one capacitor per side."""
    # Sum kT/C over every stage that samples the signal, rather than a fixed
    # 3kT/C, because the stages here differ in capacitance and gain. Three equal
    # stages give the 3kT/C of A 0.2-2 GHz Time-Interleaved Multistage
    # Switched-Capacitor Delay Element (Section III-D). Each side samples its
    # own noise, so the differential power is twice the per-side kT/C.
    capacitances = np.atleast_1d(np.asarray(capacitances, dtype=float))
    if gains is None:
        gains = np.ones_like(capacitances)
    gains = np.atleast_1d(np.asarray(gains, dtype=float))
    if capacitances.shape != gains.shape or np.any(capacitances <= 0) or np.any(gains == 0):
        raise ValueError("need one positive capacitance and one nonzero gain per stage")
    if not temperature > 0:
        raise ValueError(f"temperature must be positive in kelvin, got {temperature!r}")
    power = 2 * Boltzmann * temperature * np.sum(1 / (capacitances * gains**2))
    return float(np.sqrt(power))


def combine_noise(sources):
    """Total rms of independent input-referred noise sources given in rms volts."""
    if isinstance(sources, dict):
        sources = list(sources.values())
    values = np.asarray(list(sources), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"noise sources must be non-negative rms values, got {sources!r}")
    return float(np.sqrt(np.sum(values**2)))


@dataclass
class Parameters:
    """Block figures in SI units, with offsets and amplitudes as differential volts."""

    sampler_bandwidth: float
    output_bandwidth: float
    offsets: list
    gains: list
    output_amplitude: float
    jitter: float
    leak_current: float
    hold_capacitance: float
    held_amplitude: float
    temperature: float
    sampling_capacitances: list
    sampling_gains: list
    noise_sources: dict
    fs: float = FS


def predict(parameters):
    """Model figures of the delay line from block parameters."""
    poles = (parameters.fs, parameters.sampler_bandwidth, parameters.output_bandwidth)
    flatness = gain_db(FLATNESS_HIGH, *poles) - gain_db(FLATNESS_LOW, *poles)
    offset_spur, _ = fs8_spur_dbc(parameters.offsets, parameters.output_amplitude)
    gain_change = droop_gain_change_db(parameters.leak_current, parameters.hold_capacitance,
                                       parameters.held_amplitude, FRAME, 16 * FRAME)
    noise = dict(parameters.noise_sources)
    if "kT/C" in noise:
        raise ValueError("kT/C noise is computed from the sampling capacitances, not given")
    noise["kT/C"] = ktc_noise(parameters.sampling_capacitances, parameters.temperature,
                              parameters.sampling_gains)
    return {
        "flatness_db": float(flatness),
        "gain_change_db": gain_change,
        "offset_spur_dbc": offset_spur,
        "gain_spur_dbc": max(gain_spurs_dbc(parameters.gains, SPUR_TONE, parameters.fs).values()),
        "jitter_snr_db": jitter_snr_db(parameters.jitter, FLATNESS_HIGH),
        "noise_rms": combine_noise(noise),
    }
