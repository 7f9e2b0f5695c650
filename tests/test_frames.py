"""Tests of the output slot timing."""

import numpy as np
import pytest

from sugarcap.frames import LAG, PERIOD, output_slots, rising_edges
from sugarcap.measure import MeasureError


def ckl_wave(first_rise, count, stop=300e-9):
    """A CKL-like pulse train: 1.25 ns high every 20 ns, 20 ps edges."""
    points = [(0.0, 0.0)]
    for n in range(count):
        rise = first_rise + 20e-9 * n
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, 1.8),
                   (rise + 1.24e-9, 1.8), (rise + 1.26e-9, 0.0)]
    points.append((stop, 0.0))
    t, v = zip(*points)
    return np.array(t), np.array(v)


def test_rising_edges_interpolates_upward_crossings_only():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert rising_edges(t, v, 1.0) == pytest.approx([0.5])
    assert rising_edges(t, -v, -1.0) == pytest.approx([2.5])


def test_slots_follow_ckl():
    # clock edges at 0.525 + n * 2.5 ns; CKL rises 0.34 ns after the edge at 10.525 ns
    t, v = ckl_wave(10.865e-9, 10)
    instants, paths = output_slots(t, v, 0.9, 0.525e-9, 40e-9, 80e-9)
    assert paths[0] == (2 + round((instants[0] - PERIOD - LAG - 10.525e-9) / PERIOD)) % 8
    start = instants - PERIOD - LAG
    for s, p in zip(start, paths):
        assert p == (2 + round((s - 10.525e-9) / PERIOD)) % 8
    assert np.all(np.diff(instants) == pytest.approx(PERIOD))
    assert instants[0] >= 40e-9 and instants[-1] <= 80e-9
    assert len(instants) == 16


def test_slot_after_ckl_edge_is_path_3():
    t, v = ckl_wave(10.865e-9, 10)
    instants, paths = output_slots(t, v, 0.9, 0.525e-9, 0, 200e-9)
    start = instants - PERIOD - LAG
    assert paths[np.argmin(np.abs(start - 10.525e-9))] == 2
    assert paths[np.argmin(np.abs(start - 13.025e-9))] == 3
    assert paths[np.argmin(np.abs(start - 8.025e-9))] == 1


def test_late_ckl_shifts_paths():
    # CKL a whole period later moves every path number back by one
    t, v = ckl_wave(10.865e-9, 10)
    _, early = output_slots(t, v, 0.9, 0.525e-9, 40e-9, 80e-9)
    t, v = ckl_wave(13.365e-9, 10)
    _, late = output_slots(t, v, 0.9, 0.525e-9, 40e-9, 80e-9)
    assert np.all((early - late) % 8 == 1)


def test_no_ckl_fails():
    t = np.linspace(0, 100e-9, 50)
    with pytest.raises(MeasureError, match="never rises"):
        output_slots(t, np.zeros_like(t), 0.9, 0.525e-9, 0, 100e-9)


def test_irregular_ckl_fails():
    t1, v1 = ckl_wave(10.865e-9, 1, stop=20e-9)
    t2, v2 = ckl_wave(33.0e-9, 2)
    t = np.concatenate([t1, t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    with pytest.raises(MeasureError, match="one frame apart"):
        output_slots(t, v, 0.9, 0.525e-9, 0, 100e-9)


def test_empty_window_fails():
    t, v = ckl_wave(10.865e-9, 3)
    with pytest.raises(MeasureError, match="no output slot"):
        output_slots(t, v, 0.9, 0.525e-9, 50e-9, 50.1e-9)
