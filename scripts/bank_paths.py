"""Sampler bank paths with a tone: offset, gain and sampling instant of each path."""

import argparse
import glob
import math
import os
import subprocess
import sys

import numpy as np

PATHS = 8
FRAME = 20e-9
SLOT = 2.5e-9
FIN = 40.625e6
TON = 20e-9
AMPLITUDE = 0.1
SETTLED = 75e-9
STOP = 250e-9
SEED = ".ic v(vg)=1.398 v(nbt)=0.7094 v(vcas)=0.8044 v(xin.gp)=1.398 v(xin.gn)=1.398"
NETLISTS = {
    "schematic": "circuit/sampler_bank.spice",
    "extracted": "build/extracted/sampler_bank.spice",
    "merged": "build/extracted/sampler_bank_merged.spice",
}


class BenchError(Exception):
    """The bench cannot be built or read."""


def model_header(root, corner):
    """Model lines of a signoff run at the corner, up to its cell include."""
    runs = sorted(glob.glob(os.path.join(root, "build/signoff/*/spec/*", corner, "run.sp")))
    if not runs:
        raise BenchError(f"no signoff run at {corner} to take the model header from; "
                         f"run signoff sim on any bench at that corner first")
    # Drop the device bypass of the whole-circuit configuration, which --bypass sets
    header = []
    with open(runs[0]) as handle:
        for line in handle:
            if line.strip().lower().startswith(".include cells.spice"):
                return header
            header.append(line.rstrip("\n").replace(" bypass=1", ""))
    raise BenchError(f"{runs[0]} has no cell include")


def node(bank, path, name):
    """Name of a path's internal node in the bank's netlist."""
    joint = "." if bank == "schematic" else "_"
    return f"xsb.xpath{path}{joint}{name}"


def vectors(bank):
    """Saved vectors, in the order of the data columns."""
    names = ["inp", "inn", "fp", "fn", "nbt", "vcas", "vg"]
    for path in range(PATHS):
        names += [f"p{path}", f"en{path}", f"wp{path}", f"wn{path}",
                  node(bank, path, "cp"), node(bank, path, "cn")]
    return [f"v({name})" for name in names]


