"""Offset trim tests against a known linear plant."""

import numpy as np
import pytest

from sugarcap.trim import (TrimError, calibration_codes, chord_steps, codes, encode,
                           path_offsets, path_steps, refine_step, second_pass, trim)

OFFSETS = np.array([4.0, -3.0, 1.5, 0.0, -7.0, 2.5, 6.0, -4.0]) * 1e-3


def frames(offsets, first_path, count=16, seed=3):
    """Output samples of count frames, with a 128-sample pattern like that of the read cells."""
    rng = np.random.default_rng(seed)
    cells = 1e-3 * rng.standard_normal((16, 8))
    paths = (first_path + np.arange(8 * count)) % 8
    pattern = cells[np.arange(8 * count) // 8 % 16, paths]
    return 0.6 + np.asarray(offsets)[paths] + pattern - cells.mean(axis=0)[paths]


# Path offsets

@pytest.mark.parametrize("first_path", [0, 3, 7])
def test_path_offsets_follow_the_first_path(first_path):
    result = path_offsets(frames(OFFSETS, first_path), first_path)
    assert result == pytest.approx(OFFSETS - OFFSETS.mean(), abs=1e-12)


def test_path_offsets_of_a_wrong_first_path_are_rotated():
    result = path_offsets(frames(OFFSETS, 2), 3)
    assert result == pytest.approx(np.roll(OFFSETS, 1) - OFFSETS.mean(), abs=1e-12)


def test_path_offsets_remove_the_common_level():
    result = path_offsets(np.tile(np.arange(8.0), 2) + 5, 0)
    assert result == pytest.approx(np.arange(8.0) - 3.5)


@pytest.mark.parametrize(
    "samples, first_path",
    [
        (np.zeros(7), 0),
        (np.zeros(20), 0),
        (np.zeros((2, 8)), 0),
        (np.r_[np.zeros(15), np.nan], 0),
        (np.zeros(16), 8),
        (np.zeros(16), -1),
        (np.zeros(16), 1.0),
    ],
)
def test_path_offsets_reject_garbled_input(samples, first_path):
    with pytest.raises(TrimError):
        path_offsets(samples, first_path)


# Codes

def test_codes_cancel_the_offsets_for_either_sign_of_step():
    offsets = np.array([2.6, -2.6, 0.2, -0.2, 10.0, -10.0, 0.0, 31.4]) * 1e-3
    positive, at_limit = codes(offsets, 0.5e-3)
    assert list(positive) == [-5, 5, 0, 0, -20, 20, 0, -63]
    assert at_limit == []
    negative, _ = codes(offsets, -0.5e-3)
    assert list(negative) == [5, -5, 0, 0, 20, -20, 0, 63]


def test_codes_report_clipped_paths_at_both_ends():
    offsets = np.array([40.0, 0, 0, -33.0, 0, 0, 0, 0]) * 1e-3
    result, at_limit = codes(offsets, 0.5e-3)
    assert list(result) == [-63, 0, 0, 63, 0, 0, 0, 0]
    assert at_limit == [0, 3]


@pytest.mark.parametrize(
    "offsets, step",
    [
        (np.zeros(7), 1e-3),
        (np.r_[np.zeros(7), np.nan], 1e-3),
        (np.zeros(8), 0.0),
        (np.zeros(8), np.nan),
    ],
)
def test_codes_reject_garbled_input(offsets, step):
    with pytest.raises(TrimError):
        codes(offsets, step)


# Step refinement

@pytest.mark.parametrize("step", [0.8e-3, -0.8e-3])
def test_refine_step_recovers_a_signed_step(step):
    applied = np.array([-8, 6, -3, 0, 14, -5, -12, 8])
    before = OFFSETS - OFFSETS.mean()
    after = OFFSETS + step * applied
    after = after - after.mean()
    fitted = refine_step(before, after, applied, step_guess=np.sign(step) * 1e-3)
    assert fitted == pytest.approx(step, rel=1e-12)


def test_refine_step_fails_when_codes_are_equal():
    with pytest.raises(TrimError, match="all equal"):
        refine_step(OFFSETS, OFFSETS, np.zeros(8, dtype=int), 1e-3)
    with pytest.raises(TrimError, match="all equal"):
        refine_step(OFFSETS, OFFSETS, np.full(8, 5), 1e-3)


def test_refine_step_fails_on_a_poor_fit():
    applied = np.array([-8, 6, -3, 0, 14, -5, -12, 8])
    after = OFFSETS + 1e-3 * np.roll(applied, 1)
    with pytest.raises(TrimError, match="poor step fit"):
        refine_step(OFFSETS, after - after.mean(), applied, 1e-3)


@pytest.mark.parametrize("guess", [-1e-3, 3e-3, 0.3e-3, 0.0])
def test_refine_step_fails_against_a_wrong_guess(guess):
    applied = np.array([-8, 6, -3, 0, 14, -5, -12, 8])
    after = OFFSETS + 1e-3 * applied
    with pytest.raises(TrimError):
        refine_step(OFFSETS, after - after.mean(), applied, guess)


# Steps of the paths

# Even and odd paths sum to the same step, so the mean change of the +-16 pattern is zero
STEPS = np.array([0.82, 0.95, 0.90, 0.85, 0.88, 0.80, 0.86, 0.86]) * 1e-3


def test_path_steps_recover_each_path():
    pattern = calibration_codes()
    after = OFFSETS + STEPS * pattern
    steps = path_steps(OFFSETS - OFFSETS.mean(), after - after.mean(), pattern, 0.875e-3)
    assert steps == pytest.approx(STEPS, rel=1e-9)


def test_path_steps_follow_the_sign():
    pattern = calibration_codes()
    after = OFFSETS - STEPS * pattern
    steps = path_steps(OFFSETS, after, pattern, -0.875e-3)
    assert steps == pytest.approx(-STEPS, rel=1e-9)


@pytest.mark.parametrize("path, factor", [(0, 1.8), (7, 0.6), (3, -1.0)])
def test_path_steps_fail_on_a_path_far_from_the_common_step(path, factor):
    pattern = calibration_codes()
    steps = STEPS.copy()
    steps[path] *= factor
    with pytest.raises(TrimError, match=rf"path \[{path}\]"):
        path_steps(OFFSETS, OFFSETS + steps * pattern, pattern, 0.875e-3)


def test_path_steps_reject_garbled_input():
    pattern = calibration_codes()
    with pytest.raises(TrimError, match="nonzero"):
        path_steps(OFFSETS, OFFSETS, np.r_[pattern[:7], 0], 1e-3)
    with pytest.raises(TrimError):
        path_steps(OFFSETS, np.full(8, np.nan), pattern, 1e-3)
    with pytest.raises(TrimError):
        path_steps(OFFSETS, OFFSETS + 1e-3 * pattern, pattern, 0.0)


# Pin encoding

@pytest.mark.parametrize(
    "code, bits",
    [
        (0, [0, 0, 0, 0, 0, 0, 0]),
        (1, [1, 0, 0, 0, 0, 0, 0]),
        (-1, [1, 0, 0, 0, 0, 0, 1]),
        (5, [1, 0, 1, 0, 0, 0, 0]),
        (-5, [1, 0, 1, 0, 0, 0, 1]),
        (32, [0, 0, 0, 0, 0, 1, 0]),
        (63, [1, 1, 1, 1, 1, 1, 0]),
        (-63, [1, 1, 1, 1, 1, 1, 1]),
        (np.int64(-6), [0, 1, 1, 0, 0, 0, 1]),
    ],
)
def test_encode_gives_sign_and_magnitude(code, bits):
    assert encode(code) == bits


@pytest.mark.parametrize("code", [64, -64, 2.0, "3", None, True])
def test_encode_rejects_bad_codes(code):
    with pytest.raises(TrimError):
        encode(code)


# Whole procedure

class Plant:
    """Path offsets that move by a fixed signed step per code, read through 16 frames."""

    def __init__(self, offsets, step, first_path=5):
        self.offsets = np.asarray(offsets)
        self.step = step
        self.first_path = first_path
        self.applied = []

    def __call__(self, trim_codes):
        self.applied.append(np.array(trim_codes))
        shifted = self.offsets + self.step * np.asarray(trim_codes)
        return path_offsets(frames(shifted, self.first_path), self.first_path)


def run_trim(plant, step):
    """Measure a plant at zero codes and at the calibration pattern, then trim."""
    pattern = calibration_codes()
    return trim(plant(np.zeros(8, dtype=int)), plant(pattern), pattern, step)


def test_calibration_pattern():
    assert list(calibration_codes()) == [16, -16, 16, -16, 16, -16, 16, -16]
    assert list(calibration_codes(4)) == [4, -4, 4, -4, 4, -4, 4, -4]


def test_trim_converges_with_a_negative_step_and_one_path_out_of_range():
    offsets = OFFSETS.copy()
    offsets[2] = 70e-3
    plant = Plant(offsets, step=-0.8e-3)
    result = run_trim(plant, step=-0.5e-3)

    # Check the two measurements and the refined step
    assert len(plant.applied) == 2
    assert list(plant.applied[0]) == [0] * 8
    assert list(plant.applied[1]) == list(result.calibration_codes)
    assert result.step == pytest.approx(-0.8e-3, rel=1e-9)
    assert result.offsets_before == pytest.approx(offsets - offsets.mean(), abs=1e-12)

    # Check that every path in range lands within half a step
    assert result.at_limit == [2]
    assert result.codes[2] == 63
    residual = result.offsets_before + result.step * result.codes
    in_range = np.arange(8) != 2
    spread = residual[in_range] - residual[in_range].mean()
    assert np.all(np.abs(spread) <= 0.8e-3)
    assert np.abs(residual[2] - residual[in_range].mean()) > 5e-3


def test_trim_with_a_positive_step_gives_opposite_codes():
    negative = run_trim(Plant(OFFSETS, step=-1e-3), step=-1e-3)
    positive = run_trim(Plant(OFFSETS, step=1e-3), step=1e-3)
    assert list(positive.codes) == [-code for code in negative.codes]
    assert positive.at_limit == negative.at_limit == []


def test_trim_uses_each_path_step():
    pattern = calibration_codes()
    offsets = 20e-3 * np.array([1, -1, 0.5, -0.8, 0.9, 0.3, -0.6, 0.7])
    before = offsets - offsets.mean()
    after = offsets + STEPS * pattern
    result = trim(before, after - after.mean(), pattern, 0.8e-3)
    assert result.steps == pytest.approx(STEPS, rel=1e-9)
    residual = before + STEPS * result.codes
    assert np.all(np.abs(residual) <= STEPS / 2 + 1e-15)

    # A common step would leave more than half a step on the paths whose steps differ most
    common = before + result.step * codes(before, result.step)[0]
    assert np.max(np.abs(before + STEPS * codes(before, result.step)[0])) > np.max(np.abs(residual))
    assert np.max(np.abs(common)) <= result.step / 2 + 1e-15


def test_trim_fails_on_a_garbled_measurement():
    pattern = calibration_codes()
    with pytest.raises(TrimError):
        trim(np.zeros(7), np.zeros(8), pattern, step=1e-3)
    with pytest.raises(TrimError):
        trim(np.zeros(8), np.full(8, np.nan), pattern, step=1e-3)


# Second pass

# Steps for positive and negative codes; paths 2, 5 and 6 are 20 % stronger on one side
PLUS = STEPS * np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.2, 1.0, 1.0])
MINUS = STEPS * np.array([1.0, 1.0, 1.2, 1.0, 1.0, 1.0, 1.2, 1.0])
WIDE = 20e-3 * np.array([0.1, -0.3, 0.9, 0.2, -0.1, -0.6, 0.95, -0.2])


