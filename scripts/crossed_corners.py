"""Block benches at crossed corners."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "delayline.toml"
OUTPUT = ROOT / "build" / "crossed"
JOBS = 3

# Whole-circuit benches hold about 2 GB each, so only one runs at a time
WHOLE_CIRCUIT = {"smoke"}
WHOLE_CIRCUIT_SLOT = threading.Semaphore(1)

# Process, supply, temperature and passives of every crossing
CROSSINGS = {
    "ss_hot": ("ss", 1.7, 85, "high"),
    "ff_hot_low": ("ff", 1.7, 85, "low"),
    "ff_cold": ("ff", 1.9, -40, "low"),
    "ss_fastpassive": ("ss", 1.7, -40, "low"),
    "ff_slowpassive": ("ff", 1.9, 85, "high"),
    "sf_cold": ("sf", 1.7, -40, "typical"),
    "fs_cold": ("fs", 1.7, -40, "typical"),
}

# Shortest bench of each block, the short ones first
BENCHES = ["cmloop", "startup", "frontend", "resetsweep", "crosspath", "smoke"]

# The frontend check is a plain deck that the configuration does not declare
EXTRA_BENCHES = {
    "frontend": {"deck": "benches/frontend.sp", "minutes": 5,
                 "cells": ["bias", "input_buffer", "output_amp"]},
}

# Figures printed in the table, besides those that a row judges
SHOWN = {
    "cmloop": ["vg_v", "vg_margin_v", "vm_v", "replica_offset_mv", "bias_current_ua",
               "nbt_current_ua", "loop_dc_gain_db", "unity_gain_mhz", "phase_margin_reset_deg"],
    "startup": ["vg_final_v", "nbt_final_v", "vcas_final_v", "bufp_final_v", "outp_final_v"],
    "frontend": ["buffer_current_ma", "buffer_out_v", "buffer_gain", "buffer_bw_mhz",
                 "track_tau_ns", "buffer_hd3_dbc", "amp_current_ma", "amp_out_v", "amp_gain",
                 "amp_pole_mhz", "amp_source_bw_mhz", "amp_hd3_dbc", "amp_mid_hd3_dbc",
                 "amp_large_hd3_dbc", "amp_saturation_margin_v"],
    "crosspath": ["lsb_mv", "nbt_ripple_mv", "reference_scatter_lsb", "start_iref_mv",
                  "start_nbt_mv", "start_vcas_mv"],
    "smoke": ["gain_db", "start_iref_mv", "start_nbt_mv", "start_vcas_mv"],
    "resetsweep": [],
}

# ngspice start-up file, as signoff writes it for the sky130 kit
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Lines that void a run, after signoff's own list
ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
    r"^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit")
# An operating point that needed these steps has left the circuit in a false state at some
# crossings, so the run is flagged for a look at its first frames.
HARD_START = re.compile(r"Dynamic gmin stepping failed|source stepping", re.IGNORECASE)

INCLUDE_LINE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE)


class CrossedError(RuntimeError):
    """A run whose deck cannot be written or whose figures cannot be read."""


@dataclass
class Row:
    name: str
    minimum: float | None
    maximum: float | None
    corners: list[str] | None
    stretch: bool

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            text = f">= {self.minimum:g}"
        elif self.maximum is not None:
            text = f"<= {self.maximum:g}"
        else:
            text = "printed"
        notes = []
        if self.corners:
            notes.append("row at " + ", ".join(self.corners))
        if self.stretch:
            notes.append("stretch")
        return f"{text} ({self.name}{'; ' + '; '.join(notes) if notes else ''})"

    def met(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        # A lone max met only by a negative figure is not met
        if self.minimum is None and self.maximum is not None and self.maximum >= 0 > value:
            return False
        return True


@dataclass
class Result:
    crossing: str
    bench: str
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def load_config(path=CONFIG):
    """The configuration with its included limits file merged in."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"bench": [], "spec": [], "corner": []}
    include = config.get("include")
    if include:
        with open(ROOT / include, "rb") as handle:
            limits = tomllib.load(handle)
        for key in merged:
            merged[key] += limits.get(key, [])
    for key in merged:
        merged[key] += config.get(key, [])
    merged["library"] = config.get("library", {})
    merged["spice"] = config.get("spice", {})
    return merged


def rows_by_figure(config):
    """Rows of the configuration keyed by their figure (BENCH.NAME)."""
    rows = {}
    for spec in config["spec"]:
        figure = spec.get("figure")
        if not figure:
            continue
        rows.setdefault(figure, []).append(Row(
            spec["name"], spec.get("min"), spec.get("max"), spec.get("corners"),
            bool(spec.get("stretch", False))))
    return rows


