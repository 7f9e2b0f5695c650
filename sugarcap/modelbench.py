"""Block runs of the model bench."""

import re
import subprocess
import time
from pathlib import Path

import numpy as np

from .model import FLATNESS_LOW, FRAME
from .spicerun import RunError, log_errors

PATHS = 8
CODES = 16

# Track window of path 0 and the input step inside it, as in operation (1.25 ns)
TRACK_START = 0.1e-9
TRACK_WINDOW = 1.25e-9
STEP_TIME = 0.6e-9
STEP_SWING = 25e-3

# Held step read at three equal spacings after the input step. The ratio of the two
# differences gives the time constant whatever the gain of the follower.
TAU_DELAYS = (0.2e-9, 0.4e-9, 0.6e-9)

# Edge noise sweep, from the rate of a 128-sample record to far above the drivers' bandwidth
NOISE_LOW = 3.125e6
NOISE_HIGH = 100e9

# Share of the band's noise power allowed in its top half decade
NOISE_TAIL = 0.01

# Hold leakage: write for 4 ns, then hold for 16 frames from one frame after the write
LEAK_TEMP = 85
WRITE_END = 4e-9
HOLD_START = FRAME
HOLD_END = HOLD_START + CODES * FRAME

# Held level a side, the 100 mV peak differential input with a gain near one to the cell
HELD_PEAK = 0.05

# AC sweep of the output amplifier
AC_SWEEP = "dec 40 1meg 20g"

# Wire estimates of the clock generator's phase lines and the top level's input run
PHASE_WIRE = "30f"
INPUT_WIRE = "100f"


class ModelBenchError(RunError):
    """A block run of the model bench that cannot give its figure."""


def bank_nodes(netlist_text):
    """Names of path 0's hold nodes under xsb, for the schematic or the flat extracted bank."""
    text = netlist_text.lower()
    if re.search(r"^\.subckt\s+sampler_path\b", text, re.M) and re.search(
            r"^x\w*path0\s", text, re.M):
        return "xsb.xpath0.cp", "xsb.xpath0.cn"
    if re.search(r"\bxpath0_cp\b", text) and re.search(r"\bxpath0_cn\b", text):
        return "xsb.xpath0_cp", "xsb.xpath0_cn"
    raise ModelBenchError("the netlist has no hold nodes of path 0 in its sampler bank")


def bank_ports(paths=PATHS):
    """Port nets of sampler_bank after VDD, VSS, INP and INN, as the top level names them."""
    nets = [f"P{k}" for k in range(paths)] + [f"P{k}B" for k in range(paths)]
    nets += [f"EN{k}" for k in range(paths)] + [f"EN{k}B" for k in range(paths)]
    nets += ["CKA", "CKAB", "CKB", "CKBB"]
    nets += [f"TRIM{k}_{bit}" for k in range(paths) for bit in range(7)]
    nets += ["NBT", "VCAS"] + [f"WP{k}" for k in range(paths)] + [f"WN{k}" for k in range(paths)]
    return nets


def continued(words, width=12):
    """Words of one netlist line broken into continuation lines."""
    lines = [" ".join(words[:width])]
    lines += ["+ " + " ".join(words[start:start + width]) for start in range(width, len(words), width)]
    return lines


def array_rows(cells=CODES):
    """Row nets of storage_array, in its port order."""
    return ([f"W{row}" for row in range(cells)] + [f"WB{row}" for row in range(cells)]
            + [f"R{row}" for row in range(cells)] + [f"RB{row}" for row in range(cells)])


def row_lines(vdd, read_row=None, cells=CODES):
    """DC sources that keep every write switch off and read one row, or none."""
    lines = []
    for row in range(cells):
        read = row == read_row
        lines += [f"vw{row} W{row} 0 0", f"vwb{row} WB{row} 0 {vdd}",
                  f"vr{row} R{row} 0 {vdd if read else 0}", f"vrb{row} RB{row} 0 {0 if read else vdd}"]
    return lines


def head(title, header, netlist, parents=()):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in parents]
    return lines


def supplied(vdd):
    """Supply, host reference, reset released and the bias block."""
    return [
        "",
        "* Supply and bias the blocks, reset released",
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "iref VDD IREF dc 10u",
        f"vrst RSTN 0 {vdd}",
        "xbias VDD VSS IREF VG NBF VGO NBT VCAS bias",
    ]


def phase_gates(vdd):
    """Path 0's phase gates of the clock generator, the token held on the NAND."""
    return [
        f"vq q0 0 {vdd}",
        "xpg q0 ck P0B VDD VSS cg_nandx",
        "xpd P0B P0 VDD VSS cg_drv",
        f"cwp P0 VSS {PHASE_WIRE}",
        f"cwpb P0B VSS {PHASE_WIRE}",
    ]