def control(bank, data):
    """Control section that runs the transient and writes the vectors."""
    saved = " ".join(vectors(bank))
    return "\n".join([
        ".control", "set num_threads=1", f"save {saved}",
        f"tran 20p {STOP * 1e9:g}n", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data} {saved}", ".endc", ".end"])


def read_data(path, columns):
    """Time and vector columns of a wrdata file."""
    try:
        rows = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != columns + 1 or len(rows) < 10:
        raise BenchError(f"{path} does not hold {columns} vectors")
    return rows[:, 0], rows[:, 1:]


def falling_edges(time, wave, level):
    """Times at which the wave falls through the level."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def fit_tone(times, values, frequency=FIN, onset=TON):
    """Offset, amplitude and delay of a sine of known frequency fitted to samples."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 4 or len(times) != len(values):
        raise BenchError("a fit needs at least four samples")
    phase = 2 * math.pi * frequency * (times - onset)
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = math.hypot(sine, cosine)
    delay = -math.atan2(cosine, sine) / (2 * math.pi * frequency)
    return offset, amplitude, delay


def measure(time, columns, vdd):
    """Per-path held and written samples, each with its sampling instant."""
    wave = dict(zip(range(columns.shape[1]), columns.T))
    at = lambda column, instant: float(np.interp(instant, time, wave[column]))
    paths = []
    for path in range(PATHS):
        base = 7 + 6 * path
        samples = falling_edges(time, wave[base], vdd / 2)
        ends = falling_edges(time, wave[base + 1], vdd / 2)
        rows = []
        for instant in samples[samples > SETTLED]:
            later = ends[ends > instant + 2e-9]
            if not len(later):
                continue
            end = later[0] - 0.1e-9
            rows.append((
                instant,
                at(base + 4, instant + 0.3e-9) - at(base + 5, instant + 0.3e-9),
                at(base + 4, end) - at(base + 5, end),
                at(base + 2, end) - at(base + 3, end),
                (at(base + 4, end) + at(base + 5, end)) / 2,
                (at(base + 2, end) + at(base + 3, end)) / 2))
        if len(rows) < 4:
            raise BenchError(f"path {path} has only {len(rows)} complete samples")
        paths.append(np.array(rows))
    return paths


def report(paths, bias):
    """Printed figures of every path and their spread."""
    figures = {"held": [], "written": []}
    for path, rows in enumerate(paths):
        instants = rows[:, 0]
        grid = (instants - SLOT * path - 1.25e-9) % FRAME
        grid = np.where(grid > FRAME / 2, grid - FRAME, grid)
        for name, column in (("held", 1), ("written", 3)):
            offset, amplitude, delay = fit_tone(instants, rows[:, column])
            figures[name].append((offset, amplitude / AMPLITUDE, delay + grid.mean()))
        print(f"path {path}: {len(rows)} samples, phase edge {grid.mean() * 1e12:+.1f} ps, "
              f"hold cm {rows[:, 4].mean():.4f} V, bus cm {rows[:, 5].mean():.4f} V, "
              f"hold drift in the write window {np.mean(rows[:, 2] - rows[:, 1]) * 1e3:+.2f} mV",
              flush=True)
    for name, values in figures.items():
        values = np.array(values)
        gain = values[:, 1].mean()
        delay = values[:, 2].mean()
        for path, (offset, ratio, instant) in enumerate(values):
            print(f"{name}_path{path}: offset {offset * 1e3:+.2f} mV, gain {ratio:.4f} "
                  f"({(ratio / gain - 1) * 100:+.2f} %), instant {(instant - delay) * 1e12:+.1f} ps")
        offsets = values[:, 0] - values[:, 0].mean()
        print(f"{name}_offset_spread_mv = {offsets.min() * 1e3:.2f} {offsets.max() * 1e3:.2f}")
        print(f"{name}_offset_mean_mv = {values[:, 0].mean() * 1e3:.2f}")
        print(f"{name}_gain = {gain:.4f}")
        print(f"{name}_gain_spread_pct = {(values[:, 1].min() / gain - 1) * 100:.2f} "
              f"{(values[:, 1].max() / gain - 1) * 100:.2f}")
        print(f"{name}_instant_spread_ps = {(values[:, 2].min() - delay) * 1e12:.1f} "
              f"{(values[:, 2].max() - delay) * 1e12:.1f}")
    for name, value in bias.items():
        print(f"{name} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bank", help="schematic, extracted, merged or a netlist path")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default="build/bank_paths")
    parser.add_argument("--reuse", action="store_true", help="read the last run's data again")
    parser.add_argument("--klu", action="store_true", help="factor with KLU, as the whole-circuit decks do")
    parser.add_argument("--bypass", action="store_true",
                        help="device bypass, as the whole-circuit configuration sets it")
    parser.add_argument("--seed-bias", action="store_true",
                        help="start the bias lines and follower gates at their ss_cold levels")
    args = parser.parse_args()
    root = os.getcwd()
    netlist = NETLISTS.get(args.bank, args.bank)
    kind = "schematic" if args.bank == "schematic" else "extracted"
    label = args.bank if args.bank in NETLISTS else os.path.splitext(os.path.basename(netlist))[0]
    options = [name for name in ("klu", "bypass", "seed_bias") if getattr(args, name)]
    folder = os.path.join(args.out, ".".join([label] + options + [args.corner]))
    os.makedirs(folder, exist_ok=True)
    data = os.path.join(folder, "paths.txt")

    # Build and run the deck
    if not args.reuse:
        if not os.path.exists(netlist):
            raise BenchError(f"no netlist {netlist}")
        header = model_header(root, args.corner)
        with open("benches/bank_paths.sp") as handle:
            deck = handle.read().split("\n", 1)
        run = os.path.join(folder, "run.sp")
        with open(run, "w") as handle:
            handle.write("\n".join([deck[0]] + header[1:] +
                                   [".options klu"] * args.klu + [".option bypass=1"] * args.bypass +
                                   [SEED] * args.seed_bias +
                                   [f".include {os.path.abspath(netlist)}",
                                    deck[1].replace(".include circuit/", f".include {root}/circuit/"),
                                    control(kind, os.path.abspath(data))]))
        print(f"bank_paths: {args.bank} at {args.corner}, running {run}", flush=True)
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", os.path.abspath(run)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed, see {folder}/run.log")

    # Fit every path
    names = vectors(kind)
    time, columns = read_data(data, len(names))
    vdd = float(np.max(columns[:, 7]))
    if vdd < 1.0:
        raise BenchError("the phases never rise")
    settled = time > SETTLED
    bias = {f"{name}_v": float(columns[settled, index].mean())
            for index, name in enumerate(["", "", "fp", "fn", "nbt", "vcas", "vg"]) if name}
    report(measure(time, columns, vdd), bias)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bank_paths: {error}", file=sys.stderr)
        sys.exit(1)
