"""Code gain bench figure: gain change from code 1 to code 16 at 96.875 MHz."""

import numpy as np

from sugarcap.bench import INPUT_AMPLITUDE, load, report
from sugarcap.measure import tone_gain

FREQ = 96.875e6

# Code 16 reads from about 395 ns; code 1 from the frame after the change at 462 ns
WINDOWS = {16: (400e-9, 460e-9), 1: (485e-9, 545e-9)}

data = load("codegain.txt")
gains = {}
for code, (begin, end) in WINDOWS.items():
    keep = (data["time"] >= begin) & (data["time"] <= end)
    gains[code] = abs(tone_gain(data["time"][keep], data["out"][keep], FREQ)) / INPUT_AMPLITUDE
    print(f"codegain: code {code} gain {20 * np.log10(gains[code]):.3f} dB", flush=True)

report("change_db", 20 * np.log10(gains[16] / gains[1]))