def threshold_deck(header, netlist, vdd):
    """DC sweep of the clock input of path 0's phase gates, for the level that puts P0 at mid-supply.

    Only gates hang on the phase lines, so the level needs no load.
    """
    lines = head("Model bench, threshold of the phase driver", header, netlist)
    lines += [
        "",
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vck ck 0 0",
        *phase_gates(vdd),
        "",
        ".control",
        "set num_threads=1",
        f"dc vck 0 {vdd} 0.1m",
        f"meas dc threshold find v(ck) when v(P0)={vdd / 2:g} rise=1",
        'echo "figure threshold = $&threshold"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_deck(header, netlist, vdd, hold_nodes, threshold):
    """Track step of path 0 through the input buffer, the edge of its phase and the edge noise.

    The phase gates of the clock generator run path 0's track window into the
    bank. The edge noise is taken with the clock input held at threshold, the level
    that puts the phase at mid-supply.
    """
    hold_p, hold_n = hold_nodes
    half = vdd / 2
    fall = TRACK_START + TRACK_WINDOW
    lines = head("Model bench, sampler track and phase edge", header, netlist)
    lines += [
        *supplied(vdd),
        "",
        "* Step the input by 100 mV differential from 50 Ohm a side",
        f"vsp srcp 0 pulse({0.9 - STEP_SWING:g} {0.9 + STEP_SWING:g} {STEP_TIME:g} 50p 50p 10n 20n)",
        f"vsn srcn 0 pulse({0.9 + STEP_SWING:g} {0.9 - STEP_SWING:g} {STEP_TIME:g} 50p 50p 10n 20n)",
        "rsp srcp INP 50",
        "rsn srcn INN 50",
        "xin INP INN FP FN VG NBF RSTN VDD VSS input_buffer",
        f"cwfp FP VSS {INPUT_WIRE}",
        f"cwfn FN VSS {INPUT_WIRE}",
        "",
        "* Run path 0's track window through its phase gates",
        f"vck ck 0 dc 0 ac 1 pulse(0 {vdd} {TRACK_START:g} 50p 50p {TRACK_WINDOW - 50e-12:g} 20n)",
        *phase_gates(vdd),
        "",
        "* Hold the other paths, buffers of paths 1 to 7 on, code latches open on zero codes",
    ]
    for path in range(1, PATHS):
        lines += [f"vp{path} P{path} 0 0", f"vpb{path} P{path}B 0 {vdd}"]
    for path in range(PATHS):
        on = path != 0
        lines += [f"ven{path} EN{path} 0 {vdd if on else 0}",
                  f"venb{path} EN{path}B 0 {0 if on else vdd}"]
    lines += [f"vcka CKA 0 {vdd}", "vckab CKAB 0 0", f"vckb CKB 0 {vdd}", "vckbb CKBB 0 0",
              "vtrim TRIM 0 0"]
    ports = [net if not net.startswith("TRIM") else "TRIM" for net in bank_ports()]
    lines += ["", *continued(["xsb", "VDD", "VSS", "FP", "FN", *ports, "sampler_bank"])]
    times = [STEP_TIME + delay for delay in TAU_DELAYS]
    lines += [
        "",
        ".option bypass=0",
        "",
        ".control",
        "set num_threads=1",
        f"save v(srcp) v(srcn) v(FP) v(FN) v(P0) v(P0B) v({hold_p}) v({hold_n})",
        f"tran 10p {fall + 0.6e-9:g}",
        "",
        "* Read the held step at three equal spacings",
        f"let hold = v({hold_p}) - v({hold_n})",
        *(f"meas tran hold_{index} find hold at={time:g}" for index, time in enumerate(times)),
        *(f'echo "figure hold_{index} = $&hold_{index}"' for index in range(len(times))),
        f"meas tran front_v find v(FP) at={STEP_TIME:g}",
        'echo "figure front_v = $&front_v"',
        "",
        "* Take the slew of the falling phase edge, which ends tracking",
        "let slope = deriv(v(P0))",
        f"meas tran edge_slew find slope when v(P0)={half:g} fall=1",
        'echo "figure edge_slew = $&edge_slew"',
        "",
        "* Sweep the edge noise with the phase held at mid-supply",
        "* The deck keeps the default solver, because KLU breaks .noise. The save list goes",
        "* first, since .noise writes no data while one is set.",
        "delete all",
        f"alter vck dc = {threshold:.9g}",
        "op",
        "let phase_v = v(P0)",
        'echo "figure phase_v = $&phase_v"',
        f"noise v(P0) vck dec 40 {NOISE_LOW:g} {NOISE_HIGH:g}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata spectrum.txt onoise_spectrum",
        'echo "figure noise_done = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def output_deck(header, netlist, parents, vdd):
    """AC of the output amplifier from the sum nodes, with cell 0 of path 0 read through the recombiner.

    The held nodes of the cell follow the level of path 1's self-biased read bus
    load, a copy of the read inverter, with the test signal on top.
    """
    read = " ".join([f"RDP{k}" for k in range(PATHS)] + [f"RDN{k}" for k in range(PATHS)])
    taps = " ".join([f"T{k}" for k in range(PATHS)] + [f"T{k}B" for k in range(PATHS)])
    lines = head("Model bench, output amplifier", header, netlist, parents)
    lines += [
        *supplied(vdd),
        "",
        "* Load every read bus",
        f"xrl VDD VSS {read} read_load",
        "",
        "* Hold cell 0 at the read level with the test signal, every write switch off",
        "vhp xarr.xcell0.sp RDP1 dc 0 ac 0.5",
        "vhn xarr.xcell0.sn RDN1 dc 0 ac -0.5",
        *row_lines(vdd, read_row=0),
        *continued(["xarr", "WP0", "WN0", "RDP0", "RDN0", *array_rows(), "VDD", "VSS",
                    "storage_array"]),
        "",
        "* Take path 0 onto the sum nodes",
    ]
    for path in range(PATHS):
        on = path == 0
        lines += [f"vt{path} T{path} 0 {vdd if on else 0}", f"vtb{path} T{path}B 0 {0 if on else vdd}"]
    lines += [
        f"xrec {read} {taps} SUMP SUMN VDD VSS recombiner",
        "xout SUMN SUMP OUTP OUTN VGO RSTN VDD VSS output_amp",
        "",
        "* Load the output with the next stage, 1 pF a side",
        "xclp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "xcln OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22",
        "",
        ".option bypass=0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let read_v = v(RDP0)",
        "let sum_v = v(SUMP)",
        "let amp_v = v(OUTP)",
        "let amp_gate_mv = 1000*(v(xout.gp) - v(VGO))",
        'echo "figure read_v = $&read_v"',
        'echo "figure sum_v = $&sum_v"',
        'echo "figure amp_v = $&amp_v"',
        'echo "figure amp_gate_mv = $&amp_gate_mv"',
        f"ac {AC_SWEEP}",
        "let amp_gain = mag((v(OUTP) - v(OUTN))/(v(SUMN) - v(SUMP)))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata gains.txt amp_gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leak_deck(header, netlist, vdd, capacitor):
    """Leak currents of cell 0's held nodes at Vm plus and minus the peak over 16 frames at LEAK_TEMP.

    Sources from ground hold the two nodes at their levels, set from the operating
    point of the Vm copy, so that each source's current is the leak of its node.
    The write switches open with real edges after the write, the write buses
    return to Vm, the mean of the samples that they carry while the cell holds,
    and the read inverter stays off with its drains on a read bus that its
    self-biased load holds.
    """
    width, length = capacitor
    edge = 50e-12
    lines = head("Model bench, hold leakage of a storage cell", header, netlist)
    lines += [
        "",
        "* Supply the cell, and take Vm from a copy of the read inverter that nothing loads",
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "xvm vm VDD VSS read_bus_load",
        "xvw vmw VDD VSS read_bus_load",
        "",
        "* Hold the cell at Vm plus and minus the peak, levels set below",
        "vhp xcell.sp 0 0",
        "vhn xcell.sn 0 0",
        "",
        "* Drive the write buses from a second copy, plus and minus the peak until the write ends",
        f"vwp WP vmw pwl(0 {HELD_PEAK:g} {WRITE_END + 1e-9:g} {HELD_PEAK:g} {WRITE_END + 2e-9:g} 0)",
        f"vwn WN vmw pwl(0 {-HELD_PEAK:g} {WRITE_END + 1e-9:g} {-HELD_PEAK:g} {WRITE_END + 2e-9:g} 0)",
        "",
        "* Write, then open the write switches with real edges and keep the read inverter off",
        f"vw W 0 pwl(0 {vdd} {WRITE_END:g} {vdd} {WRITE_END + edge:g} 0)",
        f"vwb WB 0 pwl(0 0 {WRITE_END:g} 0 {WRITE_END + edge:g} {vdd})",
        "vr R 0 0",
        f"vrb RB 0 {vdd}",
        "xcell WP WN RDP RDN W WB R RB VDD VSS storage_cell",
        "",
        "* Hold the read buses with their loads",
        "xlp RDP VDD VSS read_bus_load",
        "xln RDN VDD VSS read_bus_load",
        "",
        "* Size the hold capacitor at this corner",
        "vcw capw 0 dc 0 ac 1",
        f"xcw capw 0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}",
        "",
        "* Resolve femtoampere currents: no device bypass and tight tolerances",
        "* GMIN comes down too, because its default 1 pS across each junction alone would",
        "* leak 0.1 pA more at Vm plus the peak than at Vm minus it.",
        ".option bypass=0 reltol=1e-6 abstol=1e-16 gmin=1e-18",
        "",
        ".control",
        "set num_threads=1",
        f"option temp={LEAK_TEMP}",
        "op",
        "let vm_op = v(vm)",
        f"alter vhp dc = vm_op + {HELD_PEAK:g}",
        f"alter vhn dc = vm_op - {HELD_PEAK:g}",
        "save i(vhp) i(vhn) i(vcw) v(vm) v(RDP) v(WP)",
        f"tran 0.1n {HOLD_END:g} 0 1n",
        "",
        "* Average the current that leaves each held node",
        f"meas tran source_p avg i(vhp) from={HOLD_START:g} to={HOLD_END:g}",
        f"meas tran source_n avg i(vhn) from={HOLD_START:g} to={HOLD_END:g}",
        "let leak_p = -source_p",
        "let leak_n = -source_n",
        "let leak_difference = leak_p - leak_n",
        f"meas tran vm_v find v(vm) at={HOLD_START:g}",
        f"meas tran read_v find v(RDP) at={HOLD_START:g}",
        f"meas tran write_v find v(WP) at={HOLD_START:g}",
        'echo "figure leak_p = $&leak_p"',
        'echo "figure leak_n = $&leak_n"',
        'echo "figure leak_difference = $&leak_difference"',
        'echo "figure vm_v = $&vm_v"',
        'echo "figure read_v = $&read_v"',
        'echo "figure write_v = $&write_v"',
        "",
        "* Size the capacitor by its current at 21.875 MHz",
        f"ac lin 1 {FLATNESS_LOW:g} {FLATNESS_LOW:g}",
        f"let storage_f = abs(i(vcw))/(2*pi*{FLATNESS_LOW:g})",
        'echo "figure storage_f = $&storage_f"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_decks(folder, decks, say, parallel=2):
    """Run the decks, at most parallel at once, and return their logs by name.

    Stops every run at the first failure: a nonzero exit, a signal or an error line.
    """
    pending = list(decks.items())
    running = {}
    logs = {}
    try:
        while pending or running:
            while pending and len(running) < parallel:
                name, text = pending.pop(0)
                run = Path(folder) / name
                run.mkdir(parents=True, exist_ok=True)
                (run / "deck.sp").write_text(text)
                with open(run / "ngspice.log", "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log,
                                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                running[name] = (process, time.monotonic())
            time.sleep(0.2)
            for name, (process, start) in list(running.items()):
                code = process.poll()
                if code is None:
                    continue
                del running[name]
                path = Path(folder) / name / "ngspice.log"
                text = path.read_text(errors="replace")
                errors = log_errors(text)
                if code != 0 or errors:
                    first = errors[0] if errors else "no message"
                    raise ModelBenchError(f"{name} deck: ngspice exited with {code} ({first}); "
                                          f"see {path}")
                say(f"{name} deck finished in {time.monotonic() - start:.0f} s")
                logs[name] = text
    finally:
        for process, _ in running.values():
            process.kill()
            process.wait()
    return logs


def figures(text, names):
    """Values that a deck echoes once each as "figure name = number".

    The word keeps them apart from the lines that meas prints under the same names.
    """
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^figure {re.escape(name)} = (\S*)\s*$", text)
        if len(found) != 1:
            raise ModelBenchError(f"{name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelBenchError(f"{name} printed as {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise ModelBenchError(f"{name} is not finite")
    return values


def track_time_constant(held, spacing):
    """Time constant of a settling step from three samples at equal spacings.

    Successive differences of an exponential shrink by exp(-spacing / tau), whatever
    its gain and final value.
    """
    held = np.asarray(held, dtype=float)
    if held.shape != (3,) or not np.all(np.isfinite(held)) or not spacing > 0:
        raise ModelBenchError(f"need three finite held values and a positive spacing, got {held!r}")
    first, second = np.diff(held)
    if first == 0:
        raise ModelBenchError("the held value does not move after the step")
    ratio = second / first
    if not 0 < ratio < 1:
        raise ModelBenchError(f"the held step does not settle (ratio {ratio:.3g} of successive moves)")
    return float(-spacing / np.log(ratio))


def one_pole_bandwidth(tau):
    """Bandwidth in Hz of a single pole with time constant tau."""
    if not tau > 0:
        raise ModelBenchError(f"the time constant must be positive, got {tau!r}")
    return float(1 / (2 * np.pi * tau))


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelBenchError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelBenchError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ModelBenchError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise ModelBenchError(f"{path}: NaN or infinite values")
    columns = {}
    for name in names:
        if header.count(name.lower()) != 1:
            raise ModelBenchError(f"{path}: no single column {name}")
        columns[name] = rows[:, header.index(name.lower())]
    scale = columns[names[0]]
    if scale[0] <= 0 or np.any(np.diff(scale) <= 0):
        raise ModelBenchError(f"{path}: {names[0]} must be positive and rising")
    return columns


def bandwidth_3db(freq, gain, reference=FLATNESS_LOW):
    """Frequency above reference where the gain first falls 3 dB below its value there."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.shape != gain.shape or freq.size < 2 or np.any(gain <= 0):
        raise ModelBenchError("need one positive gain for each frequency")
    if not freq[0] <= reference < freq[-1]:
        raise ModelBenchError(f"the sweep does not hold {reference:.4g} Hz")
    logs = np.log10(freq)
    level = np.interp(np.log10(reference), logs, np.log10(gain)) - 3 / 20
    above = logs > np.log10(reference)
    below = np.nonzero(above & (np.log10(gain) < level))[0]
    if below.size == 0:
        raise ModelBenchError(f"the gain stays within 3 dB up to {freq[-1]:.4g} Hz")
    index = below[0]
    span = np.log10(gain[index - 1]) - np.log10(gain[index])
    share = (np.log10(gain[index - 1]) - level) / span
    return float(10 ** (logs[index - 1] + share * (logs[index] - logs[index - 1])))


def band_power(freq, density, low, high):
    """Integral of the square of an rms density over low to high, taking each step as a power law."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.shape != power.shape or freq.size < 2 or np.any(power <= 0):
        raise ModelBenchError("need one positive density for each frequency")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ModelBenchError("frequencies must be positive and rising")
    if not freq[0] <= low < high <= freq[-1]:
        raise ModelBenchError(f"the sweep from {freq[0]:.4g} to {freq[-1]:.4g} Hz does not hold "
                              f"{low:.4g} to {high:.4g} Hz")
    grid = np.unique(np.concatenate([[low], freq[(freq > low) & (freq < high)], [high]]))
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(power)))
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def edge_band(slew, vdd):
    """Lowest frequency of the edge noise that a passing edge collects.

    A driver output in transition integrates its noise current onto the load only
    for the edge time vdd / slew, which keeps the part of an integrator's spectrum
    above 1 / (2 pi^2 t).
    """
    if not (np.isfinite(slew) and slew != 0 and vdd > 0):
        raise ModelBenchError(f"the edge slew is {slew!r} V/s")
    return float(abs(slew) / (2 * np.pi**2 * vdd))


def edge_jitter(freq, density, slew, vdd, tail=NOISE_TAIL):
    """Rms jitter of an edge from the noise density at its threshold and its slew.

    The band runs from edge_band to the top of the sweep. Fails where the top half
    decade holds more than tail of the band's power, since the sweep would then cut
    the noise short.
    """
    low = edge_band(slew, vdd)
    top = float(np.asarray(freq, dtype=float)[-1])
    power = band_power(freq, density, low, top)
    upper = band_power(freq, density, top / 10**0.5, top)
    if upper > tail * power:
        raise ModelBenchError(f"{upper / power:.1%} of the edge noise lies in the top half decade "
                              f"below {top:.4g} Hz")
    return float(np.sqrt(power) / abs(slew)), low


def signal_leak(leak_high, leak_low, difference):
    """Leak current that follows the signal, from the leaks at Vm plus and minus the peak.

    A current leaving the high node and entering the low node shrinks the held
    difference, so it comes out positive. The part common to both nodes is an
    offset. The difference is taken in the deck, since the two leaks are printed
    to six digits and differ in about the fourth. It must agree with them to
    that rounding.
    """
    values = np.array([leak_high, leak_low, difference], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelBenchError(f"the leak currents are {leak_high!r}, {leak_low!r} and {difference!r}")
    rounding = 1e-5 * max(abs(leak_high), abs(leak_low))
    if abs(difference - (leak_high - leak_low)) > rounding:
        raise ModelBenchError(f"the leak difference {difference:.6g} A does not match "
                              f"{leak_high:.6g} A less {leak_low:.6g} A")
    return float(difference)