def passive_files(passives):
    """Parameter and corner file stems for res and cap."""
    if passives == "typical":
        return "nom", "nom", "res_typical__cap_typical"
    if passives in ("high", "low"):
        return passives, passives, f"res_{passives}__cap_{passives}"
    raise CrossedError(f"unknown passive corner {passives!r}")


def model_header(process, vdd, temp, passives, options="", pdk_root=None):
    """Model header of one crossing, in the form that signoff sim writes."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    if not str(pdk_root):
        raise CrossedError("PDK_ROOT is not set")
    combined = pdk_root / "sky130A" / "libs.tech" / "combined"
    res, cap, rescap = passive_files(passives)
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise CrossedError(f"the kit has no {', '.join(missing)} under {combined}")

    title = f"* run at {process}, {vdd:g} V, {temp:g} C"
    if passives != "typical":
        title += f", res {passives}, cap {passives}"
    lines = [title]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / name}" for name in files]
    lines.append(f".option seed=1 {options}".rstrip())
    lines.append(f".temp {temp:g}")
    lines.append(f".param vdd={vdd:g}")
    lines.append(".include cells.spice")
    return "\n".join(lines) + "\n"


def cells_netlist(cells, root=ROOT):
    """The listed blocks' schematics, one after another."""
    parts = []
    for cell in cells:
        path = root / "circuit" / f"{cell}.spice"
        if not path.is_file():
            raise CrossedError(f"no schematic {path}")
        parts.append(f"* {cell}\n" + path.read_text())
    return "\n".join(parts)


def expand(text, cells, root=ROOT, depth=0):
    """Deck text with the project's own includes written in place and $ROOT resolved.

    An include of a listed block is dropped, because cells.spice already holds it.
    """
    if depth > 8:
        raise CrossedError("includes nested more than eight deep")
    listed = {(root / "circuit" / f"{cell}.spice").resolve() for cell in cells}
    lines = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            path = (root / match.group(1)).resolve()
            if path in listed:
                continue
            if not path.is_file():
                raise CrossedError(f"included file {match.group(1)} is missing")
            body = [entry for entry in path.read_text().splitlines()
                    if entry.strip().lower() != ".end"]
            lines.append(expand("\n".join(body), cells, root, depth + 1))
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def deck_body(deck_path, cells, root=ROOT):
    """A bench deck without its title line, ready to follow the header."""
    text = Path(deck_path).read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    return expand(body, cells, root) + "\n"


def parse_figures(text, expected):
    """Figures printed as name = number, and the failures found in the text.

    Every expected name must appear with a finite number. A line that names an
    expected figure with anything else is garbled, and an error line is a failure.
    """
    figures, failures = {}, []
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            failures.append(f"error line: {line.strip()}")
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            if name in expected:
                failures.append(f"garbled figure: {line.strip()}")
            continue
        if not math.isfinite(number):
            failures.append(f"figure {name} is not finite: {value}")
            continue
        figures[name] = number
    for name in expected:
        if name not in figures:
            failures.append(f"missing figure {name}")
    return figures, failures


def bench_plan(config, bench):
    """Deck, post command, cells and time limit of a bench."""
    if bench in EXTRA_BENCHES:
        entry = EXTRA_BENCHES[bench]
        return entry["deck"], None, entry["cells"], entry["minutes"]
    for entry in config["bench"]:
        if entry["name"] == bench:
            if "deck" not in entry:
                raise CrossedError(f"bench {bench} has no deck")
            cells = entry.get("cell") or config["library"].get("cells", [])
            if isinstance(cells, str):
                cells = [cells]
            return entry["deck"], entry.get("post"), cells, entry.get("minutes", 30)
    raise CrossedError(f"bench {bench} is not in the configuration")


def expected_figures(bench, rows):
    names = list(SHOWN.get(bench, []))
    for figure in rows:
        owner, name = figure.split(".", 1)
        if owner == bench and name not in names:
            names.append(name)
    return names


def crossing_options(config):
    """The configuration's simulator options without device bypass.

    With bypass, gmin stepping ends in a false operating point at several crossings. These
    runs are outside CI, so they take the 40 % more time of a run without it.
    """
    options = config.get("spice", {}).get("options", "")
    return " ".join(option for option in options.split()
                    if not option.lower().startswith("bypass="))


