"""Cross-path bench measurement tests."""

import numpy as np
import pytest

from scripts.post_crosspath import (
    PATH_PINS, crosstalk, decode, frame_table, main, quiet_frames)
from sugarcap.measure import MeasureError
from sugarcap.trim import encode
from sugarcap.wave import WaveError

VDD = 1.8
FRAME = 20e-9
STEP = -0.5e-3
CODES = [32, 32, 31, 16, 15, 1, 0, -1] + [63] * 12
OTHERS = [0] * 11 + [63, -63, 63, 0, -63] + [0] * 4


def levels_for(codes, shifts=None):
    levels = STEP * np.asarray(codes, dtype=float)
    if shifts:
        for frame, shift in shifts.items():
            levels[frame] += shift
    return levels


def bench_data(codes, others, levels, points=40):
    """EN0 windows at 11.25 to 18.75 ns of each frame, codes moving at 5 ns, and a bus
    that starts each window 3 mV away from its level and settles with 0.5 ns."""
    t = np.arange(len(codes) * 20 * points) / points * 1e-9
    frame = np.minimum((t // FRAME).astype(int), len(codes) - 1)
    phase = t - frame * FRAME
    en0 = np.where((phase >= 11.25e-9) & (phase < 18.75e-9), VDD, 0.0)
    settle = np.exp(-np.clip(phase - 11.25e-9, 0, None) / 0.5e-9)
    bus = np.asarray(levels)[frame] + 3e-3 * settle
    data = {"time": t, "v(wp0)": 0.6 + bus / 2, "v(wn0)": 0.6 - bus / 2, "v(en0)": en0,
            "v(nbt)": 0.55 + 1e-4 * np.sin(t / 7e-9), "v(vcas)": 0.8 + 0 * t,
            "v(iref)": 0.83 + 0 * t}

    # Move the pins at 5 ns into each frame
    current = np.where(phase >= 5e-9, frame, np.maximum(frame - 1, 0))
    bits = np.array([encode(int(code)) for code in codes])
    for bit, name in enumerate(PATH_PINS):
        data[name] = VDD * bits[current, bit]
    others = np.asarray(others)
    data["v(om)"] = VDD * (np.abs(others[current]) == 63)
    data["v(os)"] = VDD * (others[current] < 0)
    return data


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))


# Codes

def test_decode_reads_sign_and_magnitude():
    for code in [0, 1, -1, 31, -32, 63, -63]:
        assert decode(encode(code)) == code


def test_decode_rejects_a_short_pin_set():
    with pytest.raises(MeasureError):
        decode([1, 0, 1])


def test_quiet_frames_need_three_frames_at_zero():
    quiet = quiet_frames([0, 0, 0, 5, 0, 0, 0, 0, -5, 0])
    assert quiet.tolist() == [True, True, True, False, False, False, True, True, False, False]


# Frame table

def test_frame_table_reads_codes_and_late_levels():
    levels = levels_for(CODES, {4: 0.1e-3})
    codes, others, measured, windows = frame_table(bench_data(CODES, OTHERS, levels), VDD)
    assert codes.tolist() == CODES
    assert others.tolist() == OTHERS
    assert len(windows) == len(CODES)

    # The window start is 3 mV off, so an early read would miss by far more than this
    assert measured == pytest.approx(levels, abs=2e-6)


def test_frame_table_fails_without_a_vector():
    data = bench_data(CODES, OTHERS, levels_for(CODES))
    del data["v(om)"]
    with pytest.raises(MeasureError):
        frame_table(data, VDD)


