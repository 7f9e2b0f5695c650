"""Model figures from block runs."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugarcap import modelbench as bench
from sugarcap.model import (FLATNESS_HIGH, FLATNESS_LOW, FRAME, droop, droop_gain_change_db,
                            gain_db, jitter_snr_db)
from sugarcap.noise import NoiseError, capacitor_at, subcircuits
from sugarcap.spicerun import RunError

PARENTS = ["circuit/storage_array.spice"]

# Tones of the transistor rows that the model figures stand beside
GAIN_CHANGE_TONE = 96.875e6
DELAY_TONE = 46.875e6


def say(text):
    print(f"model: {text}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise bench.ModelBenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, *(ROOT / name for name in PARENTS)):
        if not path.is_file():
            raise bench.ModelBenchError(f"{path}: no such file")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def check(name, value, low, high, unit="V"):
    if not low < value < high:
        raise bench.ModelBenchError(f"{name} is {value:.4g} {unit}, outside {low:.4g} to {high:.4g}")


def main():
    folder, header, netlist, vdd, temp = environment()
    say(f"{temp:g} C, {vdd:g} V, netlist {netlist}")
    text = netlist.read_text()
    hold_nodes = bench.bank_nodes(text)
    cells = subcircuits(text)
    if "storage_cell" not in cells:
        raise bench.ModelBenchError("the netlist has no storage_cell")
    capacitor = capacitor_at(cells["storage_cell"], "sp")
    parents = [ROOT / name for name in PARENTS]

    # Find the driver threshold and run the hold leakage
    logs = bench.run_decks(folder, {"threshold": bench.threshold_deck(header, netlist, vdd),
                                    "leak": bench.leak_deck(header, netlist, vdd, capacitor)}, say)
    threshold = bench.figures(logs["threshold"], ["threshold"])["threshold"]
    check("the clock level at the driver threshold", threshold, 0.1 * vdd, 0.9 * vdd)
    say(f"phase driver threshold: P0 at mid-supply with the clock input at {threshold:.4f} V")

    # Run the track step, the phase edge and the output amplifier
    logs.update(bench.run_decks(folder, {
        "front": bench.front_deck(header, netlist, vdd, hold_nodes, threshold),
        "output": bench.output_deck(header, netlist, parents, vdd)}, say))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"CPU time of the decks: {cpu.ru_utime + cpu.ru_stime:.1f} s")

    # Sampler bandwidth
    front = bench.figures(logs["front"], ["hold_0", "hold_1", "hold_2", "front_v", "edge_slew",
                                          "phase_v", "noise_done"])
    check("the follower output", front["front_v"], 0.15, vdd - 0.15)
    spacing = bench.TAU_DELAYS[1] - bench.TAU_DELAYS[0]
    tau = bench.track_time_constant([front[f"hold_{index}"] for index in range(3)], spacing)
    sampler_bandwidth = bench.one_pole_bandwidth(tau)
    say(f"sampler track time constant {tau * 1e12:.1f} ps from the 50 Ohm source through the "
        f"input follower, path 0 of the bank")

    # Output bandwidth
    output = bench.figures(logs["output"], ["read_v", "sum_v", "amp_v", "amp_gate_mv"])
    check("the read bus", output["read_v"], 0.15, vdd - 0.15)
    check("the output amplifier drain", output["amp_v"], 0.5, vdd - 0.1)
    check("the output amplifier gate less VGO", output["amp_gate_mv"], -10, 10, "mV")
    gains = bench.read_columns(folder / "output" / "gains.txt", ["frequency", "amp_gain"])
    output_bandwidth = bench.bandwidth_3db(gains["frequency"], gains["amp_gain"])
    mid_gain = np.interp(np.log10(FLATNESS_LOW), np.log10(gains["frequency"]), gains["amp_gain"])
    say(f"output amplifier gain {mid_gain:.3f} at {FLATNESS_LOW / 1e6:g} MHz from the sum nodes, "
        f"path 0 read through the recombiner, 1 pF a side")

    # Hold leakage
    leak = bench.figures(logs["leak"], ["leak_p", "leak_n", "leak_difference", "vm_v", "read_v",
                                        "write_v", "storage_f"])
    check("Vm", leak["vm_v"], 0.15, vdd - 0.15)
    check("the storage capacitor", leak["storage_f"], 1e-13, 2e-12, "F")
    leak_current = bench.signal_leak(leak["leak_p"], leak["leak_n"], leak["leak_difference"])
    capacitance = leak["storage_f"]
    held_amplitude = 2 * bench.HELD_PEAK
    long_droop = droop(leak_current, capacitance, bench.CODES * FRAME)
    say(f"hold leakage at {bench.LEAK_TEMP} C: {leak['leak_p'] * 1e15:.1f} fA at Vm + "
        f"{bench.HELD_PEAK * 1e3:g} mV and {leak['leak_n'] * 1e15:.1f} fA at Vm - "
        f"{bench.HELD_PEAK * 1e3:g} mV (Vm {leak['vm_v']:.4f} V), storage capacitor "
        f"{capacitance * 1e15:.1f} fF, differential droop {long_droop * 1e9:.3g} nV in 16 frames")

    # Phase edge jitter
    check("the phase at the driver threshold", front["phase_v"], 0.45 * vdd, 0.55 * vdd)
    spectrum = bench.read_columns(folder / "front" / "spectrum.txt",
                                  ["frequency", "onoise_spectrum"])
    jitter, low = bench.edge_jitter(spectrum["frequency"], spectrum["onoise_spectrum"],
                                    front["edge_slew"], vdd)
    say(f"falling P0 edge {abs(front['edge_slew']) * 1e-9:.2f} V/ns at mid-supply; edge noise of "
        f"the NAND and driver integrated from {low / 1e6:.0f} MHz to "
        f"{spectrum['frequency'][-1] / 1e9:.0f} GHz, an estimate from .noise at threshold")
    whole = bench.band_power(spectrum["frequency"], spectrum["onoise_spectrum"],
                             bench.NOISE_LOW, spectrum["frequency"][-1])
    say(f"the whole sweep from {bench.NOISE_LOW / 1e6:g} MHz would give "
        f"{np.sqrt(whole) / abs(front['edge_slew']) * 1e15:.0f} fs, with the low-frequency noise "
        "that the driver amplifies at threshold and a passing edge does not")

    # Model figures
    poles = dict(sampler_bandwidth=sampler_bandwidth, output_bandwidth=output_bandwidth)
    flatness = gain_db(FLATNESS_HIGH, **poles) - gain_db(FLATNESS_LOW, **poles)
    hold_only = gain_db(FLATNESS_HIGH) - gain_db(FLATNESS_LOW)
    say(f"flatness {hold_only:.3f} dB from the hold alone")
    gain_change = droop_gain_change_db(leak_current, capacitance, held_amplitude, FRAME,
                                       bench.CODES * FRAME)
    say(f"gain change of a {held_amplitude * 1e3:g} mV peak differential held level, "
        f"the same at {GAIN_CHANGE_TONE / 1e6:g} MHz since the droop follows the held level")
    figures = {
        "sampler_bandwidth_mhz": sampler_bandwidth / 1e6,
        "output_bandwidth_mhz": output_bandwidth / 1e6,
        "leak_current_fa": leak_current * 1e15,
        "jitter_fs": jitter * 1e15,
        "flatness_db": float(flatness),
        "gain_change_db": gain_change,
        "jitter_snr_db": jitter_snr_db(jitter, FLATNESS_HIGH),
        "jitter_snr_46_db": jitter_snr_db(jitter, DELAY_TONE),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise bench.ModelBenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RunError, NoiseError, OSError, KeyError, ValueError) as error:
        say(f"error: {error}")
        sys.exit(1)
