"""Datasheet plots from a delay bench run folder.

Usage: python3 -m scripts.plot_datasheet RUN_FOLDER OUT_FOLDER
The PNG files it writes are committed in doc/img with this generator.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sugarcap.bench import load, output_samples
from sugarcap.measure import spectrum
import os

FREQ = 46.875e6
TONE_ON = 80e-9


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    os.environ["SIGNOFF_DIR"] = str(run)
    data = load("delay.txt")
    out.mkdir(parents=True, exist_ok=True)

    # Draw the tone's onset at code 1
    print("plot: onset of the delayed tone", flush=True)
    t = data["time"]
    keep = (t > 70e-9) & (t < 160e-9)
    source = np.where(t > TONE_ON, 0.1 * np.sin(2 * np.pi * FREQ * (t - TONE_ON)), 0.0)
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(t[keep] * 1e9, source[keep] * 1e3, label="input, differential")
    axes.plot(t[keep] * 1e9, data["out"][keep] * 1e3, label="output, differential")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("mV")
    axes.set_title("Code 1, 46.875 MHz, schematic at tt")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "delay_onset_tt.png")

    # Draw the 128-sample spectrum at code 1
    print("plot: 128-sample spectrum", flush=True)
    _, values, _ = output_samples(data, 1.8, 115e-9, 434e-9)
    values = values[:128]
    figures = spectrum(values, 15)
    power = np.abs(np.fft.rfft(values)) ** 2
    relative = 10 * np.log10(power / power[15] + 1e-30)
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.stem(np.arange(relative.size) * 400 / 128, relative, bottom=-100, basefmt=" ")
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"Code 1 output, 128 samples: SNDR {figures['sndr_db']:.1f} dB, "
                   f"HD3 {figures['hd3_dbc']:.1f} dBc", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_tt.png")


if __name__ == "__main__":
    main()
