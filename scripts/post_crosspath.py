"""Cross-path bench figures: path 0's trim level against the other paths' codes."""

import numpy as np

from sugarcap.bench import corner_vdd, report, run_file, time_average
from sugarcap.frames import rising_edges
from sugarcap.measure import MeasureError
from sugarcap.wave import read_wrdata

from scripts.post_smoke import check_start, fail_far_start, start_errors

PATH_PINS = [f"v(t0_{bit})" for bit in range(7)]
OTHER_PINS = ["v(om)", "v(os)"]
BIAS_LINES = {"iref": "v(iref)", "nbt": "v(nbt)", "vcas": "v(vcas)"}
VECTORS = ["v(wp0)", "v(wn0)", "v(nbt)", "v(en0)", *PATH_PINS, *OTHER_PINS]

# The level is the bus average over the last 0.5 ns before EN0 falls, 0.1 ns clear of the edge
LEVEL_SPAN = (0.6e-9, 0.1e-9)

# The first window follows the operating point, not a write, so it is left out
FIRST_WINDOW = 1

# Frames for which the other paths' pins must have been at 0. Two would leave both groups
# at 0 in the frame, but group B still takes its last change at the start of the second, so
# a third is needed for a frame in which no latch has moved.
QUIET_FRAMES = 3


def decode(bits):
    """Sign-magnitude trim code from pin bits [b0 .. b6], b6 the sign."""
    bits = [int(bit) for bit in bits]
    if len(bits) != 7:
        raise MeasureError(f"a trim code has 7 bits, got {len(bits)}")
    magnitude = sum(bit << index for index, bit in enumerate(bits[:6]))
    return -magnitude if bits[6] else magnitude


def falling_edges(t, v, threshold):
    """Times at which v crosses threshold downwards."""
    return rising_edges(t, -np.asarray(v, dtype=float), -threshold)


def frame_table(data, vdd):
    """Path 0 code, other paths' code and path 0's level for every whole EN0 window.

    The codes are read from the pins as EN0 rises, so they are the values that the
    group A latches took at CKA. The group B latches took the previous frame's pins.
    """
    for name in ["time", *VECTORS]:
        if name not in data:
            raise MeasureError(f"no vector {name} in the data")
    t = data["time"]
    threshold = vdd / 2
    rises = rising_edges(t, data["v(en0)"], threshold)
    falls = falling_edges(t, data["v(en0)"], threshold)

    # Pair each rise with the next fall
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((rise, later[0]))
    if len(windows) < 2:
        raise MeasureError(f"only {len(windows)} whole EN0 windows in the data")

    level = data["v(wp0)"] - data["v(wn0)"]
    codes, others, levels = [], [], []
    for rise, fall in windows:
        pins = [np.interp(rise, t, data[name]) > threshold for name in PATH_PINS]
        magnitude, sign = (np.interp(rise, t, data[name]) > threshold for name in OTHER_PINS)
        codes.append(decode(pins))
        others.append(decode([magnitude] * 6 + [sign]))
        levels.append(time_average(t, level, fall - LEVEL_SPAN[0], fall - LEVEL_SPAN[1]))
    return np.array(codes), np.array(others), np.array(levels), windows


def quiet_frames(others):
    """True for frames in which no other path's latch holds or takes a code other than 0.

    The other paths start from 0 at the operating point, so the first frames are quiet
    if no code has moved yet.
    """
    others = np.asarray(others)
    quiet = np.zeros(others.size, dtype=bool)
    for frame in range(others.size):
        quiet[frame] = not np.any(others[max(frame - QUIET_FRAMES + 1, 0):frame + 1])
    return quiet


