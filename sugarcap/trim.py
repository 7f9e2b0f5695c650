"""Per-path offset trim."""

from dataclasses import dataclass

import numpy as np

PATHS = 8
CODE_LIMIT = 63
CALIBRATION = 16


class TrimError(ValueError):
    """Trim data that cannot give codes."""


@dataclass
class TrimResult:
    """Final codes, with the offsets measured at zero codes and at the calibration codes.

    step is the fitted common step, steps the step of each path.
    """

    codes: np.ndarray
    calibration_codes: np.ndarray
    offsets_before: np.ndarray
    offsets_after: np.ndarray
    step: float
    at_limit: list
    steps: np.ndarray


def _offsets(values, name):
    array = np.asarray(values, dtype=float)
    if array.shape != (PATHS,) or not np.all(np.isfinite(array)):
        raise TrimError(f"{name} must be {PATHS} finite values, got {values!r}")
    return array


def path_offsets(samples, first_path):
    """Offset of each path relative to the mean of all eight.

    Sample i belongs to path (first_path + i) mod 8, and the samples must
    cover whole frames.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < PATHS or samples.size % PATHS:
        raise TrimError(f"need a whole number of {PATHS}-sample frames, got {samples.size} samples")
    if not np.all(np.isfinite(samples)):
        raise TrimError("samples hold NaN or infinite values")
    integer = isinstance(first_path, (int, np.integer)) and not isinstance(first_path, bool)
    if not integer or not 0 <= first_path < PATHS:
        raise TrimError(f"first path must be 0 .. {PATHS - 1}, got {first_path!r}")

    # Average each path over the frames
    means = samples.reshape(-1, PATHS).mean(axis=0)
    means = np.roll(means, first_path)
    return means - means.mean()


def codes(offsets, step):
    """Trim codes round(-offset / step), clipped to +-63, and the paths that clipped.

    step is the signed output change for one code, one for all paths or one for each.
    """
    offsets = _offsets(offsets, "offsets")
    step = np.broadcast_to(np.asarray(step, dtype=float), offsets.shape)
    if not np.all(np.isfinite(step)) or np.any(step == 0):
        raise TrimError(f"step must be finite and nonzero, got {step!r}")
    return _clipped(np.rint(-offsets / step).astype(int))


def _clipped(ideal):
    """Codes clipped to +-63, and the paths that clipped."""
    at_limit = [int(path) for path in np.nonzero(np.abs(ideal) > CODE_LIMIT)[0]]
    return np.clip(ideal, -CODE_LIMIT, CODE_LIMIT), at_limit


def refine_step(offsets_before, offsets_after, codes_applied, step_guess,
                max_residual=0.2, max_ratio=2.0):
    """Signed step per code fitted to the offset change that the applied codes made.

    The offsets are relative to their mean, so they are fitted against the
    codes less their mean. The fit fails when its rms residual exceeds
    max_residual of the fitted change, or when it differs from step_guess
    in sign or by more than max_ratio.
    """
    before = _offsets(offsets_before, "offsets before")
    after = _offsets(offsets_after, "offsets after")
    applied = _offsets(codes_applied, "applied codes")
    if not np.isfinite(step_guess) or step_guess == 0:
        raise TrimError(f"step guess must be finite and nonzero, got {step_guess!r}")
    centred = applied - applied.mean()
    if not np.any(centred):
        raise TrimError("the applied codes are all equal, so they cannot show the step")

    # Fit the change against the codes
    change = after - before
    step = float(centred @ change / (centred @ centred))
    fitted = step * centred
    residual = np.sqrt(np.mean((change - fitted) ** 2))
    moved = np.sqrt(np.mean(fitted**2))
    if residual > max_residual * moved:
        raise TrimError(
            f"poor step fit: rms residual {residual:.3g} against a change of {moved:.3g}")

    # Compare with the guess
    ratio = step / step_guess
    if not 1 / max_ratio <= ratio <= max_ratio:
        raise TrimError(f"fitted step {step:.4g} disagrees with the expected {step_guess:.4g}")
    return step


def path_steps(offsets_before, offsets_after, codes_applied, step, max_ratio=1.5):
    """Each path's own step, its offset change over its applied code.

    The offsets are relative to their mean, which shifts every change by the mean of the
    true changes; for a pattern of codes that sums to zero that is a small fraction of a
    step. Every path needs a nonzero code, and each step must agree with the fitted common
    step in sign and within max_ratio.
    """
    before = _offsets(offsets_before, "offsets before")
    after = _offsets(offsets_after, "offsets after")
    applied = _offsets(codes_applied, "applied codes")
    if not np.isfinite(step) or step == 0:
        raise TrimError(f"step must be finite and nonzero, got {step!r}")
    if np.any(applied == 0):
        raise TrimError("every path needs a nonzero calibration code for its own step")
    steps = (after - before) / applied
    ratio = steps / step
    bad = [int(path) for path in np.nonzero((ratio < 1 / max_ratio) | (ratio > max_ratio))[0]]
    if bad:
        raise TrimError(f"the steps of path {bad} disagree with the common step {step:.4g}: "
                        f"{steps[bad]}")
    return steps


def encode(code):
    """Bits [b0 .. b6] of a TRIMk[6:0] pin set, b6 the sign and b5 .. b0 the magnitude."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TrimError(f"trim code must be an integer, got {code!r}")
    if abs(code) > CODE_LIMIT:
        raise TrimError(f"trim code {code} is outside +-{CODE_LIMIT}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(6)] + [int(code < 0)]


def calibration_codes(size=CALIBRATION):
    """Known code pattern for the step fit: +size on even paths, -size on odd ones."""
    return size * np.where(np.arange(PATHS) % 2 == 0, 1, -1)


def trim(before, calibrated, calibration, step):
    """Final codes from the offsets at zero codes and at a known calibration pattern.

    A common step is fitted to the change that the pattern made, starting from the
    nominal step, as a check. Each path's untrimmed offset is then divided by its own
    step, because the paths' gains and trim DACs differ by several percent.
    """
    before = _offsets(before, "offsets with zero codes")
    after = _offsets(calibrated, "offsets with the calibration codes")
    refined = refine_step(before, after, calibration, step)
    steps = path_steps(before, after, calibration, refined)
    final, at_limit = codes(before, steps)
    return TrimResult(final, np.asarray(calibration), before, after, refined, at_limit, steps)


def chord_steps(offsets, residues, first_codes, steps, min_code=CALIBRATION // 2, max_ratio=1.5):
    """Each path's mean step between zero and its first-pass code.

    The offsets and residues are relative to the mean of the eight paths, so the mean
    change that the first codes made is added back. It is read from the paths whose code
    is below min_code, which keep their calibration step, or estimated from the
    calibration steps where every code is large. A chord that disagrees with its
    calibration step in sign or by more than max_ratio is replaced by that step, and the
    path is returned in the list of rejected chords.
    """
    before = _offsets(offsets, "offsets")
    after = _offsets(residues, "residues")
    applied = _offsets(first_codes, "first codes")
    steps = _offsets(steps, "steps")
    if np.any(steps == 0):
        raise TrimError(f"steps must be nonzero, got {steps!r}")

    # Mean change of the first codes
    large = np.abs(applied) >= min_code
    small = ~large
    if small.any():
        common = np.mean(steps[small] * applied[small] - (after[small] - before[small]))
    else:
        common = np.mean(steps * applied)

    # Chord over the first codes
    chords = steps.copy()
    chords[large] = (after[large] - before[large] + common) / applied[large]

    ratio = chords / steps
    rejected = [int(path) for path in np.nonzero((ratio < 1 / max_ratio) | (ratio > max_ratio))[0]]
    chords[rejected] = steps[rejected]
    return chords, rejected


def second_pass(first_codes, residues, steps):
    """Codes moved by each path's residue at its first code over its step, clipped to +-63."""
    residues = _offsets(residues, "residues")
    steps = _offsets(steps, "steps")
    first = np.asarray(first_codes)
    if first.shape != (PATHS,) or not np.issubdtype(first.dtype, np.integer):
        raise TrimError(f"first codes must be {PATHS} integers, got {first_codes!r}")
    if np.any(steps == 0):
        raise TrimError(f"steps must be nonzero, got {steps!r}")
    return _clipped(np.rint(first - residues / steps).astype(int))
