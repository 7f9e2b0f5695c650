"""Tests of the per-path error measurement."""

import numpy as np
import pytest

from sugarcap.measure import MeasureError
from sugarcap.paths import path_errors, path_phasors, worst_path

FREQ = 48.4375e6
SLOT = 2.5e-9


def interleaved(gains, phases=None, count=128, offset=0.0):
    """Held samples of a tone whose path k has gain gains[k] and phase phases[k]."""
    phases = np.zeros(8) if phases is None else np.asarray(phases)
    times = 100e-9 + SLOT * np.arange(count)
    paths = np.arange(count) % 8
    values = np.asarray(gains)[paths] * np.cos(2 * np.pi * FREQ * times + phases[paths]) + offset
    return times, values, paths


def test_equal_paths_have_no_error():
    times, values, paths = interleaved(np.full(8, 0.15), offset=0.01)
    errors = path_errors(path_phasors(times, values, paths, FREQ))
    assert np.max(errors) < 1e-9


def test_gain_error_of_one_path():
    gains = np.full(8, 1.0)
    gains[3] = 1.02
    times, values, paths = interleaved(gains)
    errors = path_errors(path_phasors(times, values, paths, FREQ))
    # mean gain 1.0025; path 3 is 0.0175 above it, each other path 0.0025 below
    assert errors[3] == pytest.approx(0.0175 / 1.0025, rel=1e-6)
    assert errors[0] == pytest.approx(0.0025 / 1.0025, rel=1e-6)


def test_phase_error_counts_too():
    phases = np.zeros(8)
    phases[5] = 0.01
    times, values, paths = interleaved(np.ones(8), phases)
    errors = path_errors(path_phasors(times, values, paths, FREQ))
    assert errors[5] == pytest.approx(0.01 * 7 / 8, rel=0.01)


def test_phasor_sign_and_magnitude():
    times, values, paths = interleaved(np.full(8, 0.2), np.full(8, np.pi / 2))
    phasors = path_phasors(times, values, paths, FREQ)
    assert np.allclose(phasors, 0.2j, atol=1e-9)
    times, values, paths = interleaved(np.full(8, 0.2), np.full(8, -np.pi / 2))
    assert np.allclose(path_phasors(times, values, paths, FREQ), -0.2j, atol=1e-9)


def test_worst_path_in_both_orders():
    errors = np.array([0.001, 0.004, 0.002, 0.0, 0.0, 0.0, 0.0, 0.003])
    assert worst_path(errors) == (1, 0.004)
    assert worst_path(errors[::-1]) == (6, 0.004)


def test_missing_path_fails():
    times, values, paths = interleaved(np.ones(8))
    keep = paths != 6
    with pytest.raises(MeasureError, match="path 6"):
        path_phasors(times[keep], values[keep], paths[keep], FREQ)


def test_garbled_input_fails():
    times, values, paths = interleaved(np.ones(8))
    values[10] = np.nan
    with pytest.raises(MeasureError):
        path_phasors(times, values, paths, FREQ)
    with pytest.raises(MeasureError):
        path_phasors(times[:-1], values, paths, FREQ)
    with pytest.raises(MeasureError, match="no tone"):
        path_errors(np.zeros(8))
    with pytest.raises(MeasureError):
        path_errors(np.ones(7))