def crosstalk(codes, others, levels):
    """Shift of path 0 in LSB, the LSB (signed level change per code), the smallest step in
    LSB and the scatter of the reference frames about their parabola in LSB."""
    codes = np.asarray(codes)
    others = np.asarray(others)
    levels = np.asarray(levels, dtype=float)
    if not codes.size == others.size == levels.size > FIRST_WINDOW:
        raise MeasureError("codes, other codes and levels must match and cover more than the first window")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("levels hold NaN or infinite values")

    # Drop the first window once the history of the codes is known
    quiet = quiet_frames(others)[FIRST_WINDOW:]
    disturbed = ((others != 0) | np.concatenate([[False], others[:-1] != 0]))[FIRST_WINDOW:]
    steady = np.concatenate([[False], codes[1:] == codes[:-1]])[FIRST_WINDOW:]
    codes, others, levels = codes[FIRST_WINDOW:], others[FIRST_WINDOW:], levels[FIRST_WINDOW:]

    # Find the fixed code held while the others move
    fixed = set(codes[disturbed].tolist())
    if len(fixed) != 1:
        raise MeasureError(f"path 0 must hold one code while the others move, got {sorted(fixed)}")
    fixed = fixed.pop()

    # Take reference frames only where path 0 held the fixed code in the frame before too,
    # so that its own code change is not in them
    reference = quiet & steady & (codes == fixed)
    moved = np.nonzero(disturbed)[0]
    before = reference & (np.arange(codes.size) < moved[0])
    after = reference & (np.arange(codes.size) > moved[-1])
    if before.sum() < 2 or after.sum() < 2:
        raise MeasureError("the fixed code needs two quiet frames both before and after the others move")

    # Fit the LSB from the quiet frames
    steps = sorted(set(codes[quiet].tolist()))
    if len(steps) < 2:
        raise MeasureError("the quiet frames hold fewer than two codes, so no step can be fitted")
    means = np.array([levels[quiet & (codes == code)].mean() for code in steps])
    lsb = np.polyfit(steps, means, 1)[0]
    if lsb == 0:
        raise MeasureError("path 0's level does not move with its code")

    # Take the smallest step between adjacent codes
    pairs = [(index, index + 1) for index in range(len(steps) - 1) if steps[index + 1] - steps[index] == 1]
    if not pairs:
        raise MeasureError("no two adjacent codes among the quiet frames")
    min_step = min((means[upper] - means[lower]) / lsb for lower, upper in pairs)

    # Take the largest move at the fixed code from a parabola through the reference frames,
    # which removes the slow drift that remains after reset. A line left 0.025 LSB of that
    # drift's curvature in a run at tt with the other codes held, a parabola 0.003 LSB.
    frames = np.arange(codes.size)
    drift = np.polyfit(frames[before | after], levels[before | after], 2)
    residue = (levels - np.polyval(drift, frames)) / abs(lsb)
    span = (frames >= frames[before][0]) & (frames <= frames[after][-1]) & (codes == fixed)
    shift = np.max(np.abs(residue[span]))
    scatter = np.max(np.abs(residue[before | after]))
    return shift, lsb, min_step, scatter


def main():
    vdd = corner_vdd()
    data = read_wrdata(run_file("crosspath.txt"), VECTORS + ["v(vcas)", "v(iref)"])

    # Check the bias at the start
    print("crosspath: checking the bias lines after reset", flush=True)
    lines = {name: data[vector] for name, vector in BIAS_LINES.items()}
    far = check_start(start_errors(data["time"], lines))

    # Read path 0's level in every frame
    codes, others, levels, windows = frame_table(data, vdd)
    for frame, (code, other, level) in enumerate(zip(codes, others, levels)):
        print(f"crosspath: frame {frame} path 0 code {code:+d}, others {other:+d}, "
              f"level {level * 1e3:.4f} mV", flush=True)
    shift, lsb, min_step, scatter = crosstalk(codes, others, levels)

    # Take the NBT ripple over the measured frames
    t = data["time"]
    span = (t >= windows[FIRST_WINDOW][0]) & (t <= windows[-1][1])
    ripple = np.ptp(data["v(nbt)"][span])
    report("lsb_mv", abs(lsb) * 1e3)
    report("nbt_ripple_mv", ripple * 1e3)
    report("reference_scatter_lsb", scatter)
    report("shift_lsb", shift)
    report("min_step_lsb", min_step)
    fail_far_start(far)


if __name__ == "__main__":
    main()
