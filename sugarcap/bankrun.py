"""Bank block run of the trim bench."""

import re
from pathlib import Path

import numpy as np

from .frames import rising_edges
from .spicerun import RunError, start_levels
from .trim import PATHS, encode
from .wave import read_wrdata

TOP = "delayline"
BLOCK = "delayline_bank"

# Last instance of the top level that the block deck keeps
LAST_BLOCK = "xrl"

# Tone of the untrimmed trim segment, 100 mV peak differential
TONE = 21.875e6
AMPLITUDE = 0.05
INPUT_LEVEL = 0.9

# The input is shorted until TONE_ON, then the tone rises over one cycle. Frames start
# about every 20 ns once the ring runs, so SHORTED_FROM leaves two whole frames shorted.
SHORTED_FROM = 30e-9
TONE_ON = 80e-9
TONE_FRAMES = 16
STOP = 475e-9

# A written level is read just before its group's row latch opens the next row, which is
# the level that the cell keeps
LATCH_LEAD = 50e-12

# Row latch inputs on each row clock, which the block deck leaves out
ROW_CLOCKS = ("CKA", "CKAB", "CKB", "CKBB")
ROW_CLOCK_LOAD = "140f"

# Printed draws of one device agree to the six digits of ngspice's print
DRAW_TOLERANCE = 1e-5

_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.M)
_KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)

WRITE_LOAD = """\
* Load a write bus as its storage array: one row written, read rows off, 15 idle cells
.subckt bank_write_load WP WN VDD VSS
xcell WP WN rdp rdn VDD VSS VSS VDD VDD VSS storage_cell
xinp WP VSS idlep VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=15 mult=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xipp WP VDD idlep VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn WN VSS idlen VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=15 mult=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xipn WN VDD idlen VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcip idlep VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=15
xcin idlen VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=15
cwp WP VSS 40f
cwn WN VSS 40f
.ends bank_write_load
"""


class BankRunError(RunError):
    """A bank block run that cannot give its result."""


def check_start(text, vdd):
    """Fail a bank run whose operating point is the false state, with IREF near 0 V."""
    levels = start_levels(text, ("iref",))
    if not 0.25 * vdd < levels["iref"] < 0.75 * vdd:
        raise BankRunError(f"IREF starts at {levels['iref']:.3g} V, so the operating point is false")
    return levels


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$")[0].rstrip() if " $ " in raw else raw.rstrip()
        if not stripped.strip() or stripped.lstrip().startswith("*"):
            continue
        if stripped.lstrip().startswith("+"):
            if not lines:
                raise BankRunError(f"continuation line without a first line: {raw!r}")
            lines[-1] += " " + stripped.lstrip()[1:].strip()
        else:
            lines.append(stripped.strip())
    return lines


def subckts(text):
    """Subcircuits of a netlist, name to (ports, body lines), names in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def library_of(netlist, includes):
    """Subcircuits of the cells netlist and the project includes."""
    library = subckts(Path(netlist).read_text())
    for path in includes:
        library.update(subckts(Path(path).read_text()))
    return library


def instance_nodes(line):
    """Nodes and subcircuit name of an X line."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1], words[-1].lower()


def block_subckt(top_text):
    """The top level cut after the read-bus loads, with each write bus loaded as in the array.

    The kept instances are the top level's first ones in its own order, so their devices
    draw the same mismatch as in the whole circuit. Returns the text and the ports.
    """
    found = subckts(top_text)
    if TOP not in found:
        raise BankRunError(f"no .subckt {TOP} in the top level")
    ports, body = found[TOP]
    kept = []
    for line in body:
        kept.append(line)
        if line.split()[0].lower() == LAST_BLOCK:
            break
    else:
        raise BankRunError(f"no instance {LAST_BLOCK} in {TOP}")
    kept += [f"xwl{path} WP{path} WN{path} VDD VSS bank_write_load" for path in range(PATHS)]

    # Stand in for the 32 row latches on each row clock
    kept += [f"crow{clock.lower()} {clock} VSS {ROW_CLOCK_LOAD}" for clock in ROW_CLOCKS]
    text = [f".subckt {BLOCK}"]
    text += ["+ " + " ".join(ports[start:start + 16]) for start in range(0, len(ports), 16)]
    text += [*kept, f".ends {BLOCK}"]
    return "\n".join(text) + "\n", ports


def kit_fets(library, name, prefix="", nets=None):
    """Kit transistors under a subcircuit as (hierarchical name, model, nodes), nodes named at its level."""
    ports, body = library[name]
    nets = {port.upper(): port.upper() for port in ports} if nets is None else nets
    found = []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        nodes, model = instance_nodes(line)
        instance = line.split()[0].lower()
        actual = [nets.get(node.upper(), f"{prefix}{node}".upper()) for node in nodes]
        if _KIT_FET.match(model):
            found.append((f"{prefix}{instance}", model, actual))
        elif model in library:
            inner = dict(zip((port.upper() for port in library[model][0]), actual))
            found += kit_fets(library, model, f"{prefix}{instance}.", inner)
    return found


