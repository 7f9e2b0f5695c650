"""Input-referred noise bench."""

import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.constants import zero_Celsius

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugarcap.model import FS, combine_noise, ktc_noise
from sugarcap.noise import (BAND, NoiseError, capacitor_at, device_densities, group_powers,
                            input_rms, read_figures, read_spectra, subcircuits, switches_at)

# Frequency of the mid-band gains, the tone of the delay bench
MID_BAND = 46.875e6

# Sweep, 20 points a decade from 1 Hz
SWEEP = "dec 20 1 250meg"

# Two decks at once, each on one thread
PARALLEL = 2

# Large enough that the held nodes float at every swept frequency
ANCHOR_HENRY = "1e15"

PARENTS = ["circuit/storage_array.spice"]
PATHS = 8
CELLS = 16


def say(text):
    print(f"noise: {text}", flush=True)


@dataclass
class Phase:
    """Control levels of one phase of path 0, cell 0 and their neighbours."""

    name: str
    tracking: int
    enabled: list
    write_row: int
    read_row: int
    reading: int
    input_ac: float
    probes: dict = field(default_factory=dict)
    inject: bool = False
    anchors: list = field(default_factory=list)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, *(ROOT / name for name in PARENTS)):
        if not path.is_file():
            raise NoiseError(f"{path}: no such file")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Check that the header runs the decks at the bench temperature
    temps = [line.split()[1] for line in header.read_text().splitlines()
             if line.lower().startswith(".temp")]
    if len(temps) != 1 or float(temps[0]) != temp:
        raise NoiseError(f"the header sets .temp {temps}, not {temp:g}")
    return folder, header, netlist, vdd, temp


def bank_layout(cells):
    """Name pattern of a path's inner nodes, path 0's sampling switches and hold capacitor.

    The schematic bank keeps its paths as subcircuits (xsb.xpath0.cp), while the
    extracted bank is flat with the path in the net name (xsb.xpath0_cp).
    """
    bank = cells.get("sampler_bank")
    if bank is None:
        raise NoiseError("the netlist has no sampler_bank")
    if any(name == "xpath0" for name, *_ in bank):
        path = cells["sampler_path"]
        switches = [f"xsb.xpath0.{name}" for node in ("cp", "cn") for name in switches_at(path, node)]
        return "xsb.xpath{path}.{node}", switches, capacitor_at(path, "cp")
    switches = [f"xsb.{name}" for node in ("xpath0_cp", "xpath0_cn")
                for name in switches_at(bank, node)]
    return "xsb.xpath{path}_{node}", switches, capacitor_at(bank, "xpath0_cp")


def controls(phase, vdd):
    """DC sources that hold every clock, enable, row and trim line of the phase."""
    lines = []

    def level(net, high):
        lines.append(f"v{net.lower()} {net} 0 {vdd if high else 0}")

    for path in range(PATHS):
        level(f"P{path}", path == phase.tracking)
        level(f"P{path}B", path != phase.tracking)
        level(f"EN{path}", path in phase.enabled)
        level(f"EN{path}B", path not in phase.enabled)
        level(f"T{path}", path == phase.reading)
        level(f"T{path}B", path != phase.reading)
        for bit in range(7):
            level(f"TRIM{path}_{bit}", False)
    for net in ("CKA", "CKB"):
        level(net, False)
        level(f"{net}B", True)
    for row in range(CELLS):
        level(f"W{row}", row == phase.write_row)
        level(f"WB{row}", row != phase.write_row)
        level(f"R{row}", row == phase.read_row)
        level(f"RB{row}", row != phase.read_row)
    return lines


