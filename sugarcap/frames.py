"""Output slot timing of the delay line."""

import numpy as np

from .measure import MeasureError

PERIOD = 2.5e-9
FRAME = 20e-9
PATHS = 8

# CKL is the phase of path 2, so the clock edge just before a CKL rise starts slot 2.
CKL_PATH = 2

# The stage-3 window of a path ends about 0.55 ns after the clock edge that closes its
# slot, and the output amplifier lags the sum node, so the held value is read 0.5 ns
# after that edge.
LAG = 0.5e-9


def rising_edges(t, v, threshold):
    """Times at which v crosses threshold upwards, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise MeasureError("rising_edges needs matching time and value arrays")
    above = v > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def output_slots(t, ckl, threshold, clock_start, t_begin, t_end, period=PERIOD, lag=LAG):
    """Sample instants and path numbers of the output slots read between t_begin and t_end.

    clock_start is the time of one rising CLKP edge of the bench; the others follow
    every period. Returns (instants, paths) as arrays.
    """
    frames = rising_edges(t, ckl, threshold)
    if frames.size == 0:
        raise MeasureError("CKL never rises, so the frame timing is unknown")
    if frames.size > 1:
        spacing = np.diff(frames)
        if np.any(np.abs(spacing - FRAME) > 0.1 * period):
            raise MeasureError(f"CKL edges are not one frame apart: {spacing}")

    # Clock edge that starts slot 2 of the first frame seen
    reference = clock_start + period * np.floor((frames[0] - clock_start) / period)
    if frames[0] - reference > 0.8 * period:
        raise MeasureError("CKL rises too late after its clock edge")

    # Every slot whose sample instant falls in the window
    first = int(np.ceil((t_begin - lag - period - clock_start) / period - 1e-9))
    last = int(np.floor((t_end - lag - period - clock_start) / period + 1e-9))
    if last < first:
        raise MeasureError("no output slot lies in the window")
    slots = np.arange(first, last + 1)
    starts = clock_start + period * slots
    steps = np.rint((starts - reference) / period).astype(int)
    paths = (CKL_PATH + steps) % PATHS
    return starts + period + lag, paths
