"""Flatness bench figure: gain at 146.875 MHz relative to 21.875 MHz."""

import numpy as np

from sugarcap.bench import INPUT_AMPLITUDE, load, report
from sugarcap.measure import tone_gain

# Output windows of the deck, after each tone's first cycle; the tone switches at 157 ns
# in, about 179 ns out
TONES = ((21.875e6, 90e-9, 175e-9), (146.875e6, 188e-9, 268e-9))

data = load("flatness.txt")
gains = []
for freq, begin, end in TONES:
    keep = (data["time"] >= begin) & (data["time"] <= end)
    amplitude = abs(tone_gain(data["time"][keep], data["out"][keep], freq))
    gains.append(amplitude / INPUT_AMPLITUDE)
    print(f"flatness: {freq / 1e6:.3f} MHz gain {20 * np.log10(gains[-1]):.2f} dB", flush=True)

report("gain_low_db", 20 * np.log10(gains[0]))
report("droop_db", 20 * np.log10(gains[1] / gains[0]))
