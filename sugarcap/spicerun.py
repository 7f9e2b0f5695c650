"""Whole-circuit ngspice runs."""

import re
import subprocess
import time
from pathlib import Path

_TABLE = re.compile(r"Initial Transient Solution\s*\n-+\s*\n(.*?)(?:\n\s*\n|\Z)", re.S)
_WHOLE_TABLE = re.compile(r"Initial Transient Solution\s*\n-+\s*\n.*?\n\s*\n", re.S)
_BYPASS = re.compile(r"^\s*option\s+bypass\s*=\s*1\s*$", re.I | re.M)
_TRAN = re.compile(r"^\s*tran\s", re.I)
_LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"could not find|unable to open|no such vector|failed!|undefined parameter|"
    r"too (few|many) parameters for subcircuit|unknown subckt",
    re.I)

# Seconds between looks at a running simulation
POLL = 2

# Iteration limit of the plain Newton solve of the operating point, on a second try
NEWTON_ITERATIONS = 400

# Ways to start a run: as written, with a longer Newton solve, then without device bypass
STARTS = ("as written", "with a longer Newton solve of the operating point", "without device bypass")


class RunError(ValueError):
    """An ngspice run that cannot give its result."""


def start_levels(text, names=("iref", "outp", "outn")):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    tables = _TABLE.findall(text)
    if not tables:
        raise RunError("the log holds no initial transient solution")
    levels = {}
    for line in tables[-1].splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() in names:
            try:
                levels[fields[0].lower()] = float(fields[1])
            except ValueError:
                raise RunError(f"initial solution line {line.strip()!r} is garbled") from None
    missing = [name for name in names if name not in levels]
    if missing:
        raise RunError(f"the initial solution lacks {', '.join(missing)}")
    return levels


def check_start(text, vdd):
    """Fail a run whose operating point is the false state: IREF near 0 V or the outputs low.

    The reference diode sits near 0.8 V and the outputs near 1.5 V in a true start.
    """
    levels = start_levels(text)
    if not 0.25 * vdd < levels["iref"] < 0.75 * vdd:
        raise RunError(f"IREF starts at {levels['iref']:.3g} V, so the operating point is false")
    for name in ("outp", "outn"):
        if levels[name] < 0.5 * vdd:
            raise RunError(
                f"{name.upper()} starts at {levels[name]:.3g} V, so the operating point is false")
    return levels


def start_printed(text):
    """True once the log holds the whole initial transient solution."""
    return _WHOLE_TABLE.search(text) is not None


def log_errors(text):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if _LOG_ERROR.search(line)]


def _before_tran(deck, option):
    """The deck with an option line set just before its transient run."""
    lines = deck.splitlines()
    control = False
    for number, line in enumerate(lines):
        if line.strip().lower() == ".control":
            control = True
        elif control and _TRAN.match(line):
            return "\n".join([*lines[:number], option, *lines[number:]]) + "\n"
    raise RunError("the deck has no tran line in a .control block")


def longer_newton(deck):
    """The deck with room for the plain Newton solve of the operating point.

    With 400 iterations in place of 100, the operating point of the decks that fell into
    the false state converged without gmin stepping, where that state arises.
    """
    return _before_tran(deck, f"option itl1={NEWTON_ITERATIONS}")


def without_bypass(deck):
    """The deck with device bypass off for its transient run."""
    if _BYPASS.search(deck):
        return _BYPASS.sub("option bypass=0", deck)
    return _before_tran(deck, "option bypass=0")


class Run:
    """One ngspice run of a deck with a checked start.

    Gmin stepping with device bypass can leave the operating point in a false state (IREF
    near 0 V, the clock generator at mid-rail), and which deck falls into it changes with
    any edit. The run is stopped as soon as its initial solution shows that state and
    started again with a longer Newton solve of the operating point, and if that starts
    false too, without bypass, which costs about 40 % more time.
    """

    def __init__(self, folder, deck, vdd, label, say, log="ngspice.log", deck_name="deck.sp"):
        self.folder = Path(folder)
        self.deck = deck
        self.vdd = vdd
        self.label = label
        self.say = say
        self.log = self.folder / log
        self.deck_name = deck_name
        self.process = None
        self.attempt = 0
        self.checked = False
        self.begun = None

    def start(self, attempt=0):
        self.attempt = attempt
        self.checked = False
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.deck
        if attempt >= 1:
            deck = longer_newton(deck)
        if attempt >= 2:
            deck = without_bypass(deck)
        (self.folder / self.deck_name).write_text(deck)
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", self.deck_name],
                                            cwd=self.folder, stdin=subprocess.DEVNULL, stdout=log,
                                            stderr=subprocess.STDOUT)
        self.begun = time.monotonic()
        return self

    def poll(self):
        """Exit code once the run has ended, None while it runs."""
        if not self.checked:
            text = self.log.read_text(errors="replace")
            if start_printed(text):
                self.checked = True
                try:
                    check_start(text, self.vdd)
                except RunError as error:
                    if self.attempt + 1 < len(STARTS):
                        self.say(f"{self.label}: {error}; starting it again "
                                 f"{STARTS[self.attempt + 1]}")
                        self.kill()
                        self.start(self.attempt + 1)
                        return None
        code = self.process.poll()
        if code is not None and self.begun is not None:
            self.say(f"{self.label}: ngspice finished with exit code {code} after "
                     f"{time.monotonic() - self.begun:.0f} s"
                     + ("" if self.attempt == 0 else f", {STARTS[self.attempt]}"))
            self.begun = None
        return code

    def kill(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def result(self):
        """The log of a finished run; fails where ngspice failed or the start is false."""
        text = self.finished_log()
        check_start(text, self.vdd)
        return text

    def finished_log(self):
        """The log of a finished run; fails where ngspice failed."""
        code = self.process.poll()
        if code is None:
            raise RunError(f"{self.label}: ngspice is still running")
        text = self.log.read_text(errors="replace")
        errors = log_errors(text)
        if code < 0:
            raise RunError(f"{self.label}: ngspice was killed by signal {-code}; see {self.log}")
        if code != 0 or errors:
            first = errors[0] if errors else "no message"
            raise RunError(f"{self.label}: ngspice exited with {code} ({first}); see {self.log}")
        return text


def run_all(runs):
    """Start the runs side by side and wait for them; stops them all at the first failure."""
    codes = [None] * len(runs)
    try:
        for run in runs:
            run.start()
        while None in codes and not any(codes):
            time.sleep(POLL)
            for index, run in enumerate(runs):
                if codes[index] is None:
                    codes[index] = run.poll()
    finally:
        for run in runs:
            run.kill()

    # Report the run that failed before those that it stopped
    for run, code in zip(runs, codes):
        if code:
            run.result()
    return [run.result() for run in runs]
