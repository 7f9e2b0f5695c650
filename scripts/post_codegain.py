"""Code gain bench figures: gain change from code 1 to code 16 at 96.875 MHz, code-16 onset."""

import numpy as np

from sugarcap.bench import INPUT_AMPLITUDE, corner_vdd, load, output_samples, report
from sugarcap.measure import fit_delay, onset_time, tone_gain

FREQ = 96.875e6
TONE_ON = 90e-9
FRAME = 20e-9

# Code 16 reads valid rows from about 380 ns and the tone reaches the output about 412 ns.
# The change to code 1 at 468 ns is taken at the CKL edge at 478 ns and reaches the output
# about 18 ns later.
ONSET_WINDOW = (382e-9, 440e-9)
WINDOWS = {16: (424e-9, 484e-9), 1: (500e-9, 562e-9)}

vdd = corner_vdd()
data = load("codegain.txt")
gains = {}
for code, (begin, end) in WINDOWS.items():
    keep = (data["time"] >= begin) & (data["time"] <= end)
    gains[code] = abs(tone_gain(data["time"][keep], data["out"][keep], FREQ)) / INPUT_AMPLITUDE
    print(f"codegain: code {code} gain {20 * np.log10(gains[code]):.3f} dB", flush=True)

# Latency from the code-1 samples
times, values, _ = output_samples(data, vdd, *WINDOWS[1])
latency = fit_delay(times, values, FREQ, TONE_ON, FRAME) - FRAME
print(f"codegain: code 1 latency {latency * 1e9:.2f} ns", flush=True)

# Check that the output stays quiet until 16 frames after the tone starts, because the
# phase of the tone alone cannot tell code 16 from a delay of no frame
times, values, _ = output_samples(data, vdd, *ONSET_WINDOW)
onset = onset_time(times, values, 0.05 * np.max(np.abs(values - np.median(values[:8]))))
expected = TONE_ON + 16 * FRAME + latency
print(f"codegain: code 16 output onset {onset * 1e9:.2f} ns, {expected * 1e9:.2f} ns expected",
      flush=True)

report("change_db", 20 * np.log10(gains[16] / gains[1]))
report("latency_ns", latency * 1e9)
report("onset16_error_ns", (onset - expected) * 1e9)
