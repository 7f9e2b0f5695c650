"""Offset trim bench, one mismatch sample."""

import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugarcap import bankrun, trimbench
from sugarcap.bench import INPUT_AMPLITUDE, corner_vdd, load, output_samples, report
from sugarcap.measure import MeasureError, spectrum
from sugarcap.model import bank_spur_dbc, read_bus_offsets
from sugarcap.spicerun import Run, RunError, run_all
from sugarcap.trim import (CODE_LIMIT, PATHS, TrimError, calibration_codes, chord_steps,
                           second_pass, trim)
from sugarcap.wave import WaveError

LOW_TONE = 21.875e6
LOW_BIN = 7
HIGH_TONE = 46.875e6
HIGH_BIN = 15
FRAME = 20e-9

# Take samples two frames after VALID rises. The rows that VALID enables are latched
# at CKA and CKB and read in the following frame, so the last path reads them about
# 36 ns after the CKL edge.
SETTLE = 2 * FRAME

# Gain from the input to the differential output at tt, 1.54 to 1.57 in the first trim runs
NOMINAL_GAIN = 1.55

PARENTS = ["circuit/storage_array.spice", "circuit/delayline.spice", "circuit/pointer_logic.spice"]
TOP = "circuit/delayline.spice"
HARNESS = "benches/harness.sp"


@dataclass
class Segment:
    number: int
    label: str
    amplitude: float
    freq: float
    codes: np.ndarray
    fund_bin: int = 0
    later: np.ndarray = None
    stop: float = trimbench.STOP
    tone_on: float = trimbench.TONE_ON
    window_from: float = None
    window: int = trimbench.SAMPLES


@dataclass
class Result:
    offsets: np.ndarray
    figures: dict
    values: np.ndarray
    paths: np.ndarray
    instants: np.ndarray


def say(text):
    print(f"trim: {text}", flush=True)


