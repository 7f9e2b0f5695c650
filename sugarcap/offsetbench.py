"""Block offset bench."""

import re
from pathlib import Path

import numpy as np

from .spicerun import Run, RunError
from .trim import PATHS, encode

ROWS = 16
TOP = "delayline"
BLOCK = "delayline_offset"

# Frequency of the read-bus-to-output gain, the low test tone. The output amplifier's
# coupling corner sits near 1.6 MHz and its pole above 450 MHz.
GAIN_FREQ = 21.875e6
GAIN_PATH = 0

# Input common mode of the whole-circuit decks
INPUT_LEVEL = 0.9

# Largest read-bus offset of a true operating point
OFFSET_LIMIT = 0.1

# Printed draws of one device agree to the six digits of ngspice's print
DRAW_TOLERANCE = 1e-5

# Input ports of the clock generator and the row drivers. Every other net that they touch
# is cut from them and held by a source.
_DRIVERS = {"clock_gen": re.compile(r"^(vdd|vss|clkp|clkn|rstn)$", re.I),
            "row_driver": re.compile(r"^(vdd|vss|ck|ckb|row\d+)$", re.I)}

_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.M)
_KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)


class OffsetBenchError(RunError):
    """A block offset step that cannot give its result."""


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$")[0].rstrip() if " $ " in raw else raw.rstrip()
        if not stripped.strip() or stripped.lstrip().startswith("*"):
            continue
        if stripped.lstrip().startswith("+"):
            if not lines:
                raise OffsetBenchError(f"continuation line without a first line: {raw!r}")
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
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1].lower()
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance_nodes(line):
    """Nodes and subcircuit name of an X line."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1], words[-1].lower()


def block_subckt(top_text, library):
    """Top level with the clock generator and row drivers cut from the nets they drive.

    Every instance stays in its place, so the devices expand in the order of the
    whole circuit and draw the same mismatch. Returns the subcircuit text, its
    ports and the cut nets.
    """
    found = subckts(top_text)
    if TOP not in found:
        raise OffsetBenchError(f"no .subckt {TOP} in the top level")
    ports, body = found[TOP]
    cut = []
    lines = []
    for line in body:
        if not line.lower().startswith("x"):
            lines.append(line)
            continue
        nodes, name = instance_nodes(line)
        if name not in _DRIVERS:
            lines.append(line)
            continue
        if name not in library:
            raise OffsetBenchError(f"no .subckt {name} in the cells")
        formal = library[name][0]
        if len(formal) != len(nodes):
            raise OffsetBenchError(f"{line.split()[0]} has {len(nodes)} nodes, {name} has {len(formal)} ports")

        # Rename the driven nets inside the block
        renamed = []
        for node, port in zip(nodes, formal):
            if _DRIVERS[name].match(port):
                renamed.append(node)
            else:
                renamed.append(f"{node}_cut")
                if node.upper() not in (net.upper() for net in cut):
                    cut.append(node)
        words = line.split()
        model = [word for word in words if "=" not in word][-1]
        params = [word for word in words if "=" in word]
        lines.append(" ".join([words[0], *renamed, model, *params]))

    known = {port.upper() for port in ports}
    extra = [net for net in cut if net.upper() not in known]
    block_ports = [*ports, *extra]
    text = [f".subckt {BLOCK}"]
    for start in range(0, len(block_ports), 16):
        text.append("+ " + " ".join(block_ports[start:start + 16]))
    text += [*lines, f".ends {BLOCK}"]
    return "\n".join(text) + "\n", block_ports, cut


def top_node(port):
    """Node of the deck on a port of the top level, named as in the whole-circuit harness."""
    trim = re.fullmatch(r"TRIM(\d)_(\d)", port, re.I)
    if trim:
        return f"t{trim[1]}_{trim[2]}"
    if port.upper() == "VSS":
        return "0"
    return port.lower()


def held_level(net, row, vdd):
    """DC level of a cut net: sampler tracking, buffer and code latches on, row written and read.

    Stage 3 passes path GAIN_PATH alone, for the gain from its read bus to the output.
    """
    name = net.upper()
    if re.fullmatch(r"(P|EN)\d|CKA|CKB", name):
        return vdd
    if re.fullmatch(r"(P|EN)\dB|CKAB|CKBB|CKL", name):
        return 0.0
    tap = re.fullmatch(r"T(\d)(B?)", name)
    if tap:
        on = int(tap[1]) == GAIN_PATH
        return vdd if on != bool(tap[2]) else 0.0
    cell = re.fullmatch(r"[AB][WR](B?)(\d+)", name)
    if cell:
        on = int(cell[2]) == row
        return vdd if on != bool(cell[1]) else 0.0
    raise OffsetBenchError(f"no held level for the cut net {net}")


def source_name(net):
    return f"vh_{net.lower()}"


def offset_name(row, path):
    return f"rd_r{row}_p{path}"


def level_nodes():
    """Nodes whose last operating point shows a true start: the reference and the buses."""
    buses = [f"xdut.{bus}{path}" for path in range(PATHS) for bus in ("wp", "wn", "rdp", "rdn")]
    return ["iref", *buses]


def deck(header, netlist, includes, vdd, devices, codes=None):
    """Operating points of the blocks for each row, then the gain from a read bus to the output."""
    header, netlist = Path(header), Path(netlist)
    codes = np.zeros(PATHS, dtype=int) if codes is None else np.asarray(codes)
    if codes.shape != (PATHS,):
        raise OffsetBenchError(f"need {PATHS} trim codes")
    top = [Path(path) for path in includes if TOP in subckts(Path(path).read_text())]
    if len(top) != 1:
        raise OffsetBenchError(f"need exactly one include that defines {TOP}, got {len(top)}")
    block, ports, cut = block_subckt(top[0].read_text(), library_of(netlist, includes))

    lines = [
        "Block offset bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in includes),
        "",
        block,
        "* supplies, reference, clock stopped and reset released",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "vckp clkp 0 0",
        "vckn clkn 0 {vdd}",
        "vrst rstn 0 {vdd}",
        "iref vddl iref 10u",
        "",
        "* shorted input, 50 Ohm a side, with a differential AC unit for the gain",
        f"vsp vsp 0 dc {INPUT_LEVEL:g} ac 0.5",
        f"vsn vsn 0 dc {INPUT_LEVEL:g} ac 0.5 180",
        "rsp vsp inp 50",
        "rsn vsn inn 50",
        "",
        "* trim pins and pointer rows",
    ]
    for path, code in enumerate(codes):
        for bit, value in enumerate(encode(int(code))):
            lines.append(f"vt{path}_{bit} t{path}_{bit} 0 {value * vdd:g}")
    lines += [f"{source_name(port)} {top_node(port)} 0 0" for port in ports
              if re.fullmatch(r"ROW\d+", port, re.I)]
    lines += ["", "* switches held, row 0 written and read"]
    lines += [f"{source_name(net)} {net.lower()} 0 {held_level(net, 0, vdd):g}" for net in cut]
    lines += ["", "xdut " + " ".join(top_node(port) for port in ports) + f" {BLOCK}",
              "cloadp outp 0 1p", "cloadn outn 0 1p", ""]

    lines += [".control", "set num_threads=1"]
    lines += [f"print @{device}[delvto]" for device in devices]
    for row in range(ROWS):
        if row:
            lines += [f"alter {source_name(net)} dc={held_level(net, row, vdd):g}" for net in cut
                      if held_level(net, row, vdd) != held_level(net, row - 1, vdd)]
        lines.append("op")
        for path in range(PATHS):
            lines.append(f"let {offset_name(row, path)} = v(xdut.rdp{path}) - v(xdut.rdn{path})")
            lines.append(f"print {offset_name(row, path)}")
    lines += ["print " + " ".join(f"v({node})" for node in level_nodes())]
    lines += [f"ac lin 1 {GAIN_FREQ:g} {GAIN_FREQ:g}",
              f"let gain = (v(outp) - v(outn)) / (v(xdut.rdp{GAIN_PATH}) - v(xdut.rdn{GAIN_PATH}))",
              "let gain_real = real(gain)", "let gain_imag = imag(gain)",
              "print gain_real gain_imag", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    """Devices whose draws are compared between decks.

    Buffer transistors (gate on the hold node, drain on the write bus) of paths 0 and 5,
    read inverter transistors (gate on a cell node, drain on the read bus) of paths 1 and 6,
    and the first and last transistors of the top level.
    """
    fets = kit_fets(library, TOP)
    if not fets:
        raise OffsetBenchError(f"no kit transistors under {TOP}")
    chosen = [fets[0]]
    for path, bus, gate, block in ((0, "WP", "CP", "xsb"), (5, "WP", "CP", "xsb"),
                                   (1, "RDP", "SP", "xarr1"), (6, "RDP", "SP", "xarr6")):
        matches = [fet for fet in fets
                   if fet[0].startswith(f"{block}.") and fet[2][0] == f"{bus}{path}"
                   and fet[2][1].endswith(gate)]
        if not matches:
            raise OffsetBenchError(f"no {block} transistor of path {path} with its drain on "
                                   f"{bus}{path} and its gate on a {gate.lower()} node")
        chosen.append(matches[0] if path < 4 else matches[-1])
    chosen.append(fets[-1])
    return [device_name(instance, model) for instance, model, _ in chosen]


def library_of(netlist, includes):
    """Subcircuits of the cells netlist and the project includes."""
    library = subckts(Path(netlist).read_text())
    for path in includes:
        library.update(subckts(Path(path).read_text()))
    return library


def draw_deck(segment, devices):
    """Whole-circuit deck that prints the draws of the devices and runs no analysis.

    It keeps every line of a segment deck ahead of the .control block. Batch mode refuses
    a deck without an analysis line, so an .op line is given and the control block quits
    before it runs.
    """
    head = segment.split("\n.control\n")[0]
    if head == segment:
        raise OffsetBenchError("the segment deck has no .control block")
    lines = [head, ".op", ".control", "set num_threads=1"]
    lines += [f"print @{device}[delvto]" for device in devices]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text, names):
    """Values that an ngspice log prints for the names, each exactly once and finite."""
    values = {}
    found = {}
    for match in _PRINTED.finditer(text):
        found.setdefault(match[1].lower(), []).append(match[2])
    for name in names:
        seen = found.get(name.lower(), [])
        if len(seen) != 1:
            raise OffsetBenchError(f"{name} printed {len(seen)} times, not once")
        try:
            value = float(seen[0])
        except ValueError:
            raise OffsetBenchError(f"{name} printed {seen[0]!r}") from None
        if not np.isfinite(value):
            raise OffsetBenchError(f"{name} is not finite")
        values[name] = value
    return values


def draws(text, devices):
    """Threshold shifts (delvto) that a log prints for the devices, in their order."""
    values = printed(text, [f"@{device}[delvto]" for device in devices])
    return np.array(list(values.values()))


def check_draws(block, whole, devices, tolerance=DRAW_TOLERANCE):
    """Fail unless every device drew the same threshold shift in both decks."""
    block = np.asarray(block, dtype=float)
    whole = np.asarray(whole, dtype=float)
    if block.shape != (len(devices),) or whole.shape != (len(devices),):
        raise OffsetBenchError(f"need {len(devices)} draws from each deck")
    scale = np.maximum(np.abs(whole), 1e-6)
    for device, first, second, size in zip(devices, block, whole, scale):
        if not abs(first - second) <= tolerance * size:
            raise OffsetBenchError(
                f"{device} drew {first * 1e3:+.4f} mV in the block deck and {second * 1e3:+.4f} mV "
                f"in the whole circuit, so the block offsets belong to another draw")


def read_levels(text, vdd):
    """Offset of each row and path, and the read-bus-to-output gain, from the log.

    Fails where the last operating point is false: IREF outside a quarter to three
    quarters of vdd, a bus outside a tenth to nine tenths of vdd, or a read-bus
    offset above OFFSET_LIMIT.
    """
    names = [offset_name(row, path) for row in range(ROWS) for path in range(PATHS)]
    values = printed(text, names)
    offsets = np.array([values[name] for name in names]).reshape(ROWS, PATHS)
    levels = printed(text, [f"v({node})" for node in level_nodes()])
    if not 0.25 * vdd < levels["v(iref)"] < 0.75 * vdd:
        raise OffsetBenchError(f"IREF sits at {levels['v(iref)']:.3g} V, so the operating point is false")
    for name, level in levels.items():
        if name != "v(iref)" and not 0.1 * vdd < level < 0.9 * vdd:
            raise OffsetBenchError(f"{name} sits at {level:.3g} V, so the operating point is false")
    worst = float(np.max(np.abs(offsets)))
    if worst > OFFSET_LIMIT:
        raise OffsetBenchError(f"a read bus sits {worst * 1e3:.1f} mV off, so the operating point is false")
    gain = printed(text, ["gain_real", "gain_imag"])
    return offsets, gain["gain_real"], gain["gain_imag"]


def output_offsets(offsets, gain, imaginary=0.0):
    """Path offsets at the differential output, relative to the mean of the eight.

    offsets holds one read-bus offset (RDP - RDN) a row and path. Each path is averaged
    over its rows and referred to the output by the gain. The gain must be real, so a
    phase above 10 degrees fails.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (ROWS, PATHS) or not np.all(np.isfinite(offsets)):
        raise OffsetBenchError(f"need {ROWS} x {PATHS} finite read-bus offsets")
    if not (np.isfinite(gain) and np.isfinite(imaginary) and gain != 0):
        raise OffsetBenchError(f"the read-bus-to-output gain is {gain!r} + {imaginary!r} j")
    if abs(imaginary) > np.tan(np.radians(10)) * abs(gain):
        raise OffsetBenchError(f"the read-bus-to-output gain {gain:.3g} + {imaginary:.3g} j is not real")
    means = gain * offsets.mean(axis=0)
    return means - means.mean()