def relative(values):
    return values - values.mean()


def asymmetric(offsets, trim_codes):
    trim_codes = np.asarray(trim_codes)
    return relative(offsets + np.where(trim_codes > 0, PLUS, MINUS) * trim_codes)


def first_pass(offsets):
    pattern = calibration_codes()
    return trim(relative(offsets), asymmetric(offsets, pattern), pattern, 0.8e-3)


def test_second_pass_removes_the_residue_of_an_asymmetric_dac():
    first = first_pass(WIDE)
    residues = asymmetric(WIDE, first.codes)

    # The first pass leaves more than a step on the paths calibrated on their other side
    assert np.max(np.abs(residues)) > 2 * STEPS.max()

    chords, rejected = chord_steps(first.offsets_before, residues, first.codes, first.steps)
    assert rejected == []
    final, at_limit = second_pass(first.codes, residues, chords)
    assert at_limit == []
    left = asymmetric(WIDE, final)
    assert np.max(np.abs(left)) <= 0.6 * STEPS.max()


def test_chord_steps_find_each_side():
    first = first_pass(WIDE)
    chords, _ = chord_steps(first.offsets_before, asymmetric(WIDE, first.codes), first.codes,
                            first.steps)
    sides = np.where(first.codes > 0, PLUS, MINUS)
    large = np.abs(first.codes) >= 8
    assert large.sum() >= 4
    assert chords[large] == pytest.approx(sides[large], rel=0.03)
    assert chords[~large] == pytest.approx(first.steps[~large], rel=1e-12)


