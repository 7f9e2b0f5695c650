"""Block offset bench tests."""

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from sugarcap.offsetbench import (
    GAIN_PATH, ROWS, BlockOffsets, OffsetBenchError, block_subckt, check_draws, deck, draw_deck,
    draw_devices, held_level, level_nodes, library_of, offset_name, output_offsets,
    printed, read_levels, subckts)
from sugarcap.spicerun import RunError, run_all

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias", "input_buffer", "clock_gen", "sampler_bank", "row_driver", "storage_cell",
         "recombiner", "output_amp"]
INCLUDES = [ROOT / "circuit" / "storage_array.spice", ROOT / "circuit" / "delayline.spice"]

PATH_OFFSETS = np.array([3.0, -2.0, 5.5, -1.0, 0.5, -4.0, 2.0, -3.0]) * 1e-3
COMMON = 20e-3
GAIN = -1.6


def row_offsets(paths=PATH_OFFSETS):
    """Read-bus offsets a row and path: the path offset, a common part and a row spread."""
    rows = np.arange(ROWS)[:, None]
    spread = 2e-3 * np.sin(2 * np.pi * rows / ROWS + np.arange(8)[None, :])
    return COMMON + paths[None, :] + spread


def block_log(offsets, gain=GAIN, imaginary=0.0, iref=0.82, bus=0.62, devices=(), shifts=()):
    """ngspice log of the block deck, as its print lines show it."""
    lines = ["Circuit: block offset bench", ""]
    lines += [f"@{device}[delvto] = {shift:.6e}" for device, shift in zip(devices, shifts)]
    for row in range(ROWS):
        lines += [f"{offset_name(row, path)} = {offsets[row, path]:.6e}" for path in range(8)]
    lines += [f"v({node}) = {iref if node == 'iref' else bus:.6e}" for node in level_nodes()]
    lines += [f"gain_real = {gain:.6e}", f"gain_imag = {imaginary:.6e}", ""]
    return "\n".join(lines)


