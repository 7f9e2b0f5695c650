"""Per-path errors of the interleaved output."""

import numpy as np

from .frames import PATHS
from .measure import MeasureError


def path_phasors(times, values, paths, freq):
    """Complex amplitude of the tone on each path, from a least-squares fit of its samples.

    values ~ offset_k + Re(phasor_k * exp(j 2 pi freq t)) on the samples of path k.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    paths = np.asarray(paths)
    if not (times.size == values.size == paths.size) or times.size == 0:
        raise MeasureError("times, values and paths must match and not be empty")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(times)):
        raise MeasureError("samples hold NaN or infinite values")
    if freq <= 0:
        raise MeasureError("frequency must be positive")

    phasors = np.zeros(PATHS, dtype=complex)
    for path in range(PATHS):
        mine = paths == path
        if np.count_nonzero(mine) < 4:
            raise MeasureError(f"path {path} has fewer than four samples")
        angle = 2 * np.pi * freq * times[mine]
        basis = np.column_stack([np.cos(angle), -np.sin(angle), np.ones_like(angle)])
        (real, imag, _), *_ = np.linalg.lstsq(basis, values[mine], rcond=None)
        phasors[path] = complex(real, imag)
    return phasors


def path_errors(phasors):
    """Each path's distance from the mean phasor, as a fraction of the mean's magnitude."""
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.shape != (PATHS,):
        raise MeasureError(f"expected {PATHS} phasors, got {phasors.shape}")
    mean = phasors.mean()
    if abs(mean) == 0:
        raise MeasureError("the mean phasor is zero, so there is no tone")
    return np.abs(phasors - mean) / abs(mean)


def worst_path(errors):
    """Index and value of the largest path error."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (PATHS,) or not np.all(np.isfinite(errors)):
        raise MeasureError("expected eight finite path errors")
    index = int(np.argmax(errors))
    return index, float(errors[index])