def device_name(instance, model, top="xdut"):
    """ngspice name of the MOSFET inside a kit transistor subcircuit."""
    return f"m.{top}.{instance}.m{model}".lower()


def draw_devices(library):
    """Devices whose draws are compared between the block deck and the whole circuit.

    The first transistor of the top level, a buffer transistor (gate on the hold node,
    drain on WP) of paths 0 and 5, and the read-bus load NMOS of paths 1 and 7, the last
    of which is the last kit transistor that the block deck shares.
    """
    fets = kit_fets(library, TOP)
    if not fets:
        raise BankRunError(f"no kit transistors under {TOP}")
    chosen = [fets[0]]
    for path in (0, 5):
        matches = [fet for fet in fets if fet[0].startswith("xsb.") and fet[2][0] == f"WP{path}"
                   and fet[2][1].endswith("CP")]
        if not matches:
            raise BankRunError(f"no bank transistor of path {path} with its drain on WP{path} "
                               f"and its gate on a cp node")
        chosen.append(matches[0])
    for path, side in ((1, "P"), (7, "N")):
        matches = [fet for fet in fets if fet[0].startswith(f"{LAST_BLOCK}.")
                   and fet[2][0] == f"RD{side}{path}" and "nfet" in fet[1]]
        if not matches:
            raise BankRunError(f"no read-bus load NMOS on RD{side}{path}")
        chosen.append(matches[0])
    return [device_name(instance, model) for instance, model, _ in chosen]


def draw_lines(devices):
    """Control lines that print the threshold shift of each device."""
    return [f"print @{device}[delvto]" for device in devices]


def printed(text, names):
    """Values that an ngspice log prints for the names, each exactly once and finite."""
    found = {}
    for match in _PRINTED.finditer(text):
        found.setdefault(match[1].lower(), []).append(match[2])
    values = []
    for name in names:
        seen = found.get(name.lower(), [])
        if len(seen) != 1:
            raise BankRunError(f"{name} printed {len(seen)} times, not once")
        try:
            value = float(seen[0])
        except ValueError:
            raise BankRunError(f"{name} printed {seen[0]!r}") from None
        if not np.isfinite(value):
            raise BankRunError(f"{name} is not finite")
        values.append(value)
    return np.array(values)


def draws(text, devices):
    """Threshold shifts (delvto) that a log prints for the devices, in their order."""
    return printed(text, [f"@{device}[delvto]" for device in devices])


def check_draws(block, whole, devices, tolerance=DRAW_TOLERANCE):
    """Fail unless every device drew the same threshold shift in both decks."""
    block = np.asarray(block, dtype=float)
    whole = np.asarray(whole, dtype=float)
    if block.shape != (len(devices),) or whole.shape != (len(devices),):
        raise BankRunError(f"need {len(devices)} draws from each deck")
    for device, first, second in zip(devices, block, whole):
        if not abs(first - second) <= tolerance * max(abs(second), 1e-6):
            raise BankRunError(
                f"{device} drew {first * 1e3:+.4f} mV in the bank deck and {second * 1e3:+.4f} mV "
                f"in the whole circuit, so the bank run belongs to another draw")


def node(name):
    """Node of the deck on a port of the top level."""
    trim = re.fullmatch(r"TRIM(\d)_(\d)", name, re.I)
    if trim:
        return f"t{trim[1]}_{trim[2]}"
    if name.upper() == "VSS":
        return "0"
    if re.fullmatch(r"ROW\d+|OUTP|OUTN", name, re.I):
        return "0"
    return name.lower()


def vectors():
    """Saved vectors, in the order of the data columns."""
    names = ["iref", "xdut.cka", "xdut.ckb"]
    for path in range(PATHS):
        names += [f"xdut.{name}{path}" for name in ("p", "en", "wp", "wn", "rdp", "rdn")]
    return [f"v({name})" for name in names]


