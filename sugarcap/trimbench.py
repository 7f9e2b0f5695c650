"""Trim bench decks and figures."""

import os
import re
from pathlib import Path

import numpy as np

from .frames import rising_edges
from .spicerun import RunError
from .trim import CODE_LIMIT, PATHS, encode, path_offsets

SAMPLES = 128
STOP = 425e-9
TONE_ON = 20e-9
PIN_TIME = 100e-9

# Calibration codes follow the zero codes in the shorted-input run. The pins move 7 ns into a
# frame, after the last zero-code cell was written, and the new codes reach every path's
# output two frames later.
CODE_SWITCH = 420e-9
CAL_FROM = CODE_SWITCH + 40e-9
CAL_SAMPLES = 16
CAL_STOP = 505e-9

# The second pass reads the residue at the first-pass codes from two frames of a short run
# with the input shorted.
REFINE_SAMPLES = 16
REFINE_STOP = 145e-9

# The 46.875 MHz segment first holds its input shorted for two frames at the final codes,
# which read two of each path's cells, then starts its tone. Its window follows the ramp.
RESIDUE_SAMPLES = 16
LATE_TONE_ON = 120e-9
LATE_WINDOW = 165e-9
LATE_STOP = 485e-9

# Trim step referred to the differential input at tt
INPUT_LSB = 0.5e-3

# Runs of one draw differ only where the signal moves a path's mean, by up to about 0.7 mV
# between a shorted input and a tone. Independent draws differ by about 1.4 times the rms
# offset, far above this tolerance.
DRAW_FRACTION = 0.25
DRAW_FLOOR = 1e-3

# The only lines that may differ between the decks of one sample
PARAMETER_LINE = re.compile(r"^\s*\.param\s", re.I)

_INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)
_ROOT = re.compile(r"\$\{ROOT\}|\$ROOT\b")
_ROOT_PATH = re.compile(r"(?:\$\{ROOT\}|\$ROOT\b)/([^\"'\s\]]+)")


class TrimBenchError(RunError):
    """A trim bench step that cannot give its result."""


def pin_parameters(codes):
    """Parameters tK_B that set the TRIMk pins to the codes, as (name, bit) pairs."""
    codes = list(codes)
    if len(codes) != PATHS:
        raise TrimBenchError(f"need {PATHS} trim codes, got {len(codes)}")
    return [(f"t{path}_{bit}", value)
            for path, code in enumerate(codes)
            for bit, value in enumerate(encode(code))]


def check_pins(levels, codes, vdd):
    """Fail unless every trim pin sits at the level of its bit, within a tenth of vdd."""
    for name, bit in pin_parameters(codes):
        if name not in levels:
            raise TrimBenchError(f"no level for trim pin {name}")
        if abs(levels[name] - bit * vdd) > 0.1 * vdd:
            raise TrimBenchError(
                f"trim pin {name} is at {levels[name]:.3g} V, not {bit * vdd:.3g} V")


def same_cell_change(values, paths, start, count=CAL_SAMPLES):
    """Change of each path's output between samples start + i and the sample 128 earlier.

    Both samples of a pair come from the same storage cell, because the rows repeat every
    16 frames, so the cell offsets cancel. The change is taken relative to the mean of the
    eight paths, like the path offsets.
    """
    values = np.asarray(values, dtype=float)
    paths = np.asarray(paths)
    if values.ndim != 1 or values.shape != paths.shape:
        raise TrimBenchError("need one path number for each sample")
    if count < PATHS or count % PATHS:
        raise TrimBenchError(f"need whole frames of {PATHS} samples, got {count}")
    if start < SAMPLES or start + count > values.size:
        raise TrimBenchError(
            f"samples {start} to {start + count - 1} and the 128 before them do not lie in "
            f"the {values.size} samples of the run")
    later = np.arange(start, start + count)
    if not np.array_equal(paths[later], paths[later - SAMPLES]):
        raise TrimBenchError("the samples 128 apart belong to different paths")
    return paired_change(values[later - SAMPLES], values[later], paths[later])


