"""Smoke bench figures: SNDR of the delayed tone and supply power."""

import numpy as np

from sugarcap.bench import INPUT_AMPLITUDE, corner_vdd, load, output_samples, report, time_average
from sugarcap.measure import MeasureError, sine_fit

FREQ = 46.875e6
STOP = 172e-9

# The bias lines are read 1.2 ns after RSTN rises and compared with their mean over the last
# 20 ns. A run that starts from a false operating point is at least 100 mV off on NBT and VCAS.
START_TIME = 10e-9
SETTLED_SPAN = 20e-9
START_LIMITS = {"iref": 10e-3, "nbt": 10e-3, "vcas": 10e-3}


def start_errors(t, lines, start=START_TIME, span=SETTLED_SPAN):
    """Each bias line at the start less its settled value, in volts."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or start < t[0] or t[-1] - span < start:
        raise MeasureError("the run is too short for the start check")
    errors = {}
    for name, values in lines.items():
        values = np.asarray(values, dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"the {name} line is missing or not finite")
        settled = time_average(t, values, t[-1] - span, t[-1])
        errors[name] = float(np.interp(start, t, values)) - settled
    return errors


def check_start(errors, limits=START_LIMITS):
    """Report the start errors in mV and list the lines outside their limits."""
    missing = sorted(set(limits) - set(errors))
    if missing:
        raise MeasureError(f"no start value for {', '.join(missing)}")
    for name in limits:
        report(f"start_{name}_mv", errors[name] * 1e3)
    return [f"{name} {errors[name] * 1e3:+.1f} mV" for name in limits
            if not abs(errors[name]) <= limits[name]]


def fail_far_start(far):
    """Fail a run whose bias started far from its settled value."""
    if far:
        raise MeasureError("the bias started far from its settled value: " + ", ".join(far))


def main():
    vdd = corner_vdd()
    data = load("smoke.txt", extra=["v(vdd)", "i(vdd)", "v(iref)", "v(xdut.nbt)", "v(xdut.vcas)"])

    # Check the bias at the start
    print("smoke: checking the bias lines after reset", flush=True)
    lines = {"iref": data["v(iref)"], "nbt": data["v(xdut.nbt)"], "vcas": data["v(xdut.vcas)"]}
    far = check_start(start_errors(data["time"], lines))

    # Fit the last 32 held samples
    print("smoke: fitting the last 32 output samples", flush=True)
    times, values, _ = output_samples(data, vdd, STOP - 80e-9, STOP - 0.1e-9)
    amplitude, _, offset, residual = sine_fit(times, values, FREQ)
    print(f"smoke: amplitude {amplitude * 1e3:.2f} mV, offset {offset * 1e3:.2f} mV, "
          f"residual {residual * 1e3:.3f} mV rms", flush=True)
    report("sndr_db", 20 * np.log10(amplitude / np.sqrt(2) / residual))
    report("gain_db", 20 * np.log10(amplitude / INPUT_AMPLITUDE))

    # Supply power over the second half
    power = -time_average(data["time"], data["v(vdd)"] * data["i(vdd)"], STOP / 2, STOP)
    report("power_mw", power * 1e3)
    fail_far_start(far)


if __name__ == "__main__":
    main()
