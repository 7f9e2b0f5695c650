"""Merged extraction tests."""

import pytest

from scripts.merge_extraction import (MergeError, lump_capacitors, merge_mosfets, read_netlist,
                                      write_netlist)

NETLIST = """* bank, extracted by Magic
.subckt bank A B G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=1
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X3 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 A B 3e-15
Cw1 B A 1e-15
Cw2 A G 2e-16
Cw3 A VSS 5e-15
.ends bank
"""


def test_fingers_merge_with_their_mean_diffusion():
    _, mosfets, others, _ = read_netlist(NETLIST.splitlines())
    merged = sorted(merge_mosfets(mosfets), key=lambda device: device[4])
    assert len(merged) == 2 and len(others) == 1
    nodes, model, width, length, count, area = merged[1]
    assert count == 3 and width == "1" and length == "1"
    assert area["ad"] == pytest.approx((0.145 + 0.29 + 0.145) / 3)
    assert area["as"] == pytest.approx((0.29 + 0.145 + 0.145) / 3)
    assert merged[0][2] == "2" and merged[0][4] == 1


def test_small_couplings_go_to_ground_at_both_ends():
    _, _, _, capacitors = read_netlist(NETLIST.splitlines())
    grounded, kept = lump_capacitors(capacitors, 1e-15)
    assert kept == {("A", "B"): pytest.approx(4e-15)}
    assert grounded["A"] == pytest.approx(5.2e-15)
    assert grounded["G"] == pytest.approx(2e-16)
    assert "B" not in grounded


def test_written_netlist_carries_m_and_mult():
    header, mosfets, others, capacitors = read_netlist(NETLIST.splitlines())
    grounded, kept = lump_capacitors(capacitors, 1e-15)
    text = write_netlist(header, merge_mosfets(mosfets), others, grounded, kept, "bank.spice")
    assert "m=3 mult=3" in text
    assert text.count("\nX") == 3
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("bad", [
    NETLIST.replace("3e-15", "three"),
    NETLIST.replace(".ends bank\n", ""),
    NETLIST.replace("Cw3 A VSS 5e-15", "Cw3 A VSS\n+ 5e-15"),
    NETLIST.replace("Cw3 A VSS 5e-15", "R0 A VSS 10"),
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(MergeError):
        read_netlist(bad.splitlines())


def test_devices_that_carry_m_fail():
    text = NETLIST.replace("w=2 l=1", "w=2 l=1 m=2")
    _, mosfets, _, _ = read_netlist(text.splitlines())
    with pytest.raises(MergeError):
        merge_mosfets(mosfets)
