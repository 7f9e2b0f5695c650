"""Whole-circuit ngspice runs."""

import re
import subprocess
import time
from pathlib import Path

_TABLE = re.compile(r"Initial Transient Solution\s*\n-+\s*\n(.*?)(?:\n\s*\n|\Z)", re.S)
_WHOLE_TABLE = re.compile(r"Initial Transient Solution\s*\n-+\s*\n.*?\n\s*\n", re.S)
_BYPASS = re.compile(r"^\s*option\s+bypass\s*=\s*1\s*$", re.I | re.M)
_TRAN = re.compile(r"^\s*tran\s", re.I)
_ANALYSIS = re.compile(r"^\s*\.(tran|op|ac|dc|noise|tf|pz|disto|sens|pss)\b", re.I)
_LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"could not find|unable to open|no such vector|failed!|undefined parameter|"
    r"too (few|many) parameters for subcircuit|unknown subckt",
    re.I)

# Seconds between looks at a running simulation
POLL = 2

# Iteration limit of the plain Newton solve of the operating point, on a second try
NEWTON_ITERATIONS = 400

# Transient points taken without device bypass before the run is paused to turn it back on
PAUSE_AFTER = 5

# Ways to start a run, each with the operating point solved without device bypass
STARTS = ("with the operating point solved without device bypass",
          "with a longer Newton solve of the operating point",
          "with source stepping in place of gmin stepping")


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


def transient(deck):
    """True where the deck runs tran from its .control block."""
    control = False
    for line in deck.splitlines():
        if line.strip().lower() == ".control":
            control = True
        elif line.strip().lower() == ".endc":
            control = False
        elif control and _TRAN.match(line):
            return True
    return False


def seeded_start(deck):
    """The deck with its operating point solved without device bypass, and its transient
    run on from that point with the deck's own bypass setting.

    The tran line becomes a .tran card started by run, because ngspice applies an option
    changed during a pause only to a run started that way. The run stops after its first
    few points, takes the bypass setting back and resumes. ngspice reports the pause with
    the last message of the operating point solve, such as "Too many iterations without
    convergence" after a failed plain Newton solve, and the run goes on all the same.
    """
    lines = deck.splitlines()
    control = None
    for number, line in enumerate(lines):
        if line.strip().lower() == ".control":
            control = number
        elif line.strip().lower() == ".endc":
            control = None
        elif control is None and _ANALYSIS.match(line):
            raise RunError(f"the deck has an analysis card of its own ({line.strip()}), "
                           f"which run would start too")
        elif control is not None and _TRAN.match(line):
            # Refuse a second transient, which the pause would stop after its first points too
            later = [rest for rest in lines[number + 1:] if _TRAN.match(rest)]
            if later:
                raise RunError(f"the deck runs a second transient ({later[0].strip()})")
            start = [
                "if $?bypass",
                "  set transient_bypass=$bypass",
                "else",
                "  set transient_bypass=0",
                "end",
                "option bypass=0",
                f"stop after {PAUSE_AFTER}",
                "run",
                "option bypass=$transient_bypass",
                "resume",
            ]
            return "\n".join([*lines[:control], "." + line.strip(), *lines[control:number],
                              *start, *lines[number + 1:]]) + "\n"
    raise RunError("the deck has no tran line in a .control block")


def longer_newton(deck):
    """The deck with room for the plain Newton solve of the operating point.

    With 400 iterations in place of 100, the plain Newton solve of some decks converges
    without the gmin stepping that can end in the false state.
    """
    return _before_tran(deck, f"option itl1={NEWTON_ITERATIONS}")


def source_stepping(deck):
    """The deck with gmin stepping skipped, so that a failed Newton solve goes on to source stepping."""
    return _before_tran(deck, "option gminsteps=0")


def start_deck(deck, attempt=0):
    """The deck as it is run on the given start; a deck with no transient runs as written."""
    if not transient(deck):
        return deck
    if attempt >= 1:
        deck = longer_newton(deck)
    if attempt >= 2:
        deck = source_stepping(deck)
    return seeded_start(deck)


def without_bypass(deck):
    """The deck with device bypass off for its transient run."""
    if _BYPASS.search(deck):
        return _BYPASS.sub("option bypass=0", deck)
    return _before_tran(deck, "option bypass=0")


class Run:
    """One ngspice run of a deck with a checked start.

    Gmin stepping with device bypass can leave the operating point in a false state (IREF
    near 10 mV, the clock generator at mid-rail), and which deck falls into it changes with
    any edit. The operating point is therefore solved without bypass, and the transient
    goes on from it with bypass. The run is still stopped as soon as its initial solution
    shows the false state, and started again with a longer Newton solve of the operating
    point, then with source stepping in place of gmin stepping. check reads the start from
    the log and raises RunError where it is false.
    """

    def __init__(self, folder, deck, vdd, label, say, log="ngspice.log", deck_name="deck.sp",
                 check=check_start):
        self.check = check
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
        (self.folder / self.deck_name).write_text(start_deck(self.deck, attempt))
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
                    self.check(text, self.vdd)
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
                     + ("" if self.attempt == 0 else f", started {STARTS[self.attempt]}"))
            self.begun = None
        return code

    def kill(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def result(self):
        """The log of a finished run; fails where ngspice failed or the start is false."""
        text = self.finished_log()
        self.check(text, self.vdd)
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
