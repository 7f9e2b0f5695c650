"""Trim bench tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sugarcap.model import bank_spur_dbc

from sugarcap.measure import spectrum
from sugarcap.trim import encode
from sugarcap.trimbench import (
    CAL_STOP, CODE_SWITCH, SAMPLES, STOP, TrimBenchError, carrier_amplitude, check_pins,
    check_same_devices, compare_draws, draw_tolerance, model_error_db, nominal_step, paths_at_limit,
    pin_measure, pin_parameters, predicted_residuals, read_measures, resolve_include,
    paired_change, same_cell_change, segment_deck, valid_from, window_offsets)
from sugarcap.spicerun import log_errors, without_bypass
from sugarcap.wave import read_wrdata

OFFSETS = np.array([4.0, -3.0, 1.5, 0.0, -7.0, 2.5, 6.0, -4.0]) * 1e-3
CODES = [0, 5, -5, 63, -63, 1, -1, 0]


def held_output(offsets, amplitude, fund_bin, first_path, phase=0.3):
    """128 output samples of a coherent tone plus a per-path offset."""
    n = np.arange(SAMPLES)
    paths = (first_path + n) % 8
    tone = amplitude * np.sin(2 * np.pi * fund_bin * n / SAMPLES + phase)
    return 0.6 + tone + np.asarray(offsets)[paths], paths


def pin_levels(codes, vdd=1.8):
    return {name: bit * vdd for name, bit in pin_parameters(codes)}


# Trim pins

def test_pin_parameters_follow_the_encoding():
    pins = dict(pin_parameters(CODES))
    assert len(pins) == 56
    for path, code in enumerate(CODES):
        assert [pins[f"t{path}_{bit}"] for bit in range(7)] == encode(code)
    assert pins["t2_6"] == 1 and pins["t1_6"] == 0


def test_pin_parameters_reject_a_wrong_count():
    with pytest.raises(TrimBenchError):
        pin_parameters(CODES[:7])


def test_check_pins_passes_the_set_levels():
    check_pins(pin_levels(CODES), CODES, 1.8)


@pytest.mark.parametrize("pin, level", [("t2_6", 0.0), ("t1_6", 1.8), ("t3_0", 0.9), ("t0_0", 1.8)])
def test_check_pins_catches_a_wrong_level(pin, level):
    levels = pin_levels(CODES)
    levels[pin] = level
    with pytest.raises(TrimBenchError, match=pin):
        check_pins(levels, CODES, 1.8)


def test_check_pins_catches_swapped_signs():
    with pytest.raises(TrimBenchError):
        check_pins(pin_levels([-code for code in CODES]), CODES, 1.8)


def test_check_pins_fails_on_a_missing_pin():
    levels = pin_levels(CODES)
    del levels["t7_3"]
    with pytest.raises(TrimBenchError, match="t7_3"):
        check_pins(levels, CODES, 1.8)


# ngspice logs

LOG = """Circuit: Trim bench segment
Warning: the resistance of r1 is small
Note: Simulation executed from .control section
pin_t0_0            =  1.800000e+00
pin_t0_1 = 0.000000e+00
"""


def test_read_measures_takes_each_value():
    assert read_measures(LOG, ["pin_t0_0", "pin_t0_1"]) == {"pin_t0_0": 1.8, "pin_t0_1": 0.0}


@pytest.mark.parametrize(
    "text",
    [
        LOG.replace("pin_t0_1 = 0.000000e+00", ""),
        LOG.replace("0.000000e+00", "failed"),
        LOG.replace("0.000000e+00", "nan"),
        LOG + "pin_t0_1 = 0.000000e+00\n",
        "",
    ],
)
def test_read_measures_fails_on_a_missing_or_garbled_value(text):
    with pytest.raises(TrimBenchError, match="measure pin_t0_"):
        read_measures(text, ["pin_t0_0", "pin_t0_1"])


# VALID

def test_valid_from_interpolates_the_last_rise():
    t = np.array([0, 10, 20, 30, 40, 50, 60, 70.0]) * 1e-9
    v = np.array([0, 0, 1.8, 0, 0, 0.9, 1.8, 1.8])
    assert valid_from(t, v, 0.9) == pytest.approx(50e-9)
    assert valid_from(t, v, 0.45) == pytest.approx(45e-9)


@pytest.mark.parametrize(
    "v",
    [
        [0, 0, 1.8, 1.8, 0],
        [1.8, 1.8, 1.8, 1.8, 1.8],
        [0, 0, 0, 0, 0],
    ],
)
def test_valid_from_fails_without_one_final_rise(v):
    with pytest.raises(TrimBenchError):
        valid_from(np.arange(5.0), v, 0.9)


# Path offsets over a window

@pytest.mark.parametrize("fund_bin, first_path", [(7, 0), (7, 5), (15, 3)])
def test_window_offsets_are_blind_to_the_tone(fund_bin, first_path):
    values, paths = held_output(OFFSETS, 0.2, fund_bin, first_path)
    assert window_offsets(values, paths) == pytest.approx(OFFSETS - OFFSETS.mean(), abs=1e-12)


def test_window_offsets_follow_the_path_numbers():
    values, paths = held_output(OFFSETS, 0.2, 7, 2)
    shifted = window_offsets(values, (paths + 1) % 8)
    assert shifted == pytest.approx(np.roll(OFFSETS, 1) - OFFSETS.mean(), abs=1e-12)


@pytest.mark.parametrize(
    "values, paths",
    [
        (np.zeros(127), np.arange(127) % 8),
        (np.zeros(128), np.arange(127) % 8),
        (np.zeros(128), np.r_[np.arange(64), np.arange(65, 129)] % 8),
        (np.zeros(128), (7 - np.arange(128)) % 8),
    ],
)
def test_window_offsets_reject_garbled_windows(values, paths):
    with pytest.raises(TrimBenchError):
        window_offsets(values, paths)


# Calibration change against the same cells

def calibrated_output(step, codes, first_path=3, frames=20, switch=16):
    """Held samples of a shorted run whose codes move from zero to codes at frame switch.

    Every sample carries the offset of its path and of the cell it is read from, and
    the whole output drifts slowly, as after the coupling capacitors.
    """
    n = np.arange(8 * frames)
    paths = (first_path + n) % 8
    cells = np.random.default_rng(7).normal(0, 3e-3, (8, 16))
    values = 0.6 + OFFSETS[paths] + cells[paths, (n // 8) % 16] + 2e-6 * n
    values[8 * switch:] += step * np.asarray(codes)[paths[8 * switch:]]
    return values, paths


@pytest.mark.parametrize("step", [0.8e-3, -0.5e-3])
def test_same_cell_change_gives_the_step_times_the_codes(step):
    codes = np.array([16, -16, 16, -16, 16, -16, 16, -16])
    values, paths = calibrated_output(step, codes)
    change = same_cell_change(values, paths, 8 * 17)
    assert change == pytest.approx(step * codes, abs=1e-12)


def test_same_cell_change_follows_the_path_numbers():
    codes = np.array([10, 0, 0, 0, 0, 0, 0, -10])
    values, paths = calibrated_output(1e-3, codes)
    change = same_cell_change(values, paths, 8 * 17 + 3)
    assert change[0] == pytest.approx(10e-3, abs=1e-12)
    assert change[7] == pytest.approx(-10e-3, abs=1e-12)
    assert change[1:7] == pytest.approx(np.zeros(6), abs=1e-12)


@pytest.mark.parametrize("start, count", [(100, 16), (8 * 19, 16), (8 * 17, 12), (8 * 17, 0)])
def test_same_cell_change_rejects_samples_outside_the_run(start, count):
    values, paths = calibrated_output(1e-3, [1] * 8)
    with pytest.raises(TrimBenchError):
        same_cell_change(values, paths, start, count)


def test_same_cell_change_rejects_garbled_samples():
    values, paths = calibrated_output(1e-3, [1] * 8)
    with pytest.raises(TrimBenchError):
        same_cell_change(values[:-1], paths, 8 * 17)
    with pytest.raises(TrimBenchError):
        same_cell_change(values, (paths + np.arange(paths.size) // 128) % 8, 8 * 17)
    garbled = values.copy()
    garbled[8 * 17 - 128] = np.nan
    with pytest.raises(TrimBenchError):
        same_cell_change(garbled, paths, 8 * 17)


# Residue against the same cells of another run

@pytest.mark.parametrize("first_path", [0, 5])
def test_paired_change_gives_the_code_change_per_path(first_path):
    codes = np.array([-6, 19, -7, 22, -10, -9, -9, 0])
    before, paths = calibrated_output(0.9e-3, [0] * 8, first_path=first_path, frames=4, switch=4)
    after = before + 0.9e-3 * codes[paths] + 0.02
    change = paired_change(before, after, paths)
    assert change == pytest.approx(0.9e-3 * (codes - codes.mean()), abs=1e-12)
    assert paired_change(after, before, paths) == pytest.approx(-change, abs=1e-12)


@pytest.mark.parametrize(
    "before, after, paths",
    [
        (np.zeros(32), np.zeros(31), np.arange(32) % 8),
        (np.zeros(30), np.zeros(30), np.arange(30) % 8),
        (np.zeros(32), np.full(32, np.nan), np.arange(32) % 8),
        (np.zeros(32), np.zeros(32), (7 - np.arange(32)) % 8),
    ],
)
def test_paired_change_rejects_garbled_samples(before, after, paths):
    with pytest.raises(TrimBenchError):
        paired_change(before, after, paths)


# Equal draws

def test_draw_tolerance_is_a_quarter_of_the_rms_offset_above_its_floor():
    assert draw_tolerance(0.1 + 8e-3 * np.array([1, -1, 1, -1, 1, -1, 1, -1])) == pytest.approx(2e-3)
    assert draw_tolerance(0.1 + 1e-3 * np.array([1, -1, 1, -1, 1, -1, 1, -1])) == pytest.approx(1e-3)
    with pytest.raises(TrimBenchError):
        draw_tolerance(OFFSETS[:7])
    with pytest.raises(TrimBenchError):
        draw_tolerance(np.full(8, np.nan))


def test_compare_draws_gives_the_largest_difference_in_either_order():
    small = np.zeros(8)
    small[0], small[7] = 0.2e-3, -0.6e-3
    assert compare_draws(OFFSETS, OFFSETS + small, 1e-3) == pytest.approx(0.6e-3)
    assert compare_draws(OFFSETS, OFFSETS + small[::-1], 1e-3) == pytest.approx(0.6e-3)
    assert compare_draws(OFFSETS + small, OFFSETS, 1e-3) == pytest.approx(0.6e-3)


@pytest.mark.parametrize("path", [0, 7])
def test_compare_draws_fails_on_other_draws(path):
    other = OFFSETS.copy()
    other[path] += 1.1e-3
    with pytest.raises(TrimBenchError, match="same mismatch"):
        compare_draws(OFFSETS, other, 1e-3)
    with pytest.raises(TrimBenchError, match="same mismatch"):
        compare_draws(other, OFFSETS, 1e-3)


def test_compare_draws_fails_on_an_independent_draw():
    other = np.random.default_rng(1).permutation(OFFSETS)
    with pytest.raises(TrimBenchError, match="same mismatch"):
        compare_draws(OFFSETS, other, draw_tolerance(OFFSETS))


def test_compare_draws_rejects_garbled_offsets():
    with pytest.raises(TrimBenchError):
        compare_draws(OFFSETS[:7], OFFSETS[:7], 1e-3)
    with pytest.raises(TrimBenchError):
        compare_draws(OFFSETS, np.full(8, np.nan), 1e-3)


# Step and residuals

def test_nominal_step_scales_with_the_gain():
    assert nominal_step(0.2, 0.1) == pytest.approx(1.0e-3)
    assert nominal_step(0.05, 0.1) == pytest.approx(0.25e-3)


@pytest.mark.parametrize("amplitude, input_amplitude", [(0.0, 0.1), (-0.2, 0.1), (np.nan, 0.1), (0.2, 0.0)])
def test_nominal_step_rejects_a_missing_gain(amplitude, input_amplitude):
    with pytest.raises(TrimBenchError):
        nominal_step(amplitude, input_amplitude)


def test_predicted_residuals_vanish_for_exact_codes():
    step = -0.5e-3
    codes = np.array([8, -6, 3, 0, -14, 5, 12, -8])
    offsets = -step * codes + 0.1
    assert predicted_residuals(offsets, codes, step) == pytest.approx(np.zeros(8), abs=1e-15)
    doubled = predicted_residuals(offsets, codes, -step)
    assert doubled == pytest.approx(2 * (offsets - offsets.mean()))


def test_predicted_residuals_take_a_step_for_each_path():
    steps = np.array([0.8, 0.9, 1.0, 1.1, 0.8, 0.9, 1.0, 1.1]) * 1e-3
    codes = np.array([8, -6, 3, 0, -14, 5, 12, -8])
    offsets = -steps * codes + 0.1
    assert predicted_residuals(offsets, codes, steps) == pytest.approx(np.zeros(8), abs=1e-15)
    with pytest.raises(ValueError):
        predicted_residuals(offsets, codes, steps[:7])


def test_paths_at_limit_counts_both_ends():
    assert paths_at_limit([63, -63, 62, -62, 0, 1, -1, 5]) == 2
    assert paths_at_limit([5, -1, 1, 0, -62, 62, -63, 63]) == 2
    assert paths_at_limit([0] * 8) == 0
    with pytest.raises(TrimBenchError):
        paths_at_limit([63] * 7)


# Model against transistors

def test_carrier_amplitude_of_a_known_tone():
    values, _ = held_output(np.zeros(8), 0.2, 7, 0)
    assert carrier_amplitude(spectrum(values, 7)) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("fund_bin", [7, 15])
def test_model_error_is_zero_where_the_bank_offsets_match_the_samples(fund_bin):
    path = np.arange(8)
    offsets = 1e-3 * np.cos(2 * np.pi * path / 8) + 0.4e-3 * np.cos(np.pi * path) + 0.1
    figures = spectrum(held_output(offsets, 0.1, fund_bin, 6)[0], fund_bin)
    assert figures["fs8_spur_dbc"] == pytest.approx(-40.0, abs=1e-9)
    model = bank_spur_dbc(-offsets, 0.1)
    assert model_error_db(model, figures) == pytest.approx(0.0, abs=1e-9)


def test_model_error_has_the_sign_of_the_model_less_the_transistors():
    figures = spectrum(held_output(OFFSETS, 0.1, 7, 1)[0], 7)
    assert model_error_db(bank_spur_dbc(2 * OFFSETS, 0.1), figures) == pytest.approx(
        20 * np.log10(2), abs=1e-9)
    assert model_error_db(bank_spur_dbc(OFFSETS / 2, 0.1), figures) == pytest.approx(
        -20 * np.log10(2), abs=1e-9)


def test_model_error_rejects_a_missing_figure():
    with pytest.raises(TrimBenchError):
        model_error_db(np.nan, {"fs8_spur_dbc": -40.0})
    with pytest.raises(KeyError):
        model_error_db(-40.0, {})


# Decks

def decks():
    args = ("/run/header.spice", "/run/cells.spice", ["/root/circuit/delayline.spice"], "/root/harness.sp")
    return [
        segment_deck(*args, 0.0, 21.875e6, [0] * 8),
        segment_deck(*args, 0.0, 21.875e6, CODES),
        segment_deck(*args, 0.05, 46.875e6, CODES[::-1]),
        segment_deck(*args, 0.0, 21.875e6, [0] * 8, CODES, CAL_STOP),
    ]


def test_segment_decks_differ_in_parameters_alone():
    check_same_devices(decks())


def test_segment_deck_sets_the_codes_after_the_harness():
    lines = decks()[1].splitlines()
    assert lines[0] == "Trim bench segment"
    assert lines.index('.include "/run/header.spice"') < lines.index('.include "/run/cells.spice"')
    harness = lines.index('.include "/root/harness.sp"')
    codes = [number for number, line in enumerate(lines) if line[:10] in {f".param {p}{k}_" for p in "tu" for k in range(8)}]
    assert len(codes) == 16 and min(codes) > harness
    assert "set num_threads=1" in lines
    assert ".param t2_0=1 t2_1=0 t2_2=1 t2_3=0 t2_4=0 t2_5=0 t2_6=1" in lines
    assert ".param u2_0=1 u2_1=0 u2_2=1 u2_3=0 u2_4=0 u2_5=0 u2_6=1" in lines
    assert ".param tcode=1" in lines


def test_segment_deck_moves_the_codes_at_the_switch():
    lines = decks()[3].splitlines()
    assert f".param tcode={CODE_SWITCH:.6g}" in lines
    assert ".param t2_0=0 t2_1=0 t2_2=0 t2_3=0 t2_4=0 t2_5=0 t2_6=0" in lines
    assert ".param u2_0=1 u2_1=0 u2_2=1 u2_3=0 u2_4=0 u2_5=0 u2_6=1" in lines
    assert f"tran 50p {CAL_STOP:.6g}" in lines
    with pytest.raises(TrimBenchError):
        segment_deck("/h", "/n", [], "/a", 0.0, 21.875e6, [0] * 8, CODES, CODE_SWITCH)


@pytest.mark.parametrize(
    "old, new",
    [
        ("bsn vsn 0 v=0.9-amp", "bsn vsn 0 v=0.9+amp"),
        ("* input tone", "r1 vsp 0 1k"),
        ('.include "/run/cells.spice"', '.include "/run/other.spice"'),
    ],
)
def test_check_same_devices_catches_another_line(old, new):
    first, second = decks()[:2]
    with pytest.raises(TrimBenchError, match="line"):
        check_same_devices([first, second.replace(old, new)])
    with pytest.raises(TrimBenchError, match="line"):
        check_same_devices([second.replace(old, new), first])


def test_check_same_devices_passes_other_control_blocks():
    first, second = decks()[:2]
    check_same_devices([first, second.replace("tran 50p", "tran 100p")])


def test_check_same_devices_catches_an_added_line():
    first, second = decks()[:2]
    with pytest.raises(TrimBenchError, match="number of lines"):
        check_same_devices([first, second.replace("* code 1\n", "* code 1\nr1 d0 0 1k\n")])


# Project files

def project(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "circuit").mkdir()
    (root / "build").mkdir()
    (root / "build" / "logic.vvp").write_text("vvp\n")
    (root / "benches" / "pins.sp").write_text("* pins\nvt t 0 {t*vdd}\n")
    (root / "benches" / "harness.sp").write_text("* harness\n.include benches/pins.sp\nr1 t 0 1k\n")
    (root / "circuit" / "plain.spice").write_text("* plain\n.subckt plain a\nr1 a 0 1k\n.ends\n")
    (root / "circuit" / "logic.spice").write_text(
        '* logic\n.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"]\n')
    common = tmp_path / "run" / "common"
    common.mkdir(parents=True)
    return root, common, tmp_path / "run" / "segment1"


def test_resolve_include_keeps_a_plain_file(tmp_path):
    root, common, run = project(tmp_path)
    assert resolve_include(root / "circuit" / "plain.spice", root, common, run) == root / "circuit" / "plain.spice"


def test_resolve_include_makes_nested_includes_absolute(tmp_path):
    root, common, run = project(tmp_path)
    copy = resolve_include(root / "benches" / "harness.sp", root, common, run)
    assert copy.parent == common
    assert f'.include "{root / "benches" / "pins.sp"}"' in copy.read_text().splitlines()


def test_resolve_include_links_the_cosimulation_file(tmp_path):
    root, common, run = project(tmp_path)
    copy = resolve_include(root / "circuit" / "logic.spice", root, common, run)
    assert 'sim_args=["../common/logic.vvp"]' in copy.read_text()
    assert (common / "logic.vvp").resolve() == (root / "build" / "logic.vvp").resolve()


@pytest.mark.parametrize("missing", ["benches/pins.sp", "build/logic.vvp"])
def test_resolve_include_fails_on_a_missing_file(tmp_path, missing):
    root, common, run = project(tmp_path)
    (root / missing).unlink()
    name = "benches/harness.sp" if missing.endswith(".sp") else "circuit/logic.spice"
    with pytest.raises(TrimBenchError, match="no such file"):
        resolve_include(root / name, root, common, run)


# ngspice

def test_ngspice_takes_the_codes_over_the_harness_defaults(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # Stand-in harness with the pin sources and the saved nodes
    root, common, run = project(tmp_path)
    pins = "\n".join(f".param {name}=0 u{name[1:]}=0\n"
                     f"v{name} {name} 0 pwl(0 {{{name}*vdd}} {{tcode}} {{{name}*vdd}} "
                     f"{{tcode+1e-10}} {{u{name[1:]}*vdd}})"
                     for name, _ in pin_parameters([0] * 8))
    (root / "benches" / "pins.sp").write_text(f"* pins\n{pins}\n")
    (root / "benches" / "harness.sp").write_text(
        "* harness\n.include benches/pins.sp\n"
        "rp vsp outp 1k\nrn vsn outn 1k\nvc ckl 0 0\nvv valid 0 0\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    harness = resolve_include(root / "benches" / "harness.sp", root, common, run)
    later = [-code for code in CODES]
    deck = segment_deck(tmp_path / "header.spice", tmp_path / "cells.spice", [], harness,
                        0.05, 21.875e6, CODES, later, CAL_STOP)
    run.mkdir()
    (run / "deck.sp").write_text(deck)

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                          timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and log_errors(text) == []
    names = [name for name, _ in pin_parameters(CODES)]
    for late, codes in ((False, CODES), (True, later)):
        measures = read_measures(text, [pin_measure(name, late) for name in names])
        check_pins({name: measures[pin_measure(name, late)] for name in names}, codes, 1.8)

    # Check the tone on the saved nodes: it rises over its first cycle
    data = read_wrdata(run / "trim.txt", ["v(outp)", "v(outn)", "v(ckl)", "v(valid)"])
    assert data["time"][-1] == pytest.approx(CAL_STOP)
    ramp = (data["time"] > 25e-9) & (data["time"] < 60e-9)
    assert np.max(np.abs(data["v(outp)"][ramp] - data["v(outn)"][ramp])) < 0.1 * 0.95
    late = data["time"] > 70e-9
    difference = data["v(outp)"][late] - data["v(outn)"][late]
    assert np.max(difference) == pytest.approx(0.1, rel=1e-3)
    assert np.min(difference) == pytest.approx(-0.1, rel=1e-3)


# Device bypass

def test_segment_deck_can_run_without_bypass():
    deck = segment_deck("/h", "/n", [], "/a", 0.0, 21.875e6, [0] * 8)
    without = without_bypass(deck).splitlines()
    assert "option bypass=1" in deck.splitlines() and "option bypass=0" in without
    assert "option bypass=1" not in without
    assert without.index("option bypass=0") < next(
        number for number, line in enumerate(without) if line.startswith("tran "))
    check_same_devices([deck, without_bypass(deck)])
