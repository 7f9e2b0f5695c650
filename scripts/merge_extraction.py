"""Merge an extracted netlist for whole-circuit simulation."""

import argparse
import re
import sys
from collections import defaultdict

MOS_PREFIX = "sky130_fd_pr__"
GROUND = "VSS"
DIFFUSION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    """The extracted netlist cannot be read."""


def parse_value(text):
    """Number of a SPICE value with an optional scale letter."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def read_netlist(lines):
    """Header, MOSFETs, other devices and capacitors of a flat subcircuit."""
    header, mosfets, others, capacitors = [], [], [], []
    ends = False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            raise MergeError(f"line {number}: continuation lines are not expected")
        if text.lower().startswith(".subckt"):
            header.append(text)
            continue
        if text.lower().startswith(".ends"):
            ends = True
            continue
        words = text.split()
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise MergeError(f"line {number}: a capacitor needs two nodes and a value")
            capacitors.append((words[1], words[2], parse_value(words[3])))
        elif kind == "X" and len(words) > 6 and words[5].startswith(MOS_PREFIX) \
                and "fet" in words[5]:
            params = dict(word.split("=", 1) for word in words[6:])
            mosfets.append((words[1:5], words[5], params))
        elif kind == "X":
            others.append(text)
        else:
            raise MergeError(f"line {number}: unexpected element {words[0]}")
    if len(header) != 1 or not ends:
        raise MergeError("the netlist must hold exactly one subcircuit")
    return header[0], mosfets, others, capacitors


def merge_mosfets(mosfets):
    """Parallel fingers of one size joined into one device with m and mult."""
    groups = defaultdict(list)
    for nodes, model, params in mosfets:
        drain, gate, source, body = nodes
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, body, params["w"], params["l"], params.get("m", "1"))
        groups[key].append((nodes, params))
    merged = []
    for (model, _, _, _, width, length, copies), fingers in groups.items():
        if copies != "1":
            raise MergeError("an extracted device already carries m")
        nodes = fingers[0][0]
        count = len(fingers)
        area = {name: sum(parse_value(p[name]) for _, p in fingers) / count
                for name in DIFFUSION}
        merged.append((nodes, model, width, length, count, area))
    return merged


def lump_capacitors(capacitors, threshold):
    """Couplings under the threshold moved to ground at both ends, parallel ones summed."""
    grounded = defaultdict(float)
    couplings = defaultdict(float)
    for first, second, value in capacitors:
        if first == second:
            continue
        if GROUND in (first, second):
            grounded[second if first == GROUND else first] += value
        else:
            couplings[tuple(sorted((first, second)))] += value
    kept = {}
    for pair, value in couplings.items():
        if value >= threshold:
            kept[pair] = value
        else:
            for node in pair:
                grounded[node] += value
    return grounded, kept


def write_netlist(header, merged, others, grounded, kept, source):
    """Merged netlist as text."""
    lines = [f"* sampler bank, merged from {source}", header]
    for index, (nodes, model, width, length, count, area) in enumerate(merged):
        diffusion = " ".join(f"{name}={area[name]:.6g}" for name in DIFFUSION)
        lines.append(f"X{index} {' '.join(nodes)} {model} w={width} l={length} "
                     f"m={count} mult={count} {diffusion}")
    lines.extend(others)
    for index, (node, value) in enumerate(sorted(grounded.items())):
        lines.append(f"Cg{index} {node} {GROUND} {value:.6g}")
    for index, ((first, second), value) in enumerate(sorted(kept.items())):
        lines.append(f"Cc{index} {first} {second} {value:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--threshold", type=float, default=1e-15,
                        help="smallest coupling kept between two signal nets (F)")
    args = parser.parse_args()

    # Read Magic's netlist
    with open(args.extracted) as handle:
        header, mosfets, others, capacitors = read_netlist(handle)
    print(f"merge: {len(mosfets)} MOSFETs, {len(others)} other devices and "
          f"{len(capacitors)} capacitors read", flush=True)

    # Merge fingers and lump small couplings
    merged = merge_mosfets(mosfets)
    grounded, kept = lump_capacitors(capacitors, args.threshold)
    print(f"merge: {len(merged)} MOSFETs, {len(grounded)} grounded and {len(kept)} coupling "
          f"capacitors written, {sum(grounded.values()) * 1e12:.3f} pF to ground and "
          f"{sum(kept.values()) * 1e12:.3f} pF between nets", flush=True)

    with open(args.merged, "w") as handle:
        handle.write(write_netlist(header, merged, others, grounded, kept, args.extracted))


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
