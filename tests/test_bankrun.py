"""Bank block run tests."""

from pathlib import Path

import numpy as np
import pytest

from sugarcap.bankrun import (
    BLOCK, TONE, BankRunError, block_subckt, check_draws, check_start, deck, draw_devices, draws,
    library_of, read_load_offsets, shorted_offsets, subckts, tone_fit, vectors, written_levels)
from sugarcap.model import bank_spur_dbc, fs8_spur_dbc, read_bus_offsets

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias", "input_buffer", "clock_gen", "sampler_bank", "read_load", "row_driver",
         "storage_cell", "recombiner", "output_amp"]
INCLUDES = [ROOT / "circuit" / "storage_array.spice", ROOT / "circuit" / "delayline.spice"]
VDD = 1.8
FRAMES = 24
NS = 1e-9

OFFSETS = np.array([3.0, -2.0, 5.5, -1.0, 0.5, -4.0, 2.0, -3.0]) * 1e-3
LOADS = np.array([-1.0, 0.5, 2.0, -2.5, 1.5, 0.0, -0.5, 1.0]) * 1e-3


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Cells netlist of the schematic library, as signoff writes it."""
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text("".join((ROOT / "circuit" / f"{cell}.spice").read_text() + "\n"
                            for cell in CELLS))
    return path


def pulse(t, starts, ends):
    """Logic level vdd between each start and end, with 20 ps edges."""
    level = np.zeros_like(t)
    for start, end in zip(starts, ends):
        level = np.maximum(level, np.clip(np.minimum(t - start, end - t) / 20e-12, 0, 1))
    return VDD * level


def bank_data(level_of, loads=LOADS):
    """Vectors of a bank run with the frame timing of the clock generator.

    level_of(path, instant) gives WP - WN written for the sample that path takes at instant.
    Each bus holds its level from the rise of its enable to the next rise.
    """
    t = np.arange(0, FRAMES * 20 * NS, 10e-12)
    frames = np.arange(FRAMES) * 20 * NS
    data = {"time": t, "v(iref)": np.full_like(t, 0.8),
            "v(xdut.cka)": pulse(t, frames + 10 * NS, frames + 11.25 * NS),
            "v(xdut.ckb)": pulse(t, frames, frames + 1.25 * NS)}
    for path in range(8):
        samples = frames + (2.5 * path + 1.25) * NS
        data[f"v(xdut.p{path})"] = pulse(t, samples - 1.25 * NS, samples)
        if path < 4:
            rises, falls = frames + 11.25 * NS, frames + (2.5 * path + 18.75) * NS
        else:
            rises, falls = frames + 21.25 * NS, frames + (20 + 2.5 * path - 1.25) * NS
        data[f"v(xdut.en{path})"] = pulse(t, rises, falls)
        level = np.zeros_like(t)
        for rise, sample in zip(rises, samples):
            level[t >= rise] = level_of(path, sample)
        data[f"v(xdut.wp{path})"] = 0.6 + level / 2
        data[f"v(xdut.wn{path})"] = 0.6 - level / 2
        data[f"v(xdut.rdp{path})"] = np.full_like(t, 0.6 + loads[path] / 2)
        data[f"v(xdut.rdn{path})"] = np.full_like(t, 0.6 - loads[path] / 2)
    return data


def tone(amplitude, phase=0.3, begin=80 * NS):
    def level(path, instant):
        carrier = amplitude * np.sin(2 * np.pi * TONE * instant + phase) if instant >= begin else 0
        return OFFSETS[path] + carrier
    return level


# Written levels

def test_written_levels_pair_each_level_with_its_sample_instant():
    written = written_levels(bank_data(lambda path, instant: instant * 1e3 + path * 1e-4), VDD)
    assert len(written) == 8
    for path, (instants, levels) in enumerate(written):
        assert instants.size >= FRAMES - 3
        assert levels == pytest.approx(instants * 1e3 + path * 1e-4, abs=1e-7)
        steps = np.diff(instants)
        assert steps == pytest.approx(20 * NS, abs=0.05 * NS)
        lag = (instants[0] / NS - (2.5 * path + 1.25) + 10) % 20 - 10
        assert lag == pytest.approx(0, abs=0.05)


def test_written_levels_keep_the_sign_of_wp_less_wn():
    written = written_levels(bank_data(lambda path, instant: -2e-3 if path == 3 else 1e-3), VDD)
    assert np.all(written[3][1] == pytest.approx(-2e-3, abs=1e-7))
    assert np.all(written[4][1] == pytest.approx(1e-3, abs=1e-7))


# Offsets and carrier

def test_tone_fit_gives_the_offsets_and_the_carrier():
    written = written_levels(bank_data(tone(40e-3)), VDD)
    offsets, amplitude = tone_fit(written)
    assert offsets == pytest.approx(OFFSETS, abs=1e-6)
    assert amplitude == pytest.approx(40e-3, rel=1e-4)


def test_tone_fit_tells_a_doubled_carrier():
    small = tone_fit(written_levels(bank_data(tone(20e-3, phase=1.2)), VDD))[1]
    large = tone_fit(written_levels(bank_data(tone(40e-3, phase=1.2)), VDD))[1]
    assert large / small == pytest.approx(2, rel=1e-4)


def test_shorted_offsets_average_the_frames_before_the_tone():
    written = written_levels(bank_data(tone(40e-3)), VDD)
    assert shorted_offsets(written) == pytest.approx(OFFSETS, abs=1e-7)


def test_too_few_frames_fail():
    written = written_levels(bank_data(tone(40e-3)), VDD)
    with pytest.raises(BankRunError, match="fewer than"):
        tone_fit(written, frames=FRAMES)
    with pytest.raises(BankRunError, match="shorted samples"):
        shorted_offsets(written, begin=70 * NS, end=75 * NS)


def test_read_load_offsets_are_rdp_less_rdn():
    assert read_load_offsets(bank_data(tone(0.0))) == pytest.approx(LOADS, abs=1e-9)


def test_moving_read_load_fails():
    data = bank_data(tone(0.0))
    data["v(xdut.rdp2)"] = data["v(xdut.rdp2)"] + 0.01 * (data["time"] > 100 * NS)
    with pytest.raises(BankRunError, match="path 2"):
        read_load_offsets(data)


# Model referral

def test_read_bus_offsets_invert_the_written_ones_and_add_the_loads():
    assert read_bus_offsets(OFFSETS, LOADS) == pytest.approx(-OFFSETS + LOADS)
    assert read_bus_offsets(OFFSETS) == pytest.approx(-OFFSETS)


def test_bank_spur_follows_the_offsets_and_the_carrier():
    alone = bank_spur_dbc(OFFSETS, 0.1)
    assert alone == pytest.approx(fs8_spur_dbc(OFFSETS, 0.1)[0])
    assert bank_spur_dbc(2 * OFFSETS, 0.1) == pytest.approx(alone + 20 * np.log10(2))
    assert bank_spur_dbc(OFFSETS, 0.2) == pytest.approx(alone - 20 * np.log10(2))


def test_load_offsets_enter_with_the_opposite_sign_of_the_written_ones():
    # A load offset equal to the written one cancels it, because the read stage inverts
    assert bank_spur_dbc(OFFSETS, 0.1, -OFFSETS) == pytest.approx(alone_doubled := bank_spur_dbc(2 * OFFSETS, 0.1))
    assert bank_spur_dbc(OFFSETS, 0.1, OFFSETS) < alone_doubled - 60


def test_garbled_offsets_fail():
    with pytest.raises(ValueError):
        read_bus_offsets(OFFSETS[:7])
    with pytest.raises(ValueError):
        bank_spur_dbc(OFFSETS, 0.1, [np.nan] * 8)


# Block deck and draws

def test_block_keeps_the_top_level_up_to_the_read_loads(netlist):
    text, ports = block_subckt((ROOT / "circuit" / "delayline.spice").read_text())
    body = subckts(text)[BLOCK][1]
    names = [line.split()[0].lower() for line in body if line.lower().startswith("x")]
    assert names[:5] == ["xbias", "xin", "xclk", "xsb", "xrl"]
    assert not any(name.startswith(("xrow", "xarr", "xrec", "xout")) for name in names)
    assert names[5:] == [f"xwl{path}" for path in range(8)]
    assert ports == subckts((ROOT / "circuit" / "delayline.spice").read_text())["delayline"][0]


def test_top_without_read_loads_fails():
    with pytest.raises(BankRunError, match="xrl"):
        block_subckt(".subckt delayline a b\nxbias a b bias\n.ends delayline\n")


def test_draw_devices_end_on_the_last_read_load(netlist):
    devices = draw_devices(library_of(netlist, INCLUDES))
    assert devices[0].startswith("m.xdut.xbias.")
    assert devices[-1] == "m.xdut.xrl.xn7.xln.msky130_fd_pr__nfet_01v8_lvt"


def test_deck_prints_the_draws_and_saves_the_vectors(netlist, tmp_path):
    devices = draw_devices(library_of(netlist, INCLUDES))
    text = deck(tmp_path / "header.spice", netlist, ROOT / "circuit" / "delayline.spice",
                [0, 5, -5, 0, 63, -63, 1, 0], devices)
    for device in devices:
        assert f"print @{device}[delvto]" in text
    assert "set num_threads=1" in text
    assert f"wrdata bank.txt {' '.join(vectors())}" in text
    assert "vt1_0 t1_0 0 {vdd}" in text and "vt1_6 t1_6 0 0" in text
    assert "vt2_6 t2_6 0 {vdd}" in text
    with pytest.raises(BankRunError):
        deck(tmp_path / "header.spice", netlist, ROOT / "circuit" / "delayline.spice", [0] * 7, devices)


def test_draws_must_coincide_in_either_order():
    devices = ["m.a", "m.b"]
    check_draws([1e-3, -2e-3], [1e-3, -2e-3], devices)
    with pytest.raises(BankRunError, match="m.b"):
        check_draws([1e-3, -2e-3], [1e-3, -2.1e-3], devices)
    with pytest.raises(BankRunError, match="m.b"):
        check_draws([1e-3, -2.1e-3], [1e-3, -2e-3], devices)


def test_draws_read_the_log_and_fail_on_a_missing_or_garbled_line():
    devices = ["m.a", "m.b"]
    log = "@m.a[delvto] = 1.5e-03\n@m.b[delvto] = -2.0e-03\n"
    assert draws(log, devices) == pytest.approx([1.5e-3, -2e-3])
    with pytest.raises(BankRunError, match="0 times"):
        draws("@m.a[delvto] = 1.5e-03\n", devices)
    with pytest.raises(BankRunError, match="printed"):
        draws("@m.a[delvto] = 1.5e-03\n@m.b[delvto] = abc\n", devices)


def test_start_check_needs_a_live_reference():
    good = ("Initial Transient Solution\n--------------------------\n\n"
            "Node                                   Voltage\n"
            "----                                   -------\n"
            "vdd                                        1.8\n"
            "iref                                       0.8\n\n")
    assert check_start(good, VDD)["iref"] == pytest.approx(0.8)
    with pytest.raises(BankRunError, match="false"):
        check_start(good.replace("0.8\n", "0.011\n"), VDD)
