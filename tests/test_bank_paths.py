"""Bank path fit tests."""

import math

import numpy as np
import pytest

from scripts.bank_paths import (AMPLITUDE, FIN, PATHS, TON, BenchError, falling_edges, fit_tone,
                                model_header, read_data, report)


def tone(times, offset, amplitude, delay):
    return offset + amplitude * np.sin(2 * math.pi * FIN * (times - TON - delay))


def test_fit_returns_offset_amplitude_and_delay():
    times = 80e-9 + np.arange(8) * 20e-9
    offset, amplitude, delay = fit_tone(times, tone(times, 3e-3, 0.09, 40e-12))
    assert offset == pytest.approx(3e-3, abs=1e-9)
    assert amplitude == pytest.approx(0.09, rel=1e-9)
    assert delay == pytest.approx(40e-12, abs=1e-15)


def test_fit_tells_an_early_sample_from_a_late_one():
    times = 80e-9 + np.arange(8) * 20e-9
    early = fit_tone(times, tone(times, 0, 0.1, -25e-12))[2]
    late = fit_tone(times, tone(times, 0, 0.1, 25e-12))[2]
    assert early == pytest.approx(-25e-12, abs=1e-15)
    assert late == pytest.approx(25e-12, abs=1e-15)


def test_fit_needs_enough_samples():
    with pytest.raises(BenchError):
        fit_tone([1e-9, 2e-9, 3e-9], [0, 1, 0])


def test_falling_edges_are_interpolated():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    wave = np.array([0, 1.8, 1.8, 0, 0, 1.8])
    assert falling_edges(time, wave, 0.9) == pytest.approx([2.5e-9])


def test_garbled_data_fails(tmp_path):
    data = tmp_path / "paths.txt"
    data.write_text("time v(a)\n0 1\n1e-9 two\n")
    with pytest.raises(BenchError):
        read_data(str(data), 1)
    with pytest.raises(BenchError):
        read_data(str(tmp_path / "missing.txt"), 1)


def test_report_orders_paths_both_ways(capsys):
    times = 80e-9 + np.arange(8) * 20e-9
    gains = [0.9, 0.95, 1.0, 0.92, 0.93, 0.94, 0.96, 0.97]
    for order in (gains, gains[::-1]):
        paths = []
        for path in range(PATHS):
            instants = times + 2.5e-9 * path + 1.25e-9
            held = tone(instants, 1e-3 * path, order[path] * AMPLITUDE, 0)
            rows = np.column_stack([instants, held, held, held, held * 0 + 0.65, held * 0 + 0.65])
            paths.append(rows)
        report(paths, {})
        text = capsys.readouterr().out
        spread = [line for line in text.splitlines() if line.startswith("held_gain_spread_pct")][0]
        low, high = (float(word) for word in spread.split("=")[1].split())
        mean = np.mean(gains)
        assert low == pytest.approx((0.9 / mean - 1) * 100, abs=0.01)
        assert high == pytest.approx((1.0 / mean - 1) * 100, abs=0.01)
        offsets = [line for line in text.splitlines() if line.startswith("held_offset_spread_mv")][0]
        assert float(offsets.split("=")[1].split()[1]) == pytest.approx(3.5, abs=0.01)


def test_header_stops_at_the_cells_and_drops_bypass(tmp_path):
    folder = tmp_path / "build/signoff/x/spec/smoke/ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n.option seed=1 bypass=1\n.temp -40\n"
                                   ".include cells.spice\nvdd vdd 0 1.7\n")
    assert model_header(str(tmp_path), "ss_cold") == ["* run", ".option seed=1", ".temp -40"]
    with pytest.raises(BenchError):
        model_header(str(tmp_path), "ff_hot")
