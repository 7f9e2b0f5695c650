"""Datasheet plots from a signoff run.

Usage: python3 -m scripts.plot_datasheet SPEC_FOLDER OUT_FOLDER
SPEC_FOLDER is the spec folder of a signoff run of signoff/delayline.toml (for example
build/signoff/delayline/spec). The PNG files it writes are committed in doc/img with this
generator.
"""

import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sugarcap.bench import load, output_samples
from sugarcap.measure import spectrum
from sugarcap.model import FLATNESS_HIGH, FLATNESS_LOW, FS, zoh_gain
from sugarcap.trimbench import SAMPLES, valid_from

FREQ = 46.875e6
TONE_ON = 80e-9
FRAME = 20e-9
CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_BIN = 7


def read_values(folder):
    """Figures of the run by row and corner, from signoff's values.csv."""
    path = folder / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    values = {}
    with open(path, newline="") as table:
        for entry in csv.DictReader(table):
            corner = entry["where"].split()[0]
            values[(entry["row"], corner)] = float(entry["value"])
    return values


def run_data(folder, name, extra=()):
    os.environ["SIGNOFF_DIR"] = str(folder)
    return load(name, extra=extra)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot: wrote {path}", flush=True)


def onset(folder, out):
    data = run_data(folder / "delay" / "tt", "delay.txt")
    t = data["time"]
    keep = (t > 70e-9) & (t < 160e-9)
    ramp = np.clip((t - TONE_ON) * FREQ, 0, 1)
    source = 0.1 * ramp * np.sin(2 * np.pi * FREQ * (t - TONE_ON))
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(t[keep] * 1e9, source[keep] * 1e3, label="input, differential")
    axes.plot(t[keep] * 1e9, data["out"][keep] * 1e3, label="output, differential")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("mV")
    axes.set_title("Code 1, 46.875 MHz, extracted bank at tt")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "delay_onset_tt.png")
    return data


def code1_spectrum(data, out):
    _, values, _ = output_samples(data, 1.8, 125e-9, 444e-9)
    values = values[:SAMPLES]
    figures = spectrum(values, 15)
    power = np.abs(np.fft.rfft(values)) ** 2
    relative = 10 * np.log10(power / power[15] + 1e-30)
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.stem(np.arange(relative.size) * FS / 1e6 / SAMPLES, relative, bottom=-100, basefmt=" ")
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"Code 1 output, 128 samples, tt: SNDR {figures['sndr_db']:.1f} dB, "
                   f"HD3 {figures['hd3_dbc']:.1f} dBc", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out / "spectrum_tt.png")


def delay_against_code(values, out):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    codes = np.array([1, 8, 16])
    for marker, corner in zip("osd", CORNERS):
        latency = values[("latency", corner)]
        excess = [latency, latency + values[("delay_code8", corner)],
                  latency + values[("delay_code16", corner)]]
        axes.plot(codes, excess, marker + "-", fillstyle="none", label=corner)
    axes.set_ylim(0, 3)
    axes.set_xlabel("code")
    axes.set_ylabel("delay less code × 20 ns (ns)")
    axes.set_title("Delay of a 46.875 MHz tone, extracted bank", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "delay_against_code.png")


def gain_against_frequency(values, out):
    freq = np.linspace(10e6, 150e6, 200)
    hold = 20 * np.log10(zoh_gain(freq) / zoh_gain(FLATNESS_LOW))
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(freq / 1e6, hold, color="gray", label="zero-order hold alone (model)")
    for marker, corner in zip("osd", CORNERS):
        axes.plot([FLATNESS_LOW / 1e6, FLATNESS_HIGH / 1e6], [0, values[("flatness", corner)]],
                  marker, fillstyle="none", label=f"{corner}, transistors")
    axes.axhline(-5, color="red", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain re 21.875 MHz (dB)")
    axes.set_title("Gain against frequency, code 1", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "gain_against_frequency.png")


def trim_window(folder, segment):
    data = run_data(folder / f"segment{segment}", "trim.txt", extra=["v(valid)"])
    valid = valid_from(data["time"], data["v(valid)"], 0.9)
    _, values, _ = output_samples(data, 1.8, valid + 2 * FRAME, data["time"][-1])
    if values.size < SAMPLES:
        raise SystemExit(f"segment {segment}: {values.size} samples, {SAMPLES} needed")
    return values[:SAMPLES]


def trim_spectra(folder, out):
    sample = folder / "trim" / "tt_sample_1"
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for segment, label, color in ((2, "before trim", "tab:orange"), (4, "after trim", "tab:blue")):
        values = trim_window(sample, segment)
        figures = spectrum(values, TRIM_BIN)
        power = np.abs(np.fft.rfft(values - values.mean())) ** 2
        relative = 10 * np.log10(power / power[TRIM_BIN] + 1e-30)
        axes.plot(np.arange(relative.size) * FS / 1e6 / SAMPLES, relative, ".-", color=color,
                  linewidth=0.6, markersize=3,
                  label=f"{label}: Fs/8 spur {figures['fs8_spur_dbc']:.1f} dBc")
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("21.875 MHz tone, mismatch sample 1 at tt, extracted bank", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "trim_spectra_tt.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    values = read_values(folder)

    # Draw the delay bench at tt
    data = onset(folder, out)
    code1_spectrum(data, out)

    # Draw the rows across the corners
    delay_against_code(values, out)
    gain_against_frequency(values, out)

    # Draw the tone before and after trim
    trim_spectra(folder, out)


if __name__ == "__main__":
    main()
