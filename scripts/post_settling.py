"""Settling bench figure: worst per-path error of the delayed tone with filled rows."""

import numpy as np

from sugarcap.bench import corner_vdd, load, output_samples, report
from sugarcap.paths import path_errors, path_phasors, worst_path

FREQ = 35.9375e6

# Every cell has been written once by about 396 ns, so later writes overwrite old samples
WINDOW = (400e-9, 561e-9)
SAMPLES = 64

vdd = corner_vdd()
data = load("settling.txt")
times, values, paths = output_samples(data, vdd, *WINDOW)
if times.size < SAMPLES:
    raise SystemExit(f"settling: the window holds {times.size} samples, {SAMPLES} needed")
times, values, paths = times[:SAMPLES], values[:SAMPLES], paths[:SAMPLES]
phasors = path_phasors(times, values, paths, FREQ)
errors = path_errors(phasors)
for path in range(8):
    print(f"settling: path {path} amplitude {abs(phasors[path]) * 1e3:.2f} mV, "
          f"error {errors[path] * 100:.3f} %", flush=True)
index, worst = worst_path(errors)
report("worst_path", index)
report("path_error_pct", worst * 100)
