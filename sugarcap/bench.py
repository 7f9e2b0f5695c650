"""Shared steps of the whole-circuit bench scripts."""

import os
from pathlib import Path

import numpy as np

from .frames import output_slots
from .measure import MeasureError, slot_samples
from .wave import read_wrdata

# First rising CLKP edge of the harness (0.5 ns delay plus half of the 50 ps edge)
CLOCK_START = 0.525e-9

# Input tone, 100 mV peak differential
INPUT_AMPLITUDE = 0.1


def run_file(name):
    """Path of a file that the deck wrote in its run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder) / name


def load(name, extra=()):
    """Time, differential output, CKL and any extra vectors of a run."""
    vectors = ["v(outp)", "v(outn)", "v(ckl)", *extra]
    data = read_wrdata(run_file(name), vectors)
    data["out"] = data["v(outp)"] - data["v(outn)"]
    return data


def output_samples(data, vdd, t_begin, t_end):
    """Held output samples, their instants and path numbers between t_begin and t_end."""
    instants, paths = output_slots(data["time"], data["v(ckl)"], vdd / 2, CLOCK_START,
                                   t_begin, t_end)
    values = slot_samples(data["time"], data["out"], instants[0], instants.size)
    return instants, values, paths


def time_average(t, y, t_begin, t_end):
    """Mean of y(t) over [t_begin, t_end], weighted by the time steps."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t_begin < t[0] or t_end > t[-1] or t_end <= t_begin:
        raise MeasureError("averaging window outside the data")
    grid = np.concatenate([[t_begin], t[(t > t_begin) & (t < t_end)], [t_end]])
    values = np.interp(grid, t, y)
    return np.trapezoid(values, grid) / (t_end - t_begin)


def corner_vdd():
    """Supply voltage of the corner being run."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def report(name, value):
    """Print a figure in the form signoff reads."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)
