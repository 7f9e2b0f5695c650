"""Whole-circuit deck with a checked start."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugarcap import trimbench
from sugarcap.bench import corner_vdd
from sugarcap.measure import MeasureError
from sugarcap.spicerun import Run, RunError, run_all


def say(text):
    print(f"run_deck: {text}", flush=True)


def deck_text(deck, header, netlist, folder):
    """The bench deck behind signoff's header and cells, with project paths made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise RunError(f"{deck}: the first line must be the deck's title")
    common = Path(folder) / "common"
    common.mkdir(parents=True, exist_ok=True)
    body = common / "body.sp"
    body.write_text("\n".join(lines[1:]) + "\n")
    resolved = trimbench.resolve_include(body, ROOT, common, folder)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"',
                       resolved.read_text()])


def main():
    if len(sys.argv) != 3:
        raise RunError("usage: run_deck.py DECK POST_MODULE")
    deck, post = sys.argv[1:]
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)

    # Simulate, then measure in the same folder
    say(f"{deck} at {os.environ.get('SIGNOFF_CORNER', '')}: started")
    run_all([Run(folder, deck_text(ROOT / deck, header, netlist, folder), corner_vdd(), deck,
                 say, log="run.log", deck_name="run.sp")])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice used {cpu.ru_utime + cpu.ru_stime:.0f} CPU s")
    done = subprocess.run([sys.executable, "-m", post], cwd=ROOT)
    if done.returncode:
        raise RunError(f"{post} exited with {done.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError, OSError) as error:
        print(f"run_deck: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
