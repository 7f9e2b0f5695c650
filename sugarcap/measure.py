"""Delay line measurements."""

import numpy as np

SPECTRUM_POINTS = 128
FS8_BINS = (16, 32, 48, 64)


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _waveform(times, values):
    times = _vector(times, "times")
    values = _vector(values, "values")
    if times.size != values.size:
        raise MeasureError(f"{times.size} times for {values.size} values")
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("times must increase and hold at least two points")
    return times, values


def slot_samples(t, y, t_first, count, slot=2.5e-9):
    """Values of y(t) at t_first + i * slot, i = 0 .. count - 1, by linear interpolation."""
    t, y = _waveform(t, y)
    if count < 1 or slot <= 0:
        raise MeasureError("count and slot must be positive")
    instants = t_first + slot * np.arange(count)

    # Allow rounding at the ends, so that an instant on the last time point is kept
    margin = 1e-6 * slot
    if instants[0] < t[0] - margin or instants[-1] > t[-1] + margin:
        raise MeasureError(
            f"instants {instants[0]:.4e} to {instants[-1]:.4e} s lie outside the data, "
            f"{t[0]:.4e} to {t[-1]:.4e} s")
    return np.interp(instants, t, y)


def sine_fit(times, values, freq):
    """Least-squares fit of values to offset + amplitude * sin(2 pi freq times + phase).

    Returns (amplitude, phase, offset, rms_residual), with amplitude >= 0
    and phase in radians within (-pi, pi].
    """
    times, values = _waveform(times, values)
    if freq <= 0:
        raise MeasureError("frequency must be positive")
    if times.size < 4:
        raise MeasureError("a sine fit needs at least four points")

    # Solve for the sine, cosine and constant terms
    angle = 2 * np.pi * freq * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, offset), _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise MeasureError("the sample times cannot resolve a sine at this frequency")

    residual = values - basis @ np.array([in_phase, quadrature, offset])
    amplitude = float(np.hypot(in_phase, quadrature))
    phase = float(np.arctan2(quadrature, in_phase))
    return amplitude, phase, float(offset), float(np.sqrt(np.mean(residual**2)))


def fit_delay(times, values, freq, t_on, nominal, min_ratio=10.0):
    """Delay of a sampled output against the input tone A sin(2 pi freq (t - t_on)).

    The whole number of periods is taken so that the delay lies nearest to
    nominal. The fit must have an amplitude of at least min_ratio times its
    rms residual.
    """
    amplitude, phase, _, residual = sine_fit(times, values, freq)
    if not amplitude > min_ratio * residual:
        raise MeasureError(
            f"no tone at {freq:.6g} Hz: fitted amplitude {amplitude:.3g} "
            f"against rms residual {residual:.3g}")

    # Undo the phase of the input, then pick the period nearest nominal
    period = 1.0 / freq
    delay = -phase / (2 * np.pi * freq) - t_on
    return float(delay + period * np.round((nominal - delay) / period))


def onset_time(times, values, threshold, baseline=None, quiet=8):
    """First time at which |value - baseline| exceeds threshold.

    The baseline defaults to the median of the first quiet samples, which
    must all lie within the threshold. The crossing is interpolated
    between the two samples around it.
    """
    times, values = _waveform(times, values)
    if threshold <= 0:
        raise MeasureError("threshold must be positive")
    if baseline is None:
        if quiet < 1 or times.size <= quiet:
            raise MeasureError(f"need more than {quiet} samples for a baseline")
        baseline = float(np.median(values[:quiet]))
        leading = quiet
    else:
        leading = 1

    deviation = values - baseline
    outside = np.abs(deviation) > threshold
    if not np.any(outside):
        raise MeasureError(f"values never leave {baseline:.4g} by more than {threshold:.4g}")
    first = int(np.argmax(outside))
    if first < leading:
        raise MeasureError("values already exceed the threshold at the start")

    # Interpolate to the level on the side where the signal left
    level = np.sign(deviation[first]) * threshold
    before, after = deviation[first - 1], deviation[first]
    fraction = (level - before) / (after - before)
    return float(times[first - 1] + fraction * (times[first] - times[first - 1]))


