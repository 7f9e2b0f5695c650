"""Input-referred noise from .noise spectra."""

import re
from pathlib import Path

import numpy as np

from .model import FS, zoh_gain

BAND = 200e6

# Vectors of ngspice's noise1 plot that are not one device's output noise
_SUMMARY = {"frequency", "onoise_spectrum", "inoise_spectrum"}
_DEVICE = re.compile(r"^onoise[._]([a-z])\.(.+)$")
_SOURCE_SUFFIX = re.compile(r"([._][^._]+)$")


class NoiseError(ValueError):
    """A noise spectrum or figure that cannot be used."""


def _spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise NoiseError("need one density for each of at least two frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds NaN or infinite values")
    if np.any(density < 0):
        raise NoiseError("the spectrum holds negative densities")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    return freq, density


def integrate(freq, psd, top=BAND):
    """Integral of a power density in V^2/Hz from DC to top.

    The density below the first frequency is taken as flat down to DC.
    """
    freq, psd = _spectrum(freq, psd)
    if not freq[0] < top <= freq[-1]:
        raise NoiseError(f"the spectrum from {freq[0]:.3g} to {freq[-1]:.3g} Hz does not "
                         f"cover DC to {top:.3g} Hz")
    inside = freq < top
    grid = np.append(freq[inside], top)
    values = np.append(psd[inside], np.interp(top, freq, psd))
    return float(freq[0] * psd[0] + np.trapezoid(values, grid))


def refer(freq, psd, gain, held=False, fs=FS):
    """Input-referred power density through a mid-band gain.

    Noise added after the last hold reaches the output without the sinc of the
    zero-order hold that the signal has, so it is also divided by that sinc.
    """
    freq, psd = _spectrum(freq, psd)
    if not (np.isfinite(gain) and gain > 0):
        raise NoiseError(f"the mid-band gain must be positive, got {gain!r}")
    referred = psd / gain**2
    if held:
        if freq[-1] >= fs:
            raise NoiseError(f"the hold sinc has a zero at {fs:.3g} Hz, inside the spectrum")
        referred = referred / zoh_gain(freq, fs) ** 2
    return referred


def input_rms(freq, psd, gain, held=False, top=BAND, fs=FS):
    """Input-referred rms noise from DC to top."""
    return float(np.sqrt(integrate(freq, refer(freq, psd, gain, held, fs), top)))


def read_spectra(path):
    """Frequency and every noise vector of a wrdata file written from the noise1 plot.

    The file must have been written with wr_singlescale and wr_vecnames set.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such spectrum file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two frequencies")
    names = [name.lower() for name in lines[0]]
    if names[0] != "frequency":
        raise NoiseError(f"{path}: the header starts with {names[0]!r}, not frequency")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise NoiseError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: NaN or infinite values")

    # Drop the copy of the scale that writing every vector adds
    spectra = {}
    for name, column in zip(names, rows.T):
        if name in spectra:
            if name != "frequency" or not np.array_equal(column, spectra[name]):
                raise NoiseError(f"{path}: vector {name} appears twice")
            continue
        spectra[name] = column
    _spectrum(spectra["frequency"], spectra.get("onoise_spectrum", rows[:, 0]))
    return spectra


def device_densities(spectra):
    """Output noise density of each device, keyed by its instance path.

    ngspice gives each device's total and then each of its sources under the
    total's name with a suffix. The totals are kept and checked against the
    output spectrum, and the noise of a kit subcircuit's parts is summed under
    the subcircuit's path.
    """
    if "onoise_spectrum" not in spectra:
        raise NoiseError("no onoise_spectrum vector")
    names = [name for name in spectra if name not in _SUMMARY and name.startswith("onoise")]
    present = set(names)
    totals = [name for name in names
              if not (_SOURCE_SUFFIX.search(name)
                      and _SOURCE_SUFFIX.sub("", name) in present)]
    if not totals:
        raise NoiseError("no device noise vectors, so pts_per_summary was not set")

    powers = {}
    for name in totals:
        match = _DEVICE.match(name)
        if not match:
            raise NoiseError(f"cannot read the device of noise vector {name!r}")
        path = match.group(2).rsplit(".", 1)[0] if "." in match.group(2) else match.group(2)
        powers[path] = powers.get(path, 0.0) + spectra[name] ** 2

    # Check that the devices add up to the output
    total = sum(powers.values())
    output = spectra["onoise_spectrum"] ** 2
    if not np.allclose(total, output, rtol=1e-3, atol=1e-6 * output.max()):
        raise NoiseError("the device noise does not add up to the output noise")
    return powers


def group_powers(powers, groups, rest, excluded=()):
    """Output power density of each named group of devices.

    groups maps a group name to instance path prefixes. Devices that match no
    prefix go to rest, except those in excluded, whose noise is counted elsewhere.
    Every excluded device and every group must be found.
    """
    excluded = {path.lower() for path in excluded}
    missing = excluded - set(powers)
    if missing:
        raise NoiseError(f"no noise from the excluded devices {', '.join(sorted(missing))}")
    zero = np.zeros_like(next(iter(powers.values())))
    result = {name: zero.copy() for name in [*groups, rest]}
    found = {name: 0 for name in groups}
    for path, power in powers.items():
        if path in excluded:
            continue
        name = next((group for group, prefixes in groups.items()
                     if any(path.startswith(prefix.lower()) for prefix in prefixes)), rest)
        result[name] = result[name] + power
        if name in found:
            found[name] += 1
    empty = [name for name, count in found.items() if count == 0]
    if empty:
        raise NoiseError(f"no devices in {', '.join(empty)}")
    return result


def read_figures(text, names):
    """Values of named figures printed once each as name = number."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise NoiseError(f"{name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise NoiseError(f"{name} printed as {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise NoiseError(f"{name} is not finite")
    return values


def subcircuits(text):
    """Instances of each subcircuit in a netlist, as (name, nodes, cell, parameters)."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.append((words[0], fields[:-1], fields[-1], parameters))
    return cells


def switches_at(instances, node):
    """Transistors of a subcircuit whose drain or source is node."""
    node = node.lower()
    return [name for name, nodes, cell, _ in instances
            if "fet" in cell and len(nodes) == 4 and node in (nodes[0], nodes[2])]


def capacitor_at(instances, node):
    """Width and length of the one kit MiM capacitor on node."""
    found = [(float(parameters["w"]), float(parameters["l"]))
             for name, nodes, cell, parameters in instances
             if cell.startswith("sky130_fd_pr__cap_mim") and node.lower() in nodes[:2]]
    if len(found) != 1:
        raise NoiseError(f"{len(found)} MiM capacitors on {node}, not one")
    return found[0]