def deck(phase, header, netlist, vdd, capacitors, bank_node):
    bank_ports = " ".join(
        [f"P{k}" for k in range(PATHS)] + [f"P{k}B" for k in range(PATHS)]
        + [f"EN{k}" for k in range(PATHS)] + [f"EN{k}B" for k in range(PATHS)]
        + ["CKA CKAB CKB CKBB"]
        + [f"TRIM{k}_{b}" for k in range(PATHS) for b in range(7)]
        + ["NBT VCAS"] + [f"WP{k}" for k in range(PATHS)] + [f"WN{k}" for k in range(PATHS)])
    rows = " ".join([f"W{r}" for r in range(CELLS)] + [f"WB{r}" for r in range(CELLS)]
                    + [f"R{r}" for r in range(CELLS)] + [f"RB{r}" for r in range(CELLS)])
    out_p, out_n = phase.probes["out"]
    in_p, in_n = phase.probes["in"]
    sampler_w, sampler_l = capacitors["sampler"]
    storage_w, storage_l = capacitors["storage"]
    text = [
        f"Noise of the {phase.name} phase",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / name}"' for name in PARENTS),
        "",
        "* Supply and bias the blocks",
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "iref VDD IREF dc 10u",
        f"vrst RSTN 0 {vdd}",
        "xbias VDD VSS IREF VG NBF VGO NBT VCAS bias",
        "",
        "* Drive the input from 50 Ohm a side",
        "* The source resistors are noiseless, so the figure holds the line's own noise alone.",
        f"vin src 0 dc 0 ac {phase.input_ac}",
        "esp srcp 0 src 0 0.5",
        "esn srcn 0 src 0 -0.5",
        "rsp srcp INP 50 noisy=0",
        "rsn srcn INN 50 noisy=0",
        "xin INP INN FP FN VG NBF RSTN VDD VSS input_buffer",
        "",
        "* Sample, write, read and amplify",
        f"xsb VDD VSS FP FN {bank_ports} sampler_bank",
        f"xarr0 WP0 WN0 RDP0 RDN0 {rows} VDD VSS storage_array",
        "xrlp0 RDP0 VDD VSS read_bus_load",
        "xrln0 RDN0 VDD VSS read_bus_load",
        "xrec " + " ".join([f"RDP{k}" for k in range(PATHS)] + [f"RDN{k}" for k in range(PATHS)]
                           + [f"T{k}" for k in range(PATHS)] + [f"T{k}B" for k in range(PATHS)])
        + " SUMP SUMN VDD VSS recombiner",
        "xout SUMN SUMP OUTP OUTN VGO RSTN VDD VSS output_amp",
        "",
        "* Load the output with the next stage, 1 pF a side",
        "xclp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "xcln OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "",
        "* Wire estimates of the top level",
        "cwfp FP VSS 100f",
        "cwfn FN VSS 100f",
        "",
        "* Hold the control lines",
        *controls(phase, vdd),
        "",
        "* Size the hold capacitors at this corner",
        f"vcs caps 0 dc 0 ac 1",
        f"xcs caps 0 sky130_fd_pr__cap_mim_m3_1 W={sampler_w} L={sampler_l}",
        f"vcw capw 0 dc 0 ac 1",
        f"xcw capw 0 sky130_fd_pr__cap_mim_m3_1 W={storage_w} L={storage_l}",
    ]
    # Anchor the held nodes and the read buses of the paths without an array
    # Each inductor gives its node a DC level and is open at every swept frequency. Only
    # path 0 has its storage array, because the others reach its noise through off switches.
    anchors = [*phase.anchors, *((f"RD{side}{k}", f"RD{side}0") for k in range(1, PATHS)
                                 for side in "PN")]

    # Anchor the trim code latches, which hold through the frame
    # A transparent latch would pass the kit's flicker noise of its pass gate at zero
    # current onto the sign switch gates, far above what a held node carries.
    anchors += [(bank_node.format(path=k, node=f"q{bit}"), f"TRIM{k}_{bit}")
                for k in range(PATHS) for bit in range(7)]
    text += ["", "* Anchor the held nodes, the other read buses and the code latches"]
    text += [f"lanchor{index} {held} {source} {ANCHOR_HENRY}"
             for index, (held, source) in enumerate(anchors)]
    noise_source = "vin"
    if phase.inject:
        text += ["", "* Inject a differential test current into the held input of the stage",
                 f"iinjp 0 {in_p} dc 0 ac 1", f"iinjn 0 {in_n} dc 0 ac -1"]
        noise_source = "iinjp"
    text += [
        "",
        "* Turn device bypass off",
        "* With bypass=1 from the configuration, the operating point of these decks comes out",
        "* false, with the output amplifier gate 1 V above VGO.",
        ".option bypass=0",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Find the operating point",
        "op",
        "let front_v = v(FP)",
        f"let held_v = v({in_p})",
        f"let stage_v = v({out_p})",
        "let amp_v = v(OUTP)",
        "let amp_gate_mv = 1000*(v(xout.gp) - v(VGO))",
        'echo "front_v = $&front_v"',
        'echo "held_v = $&held_v"',
        'echo "stage_v = $&stage_v"',
        'echo "amp_v = $&amp_v"',
        'echo "amp_gate_mv = $&amp_gate_mv"',
        "",
        "* Measure the mid-band gain and the hold capacitors",
        f"ac lin 1 {MID_BAND} {MID_BAND}",
        f"let gain = abs((v({out_p}) - v({out_n}))/(v({in_p}) - v({in_n})))",
        f"let sampler_f = abs(i(vcs))/(2*pi*{MID_BAND})",
        f"let storage_f = abs(i(vcw))/(2*pi*{MID_BAND})",
        'echo "gain = $&gain"',
        'echo "sampler_f = $&sampler_f"',
        'echo "storage_f = $&storage_f"',
        "",
        "* Sweep the output noise of every device",
        f"noise v({out_p}, {out_n}) {noise_source} {SWEEP} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata spectra.txt all",
        'echo "noise_done = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def phases(sampler_p, sampler_n):
    cell_p, cell_n = "xarr0.xcell0.sp", "xarr0.xcell0.sn"
    others = list(range(1, PATHS))
    return [
        # Path 0 tracks while the other paths write and path 1 is read
        # The bus of path 0 floats while its buffer is off, so it is anchored to path 1's.
        Phase("track", tracking=0, enabled=others, write_row=1, read_row=2, reading=1,
              input_ac=1, probes={"in": ("srcp", "srcn"), "out": (sampler_p, sampler_n)},
              anchors=[("WP0", "WP1"), ("WN0", "WN1")]),
        # Path 0 holds and writes cell 0 while path 1 tracks
        # Path 1's bus floats in turn and is anchored to path 2's.
        Phase("write", tracking=1, enabled=[0, *others[1:]], write_row=0, read_row=2,
              reading=1, input_ac=0, inject=True,
              probes={"in": (sampler_p, sampler_n), "out": (cell_p, cell_n)},
              anchors=[(sampler_p, "FP"), (sampler_n, "FN"), ("WP1", "WP2"), ("WN1", "WN2")]),
        # Cell 0 of path 0 is read onto the sum nodes and the output amplifier
        Phase("read", tracking=1, enabled=[0, *others[1:]], write_row=1, read_row=0,
              reading=0, input_ac=0, inject=True,
              probes={"in": (cell_p, cell_n), "out": ("OUTP", "OUTN")},
              anchors=[(sampler_p, "FP"), (sampler_n, "FN"), ("WP1", "WP2"), ("WN1", "WN2"),
                       (cell_p, "WP0"), (cell_n, "WN0")]),
    ]


def run_decks(folder, texts):
    """Run the decks, at most PARALLEL at once, and fail on any error."""
    pending = list(texts.items())
    running = {}
    failures = []
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, text = pending.pop(0)
            run = folder / name
            run.mkdir(parents=True, exist_ok=True)
            (run / "deck.sp").write_text(text)
            (run / "spectra.txt").unlink(missing_ok=True)
            log = open(run / "ngspice.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            running[name] = (process, log, time.monotonic())
            say(f"{name} deck started")
        time.sleep(1)
        for name, (process, log, start) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            seconds = time.monotonic() - start
            text = (folder / name / "ngspice.log").read_text(errors="replace")
            bad = [line for line in text.splitlines()
                   if line.lower().lstrip().startswith(("error", "fatal"))
                   or "simulation(s) aborted" in line.lower()
                   or "timestep too small" in line.lower()]
            if process.returncode != 0 or bad or "noise_done = 1" not in text:
                failures.append(f"{name} (exit {process.returncode}): "
                                + ("; ".join(bad[:3]) or "no noise sweep"))
                say(f"{name} deck failed after {seconds:.0f} s")
            else:
                say(f"{name} deck finished in {seconds:.0f} s")
    if failures:
        raise NoiseError("simulation failed: " + " | ".join(failures))


def check_levels(name, figures, vdd, held):
    """Fail on a false operating point.

    The signal nodes must sit away from the rails, the output amplifier's drains
    below VDD and its gates at VGO, since no DC current flows in the gate resistors.
    """
    for key in ("front_v", "held_v", "stage_v") if held else ("front_v", "stage_v"):
        if not 0.15 < figures[key] < vdd - 0.15:
            raise NoiseError(f"{name}: {key} is {figures[key]:.3f} V, near a rail")
    if not 0.5 < figures["amp_v"] < vdd - 0.1:
        raise NoiseError(f"{name}: the output amplifier drain is at {figures['amp_v']:.3f} V")
    if abs(figures["amp_gate_mv"]) > 10:
        raise NoiseError(f"{name}: the output amplifier gate is {figures['amp_gate_mv']:.1f} mV "
                         "from VGO")


def main():
    folder, header, netlist, vdd, temp = environment()
    say(f"{temp:g} C, {vdd:g} V, netlist {netlist}")

    # Find the sampling switches and the hold capacitors
    cells = subcircuits(netlist.read_text())
    bank_node, sampler_switches, sampler_capacitor = bank_layout(cells)
    sampler_p = bank_node.format(path=0, node="cp")
    sampler_n = bank_node.format(path=0, node="cn")
    if "storage_cell" not in cells:
        raise NoiseError("the netlist has no storage_cell")
    write_switches = [f"xarr0.xcell0.{name}" for node in ("sp", "sn")
                      for name in switches_at(cells["storage_cell"], node)]
    if len(sampler_switches) != 4 or len(write_switches) != 4:
        raise NoiseError(f"found {len(sampler_switches)} sampler and {len(write_switches)} "
                         "write switch transistors, not 4 and 4")
    capacitors = {"sampler": sampler_capacitor,
                  "storage": capacitor_at(cells["storage_cell"], "sp")}
    say(f"hold capacitors in the netlist: sampler W, L = {capacitors['sampler']} um, "
        f"storage cell {capacitors['storage']} um")

    # Simulate the three phases
    plan = phases(sampler_p, sampler_n)
    run_decks(folder, {phase.name: deck(phase, header, netlist, vdd, capacitors, bank_node)
                       for phase in plan})

    # Read the gains and spectra
    results = {}
    for phase in plan:
        text = (folder / phase.name / "ngspice.log").read_text(errors="replace")
        figures = read_figures(text, ["front_v", "held_v", "stage_v", "amp_v", "amp_gate_mv", "gain",
                                      "sampler_f", "storage_f"])
        check_levels(phase.name, figures, vdd, phase.inject)
        if not figures["gain"] > 0:
            raise NoiseError(f"{phase.name}: no mid-band gain")
        powers = device_densities(read_spectra(folder / phase.name / "spectra.txt"))
        results[phase.name] = (figures, powers)
        say(f"{phase.name}: gain {figures['gain']:.4f} at {MID_BAND / 1e6:g} MHz, "
            f"{len(powers)} noisy devices")

    gains = {name: results[name][0]["gain"] for name in results}
    front = gains["track"]
    write = front * gains["write"]
    line = write * gains["read"]
    say(f"gain from the input to the output {line:.4f}, "
        f"{line * float(np.sinc(MID_BAND / FS)):.4f} with the hold sinc")

    # Group the device noise of each phase
    freq = read_spectra(folder / "track" / "spectra.txt")["frequency"]
    stages = [
        ("track", {"input bias resistors": ["xin.xrp", "xin.xrn"]}, "stage 1",
         sampler_switches, front, False),
        ("write", {}, "stage 2", write_switches, write, False),
        ("read", {"output amplifier and gate resistors": ["xout."]}, "read and stage 3",
         [], line, True),
    ]
    contributions = {}
    for name, groups, rest, excluded, gain, held in stages:
        powers = group_powers(results[name][1], groups, rest, excluded)
        sweep = read_spectra(folder / name / "spectra.txt")["frequency"]
        if not np.array_equal(sweep, freq):
            raise NoiseError(f"{name}: the sweep differs from the track phase's")
        for group, power in powers.items():
            contributions[group] = input_rms(freq, power, gain, held)
            if not contributions[group] > 0:
                raise NoiseError(f"{name}: {group} makes no noise")

    # Check that the poly bias resistors are noisy in .noise
    say(f"poly bias resistors (res_high_po) checked: "
        f"{contributions['input bias resistors'] * 1e6:.1f} uV rms, not silent")

    # Add the kT/C of the two sampling stages
    kelvin = temp + zero_Celsius
    capacitance = {key: results["track"][0][f"{key}_f"] for key in ("sampler", "storage")}
    say(f"hold capacitors at this corner: sampler {capacitance['sampler'] * 1e15:.1f} fF, "
        f"storage cell {capacitance['storage'] * 1e15:.1f} fF")
    contributions["kT/C stage 1"] = ktc_noise([capacitance["sampler"]], kelvin, [front])
    contributions["kT/C stage 2"] = ktc_noise([capacitance["storage"]], kelvin, [write])

    # Report the contributions and the total
    for group, value in contributions.items():
        say(f"{group}: {value * 1e6:.1f} uV rms")
    total = combine_noise(contributions) * 1e6
    if not np.isfinite(total):
        raise NoiseError("the total noise is not finite")
    say(f"DC to {BAND / 1e6:g} MHz at {temp:g} C, referred through the mid-band gains; an "
        "estimate from .noise and kT/C, since ngspice has no periodic noise analysis")
    print(f"input_noise_uv = {total:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, OSError, KeyError, ValueError) as error:
        say(f"error: {error}")
        sys.exit(1)