def paired_change(before, after, paths):
    """Change of each path's output between two runs, sample by sample at equal instants.

    Equal instants of two runs of one deck read the same storage cells, so the cell
    offsets cancel. The change is taken relative to the mean of the eight paths.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    paths = np.asarray(paths)
    if before.ndim != 1 or before.shape != after.shape or before.shape != paths.shape:
        raise TrimBenchError("need equal numbers of samples from both runs and their paths")
    if before.size < PATHS or before.size % PATHS:
        raise TrimBenchError(f"need whole frames of {PATHS} samples, got {before.size}")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise TrimBenchError("samples hold NaN or infinite values")
    if not np.array_equal(paths, (paths[0] + np.arange(paths.size)) % PATHS):
        raise TrimBenchError("the path numbers do not step by one slot at a time")
    change = after - before
    means = np.array([change[paths == path].mean() for path in range(PATHS)])
    return means - means.mean()


def read_measures(text, names):
    """Values of the named measures in an ngspice log, each printed exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise TrimBenchError(f"measure {name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise TrimBenchError(f"measure {name} printed {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise TrimBenchError(f"measure {name} is not finite")
    return values


def valid_from(t, valid, threshold):
    """Time from which VALID stays above threshold to the end of the run."""
    t = np.asarray(t, dtype=float)
    valid = np.asarray(valid, dtype=float)
    if t.size != valid.size or t.size < 2:
        raise TrimBenchError("VALID needs matching time and value arrays")
    high = valid > threshold
    if not high[-1]:
        raise TrimBenchError("VALID is low at the end of the run")
    if np.all(high):
        raise TrimBenchError("VALID is high from the start, so reset never cleared it")
    return float(rising_edges(t, valid, threshold)[-1])


def window_offsets(values, paths):
    """Offset of each path over a window of 128 consecutive output samples."""
    values = np.asarray(values, dtype=float)
    paths = np.asarray(paths)
    if values.shape != (SAMPLES,) or paths.shape != (SAMPLES,):
        raise TrimBenchError(
            f"need {SAMPLES} samples with their paths, got {values.size} and {paths.size}")
    first = int(paths[0])
    if not np.array_equal(paths, (first + np.arange(SAMPLES)) % PATHS):
        raise TrimBenchError("the path numbers do not step by one slot at a time")
    return path_offsets(values, first)


def draw_tolerance(offsets):
    """Largest offset difference allowed between runs of one draw, from the untrimmed offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (PATHS,) or not np.all(np.isfinite(offsets)):
        raise TrimBenchError(f"need {PATHS} finite offsets")
    return max(DRAW_FRACTION * float(np.sqrt(np.mean((offsets - offsets.mean()) ** 2))), DRAW_FLOOR)


def compare_draws(first, second, tolerance):
    """Largest path offset difference between two runs with equal codes.

    Fails when it exceeds tolerance, because the runs then drew other mismatch or the
    signal moved the path means.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != (PATHS,) or second.shape != (PATHS,):
        raise TrimBenchError(f"need {PATHS} offsets from each run")
    difference = float(np.max(np.abs(first - second)))
    if not difference <= tolerance:
        raise TrimBenchError(
            f"offsets differ by up to {difference * 1e3:.3f} mV between runs with equal codes, "
            f"more than {tolerance * 1e3:.3f} mV, so the runs did not draw the same mismatch")
    return difference


def carrier_amplitude(figures):
    """Peak amplitude of the tone in the spectrum figures of sugarcap.measure.spectrum."""
    return float(np.sqrt(2 * figures["fundamental_power"]))


def nominal_step(amplitude, input_amplitude, lsb=INPUT_LSB):
    """Output change per trim code, from the input-referred LSB and the measured gain.

    A positive code sinks trim current from the write bus WP, which acts as a
    positive input offset, so the step has the sign of the gain (positive).
    """
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise TrimBenchError(f"output amplitude must be positive, got {amplitude!r}")
    if not (np.isfinite(input_amplitude) and input_amplitude > 0):
        raise TrimBenchError(f"input amplitude must be positive, got {input_amplitude!r}")
    return lsb * amplitude / input_amplitude


def model_error_db(model_spur, figures):
    """Model Fs/8 spur less the one measured on the whole circuit, in dB."""
    if not np.isfinite(model_spur):
        raise TrimBenchError(f"the model spur is {model_spur!r}")
    return float(model_spur - figures["fs8_spur_dbc"])


def predicted_residuals(offsets, codes, step):
    """Path offsets left once the codes are applied, relative to their mean.

    step is one signed step for all paths or one for each.
    """
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.shape != (PATHS,) or codes.shape != (PATHS,):
        raise TrimBenchError(f"need {PATHS} offsets and {PATHS} codes")
    residual = offsets + step * codes
    return residual - residual.mean()


def paths_at_limit(codes):
    """Number of paths whose code is at either end of its range."""
    codes = np.asarray(codes)
    if codes.shape != (PATHS,):
        raise TrimBenchError(f"need {PATHS} codes")
    return int(np.count_nonzero(np.abs(codes) >= CODE_LIMIT))


def check_same_devices(decks):
    """Fail unless the decks differ in .param lines and their .control blocks alone.

    Neither defines a device, so the decks draw the same mismatch.
    """
    split = [deck.splitlines() for deck in decks]
    if len({len(lines) for lines in split}) > 1:
        raise TrimBenchError("the decks differ in their number of lines")
    control = False
    for number, lines in enumerate(zip(*split), start=1):
        if len(set(lines)) > 1 and not control and not all(PARAMETER_LINE.match(line) for line in lines):
            raise TrimBenchError(f"the decks differ in line {number}, which is no .param line")
        if len(set(line.strip().lower() for line in lines)) == 1:
            control = {".control": True, ".endc": False}.get(lines[0].strip().lower(), control)


def segment_deck(header, netlist, includes, harness, amplitude, freq, codes, later=None,
                 stop=STOP, tone_on=TONE_ON, draws=()):
    """Deck of one segment: the circuit at code 1 with the given input tone and trim codes.

    The codes move to later at CODE_SWITCH, where later is given. Device bypass is set in
    its own line, so that a run can start again without it. The deck prints the threshold
    shift of each device in draws before its run.
    """
    pins = pin_parameters(codes)
    late_pins = pin_parameters(codes if later is None else later)
    switch = CODE_SWITCH if later is not None else 1.0
    if later is not None and not PIN_TIME < switch < stop - 1e-9:
        raise TrimBenchError(f"the code change at {switch:.3g} s does not fall inside the run")
    lines = [
        "Trim bench segment",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in includes),
        "",
        "* input tone from after reset, rising over its first cycle; zero amplitude for a shorted input",
        f".param amp={amplitude:.6g} fin={freq:.6g} ton={tone_on:.6g}",
        "bsp vsp 0 v=0.9+amp*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))",
        "bsn vsn 0 v=0.9-amp*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))",
        "",
        "* code 1",
        *(f"vd{bit} d{bit} 0 0" for bit in range(4)),
        "",
        f'.include "{harness}"',
        "",
        "* trim codes, after the defaults of the harness",
    ]
    lines.append(f".param tcode={switch:.6g}")
    for path in range(PATHS):
        lines.append(".param " + " ".join(f"{name}={bit}" for name, bit in pins[7 * path:7 * path + 7]))
    for path in range(PATHS):
        lines.append(".param " + " ".join(f"u{name[1:]}={bit}"
                                          for name, bit in late_pins[7 * path:7 * path + 7]))
    lines += ["", ".control", "set num_threads=1"]
    lines += [f"print @{device}[delvto]" for device in draws]
    lines += ["save v(outp) v(outn) v(ckl) v(valid)"]
    for path in range(PATHS):
        lines.append("save " + " ".join(f"v({name})" for name, _ in pins[7 * path:7 * path + 7]))
    lines += ["option bypass=1", f"tran 50p {stop:.6g}"]
    lines += [f"meas tran {pin_measure(name)} find v({name}) at={PIN_TIME:.6g}" for name, _ in pins]
    lines += [f"meas tran {pin_measure(name, late=True)} find v({name}) at={stop - 1e-9:.6g}"
              for name, _ in pins]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata trim.txt v(outp) v(outn) v(ckl) v(valid)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_measure(name, late=False):
    """Name of the measure that reads the trim pin name, early in the run or at its end."""
    return f"{'late' if late else 'pin'}_{name}"


def resolve_include(path, root, folder, run_folder, parents=()):
    """Path to .include for a project file, from a deck that runs in run_folder.

    ngspice reads a relative .include from its working folder, so a file with
    one, or with $ROOT, is rewritten into folder with absolute paths. A file
    named in sim_args is linked into folder and named relative to run_folder,
    because ngspice lowers the case of that path.
    """
    path, root, folder = Path(path), Path(root), Path(folder)
    if not path.is_file():
        raise TrimBenchError(f"{path}: no such file")
    if path in parents:
        raise TrimBenchError(f"{path} includes itself")
    text = path.read_text()

    lines = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if match:
            name = _ROOT.sub(str(root), match[1])
            target = path.parent / name if (path.parent / name).exists() else root / name
            if target.is_relative_to(root):
                resolved = resolve_include(target, root, folder, run_folder, (*parents, path))
                line = f'.include "{resolved}"'
            else:
                line = f'.include "{target}"'
        elif "sim_args" in line.lower():
            line = _ROOT_PATH.sub(lambda found: _link(root / found[1], folder, run_folder), line)
        lines.append(_ROOT.sub(str(root), line))

    rewritten = "\n".join(lines) + "\n"
    if rewritten == text:
        return path
    parts = path.relative_to(root).parts if path.is_relative_to(root) else (path.name,)
    copy = folder / "_".join(parts)
    copy.write_text(rewritten)
    return copy


def _link(target, folder, run_folder):
    if not target.is_file():
        raise TrimBenchError(f"{target}: no such file")
    link = folder / target.name
    link.unlink(missing_ok=True)
    link.symlink_to(target)
    return os.path.relpath(link, run_folder)