def test_second_pass_moves_each_code_by_its_residue_in_both_signs():
    first = np.array([10, -10, 0, 5, -5, 63, -63, 1])
    residues = np.array([1.0, 1.0, -1.0, 0.0, 0.4, -2.0, 2.0, -0.2]) * 1e-3
    final, at_limit = second_pass(first, residues, np.full(8, 0.5e-3))
    assert list(final) == [8, -12, 2, 5, -6, 63, -63, 1]
    assert at_limit == [5, 6]
    negative, _ = second_pass(first, residues, np.full(8, -0.5e-3))
    assert list(negative) == [12, -8, -2, 5, -4, 59, -59, 1]


def test_chord_steps_keep_the_step_of_a_chord_far_from_it():
    first = np.array([20, -20, 20, -20, 20, -20, 20, -20])
    steps = np.full(8, 0.5e-3)
    residues = np.zeros(8)
    offsets = relative(-steps * first)
    chords, rejected = chord_steps(offsets, residues, first, steps)
    assert chords == pytest.approx(steps)
    assert rejected == []

    # Path 3 seems to have moved 8 mV less than its code asks, and path 6 twice as far
    offsets[3] += 8e-3
    offsets[6] -= 10e-3
    chords, rejected = chord_steps(relative(offsets), residues, first, steps)
    assert rejected == [3, 6]
    assert chords[[3, 6]] == pytest.approx(steps[[3, 6]])


@pytest.mark.parametrize(
    "first, residues, steps",
    [
        (np.zeros(7, dtype=int), np.zeros(8), np.ones(8)),
        (np.zeros(8), np.zeros(8), np.ones(8)),
        (np.zeros(8, dtype=int), np.r_[np.zeros(7), np.nan], np.ones(8)),
        (np.zeros(8, dtype=int), np.zeros(8), np.r_[np.ones(7), 0.0]),
    ],
)
def test_second_pass_rejects_garbled_input(first, residues, steps):
    with pytest.raises(TrimError):
        second_pass(first, residues, steps)
