"""Block offsets of a trim run."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugarcap import offsetbench
from sugarcap.spicerun import RunError, run_all

PARENTS = ["circuit/storage_array.spice", "circuit/delayline.spice"]


def say(text):
    print(f"offsets: {text}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sample", type=Path,
                        help="trim run folder with header.spice, cells.spice and segment1/deck.sp")
    parser.add_argument("out", type=Path, help="folder for the decks and logs")
    parser.add_argument("--root", type=Path, default=ROOT, help="project whose circuit the run used")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    # Take the devices of the whole circuit from the run's first segment deck
    segment = (args.sample / "segment1" / "deck.sp").read_text()
    blocks = offsetbench.BlockOffsets(args.out, args.sample / "header.spice",
                                      args.sample / "cells.spice",
                                      [args.root / name for name in PARENTS], segment, args.vdd, say)
    run_all(blocks.runs)
    offsets = blocks.offsets()
    say("the draws coincide")
    say("block offsets at the output (mV): " + " ".join(f"{value * 1e3:+.2f}" for value in offsets))
    np.savetxt(args.out / "block_offsets.txt", offsets)


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError) as error:
        print(f"offsets: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