def environment():
    """Run folder, header and netlist given by signoff."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise trimbench.TrimBenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise trimbench.TrimBenchError(f"{path}: no such file")
    return folder, header, netlist


class Bench:
    def __init__(self):
        self.folder, self.header, self.netlist = environment()
        self.vdd = corner_vdd()
        self.decks = []

        # Resolve the project files once, so that every deck names the same paths
        common = self.folder / "common"
        common.mkdir(parents=True, exist_ok=True)
        run_folder = self.folder / "segment0"
        self.includes = [trimbench.resolve_include(ROOT / name, ROOT, common, run_folder)
                         for name in PARENTS]
        self.harness = trimbench.resolve_include(ROOT / HARNESS, ROOT, common, run_folder)

        # Compare a few draws of the front end, the bank and the read-bus loads between decks
        self.devices = bankrun.draw_devices(bankrun.library_of(self.netlist, self.includes))

    def segment_run(self, segment):
        """Write the deck of a segment; its run solves the operating point without bypass and starts again where it starts false."""
        deck = trimbench.segment_deck(self.header, self.netlist, self.includes, self.harness,
                                      segment.amplitude, segment.freq, segment.codes,
                                      segment.later, segment.stop, segment.tone_on,
                                      self.devices)

        # Check that the decks differ in parameters alone
        trimbench.check_same_devices([*self.decks, deck])
        self.decks.append(deck)
        folder = self.folder / f"segment{segment.number}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "trim.txt").unlink(missing_ok=True)

        codes = " ".join(f"{code:+d}" for code in segment.codes)
        if segment.later is not None:
            later = " ".join(f"{code:+d}" for code in segment.later)
            codes += f", then {later} from {trimbench.CODE_SWITCH * 1e9:.0f} ns"
        say(f"segment {segment.number}, {segment.label}, codes {codes}: started")
        return Run(folder, deck, self.vdd, f"segment {segment.number}", say)

    def run(self, *segments):
        """Run segments side by side and measure each."""
        texts = run_all([self.segment_run(segment) for segment in segments])
        return [self.measure(segment, text) for segment, text in zip(segments, texts)]

    def bank_run(self, codes):
        """Bank block run at the codes, with the input shorted and then the untrimmed tone."""
        folder = self.folder / "bank"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "bank.txt").unlink(missing_ok=True)
        deck = bankrun.deck(self.header, self.netlist, ROOT / TOP, codes, self.devices)
        say(f"bank block run, codes {' '.join(f'{code:+d}' for code in codes)}: started")
        return Run(folder, deck, self.vdd, "bank block run", say, check=bankrun.check_start)

    def run_beside_bank(self, segment, codes):
        """Run a segment with the bank block run beside it; the segment's result and the bank's."""
        run = self.segment_run(segment)
        bank = self.bank_run(codes)
        text, bank_text = run_all([run, bank])
        whole = bankrun.draws(text, self.devices)
        block = bankrun.draws(bank_text, self.devices)
        for device, first, second in zip(self.devices, block, whole):
            say(f"draw of {device}: delvto {first * 1e3:+.4f} mV in the bank run, "
                f"{second * 1e3:+.4f} mV in segment {segment.number}")
        bankrun.check_draws(block, whole, self.devices)
        say("the draws coincide")
        return self.measure(segment, text), bankrun.read_data(self.folder / "bank" / "bank.txt")

    def measure(self, segment, text):
        name = f"segment {segment.number}"
        if "transient op" in text.lower():
            say(f"{name}: the operating point converged only through the transient fallback")

        # Check the trim pins early in the run and at its end
        later = segment.codes if segment.later is None else segment.later
        pins = [pin for pin, _ in trimbench.pin_parameters(segment.codes)]
        for late, codes in ((False, segment.codes), (True, later)):
            names = [trimbench.pin_measure(pin, late) for pin in pins]
            measures = trimbench.read_measures(text, names)
            trimbench.check_pins({pin: measures[trimbench.pin_measure(pin, late)] for pin in pins},
                                 codes, self.vdd)

        # Take every sample from two frames after VALID, and 128 of them from the window
        data = load(f"segment{segment.number}/trim.txt", extra=["v(valid)"])
        valid = trimbench.valid_from(data["time"], data["v(valid)"], self.vdd / 2)
        instants, values, paths = output_samples(data, self.vdd, valid + SETTLE, segment.stop)
        first = 0 if segment.window_from is None else int(np.searchsorted(instants, segment.window_from))
        if instants.size < first + segment.window:
            raise trimbench.TrimBenchError(
                f"{name}: VALID rose at {valid * 1e9:.1f} ns, which leaves {instants.size - first} "
                f"samples in the window before the end of the run, not {segment.window}")
        window = values[first:first + segment.window]

        # Take offsets from whole windows only; a short run serves the paired residue alone
        offsets = None
        if segment.window == trimbench.SAMPLES:
            offsets = trimbench.window_offsets(window, paths[first:first + segment.window])
        say(f"{name}: VALID at {valid * 1e9:.1f} ns, window from {instants[first] * 1e9:.1f} ns, "
            f"mean output {np.mean(window) * 1e3:+.2f} mV")
        if segment.later is not None and instants[trimbench.SAMPLES - 1] > trimbench.CODE_SWITCH + 5e-9:
            raise trimbench.TrimBenchError(
                f"{name}: the window at the first codes ends at "
                f"{instants[trimbench.SAMPLES - 1] * 1e9:.1f} ns, after the codes change")

        figures = {}
        if segment.amplitude:
            figures = spectrum(window, segment.fund_bin)
            say(f"{name}: carrier {trimbench.carrier_amplitude(figures) * 1e3:.2f} mV, "
                f"Fs/8 spur {figures['fs8_spur_dbc']:.1f} dBc in bin {figures['fs8_spur_bin']}, "
                f"SFDR {figures['sfdr_db']:.1f} dB in bin {figures['sfdr_bin']}, "
                f"SNDR {figures['sndr_db']:.1f} dB")
        return Result(offsets, figures, values, paths, instants)


def millivolts(values):
    return " ".join(f"{value * 1e3:+.2f}" for value in values)


def compare(label, first, second, tolerance):
    """Print the path offset shift between two runs of equal codes; True where it stays in tolerance."""
    shift = np.asarray(second) - np.asarray(first)
    try:
        largest = trimbench.compare_draws(first, second, tolerance)
        verdict = "within"
    except trimbench.TrimBenchError:
        largest = float(np.max(np.abs(shift)))
        verdict = "MISSES"
    say(f"draw check, {label}: shift per path (mV) {millivolts(shift)}, largest "
        f"{largest * 1e3:.3f} mV, {verdict} the {tolerance * 1e3:.3f} mV tolerance")
    return verdict == "within", largest


def residue_offsets(shorted, late, count):
    """Path offsets at a segment's codes, input shorted, from its first count samples.

    Each of its samples is compared with the zero-code sample of the shorted run at the same
    instant, which read the same cell, and the change is added to the untrimmed offsets.
    """
    if shorted.instants.size < count or late.instants.size < count:
        raise trimbench.TrimBenchError("too few samples for the residue frames")
    if (np.max(np.abs(shorted.instants[:count] - late.instants[:count])) > 1e-12
            or not np.array_equal(shorted.paths[:count], late.paths[:count])):
        raise trimbench.TrimBenchError("the residue frames and the shorted run sample other instants")
    change = trimbench.paired_change(shorted.values[:count], late.values[:count], late.paths[:count])
    return shorted.offsets + change


def compare_model(bank, vdd, untrimmed, shorted, amplitude):
    """Model Fs/8 spur from the bank run less the untrimmed tone's, with and without the
    read-bus loads; prints the model's path offsets and the tone shift beside the whole circuit's."""
    written = bankrun.written_levels(bank, vdd)
    bank_shorted = bankrun.shorted_offsets(written)
    write_offsets, write_amplitude = bankrun.tone_fit(written)
    loads = bankrun.read_load_offsets(bank)
    model_spur = bank_spur_dbc(write_offsets, write_amplitude, loads)
    model_spur_bank = bank_spur_dbc(write_offsets, write_amplitude)
    model_error = trimbench.model_error_db(model_spur, untrimmed.figures)
    measured = untrimmed.figures["fs8_spur_dbc"]
    say(f"bank run: carrier {write_amplitude * 1e3:.2f} mV at the write buses, written offsets "
        f"with the tone (mV) {millivolts(write_offsets - write_offsets.mean())}")
    say(f"bank run: read-bus load offsets (mV) {millivolts(loads - loads.mean())}")

    # Refer the bank's offsets to the output through the measured gain
    referral = amplitude / write_amplitude
    model_offsets = read_bus_offsets(write_offsets, loads) * referral
    model_offsets -= model_offsets.mean()
    bank_shift = -(write_offsets - bank_shorted) * referral
    bank_shift -= bank_shift.mean()
    whole_shift = untrimmed.offsets - shorted.offsets
    say(f"model path offsets at the output (mV): {millivolts(model_offsets)}, whole circuit with "
        f"the tone {millivolts(untrimmed.offsets)}, correlation "
        f"{np.corrcoef(model_offsets, untrimmed.offsets)[0, 1]:+.2f}")
    say(f"tone shift of the path means at zero codes, at the output (mV): bank "
        f"{millivolts(bank_shift)} ({rms(bank_shift) * 1e3:.2f} rms), whole circuit "
        f"{millivolts(whole_shift)} ({rms(whole_shift) * 1e3:.2f} rms)")
    say(f"model Fs/8 spur before trim {model_spur:.2f} dBc with the read-bus loads, "
        f"{model_spur_bank:.2f} dBc from the bank alone, transistors {measured:.2f} dBc: model "
        f"less transistors {model_error:+.2f} dB ({model_spur_bank - measured:+.2f} dB without "
        f"the loads)")
    say("the model leaves out the mean of each path's 16 read inverters and the injection of "
        "the write and stage-3 switches")
    return model_error


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def main():
    bench = Bench()
    seed = os.environ.get("SIGNOFF_SEED", "")
    say(f"sample {seed} at {os.environ.get('SIGNOFF_CORNER', '')}, {bench.vdd:g} V")
    zero = np.zeros(PATHS, dtype=int)

    # Measure the untrimmed offsets, then the step from a known code pattern in the same run,
    # beside the untrimmed tone
    calibration = calibration_codes()
    shorted, untrimmed = bench.run(
        Segment(1, "shorted input", 0.0, LOW_TONE, zero, later=calibration, stop=trimbench.CAL_STOP),
        Segment(2, "untrimmed 21.875 MHz tone", INPUT_AMPLITUDE / 2, LOW_TONE, zero, LOW_BIN))

    # Fit the step to the calibration codes, against the same cells at zero codes
    start = int(np.searchsorted(shorted.instants, trimbench.CAL_FROM))
    change = trimbench.same_cell_change(shorted.values, shorted.paths, start)
    say(f"calibration samples from {shorted.instants[start] * 1e9:.1f} ns, "
        f"change per path (mV) {millivolts(change)}")
    guess = trimbench.nominal_step(NOMINAL_GAIN * INPUT_AMPLITUDE, INPUT_AMPLITUDE)
    say(f"nominal step {guess * 1e3:+.3f} mV per code at a gain of {NOMINAL_GAIN}")
    result = trim(shorted.offsets, shorted.offsets + change, calibration, guess)
    first, steps = result.codes, result.steps
    say(f"fitted common step {result.step * 1e3:+.3f} mV per code, path steps (mV) "
        f"{' '.join(f'{value * 1e3:+.3f}' for value in steps)}")

    # Read the residue of the first-pass codes with the input shorted, and move each code by
    # its residue over the mean step that the path showed between zero and that code
    refine, bank = bench.run_beside_bank(
        Segment(3, "shorted input at the first-pass codes", 0.0, LOW_TONE, first,
                stop=trimbench.REFINE_STOP, window=trimbench.REFINE_SAMPLES), zero)
    first_residue = residue_offsets(shorted, refine, trimbench.REFINE_SAMPLES)
    chords, rejected = chord_steps(shorted.offsets, first_residue, first, steps)
    final, at_limit = second_pass(first, first_residue, chords)
    say(f"chord steps (mV) {' '.join(f'{value * 1e3:+.3f}' for value in chords)}")
    for path in rejected:
        say(f"path {path}: its chord disagrees with its calibration step by more than a factor "
            f"of 1.5, so the second pass takes the calibration step")

    # Measure the trimmed tones; the second one starts late, after two frames that read the
    # residue with the input shorted
    low, high = bench.run(
        Segment(4, "trimmed 21.875 MHz tone", INPUT_AMPLITUDE / 2, LOW_TONE, final, LOW_BIN),
        Segment(5, "shorted input at the final codes, then the trimmed 46.875 MHz tone",
                INPUT_AMPLITUDE / 2, HIGH_TONE, final, HIGH_BIN, stop=trimbench.LATE_STOP,
                tone_on=trimbench.LATE_TONE_ON, window_from=trimbench.LATE_WINDOW))
    residue = residue_offsets(shorted, high, trimbench.RESIDUE_SAMPLES)
    amplitude = trimbench.carrier_amplitude(untrimmed.figures)
    say(f"gain {amplitude / INPUT_AMPLITUDE:.3f}")

    # Compare runs of equal codes; a miss is a tone moving the path means or another draw
    tolerance = trimbench.draw_tolerance(shorted.offsets)
    checks = [compare("shorted and untrimmed tone, zero codes", shorted.offsets, untrimmed.offsets,
                      tolerance),
              compare("shorted and 21.875 MHz tone, final codes", residue, low.offsets, tolerance),
              compare("shorted and 46.875 MHz tone, final codes", residue, high.offsets, tolerance),
              compare("21.875 and 46.875 MHz tones, final codes", low.offsets, high.offsets,
                      tolerance)]
    misses = sum(not within for within, _ in checks)
    shift = max(largest for _, largest in checks)

    # Print each path
    predicted = trimbench.predicted_residuals(first_residue, final - first, chords)
    for path in range(PATHS):
        say(f"path {path}: offset {shorted.offsets[path] * 1e3:+.2f} mV, "
            f"code {calibration[path]:+d} moved it by {change[path] * 1e3:+.2f} mV, "
            f"first code {first[path]:+d} left {first_residue[path] * 1e3:+.2f} mV, "
            f"final code {final[path]:+d}, residue {predicted[path] * 1e3:+.2f} mV predicted, "
            f"{residue[path] * 1e3:+.2f} mV shorted, {low.offsets[path] * 1e3:+.2f} mV "
            f"with the 21.875 MHz tone")
    for path in at_limit:
        needed = first[path] - first_residue[path] / chords[path]
        say(f"path {path} needs code {needed:+.1f}, so it is clipped at {final[path]:+d}")
    ends = [str(path) for path in range(PATHS) if abs(final[path]) == CODE_LIMIT]
    if ends:
        say(f"at the end of the trim range: path {', '.join(ends)}")
    say(f"offsets before trim (mV): {millivolts(shorted.offsets)}")
    say(f"offsets after the first pass, shorted (mV): {millivolts(first_residue)}")
    say(f"offsets after trim, shorted (mV): {millivolts(residue)}")
    say(f"trimmed 21.875 MHz tone: SNDR {low.figures['sndr_db']:.1f} dB under mismatch")

    # Predict the untrimmed spur from the bank run alone
    model_error = compare_model(bank, bench.vdd, untrimmed, shorted, amplitude)
    say(f"sample output mean {np.mean(shorted.values) * 1e3:+.2f} mV with the input shorted, "
        f"fitted step {result.step * 1e3:+.3f} mV per code")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = cpu.ru_utime + cpu.ru_stime
    simulated = (trimbench.CAL_STOP + 2 * trimbench.STOP + trimbench.REFINE_STOP
                 + trimbench.LATE_STOP) * 1e9
    say(f"ngspice used {seconds:.0f} CPU s for 5 segments and the bank block run, "
        f"{seconds / simulated:.2f} CPU s per simulated ns of the segments")

    report("spur_dbc", low.figures["fs8_spur_dbc"])
    report("untrimmed_spur_dbc", untrimmed.figures["fs8_spur_dbc"])
    report("sfdr_db", high.figures["sfdr_db"])
    report("model_error_db", model_error)
    report("trimmed_sndr_db", low.figures["sndr_db"])
    report("paths_at_limit", trimbench.paths_at_limit(final))
    report("residue_rms_mv", float(np.sqrt(np.mean(residue ** 2))) * 1e3)
    report("tone_shift_mv", shift * 1e3)
    report("draw_misses", misses)


if __name__ == "__main__":
    try:
        main()
    except (RunError, TrimError, MeasureError, WaveError, OSError) as error:
        print(f"trim: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