class OffsetRun(Run):
    """ngspice run of an operating-point deck, with no transient start to check."""

    def result(self):
        return self.finished_log()


class BlockOffsets:
    """Block offset deck and whole-circuit draw deck of one mismatch sample."""

    def __init__(self, folder, header, netlist, includes, segment, vdd, say):
        self.devices = draw_devices(library_of(netlist, includes))
        self.vdd = vdd
        self.say = say
        block = deck(header, netlist, includes, vdd, self.devices)
        whole = draw_deck(segment, self.devices)
        self.runs = [OffsetRun(Path(folder) / "blocks", block, vdd, "block offsets", say),
                     OffsetRun(Path(folder) / "draws", whole, vdd, "whole-circuit draws", say)]

    def offsets(self):
        """Path offsets at the output from the finished runs; fails unless the draws coincide."""
        block, whole = (run.result() for run in self.runs)
        block_draws = draws(block, self.devices)
        whole_draws = draws(whole, self.devices)
        for device, first, second in zip(self.devices, block_draws, whole_draws):
            self.say(f"draw of {device}: delvto {first * 1e3:+.4f} mV in the blocks, "
                     f"{second * 1e3:+.4f} mV in the whole circuit")
        check_draws(block_draws, whole_draws, self.devices)

        rows, gain, imaginary = read_levels(block, self.vdd)
        self.say(f"block read-bus offsets over the rows (mV): "
                 + " ".join(f"{value * 1e3:+.2f}" for value in rows.mean(axis=0))
                 + f", gain to the output {gain:+.3f} {imaginary:+.3f} j at {GAIN_FREQ / 1e6:g} MHz")
        return output_offsets(rows, gain, imaginary)
