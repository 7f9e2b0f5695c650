"""ngspice run tests."""

import os
import re
import stat
import subprocess
from pathlib import Path

import pytest

from sugarcap.spicerun import (PAUSE_AFTER, Run, RunError, check_start, log_errors, longer_newton,
                               run_all, seeded_start, source_stepping, start_deck, start_levels,
                               start_printed, without_bypass)

CASES = Path(__file__).parent / "cases"
TRUE_LOG = (CASES / "trim_start_true.log").read_text()
FALSE_LOG = (CASES / "trim_start_false.log").read_text()
SEEDED_LOG = (CASES / "opstart_seeded_true.log").read_text()

LOG = """Circuit: Trim bench segment
Warning: the resistance of r1 is small
Note: Simulation executed from .control section
pin_t0_0            =  1.800000e+00
"""

DECK = """Bench
.include "/h"
r1 a 0 1k
.control
set num_threads=1
tran 50p 10n
wrdata out.txt v(a)
.endc
.end
"""


# Errors in the log

def test_log_errors_pass_a_clean_log():
    assert log_errors(LOG) == []


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: xdut",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
        "tran simulation(s) aborted",
        "Error: Could not find include file benches/trim_pins.sp",
        "meas tran pin_t0_0 find v(t0_0) at=1e-07 failed!",
        "ERROR: fatal error in ngspice, exit(1)",
    ],
)
def test_log_errors_catch_a_failed_run(line):
    assert log_errors(LOG + line + "\n") == [line]


# Start check

def test_check_start_passes_a_true_operating_point():
    levels = check_start(TRUE_LOG, 1.8)
    assert levels == {"iref": pytest.approx(0.825749), "outp": pytest.approx(1.4566),
                      "outn": pytest.approx(1.54421)}


def test_check_start_fails_the_false_operating_point():
    with pytest.raises(RunError, match="IREF starts at 0.0111 V"):
        check_start(FALSE_LOG, 1.8)


def test_check_start_fails_low_outputs_with_a_true_reference():
    with pytest.raises(RunError, match="OUTN starts at 0.07 V"):
        check_start(TRUE_LOG.replace("1.54421", "0.07"), 1.8)


@pytest.mark.parametrize(
    "text",
    ["", "Initial Transient Solution\n---\n\nvdd 1.8\n\n", TRUE_LOG.replace("0.825749", "0.8x")],
)
def test_start_levels_fail_on_a_missing_or_garbled_table(text):
    with pytest.raises(RunError):
        start_levels(text)


def test_start_printed_waits_for_the_end_of_the_table():
    table = TRUE_LOG.rstrip("\n")
    assert not start_printed("")
    assert not start_printed(table[:table.index("outp")])
    assert start_printed(table + "\n\n")


# Device bypass

def test_without_bypass_turns_an_option_line_off():
    deck = DECK.replace("tran 50p", "option bypass=1\ntran 50p")
    assert without_bypass(deck) == DECK.replace("tran 50p", "option bypass=0\ntran 50p")


def test_without_bypass_sets_the_option_before_the_run():
    lines = without_bypass(DECK).splitlines()
    assert lines.index("option bypass=0") == lines.index("tran 50p 10n") - 1


def test_without_bypass_fails_without_a_transient_run():
    with pytest.raises(RunError, match="no tran line"):
        without_bypass(DECK.replace("tran 50p 10n", "op"))


def test_longer_newton_sets_the_limit_before_the_run_and_keeps_bypass():
    deck = DECK.replace("tran 50p", "option bypass=1\ntran 50p")
    lines = longer_newton(deck).splitlines()
    assert lines.index("option itl1=400") == lines.index("tran 50p 10n") - 1
    assert "option bypass=1" in lines
    with pytest.raises(RunError, match="no tran line"):
        longer_newton(DECK.replace("tran 50p 10n", "op"))


# Operating point without bypass

PAUSE = ["option bypass=0", f"stop after {PAUSE_AFTER}", "run", "option bypass=$transient_bypass",
         "resume"]


def test_seeded_start_moves_the_transient_to_a_card_and_resumes_it():
    lines = seeded_start(DECK.replace("tran 50p", "option bypass=1\ntran 50p")).splitlines()
    assert lines.index(".tran 50p 10n") < lines.index(".control")
    assert "tran 50p 10n" not in lines
    assert [line for line in lines if line in PAUSE] == PAUSE
    assert lines.index("option bypass=1") < lines.index("if $?bypass") < lines.index("run")
    assert lines.index("resume") < lines.index("wrdata out.txt v(a)")


def test_seeded_start_fails_without_a_transient_run():
    with pytest.raises(RunError, match="no tran line"):
        seeded_start(DECK.replace("tran 50p 10n", "op"))


@pytest.mark.parametrize("card", [".op", ".tran 1n 10n", ".ac dec 10 1 1g"])
def test_seeded_start_fails_on_an_analysis_card_that_run_would_start(card):
    with pytest.raises(RunError, match="analysis card"):
        seeded_start(DECK.replace(".control", f"{card}\n.control"))


def test_seeded_start_fails_on_a_second_transient():
    with pytest.raises(RunError, match="second transient"):
        seeded_start(DECK.replace("wrdata", "tran 50p 20n\nwrdata"))


