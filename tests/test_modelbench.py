"""Model bench tests."""

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from sugarcap import modelbench as bench
from sugarcap.modelbench import ModelBenchError

ROOT = Path(__file__).resolve().parents[1]


def settling(tau, gain=0.85, start=-0.04, times=bench.TAU_DELAYS):
    """Held values of a step of 100 mV through a gain, settling with tau."""
    final = start + gain * 0.1
    return [final - (final - start) * np.exp(-time / tau) for time in times]


def one_pole(freq, bandwidth, corner=1.6e6, gain=2.44):
    """Gain of an AC-coupled stage with one pole."""
    high_pass = (freq / corner) / np.sqrt(1 + (freq / corner) ** 2)
    return gain * high_pass / np.sqrt(1 + (freq / bandwidth) ** 2)


# Track time constant

@pytest.mark.parametrize("gain", [0.85, 0.5, -0.9])
def test_track_time_constant_holds_for_any_gain(gain):
    tau = bench.track_time_constant(settling(220e-12, gain), 0.2e-9)
    assert tau == pytest.approx(220e-12, rel=1e-9)


def test_track_time_constant_tells_slow_from_fast():
    slow = bench.track_time_constant(settling(400e-12), 0.2e-9)
    fast = bench.track_time_constant(settling(200e-12), 0.2e-9)
    assert slow == pytest.approx(2 * fast, rel=1e-9)


@pytest.mark.parametrize(
    "held, message",
    [
        ([0.01, 0.02], "three finite"),
        ([0.01, np.nan, 0.03], "three finite"),
        ([0.02, 0.02, 0.02], "does not move"),
        ([0.01, 0.02, 0.04], "does not settle"),
        ([0.01, 0.03, 0.02], "does not settle"),
    ],
)
def test_track_time_constant_refuses_a_step_that_does_not_settle(held, message):
    with pytest.raises(ModelBenchError, match=message):
        bench.track_time_constant(held, 0.2e-9)


def test_one_pole_bandwidth():
    assert bench.one_pole_bandwidth(1 / (2 * np.pi * 700e6)) == pytest.approx(700e6)
    with pytest.raises(ModelBenchError, match="positive"):
        bench.one_pole_bandwidth(-1e-10)


# Output bandwidth

def test_bandwidth_3db_of_an_ac_coupled_pole():
    freq = np.logspace(6, np.log10(20e9), 174)
    assert bench.bandwidth_3db(freq, one_pole(freq, 675e6)) == pytest.approx(675e6, rel=0.01)
    assert bench.bandwidth_3db(freq, one_pole(freq, 300e6)) == pytest.approx(300e6, rel=0.01)


