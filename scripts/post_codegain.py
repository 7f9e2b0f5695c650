"""Code gain bench figure: gain change from code 1 to code 16 at 96.875 MHz."""

import numpy as np

from sugarcap.bench import INPUT_AMPLITUDE, load, report
from sugarcap.measure import tone_gain

FREQ = 96.875e6

# Code 16 reads valid rows from about 376 ns. The change to code 1 at 450 ns is taken at
# the CKL edge at 458 ns and reaches the output about 18 ns later.
WINDOWS = {16: (380e-9, 474e-9), 1: (478e-9, 545e-9)}

data = load("codegain.txt")
gains = {}
for code, (begin, end) in WINDOWS.items():
    keep = (data["time"] >= begin) & (data["time"] <= end)
    gains[code] = abs(tone_gain(data["time"][keep], data["out"][keep], FREQ)) / INPUT_AMPLITUDE
    print(f"codegain: code {code} gain {20 * np.log10(gains[code]):.3f} dB", flush=True)

report("change_db", 20 * np.log10(gains[16] / gains[1]))
