"""Delay bench figures: delay at codes 8 and 16, latency, SNDR and HD3."""

import numpy as np

from sugarcap.bench import corner_vdd, load, output_samples, report
from sugarcap.measure import fit_delay, onset_time, sine_fit, spectrum

FREQ = 46.875e6
FUND_BIN = 15
TONE_ON = 80e-9
FRAME = 20e-9

# Windows of the deck. A code change at 428 or 508 ns is taken at the next CKL edge
# (438 or 518 ns) and reaches the output about 18 ns later.
ONSET_WINDOW = (75e-9, 140e-9)
CODE1_WINDOW = (125e-9, 444e-9)
CODE8_WINDOW = (455e-9, 534e-9)
CODE16_WINDOW = (535e-9, 614e-9)

vdd = corner_vdd()
data = load("delay.txt")


def window(span, count):
    times, values, _ = output_samples(data, vdd, *span)
    if times.size < count:
        raise SystemExit(f"delay: window {span} holds {times.size} samples, {count} needed")
    return times[:count], values[:count]


# Whole cycles from the onset of the tone at code 1. The tone rises over its first cycle,
# so a low threshold keeps the onset within a few ns of the tone's start.
times, values = window(ONSET_WINDOW, 26)
onset = onset_time(times, values, 0.05 * np.max(np.abs(values - np.median(values[:8]))))
print(f"delay: output onset {onset * 1e9:.2f} ns, tone on at {TONE_ON * 1e9:.2f} ns", flush=True)

# Code 1: latency, SNDR and HD3 over 128 samples
times, values = window(CODE1_WINDOW, 128)
delay1 = fit_delay(times[-32:], values[-32:], FREQ, TONE_ON, onset - TONE_ON)
latency = delay1 - FRAME
print(f"delay: code 1 delay {delay1 * 1e9:.3f} ns", flush=True)
figures = spectrum(values, FUND_BIN)

# Codes 8 and 16, 32 samples each
errors = {}
for code, span in ((8, CODE8_WINDOW), (16, CODE16_WINDOW)):
    times, values = window(span, 32)
    delay = fit_delay(times, values, FREQ, TONE_ON, code * FRAME + latency)
    errors[code] = delay - code * FRAME - latency
    amplitude = sine_fit(times, values, FREQ)[0]
    print(f"delay: code {code} delay {delay * 1e9:.3f} ns, amplitude {amplitude * 1e3:.2f} mV",
          flush=True)

report("latency_ns", latency * 1e9)
report("delay8_error_ns", errors[8] * 1e9)
report("delay16_error_ns", errors[16] * 1e9)
report("sndr_db", figures["sndr_db"])
report("hd3_dbc", figures["hd3_dbc"])
report("sfdr_db", figures["sfdr_db"])
