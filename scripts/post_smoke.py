"""Smoke bench figures: SNDR of the delayed tone and supply power."""

import numpy as np

from sugarcap.bench import INPUT_AMPLITUDE, corner_vdd, load, output_samples, report, time_average
from sugarcap.measure import sine_fit

FREQ = 46.875e6
STOP = 172e-9

vdd = corner_vdd()
data = load("smoke.txt", extra=["v(vdd)", "i(vdd)"])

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
