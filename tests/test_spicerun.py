"""ngspice run tests."""

import os
import stat
from pathlib import Path

import pytest

from sugarcap.spicerun import (Run, RunError, check_start, log_errors, longer_newton, run_all,
                               start_levels, start_printed, without_bypass)

CASES = Path(__file__).parent / "cases"
TRUE_LOG = (CASES / "trim_start_true.log").read_text()
FALSE_LOG = (CASES / "trim_start_false.log").read_text()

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


# Runs, with a stand-in ngspice that starts false wherever bypass is on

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


def test_a_false_start_tries_a_longer_newton_solve_then_no_bypass(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, seconds=1)
    said = []
    text, = run_all([Run(tmp_path / "run", DECK, 1.8, "bench", said.append)])
    assert check_start(text, 1.8)["iref"] == pytest.approx(0.825749)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert "option bypass=0" in deck and "option itl1=400" in deck
    again = [line for line in said if "starting it again" in line]
    assert len(again) == 2
    assert "longer Newton" in again[0] and "without device bypass" in again[1]


def test_a_longer_newton_solve_that_starts_true_keeps_bypass(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, seconds=1, cure="option itl1=400")
    deck = DECK.replace("tran 50p", "option bypass=1\ntran 50p")
    said = []
    text, = run_all([Run(tmp_path / "run", deck, 1.8, "bench", said.append)])
    assert check_start(text, 1.8)["iref"] == pytest.approx(0.825749)
    written = (tmp_path / "run" / "deck.sp").read_text()
    assert "option itl1=400" in written and "option bypass=1" in written
    assert "option bypass=0" not in written
    assert sum("starting it again" in line for line in said) == 1


def test_a_true_start_keeps_bypass(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch)
    deck = DECK.replace("tran 50p", "option bypass=1\ntran 50p")
    monkeypatch.setattr("sugarcap.spicerun.check_start", lambda text, vdd: {})
    said = []
    run_all([Run(tmp_path / "run", deck, 1.8, "bench", said.append)])
    assert "option bypass=1" in (tmp_path / "run" / "deck.sp").read_text()
    assert not any("again" in line for line in said)


def test_a_failed_run_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, code=1)
    with pytest.raises(RunError, match="exited with 1"):
        run_all([Run(tmp_path / "run", DECK, 1.8, "bench", print)])