def test_bandwidth_3db_of_two_equal_poles():
    # Two poles at p fall 3 dB at p sqrt(sqrt(2) - 1)
    freq = np.logspace(6, np.log10(20e9), 300)
    gain = one_pole(freq, 1e9) / np.sqrt(1 + (freq / 1e9) ** 2)
    assert bench.bandwidth_3db(freq, gain) == pytest.approx(1e9 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


def test_bandwidth_3db_refuses_a_short_sweep():
    freq = np.logspace(6, 8, 50)
    with pytest.raises(ModelBenchError, match="within 3 dB"):
        bench.bandwidth_3db(freq, one_pole(freq, 675e6))
    freq = np.logspace(8, 10, 50)
    with pytest.raises(ModelBenchError, match="does not hold"):
        bench.bandwidth_3db(freq, one_pole(freq, 675e6))
    with pytest.raises(ModelBenchError, match="positive gain"):
        bench.bandwidth_3db(freq, -one_pole(freq, 675e6))


# Edge noise and jitter

def test_band_power_of_flat_and_falling_densities():
    freq = np.logspace(6, 11, 201)
    flat = np.full_like(freq, 2e-9)
    assert bench.band_power(freq, flat, 1e8, 1e10) == pytest.approx(4e-18 * (1e10 - 1e8), rel=1e-9)
    flicker = 1e-6 * np.sqrt(1e6 / freq)
    assert bench.band_power(freq, flicker, 3e6, 3e8) == pytest.approx(1e-6 * np.log(100), rel=1e-9)
    integrator = 1e-7 * 1e8 / freq
    assert bench.band_power(freq, integrator, 4e8, 1e11) == pytest.approx(
        1e-14 * 1e16 * (1 / 4e8 - 1 / 1e11), rel=1e-9)


def test_band_power_refuses_a_band_outside_the_sweep():
    freq = np.logspace(6, 11, 201)
    with pytest.raises(ModelBenchError, match="does not hold"):
        bench.band_power(freq, np.ones_like(freq), 1e5, 1e9)
    with pytest.raises(ModelBenchError, match="rising"):
        bench.band_power(freq[::-1], np.ones_like(freq), 1e7, 1e9)


def test_edge_band_from_the_edge_time():
    # 14 V/ns over 1.8 V is an edge of 129 ps, whose window keeps the spectrum above 394 MHz
    assert bench.edge_band(-14e9, 1.8) == pytest.approx(14e9 / (2 * np.pi**2 * 1.8))
    assert bench.edge_band(-14e9, 1.8) == pytest.approx(394e6, rel=1e-3)
    with pytest.raises(ModelBenchError, match="slew"):
        bench.edge_band(0.0, 1.8)


@pytest.mark.parametrize("slew", [-14e9, 14e9])
def test_edge_jitter_of_an_integrator_spectrum(slew):
    freq = np.logspace(np.log10(3.125e6), 11, 300)
    density = 1e-7 * 1e8 / freq
    low = bench.edge_band(slew, 1.8)
    jitter, band = bench.edge_jitter(freq, density, slew, 1.8)
    assert band == pytest.approx(low)
    expected = np.sqrt(1e-14 * 1e16 * (1 / low - 1 / 1e11)) / 14e9
    assert jitter == pytest.approx(expected, rel=1e-6)
    halved, _ = bench.edge_jitter(freq, density / 2, slew, 1.8)
    assert halved == pytest.approx(jitter / 2, rel=1e-6)


def test_edge_jitter_refuses_noise_that_the_sweep_cuts_short():
    freq = np.logspace(np.log10(3.125e6), 11, 300)
    with pytest.raises(ModelBenchError, match="top half decade"):
        bench.edge_jitter(freq, np.full_like(freq, 1e-9), -14e9, 1.8)


# Hold leakage

def test_signal_leak_keeps_its_sign_in_both_orders():
    assert bench.signal_leak(2.4e-12, 2.1e-12, 0.3e-12) == pytest.approx(0.3e-12)
    assert bench.signal_leak(2.1e-12, 2.4e-12, -0.3e-12) == pytest.approx(-0.3e-12)


def test_signal_leak_takes_the_finer_difference_within_the_rounding():
    assert bench.signal_leak(1.26239e-12, 1.26225e-12, 1.3712e-16) == pytest.approx(1.3712e-16)


@pytest.mark.parametrize(
    "high, low, difference, message",
    [
        (2.4e-12, 2.1e-12, -0.3e-12, "does not match"),
        (2.4e-12, 2.1e-12, 0.6e-12, "does not match"),
        (np.nan, 2.1e-12, 0.3e-12, "leak currents"),
    ],
)
def test_signal_leak_refuses_a_difference_that_disagrees(high, low, difference, message):
    with pytest.raises(ModelBenchError, match=message):
        bench.signal_leak(high, low, difference)


# Logs and files

def test_figures_read_the_echoed_lines_alone():
    log = ("threshold           =  7.98683e-01\n"
           "figure threshold = 0.798683\n"
           "figure edge_slew = -1.39943E+10\n")
    values = bench.figures(log, ["threshold", "edge_slew"])
    assert values == {"threshold": 0.798683, "edge_slew": -1.39943e10}


@pytest.mark.parametrize(
    "log, message",
    [
        ("figure leak_n = 1e-12\n", "leak_p printed 0 times"),
        ("figure leak_p = 1e-12\nfigure leak_p = 2e-12\n", "printed 2 times"),
        ("figure leak_p = \n", "printed as ''"),
        ("figure leak_p = nan\n", "not finite"),
    ],
)
def test_figures_fail_on_a_missing_or_garbled_value(log, message):
    with pytest.raises(ModelBenchError, match=message):
        bench.figures(log, ["leak_p"])


def test_read_columns(tmp_path):
    path = tmp_path / "gains.txt"
    path.write_text(" frequency amp_gain \n 1e6 2.0 \n 2e6 2.1 \n 4e6 2.2 \n")
    columns = bench.read_columns(path, ["frequency", "amp_gain"])
    assert list(columns["amp_gain"]) == [2.0, 2.1, 2.2]
    with pytest.raises(ModelBenchError, match="no single column"):
        bench.read_columns(path, ["frequency", "read_gain"])
    path.write_text(" frequency amp_gain \n 1e6 2.0 \n 2e6 x \n 4e6 2.2 \n")
    with pytest.raises(ModelBenchError, match="could not convert"):
        bench.read_columns(path, ["frequency", "amp_gain"])
    path.write_text(" frequency amp_gain \n 2e6 2.0 \n 1e6 2.1 \n")
    with pytest.raises(ModelBenchError, match="rising"):
        bench.read_columns(path, ["frequency", "amp_gain"])
    with pytest.raises(ModelBenchError, match="no such file"):
        bench.read_columns(tmp_path / "missing.txt", ["frequency", "amp_gain"])


def test_bank_nodes_of_the_schematic_and_the_extraction():
    schematic = (ROOT / "circuit" / "sampler_bank.spice").read_text()
    assert bench.bank_nodes(schematic) == ("xsb.xpath0.cp", "xsb.xpath0.cn")
    extracted = ".subckt sampler_bank VDD VSS\nX0 xpath0_cp P0 INP VSS m\nX1 xpath0_cn P0 INN VSS m\n"
    assert bench.bank_nodes(extracted) == ("xsb.xpath0_cp", "xsb.xpath0_cn")
    with pytest.raises(ModelBenchError, match="no hold nodes"):
        bench.bank_nodes(".subckt sampler_bank VDD VSS\n.ends\n")


# Decks

def test_decks_place_the_blocks_and_their_loads(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    front = bench.front_deck(header, netlist, 1.8, ("xsb.xpath0_cp", "xsb.xpath0_cn"), 0.8)
    assert "alter vck dc = 0.8" in front
    assert "xpd P0B P0 VDD VSS cg_drv" in front
    assert front.count("sampler_bank") == 1
    assert not [line for line in front.lower().splitlines()
                if "klu" in line and not line.startswith("*")]
    output = bench.output_deck(header, netlist, [ROOT / "circuit" / "storage_array.spice"], 1.8)
    assert "xclp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22" in output
    assert "vt0 T0 0 1.8" in output and "vt1 T1 0 0" in output
    leak = bench.leak_deck(header, netlist, 1.8, (15.65, 15.65))
    assert f"option temp={bench.LEAK_TEMP}" in leak
    assert "vr R 0 0" in leak and "vrb RB 0 1.8" in leak


# Runs

def fake_ngspice(folder, body):
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize(
    "body, message",
    [
        ("echo 'figure x = 1'\nexit 1\n", "exited with 1"),
        ("echo 'Error: no such vector'\n", "no such vector"),
    ],
)
def test_run_decks_fail_on_a_failed_simulation(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ModelBenchError, match=message):
        bench.run_decks(tmp_path / "runs", {"one": "deck\n", "two": "deck\n"}, print)


def test_run_decks_return_each_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo \"figure deck = $(head -1 deck.sp)\"\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    logs = bench.run_decks(tmp_path / "runs", {"one": "1\n", "two": "2\n", "three": "3\n"}, print)
    assert {name: bench.figures(text, ["deck"])["deck"] for name, text in logs.items()} == {
        "one": 1.0, "two": 2.0, "three": 3.0}