def run_bench(config, rows, crossing, corner, bench):
    """Write the deck of one bench at one crossing, simulate it and read its figures."""
    result = Result(crossing, bench)
    process, vdd, temp, passives = corner
    folder = OUTPUT / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    if any(char.isupper() for char in str(folder)):
        result.failures.append(f"{folder} holds capitals, which ngspice lowercases in d_cosim paths")
        return result
    try:
        deck, post, cells, minutes = bench_plan(config, bench)
        header = model_header(process, vdd, temp, passives, crossing_options(config))
        (folder / "cells.spice").write_text(cells_netlist(cells))
        (folder / "run.sp").write_text(header + deck_body(ROOT / deck, cells))
        (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    except (CrossedError, OSError) as error:
        result.failures.append(f"deck not written: {error}")
        return result

    # Simulate, one whole-circuit run at a time
    slot = WHOLE_CIRCUIT_SLOT if bench in WHOLE_CIRCUIT else None
    if slot:
        slot.acquire()
    print(f"{crossing} {bench}: ngspice started", flush=True)
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=120 * minutes,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=str(folder))).returncode
    except subprocess.TimeoutExpired:
        result.failures.append(f"ngspice ran over {2 * minutes} minutes")
        return result
    finally:
        if slot:
            slot.release()
    if status != 0:
        result.failures.append(f"ngspice exited with {status}")
    text = log.read_text(errors="replace")
    if HARD_START.search(text):
        result.notes.append("operating point reached only after dynamic gmin stepping failed")

    # Read what the post script prints
    if post and status == 0:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing,
                           SIGNOFF_PROCESS=process, SIGNOFF_VDD=f"{vdd:g}",
                           SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED="1")
        done = subprocess.run(post.split(), cwd=ROOT, env=environment, capture_output=True,
                              text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            last = (done.stderr.strip().splitlines() or ["no output"])[-1]
            result.failures.append(f"post script exited with {done.returncode}: {last}")
        text += "\n" + done.stdout

    figures, failures = parse_figures(text, expected_figures(bench, rows))
    result.figures = figures
    result.failures += failures
    state = "failed" if result.failures else "done"
    print(f"{crossing} {bench}: {state}", flush=True)
    return result


def table(results, rows, crossings):
    """One line for each bench figure, a column for each crossing and the row's limit."""
    lines = []
    header = ["figure"] + crossings + ["limit"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    misses = 0
    for bench in dict.fromkeys(result.bench for result in results):
        for name in expected_figures(bench, rows):
            figure = f"{bench}.{name}"
            cells = []
            for crossing in crossings:
                found = [result for result in results
                         if result.bench == bench and result.crossing == crossing]
                if not found:
                    cells.append("not run")
                    continue
                value = found[0].figures.get(name)
                if value is None:
                    cells.append("FAILED")
                    continue
                text = f"{value:.4g}"
                missed = [row for row in rows.get(figure, []) if not row.met(value)]
                if missed:
                    text += " MISS"
                    misses += 1
                cells.append(text)
            limit = "; ".join(row.limit_text() for row in rows.get(figure, [])) or "no row"
            lines.append("| " + " | ".join([figure] + cells + [limit]) + " |")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", nargs="+", help="crossings to run (default: all)")
    parser.add_argument("--benches", nargs="+", help="benches to run (default: all)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    config = load_config()
    rows = rows_by_figure(config)
    corners = dict(CROSSINGS)
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        corners.setdefault(corner["name"], (corner["process"], corner["vdd"], corner["temp"], passives))
    crossings = args.crossings or list(CROSSINGS)
    benches = args.benches or BENCHES
    for name in crossings:
        if name not in corners:
            parser.error(f"unknown crossing {name}")
    for name in benches:
        if name not in BENCHES:
            parser.error(f"unknown bench {name}")

    # Queue every crossing of a bench before the next bench
    jobs = [(crossing, bench) for bench in benches for crossing in crossings]
    print(f"crossed corners: {len(jobs)} runs, {args.jobs} at a time, in {OUTPUT}", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, JOBS))) as pool:
        futures = [pool.submit(run_bench, config, rows, crossing, corners[crossing], bench)
                   for crossing, bench in jobs]
        results = [future.result() for future in futures]

    text, misses = table(results, rows, crossings)
    failed = [result for result in results if result.failures]
    report = [text, ""]
    for result in results:
        for note in result.notes:
            report.append(f"note {result.crossing} {result.bench}: {note}")
    for result in failed:
        for failure in result.failures:
            report.append(f"FAILED {result.crossing} {result.bench}: {failure}")
    report.append(f"{len(results)} runs, {len(failed)} failed, {misses} figures outside a row's limit")
    print("\n".join(report), flush=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "table.md").write_text("\n".join(report) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