def expected(paths=PATH_OFFSETS, gain=GAIN):
    spread = 2e-3 * np.sin(2 * np.pi * np.arange(ROWS)[:, None] / ROWS + np.arange(8)[None, :])
    means = gain * (paths + spread.mean(axis=0))
    return means - means.mean()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Cells netlist of the schematic library, as signoff writes it."""
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text("".join((ROOT / "circuit" / f"{cell}.spice").read_text() + "\n"
                            for cell in CELLS))
    return path


# Averaging and referral

def test_output_offsets_average_the_rows_and_refer_them_to_the_output():
    result = output_offsets(row_offsets(), GAIN)
    assert result == pytest.approx(expected(), abs=1e-7)
    assert abs(result.sum()) < 1e-12


def test_output_offsets_keep_the_sign_and_size_of_the_gain():
    # path 2 has the largest positive read-bus offset, so a negative gain makes it the most negative
    result = output_offsets(row_offsets(), GAIN)
    assert np.argmin(result) == 2
    doubled = output_offsets(row_offsets(), 2 * GAIN)
    assert np.max(np.abs(doubled - 2 * result)) < 1e-9
    assert not np.allclose(output_offsets(row_offsets(), -GAIN), result, atol=1e-4)


def test_output_offsets_drop_the_common_offset():
    shifted = output_offsets(row_offsets() + 0.05, GAIN)
    assert shifted == pytest.approx(output_offsets(row_offsets(), GAIN), abs=1e-9)


@pytest.mark.parametrize(
    "offsets, gain, imaginary, message",
    [
        (row_offsets()[:15], GAIN, 0.0, "finite read-bus offsets"),
        (row_offsets()[:, :7], GAIN, 0.0, "finite read-bus offsets"),
        (np.where(np.eye(ROWS, 8) > 0, np.nan, row_offsets()), GAIN, 0.0, "finite"),
        (row_offsets(), 0.0, 0.0, "gain is"),
        (row_offsets(), np.inf, 0.0, "gain is"),
        (row_offsets(), GAIN, 0.5, "not real"),
    ],
)
def test_output_offsets_refuse_bad_input(offsets, gain, imaginary, message):
    with pytest.raises(OffsetBenchError, match=message):
        output_offsets(offsets, gain, imaginary)


# Log reading

def test_read_levels_return_the_printed_offsets_and_gain():
    rows, gain, imaginary = read_levels(block_log(row_offsets()), 1.8)
    assert rows == pytest.approx(row_offsets(), rel=1e-6)
    assert gain == pytest.approx(GAIN)
    assert imaginary == 0


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace(f"{offset_name(7, 3)} =", "skipped ="), "printed 0 times"),
        (lambda text: text + f"{offset_name(0, 0)} = 1e-3\n", "printed 2 times"),
        (lambda text: text.replace(f"{offset_name(4, 4)} = ", f"{offset_name(4, 4)} = x"),
         "printed"),
        (lambda text: text.replace(f"gain_real = {GAIN:.6e}", "gain_real = nan"), "not finite"),
        (lambda text: text.replace("gain_imag", "gain_img"), "gain_imag printed 0 times"),
        (lambda text: text.replace("v(xdut.wp3)", "v(xdut.wp33)"), "v\\(xdut.wp3\\) printed 0"),
    ],
)
def test_read_levels_fail_on_a_missing_or_garbled_value(edit, message):
    with pytest.raises(OffsetBenchError, match=message):
        read_levels(edit(block_log(row_offsets())), 1.8)


@pytest.mark.parametrize(
    "log, message",
    [
        (block_log(row_offsets(), iref=0.01), "IREF sits at"),
        (block_log(row_offsets(), bus=1.79), "sits at 1.79 V"),
        (block_log(row_offsets() + 0.2), "mV off"),
    ],
)
def test_read_levels_fail_on_a_false_operating_point(log, message):
    with pytest.raises(OffsetBenchError, match=message):
        read_levels(log, 1.8)


def test_printed_reads_each_name_once():
    assert printed("a = 1.5e-3\nb = -2\n", ["a", "b"]) == {"a": 1.5e-3, "b": -2.0}


# Draws

def test_check_draws_pass_equal_draws_and_fail_others():
    devices = ["m.a", "m.b"]
    check_draws([1e-3, -2.5e-3], [1e-3, -2.5e-3], devices)
    with pytest.raises(OffsetBenchError, match="m.b drew"):
        check_draws([1e-3, -2.5e-3], [1e-3, -2.4e-3], devices)
    with pytest.raises(OffsetBenchError, match="need 2 draws"):
        check_draws([1e-3], [1e-3], devices)


def test_draw_deck_keeps_the_devices_and_runs_no_analysis():
    segment = "Trim bench segment\nr1 a 0 1k\n\n.control\nset num_threads=1\ntran 50p 1n\n.endc\n.end\n"
    text = draw_deck(segment, ["m.xdut.x1.mfet"])
    assert text.startswith("Trim bench segment\nr1 a 0 1k\n")
    assert "tran" not in text
    assert text.index(".op") < text.index(".control") < text.index("quit") < text.index(".endc")
    assert "print @m.xdut.x1.mfet[delvto]" in text
    with pytest.raises(OffsetBenchError, match="no .control"):
        draw_deck("Deck\nr1 a 0 1k\n.end\n", ["m.x"])


# Deck

def test_block_subckt_cuts_the_driven_nets_and_keeps_the_order():
    top = """* top