def deck(header, netlist, top, codes, devices, data="bank.txt"):
    """Bank block deck: shorted input, then the 21.875 MHz tone, at the given trim codes."""
    codes = np.asarray(codes)
    if codes.shape != (PATHS,):
        raise BankRunError(f"need {PATHS} trim codes")
    block, ports = block_subckt(Path(top).read_text())
    saved = " ".join(vectors())
    lines = [
        "Bank block run",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        WRITE_LOAD,
        block,
        "* supplies and host reference",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "",
        "* complementary 400 MHz clock, 50 ps edges through 50 Ohm",
        "vckp ckps 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)",
        "vckn ckns 0 pulse({vdd} 0 0.5n 50p 50p 1.2n 2.5n)",
        "rckp ckps clkp 50",
        "rckn ckns clkn 50",
        "",
        "* reset released between clock edges",
        "vrst rsts 0 pwl(0 0 8.7n 0 8.8n {vdd})",
        "rrst rsts rstn 1k",
        "",
        "* shorted input, then the tone rising over its first cycle, 50 Ohm a side",
        f".param amp={AMPLITUDE:g} fin={TONE:g} ton={TONE_ON:g}",
        f"bsp vsp 0 v={INPUT_LEVEL:g}+amp*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))",
        f"bsn vsn 0 v={INPUT_LEVEL:g}-amp*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))",
        "rsp vsp inp 50",
        "rsn vsn inn 50",
        "",
        "* trim pins",
    ]
    for path, code in enumerate(codes):
        for bit, value in enumerate(encode(int(code))):
            lines.append(f"vt{path}_{bit} t{path}_{bit} 0 {'{vdd}' if value else 0}")
    lines += ["", "xdut " + " ".join(node(port) for port in ports) + f" {BLOCK}", ""]
    lines += [".control", "set num_threads=1", *draw_lines(devices), f"save {saved}",
              "option bypass=1", f"tran 50p {STOP * 1e9:g}n", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {data} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _falling_edges(t, v, threshold):
    return rising_edges(t, -np.asarray(v, dtype=float), -threshold)


def written_levels(data, vdd):
    """Level each path keeps in its cell, with the instant its sampler took it.

    Returns per path the arrays (instants, levels), where a level is WP - WN just before the
    group's row latch (CKA for paths 0 to 3, CKB for 4 to 7) that follows the fall of EN,
    and its instant the fall of P that came last before EN fell.
    """
    t = data["time"]
    half = vdd / 2
    latches = {group: rising_edges(t, data[f"v(xdut.{group})"], half) for group in ("cka", "ckb")}
    written = []
    for path in range(PATHS):
        ends = _falling_edges(t, data[f"v(xdut.en{path})"], half)
        samples = _falling_edges(t, data[f"v(xdut.p{path})"], half)
        latch = latches["cka" if path < PATHS // 2 else "ckb"]
        level = data[f"v(xdut.wp{path})"] - data[f"v(xdut.wn{path})"]
        instants, levels = [], []
        for end in ends:
            later = latch[latch > end]
            taken = samples[samples < end]
            if not later.size or not taken.size:
                continue
            instants.append(taken[-1])
            levels.append(np.interp(later[0] - LATCH_LEAD, t, level))
        written.append((np.array(instants), np.array(levels)))
    return written


def read_data(path):
    """Time and saved vectors of a bank run."""
    return read_wrdata(path, vectors())


def shorted_offsets(written, begin=SHORTED_FROM, end=TONE_ON):
    """Mean written level of each path over the samples taken with the input shorted."""
    means = []
    for path, (instants, levels) in enumerate(written):
        chosen = levels[(instants >= begin) & (instants < end)]
        if chosen.size < 2:
            raise BankRunError(f"path {path} has {chosen.size} shorted samples, fewer than two")
        means.append(chosen.mean())
    return np.array(means)


def tone_fit(written, freq=TONE, begin=TONE_ON, frames=TONE_FRAMES):
    """Offsets of the paths and the tone's amplitude at the write buses.

    Each path takes its first frames samples once the tone has risen, a whole number of
    cycles of 21.875 MHz over 16 frames. A least-squares fit of one common sine at the
    sample instants and one offset a path gives the path offsets and the carrier.
    """
    start = begin + 1 / freq
    rows, values = [], []
    for path, (instants, levels) in enumerate(written):
        chosen = instants >= start
        if np.count_nonzero(chosen) < frames:
            raise BankRunError(f"path {path} has {np.count_nonzero(chosen)} samples with the "
                               f"tone, fewer than {frames}")
        taken = instants[chosen][:frames]
        for instant, level in zip(taken, levels[chosen][:frames]):
            row = np.zeros(PATHS + 2)
            row[path] = 1
            row[PATHS] = np.cos(2 * np.pi * freq * instant)
            row[PATHS + 1] = np.sin(2 * np.pi * freq * instant)
            rows.append(row)
            values.append(level)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if not np.all(np.isfinite(solution)):
        raise BankRunError("the tone fit is not finite")
    return solution[:PATHS], float(np.hypot(solution[PATHS], solution[PATHS + 1]))


def read_load_offsets(data):
    """RDP - RDN of each path's read-bus loads, which no switch touches, over the run."""
    offsets = []
    for path in range(PATHS):
        level = data[f"v(xdut.rdp{path})"] - data[f"v(xdut.rdn{path})"]
        if np.ptp(level) > 1e-3:
            raise BankRunError(f"the read-bus loads of path {path} move by "
                               f"{np.ptp(level) * 1e3:.2f} mV in a run that never reads them")
        offsets.append(level.mean())
    return np.array(offsets)