def test_seeded_start_reads_cleanly_from_a_resumed_log():
    assert start_printed(SEEDED_LOG)
    assert log_errors(SEEDED_LOG) == []
    assert check_start(SEEDED_LOG, 1.8) == {"iref": pytest.approx(0.843485),
                                            "outp": pytest.approx(1.49398),
                                            "outn": pytest.approx(1.50349)}


def test_start_deck_adds_each_fallback_ahead_of_the_pause():
    first, second, third = (start_deck(DECK, attempt).splitlines() for attempt in range(3))
    assert "option itl1=400" not in first and "option gminsteps=0" not in first
    assert "option itl1=400" in second and "option gminsteps=0" not in second
    assert third.index("option itl1=400") < third.index("option gminsteps=0") < third.index("run")
    assert all(line in deck for deck in (first, second, third) for line in PAUSE)


def test_start_deck_runs_a_deck_without_a_transient_as_written():
    deck = DECK.replace("tran 50p 10n", "op")
    assert start_deck(deck, 0) == deck


def test_source_stepping_fails_without_a_transient_run():
    with pytest.raises(RunError, match="no tran line"):
        source_stepping(DECK.replace("tran 50p 10n", "op"))


# Pause and resume in ngspice itself

SMALL = """Pause test
{option}
v1 a 0 pulse(0 1.8 0.5n 50p 50p 1.2n 2.5n)
r1 a b 50
d1 b 0 dmod
c1 b 0 1p
.model dmod d
.control
set num_threads=1
save v(b)
tran 50p 20n
echo "transient bypass $bypass"
meas tran level find v(b) at=15.55n
.endc
.end
"""


def ngspice(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    text = done.stdout + done.stderr
    level = re.search(r"^level\s*=\s*(\S+)", text, re.M)
    assert level, text
    return text, float(level.group(1))


@pytest.mark.parametrize("bypass", ["1", "0"])
def test_a_paused_run_matches_the_plain_run_and_gets_its_bypass_back(tmp_path, bypass):
    deck = SMALL.format(option=f".option bypass={bypass}")
    _, plain = ngspice(tmp_path, deck)
    text, seeded = ngspice(tmp_path, seeded_start(deck))
    print(f"plain run {plain:.6f} V, paused and resumed {seeded:.6f} V")
    assert f"stop  after {PAUSE_AFTER}" in text
    assert f"transient bypass {bypass}" in text
    assert seeded == pytest.approx(plain, rel=1e-9)


# Runs, with a stand-in ngspice that starts false until the deck holds a cure

STAND_IN = """#!/bin/sh
if grep -q "{cure}" "$2"; then cat {true}; else cat {false}; fi
echo
sleep {seconds}
exit {code}
"""


def stand_in(tmp_path, monkeypatch, seconds=0, code=0, cure="option bypass=0"):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(STAND_IN.format(true=CASES / "trim_start_true.log",
                                      false=CASES / "trim_start_false.log",
                                      seconds=seconds, code=code, cure=cure))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr("sugarcap.spicerun.POLL", 0.05)


def test_a_false_start_tries_a_longer_newton_solve_then_source_stepping(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, seconds=1, cure="option gminsteps=0")
    said = []
    text, = run_all([Run(tmp_path / "run", DECK, 1.8, "bench", said.append)])
    assert check_start(text, 1.8)["iref"] == pytest.approx(0.825749)
    deck = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert "option itl1=400" in deck and "option gminsteps=0" in deck
    assert all(line in deck for line in PAUSE)
    again = [line for line in said if "starting it again" in line]
    assert len(again) == 2
    assert "longer Newton" in again[0] and "source stepping" in again[1]


def test_a_longer_newton_solve_that_starts_true_keeps_bypass(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, seconds=1, cure="option itl1=400")
    deck = DECK.replace("tran 50p", "option bypass=1\ntran 50p")
    said = []
    text, = run_all([Run(tmp_path / "run", deck, 1.8, "bench", said.append)])
    assert check_start(text, 1.8)["iref"] == pytest.approx(0.825749)
    written = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert "option itl1=400" in written and "option bypass=1" in written
    assert "option gminsteps=0" not in written
    assert written.index("option bypass=0") < written.index("option bypass=$transient_bypass")
    assert sum("starting it again" in line for line in said) == 1


def test_a_true_start_solves_without_bypass_and_runs_with_it(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, cure="stop after")
    deck = DECK.replace("tran 50p", "option bypass=1\ntran 50p")
    said = []
    run_all([Run(tmp_path / "run", deck, 1.8, "bench", said.append)])
    written = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert "option bypass=1" in written and all(line in written for line in PAUSE)
    assert "option itl1=400" not in written
    assert not any("again" in line for line in said)


def test_a_run_that_starts_false_every_time_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, seconds=1, cure="no cure")
    said = []
    with pytest.raises(RunError, match="IREF starts at 0.0111 V"):
        run_all([Run(tmp_path / "run", DECK, 1.8, "bench", said.append)])
    assert sum("starting it again" in line for line in said) == 2


def test_a_failed_run_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, code=1)
    with pytest.raises(RunError, match="exited with 1"):
        run_all([Run(tmp_path / "run", DECK, 1.8, "bench", print)])