.subckt delayline VDD VSS A Y
xgen CLKP CLKN RSTN P0 P0B VDD VSS clock_gen
xbuf A P0 P0B Y VDD VSS buffer
xrow VDD VSS P0 P0B ROW0 W0 WB0 row_driver
.ends delayline
"""
    library = {"clock_gen": (["CLKP", "CLKN", "RSTN", "Q", "QB", "VDD", "VSS"], []),
               "row_driver": (["VDD", "VSS", "CK", "CKB", "ROW0", "W0", "WB0"], [])}
    text, ports, cut = block_subckt(top, library)
    body = [line for line in text.splitlines() if line.startswith("x")]
    assert [line.split()[0] for line in body] == ["xgen", "xbuf", "xrow"]
    assert body[0] == "xgen CLKP CLKN RSTN P0_cut P0B_cut VDD VSS clock_gen"
    assert body[1] == "xbuf A P0 P0B Y VDD VSS buffer"
    assert body[2] == "xrow VDD VSS P0 P0B ROW0 W0_cut WB0_cut row_driver"
    assert cut == ["P0", "P0B", "W0", "WB0"]
    assert ports == ["VDD", "VSS", "A", "Y", "P0", "P0B", "W0", "WB0"]


def test_held_levels_write_and_read_one_row_and_pass_one_path():
    assert held_level("P3", 0, 1.8) == 1.8 and held_level("P3B", 0, 1.8) == 0
    assert held_level("EN5", 0, 1.8) == 1.8 and held_level("CKBB", 0, 1.8) == 0
    assert held_level("AW4", 4, 1.8) == 1.8 and held_level("AWB4", 4, 1.8) == 0
    assert held_level("BR4", 5, 1.8) == 0 and held_level("BRB4", 5, 1.8) == 1.8
    assert held_level(f"T{GAIN_PATH}", 0, 1.8) == 1.8
    assert held_level(f"T{GAIN_PATH + 1}", 0, 1.8) == 0
    assert held_level(f"T{GAIN_PATH + 1}B", 0, 1.8) == 1.8
    with pytest.raises(OffsetBenchError, match="no held level"):
        held_level("VX", 0, 1.8)


def test_deck_holds_every_cut_net_and_keeps_the_top_level_order(netlist, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.option seed=1\n.param vdd=1.8\n")
    devices = draw_devices(library_of(netlist, INCLUDES))
    text = deck(header, netlist, INCLUDES, 1.8, devices)

    # Keep every instance of the top level, in its order
    top = subckts(INCLUDES[1].read_text())["delayline"][1]
    block = subckts(text)["delayline_offset"][1]
    assert [line.split()[0] for line in block] == [line.split()[0] for line in top]

    # Hold every port of the block from a source or a harness node
    ports = subckts(text)["delayline_offset"][0]
    held = {line.split()[1] for line in text.splitlines() if line.startswith("vh_")}
    assert {"p0", "en7b", "cka", "ckbb", "aw15", "brb0", "t0", "t7b", "ckl", "row31"} <= held
    assert len(ports) == len(text.split("\nxdut ")[1].splitlines()[0].split()) - 1
    assert text.count("\nop\n") == ROWS
    assert text.count("print @") == len(devices)
    assert "set num_threads=1" in text


def test_draw_devices_name_buffer_and_read_inverter_transistors(netlist):
    devices = draw_devices(library_of(netlist, INCLUDES))
    assert devices[0].startswith("m.xdut.xbias.")
    assert any(".xsb.xpath0.xb" in device for device in devices)
    assert any(".xsb.xpath5.xb" in device for device in devices)
    assert any(".xarr1.xcell0.xr" in device for device in devices)
    assert any(".xarr6.xcell15.xr" in device for device in devices)
    assert devices[-1].startswith("m.xdut.xout.")


# Runs, with a stand-in ngspice that prints a prepared log for each deck

STAND_IN = """#!/bin/sh
if grep -q "Block offset bench" "$2"; then cat {block}; else cat {whole}; fi
exit {code}
"""


def stand_in(tmp_path, monkeypatch, block, whole, code=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tmp_path / "block.log").write_text(block)
    (tmp_path / "whole.log").write_text(whole)
    script = tools / "ngspice"
    script.write_text(STAND_IN.format(block=tmp_path / "block.log", whole=tmp_path / "whole.log",
                                      code=code))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr("sugarcap.spicerun.POLL", 0.05)


def blocks(netlist, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.param vdd=1.8\n")
    segment = "Trim bench segment\nr1 a 0 1k\n.control\ntran 50p 1n\n.endc\n.end\n"
    return BlockOffsets(tmp_path / "run", header, netlist, INCLUDES, segment, 1.8, print)


def test_block_offsets_refer_the_printed_offsets(netlist, tmp_path, monkeypatch):
    devices = draw_devices(library_of(netlist, INCLUDES))
    shifts = np.linspace(-3e-3, 3e-3, len(devices))
    whole = "\n".join(f"@{device}[delvto] = {shift:.6e}" for device, shift in zip(devices, shifts))
    stand_in(tmp_path, monkeypatch, block_log(row_offsets(), devices=devices, shifts=shifts), whole)
    bench = blocks(netlist, tmp_path)
    run_all(bench.runs)
    assert bench.offsets() == pytest.approx(expected(), abs=1e-7)


def test_block_offsets_fail_where_the_draws_differ(netlist, tmp_path, monkeypatch):
    devices = draw_devices(library_of(netlist, INCLUDES))
    shifts = np.linspace(-3e-3, 3e-3, len(devices))
    whole = "\n".join(f"@{device}[delvto] = {shift * 1.1:.6e}" for device, shift in zip(devices, shifts))
    stand_in(tmp_path, monkeypatch, block_log(row_offsets(), devices=devices, shifts=shifts), whole)
    bench = blocks(netlist, tmp_path)
    run_all(bench.runs)
    with pytest.raises(OffsetBenchError, match="another draw"):
        bench.offsets()


def test_block_offsets_fail_where_ngspice_fails(netlist, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "Error: unknown subckt: xdut\n", "", code=1)
    bench = blocks(netlist, tmp_path)
    with pytest.raises(RunError, match="exited with 1"):
        run_all(bench.runs)