def test_frame_table_fails_without_windows():
    data = bench_data(CODES, OTHERS, levels_for(CODES))
    data["v(en0)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        frame_table(data, VDD)


# Figures

def test_crosstalk_of_a_known_shift():
    shift, lsb, min_step, scatter = crosstalk(CODES, OTHERS, levels_for(CODES, {13: 0.05e-3}))
    assert lsb == pytest.approx(STEP)
    assert shift == pytest.approx(0.1)
    assert min_step == pytest.approx(1)
    assert scatter == pytest.approx(0, abs=1e-9)


def test_crosstalk_takes_the_worst_frame_in_either_order():
    first = crosstalk(CODES, OTHERS, levels_for(CODES, {12: 0.04e-3, 15: -0.02e-3}))[0]
    second = crosstalk(CODES, OTHERS, levels_for(CODES, {12: -0.02e-3, 15: 0.04e-3}))[0]
    assert first == pytest.approx(0.08)
    assert second == pytest.approx(0.08)


def test_crosstalk_ignores_the_sign_of_the_step():
    levels = -levels_for(CODES, {14: 0.1e-3})
    shift, lsb, min_step, _ = crosstalk(CODES, OTHERS, levels)
    assert lsb == pytest.approx(-STEP)
    assert shift == pytest.approx(0.2)
    assert min_step == pytest.approx(1)


def test_crosstalk_removes_a_linear_drift():
    levels = levels_for(CODES, {13: 0.05e-3}) + 0.02e-3 * np.arange(len(CODES))
    shift, lsb, _, scatter = crosstalk(CODES, OTHERS, levels)
    assert shift == pytest.approx(0.1, abs=2e-3)
    assert lsb == pytest.approx(STEP, rel=0.05)
    assert scatter == pytest.approx(0, abs=1e-6)


def test_crosstalk_removes_a_curved_drift():
    frames = np.arange(len(CODES))
    levels = levels_for(CODES, {12: -0.03e-3}) + 1e-6 * (frames - 14) ** 2
    assert crosstalk(CODES, OTHERS, levels)[0] == pytest.approx(0.06, abs=2e-3)


def test_crosstalk_ignores_the_settling_after_reset():
    # 0.35 LSB between frames 1 and 4, as the level settled in the held-codes run at ff_hot_low
    settling = 0.75 * abs(STEP) * np.exp(-np.arange(len(CODES)) / 2.5)
    shift, _, min_step, _ = crosstalk(CODES, OTHERS, levels_for(CODES) + settling)
    assert shift < 0.01
    assert min_step > 0.8


def test_crosstalk_reads_a_kick_that_outlasts_the_moves():
    # Frame 17 holds no other code but follows the last change of group B
    shift = crosstalk(CODES, OTHERS, levels_for(CODES, {17: -0.06e-3}))[0]
    assert shift == pytest.approx(0.12)


def test_crosstalk_leaves_out_path_0_changing_its_own_code():
    shift = crosstalk(CODES, OTHERS, levels_for(CODES, {8: 0.5e-3}))[0]
    assert shift == pytest.approx(0, abs=1e-9)


def test_crosstalk_reports_a_noisy_reference():
    shift, _, _, scatter = crosstalk(CODES, OTHERS, levels_for(CODES, {9: 0.04e-3}))
    assert scatter > 0.01
    assert shift >= scatter


def test_crosstalk_needs_quiet_frames_after_the_moves():
    others = OTHERS[:18] + [63, 0]
    with pytest.raises(MeasureError):
        crosstalk(CODES, others, levels_for(CODES))


def test_crosstalk_needs_two_reference_frames_before_the_moves():
    codes = CODES[:9] + [62] + CODES[10:]
    with pytest.raises(MeasureError):
        crosstalk(codes, OTHERS, levels_for(codes))


def test_a_reversed_carry_gives_a_negative_step():
    levels = levels_for(CODES, {2: 1.5 * STEP})
    assert crosstalk(CODES, OTHERS, levels)[2] == pytest.approx(-0.5, abs=0.02)


def test_crosstalk_needs_a_fixed_code():
    codes = list(CODES)
    codes[13] = 62
    with pytest.raises(MeasureError):
        crosstalk(codes, OTHERS, levels_for(codes))


def test_crosstalk_rejects_nan():
    levels = levels_for(CODES)
    levels[3] = np.nan
    with pytest.raises(MeasureError):
        crosstalk(CODES, OTHERS, levels)


def test_crosstalk_needs_adjacent_codes():
    codes = [32, 32, 30, 16, 14, 2, 0, -2] + CODES[8:]
    with pytest.raises(MeasureError):
        crosstalk(codes, OTHERS, levels_for(codes))


# Whole script

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "crosspath.txt", bench_data(CODES, OTHERS, levels_for(CODES, {13: 0.05e-3})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["shift_lsb"]) == pytest.approx(0.1, abs=0.01)
    assert float(lines["min_step_lsb"]) == pytest.approx(1, abs=0.01)
    assert float(lines["lsb_mv"]) == pytest.approx(0.5, abs=0.01)
    assert float(lines["start_vcas_mv"]) == pytest.approx(0, abs=1e-6)


def test_main_fails_on_a_false_start(tmp_path, monkeypatch, capsys):
    data = bench_data(CODES, OTHERS, levels_for(CODES))
    data["v(vcas)"] = 0.8 + 0.2 * np.exp(-data["time"] / 40e-9)
    write(tmp_path / "crosspath.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="vcas"):
        main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["start_vcas_mv"]) == pytest.approx(155.8, abs=0.5)


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "crosspath.txt").write_text("time v(wp0)\n0 0.6\n1e-9 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveError):
        main()


def test_main_fails_without_the_bias_lines(tmp_path, monkeypatch):
    data = bench_data(CODES, OTHERS, levels_for(CODES))
    del data["v(iref)"]
    write(tmp_path / "crosspath.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveError):
        main()