def tone_gain(t, y, freq, fs=400e6, images=3):
    """Complex amplitude c of the tone at freq in a continuous output y(t).

    The fit is y = DC + Im(c exp(j 2 pi freq t)) plus free sines and cosines
    at the images k fs +- freq (k = 1 .. images) below the Nyquist rate of
    the data, so that the images do not bias c. Each point is weighted by
    the time it spans, which makes the fit a continuous-time one on the
    uneven steps of a transient.
    """
    t, y = _waveform(t, y)
    nyquist = 0.5 / np.max(np.diff(t))
    if not 0 < freq < nyquist:
        raise MeasureError(
            f"{freq:.6g} Hz is not between 0 and the data's Nyquist rate {nyquist:.6g} Hz")
    multiple = freq / (fs / 2)
    if abs(multiple - np.round(multiple)) < 1e-9:
        raise MeasureError(f"{freq:.6g} Hz is a multiple of fs/2, so the tone aliases onto itself")

    # Collect the tone and its images
    frequencies = [freq]
    for k in range(1, images + 1):
        for image in (k * fs - freq, k * fs + freq):
            if image < nyquist:
                frequencies.append(image)

    # Weight by the time each point spans
    span = np.empty_like(t)
    span[1:-1] = (t[2:] - t[:-2]) / 2
    span[0] = (t[1] - t[0]) / 2
    span[-1] = (t[-1] - t[-2]) / 2
    weight = np.sqrt(span / span.mean())

    # Fit DC, then sine and cosine for each frequency
    columns = [np.ones_like(t)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * t
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis * weight[:, None], y * weight, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the data cannot separate the tone from its images")
    return complex(solution[1], solution[2])


def _fold(index, points=SPECTRUM_POINTS):
    index %= points
    return points - index if index > points // 2 else index


def spectrum(samples, fund_bin):
    """Coherent spectrum figures of exactly 128 samples with the tone in fund_bin.

    Powers are mean squares, so a sine of amplitude A gives A**2 / 2.
    Returns fundamental_power, sndr_db, sfdr_db with sfdr_bin, hd3_dbc with
    hd3_bin, and fs8_spur_dbc with fs8_spur_bin (the largest of bins 16,
    32, 48 and 64).
    """
    samples = _vector(samples, "samples")
    if samples.size != SPECTRUM_POINTS:
        raise MeasureError(f"need exactly {SPECTRUM_POINTS} samples, got {samples.size}")
    if isinstance(fund_bin, bool) or not isinstance(fund_bin, (int, np.integer)):
        raise MeasureError(f"fundamental bin must be an integer, got {fund_bin!r}")
    if not 1 <= fund_bin < SPECTRUM_POINTS // 2 or fund_bin in FS8_BINS:
        raise MeasureError(f"fundamental bin {fund_bin} must lie in 1 .. 63 off the Fs/8 bins")
    hd3_bin = _fold(3 * fund_bin)

    # Sum one-sided power per bin, taking the Nyquist bin once
    points = SPECTRUM_POINTS
    power = np.abs(np.fft.rfft(samples)) ** 2 / points**2
    power[1:points // 2] *= 2
    fundamental = power[fund_bin]
    if fundamental <= 0:
        raise MeasureError(f"no power in the fundamental bin {fund_bin}")

    # Pick the worst bins
    others = power.copy()
    others[0] = 0.0
    others[fund_bin] = 0.0
    sfdr_bin = int(np.argmax(others))
    fs8_bin = max(FS8_BINS, key=lambda index: power[index])

    with np.errstate(divide="ignore"):
        return {
            "fundamental_power": float(fundamental),
            "sndr_db": float(10 * np.log10(fundamental / others.sum())),
            "sfdr_db": float(10 * np.log10(fundamental / others[sfdr_bin])),
            "sfdr_bin": sfdr_bin,
            "hd3_dbc": float(10 * np.log10(power[hd3_bin] / fundamental)),
            "hd3_bin": hd3_bin,
            "fs8_spur_dbc": float(10 * np.log10(power[fs8_bin] / fundamental)),
            "fs8_spur_bin": int(fs8_bin),
        }
