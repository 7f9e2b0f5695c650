"""Noise integration and referral tests against known integrals."""

import numpy as np
import pytest
from scipy.constants import Boltzmann
from scipy.integrate import quad

from sugarcap import noise

# 100 points a decade from 1 Hz to 1 GHz
FREQ = np.logspace(0, 9, 901)


# Integration

def test_white_density_integrates_to_density_times_band():
    # 4e-18 V^2/Hz over DC to 200 MHz is 8e-10 V^2
    psd = np.full(FREQ.size, 4e-18)
    assert noise.integrate(FREQ, psd) == pytest.approx(8e-10, rel=1e-12)
    assert noise.integrate(FREQ, psd, top=50e6) == pytest.approx(2e-10, rel=1e-12)


def test_one_pole_density_integrates_to_its_arctangent():
    # S0 / (1 + (f/fc)^2) from DC to B is S0 fc atan(B / fc)
    s0, corner = 1e-16, 30e6
    psd = s0 / (1 + (FREQ / corner) ** 2)
    expected = s0 * corner * np.arctan(200e6 / corner)
    assert noise.integrate(FREQ, psd) == pytest.approx(expected, rel=1e-3)


def test_resistor_on_a_capacitor_gives_kt_over_c():
    # 100 kOhm on 1 pF at 85 C: 4kTR through a 1.59 MHz pole, nearly all of kT/C below 200 MHz
    kelvin, resistance, capacitance = 358.15, 1e5, 1e-12
    corner = 1 / (2 * np.pi * resistance * capacitance)
    psd = 4 * Boltzmann * kelvin * resistance / (1 + (FREQ / corner) ** 2)
    rms = noise.input_rms(FREQ, psd, gain=1)
    ktc = np.sqrt(Boltzmann * kelvin / capacitance)
    assert rms == pytest.approx(ktc * np.sqrt(2 / np.pi * np.arctan(200e6 / corner)), rel=1e-3)
    assert rms == pytest.approx(70.3e-6, rel=1e-2)


def test_integration_stops_between_two_points():
    freq = np.array([1.0, 100e6, 300e6])
    psd = np.array([1.0, 1.0, 3.0])
    # flat to 100 MHz, then from 1 to 2 at 200 MHz over 100 MHz
    assert noise.integrate(freq, psd) == pytest.approx(100e6 + 150e6, rel=1e-12)


# Referral

def test_mid_band_gain_divides_the_power():
    psd = np.full(FREQ.size, 4e-18)
    assert noise.input_rms(FREQ, psd, gain=2) == pytest.approx(np.sqrt(8e-10) / 2, rel=1e-12)


def test_hold_sinc_raises_noise_added_after_the_hold():
    freq = np.array([100e6, 200e6])
    referred = noise.refer(freq, np.ones(2), gain=1, held=True, fs=400e6)
    # sinc(1/4) = 2 sqrt(2) / pi and sinc(1/2) = 2 / pi
    assert referred == pytest.approx([np.pi**2 / 8, np.pi**2 / 4], rel=1e-9)
    assert noise.refer(freq, np.ones(2), gain=1) == pytest.approx([1, 1])


def test_held_white_noise_matches_a_direct_integral():
    freq = np.logspace(0, np.log10(250e6), 2000)
    expected, _ = quad(lambda f: 1e-18 / np.sinc(f / 400e6) ** 2, 0, 200e6)
    rms = noise.input_rms(freq, np.full(freq.size, 1e-18), gain=1, held=True)
    assert rms**2 == pytest.approx(expected, rel=1e-4)
    # The sinc adds about 35 % of power over the band, well short of a factor of 2
    assert 1.3 < rms**2 / 2e-10 < 1.4


# Refused spectra

@pytest.mark.parametrize("freq, psd", [
    (FREQ, np.where(FREQ > 1e6, np.nan, 1e-18)),
    (FREQ, np.full(FREQ.size, -1e-18)),
    (FREQ[::-1], np.full(FREQ.size, 1e-18)),
    (FREQ[:10], np.full(10, 1e-18)),
    (FREQ, np.full(FREQ.size - 1, 1e-18)),
])
def test_bad_spectrum_fails(freq, psd):
    with pytest.raises(noise.NoiseError):
        noise.input_rms(freq, psd, gain=1)


@pytest.mark.parametrize("gain", [0, -1, np.nan, np.inf])
def test_bad_gain_fails(gain):
    with pytest.raises(noise.NoiseError):
        noise.refer(FREQ, np.ones(FREQ.size), gain)


def test_hold_sinc_zero_inside_the_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.refer(FREQ, np.ones(FREQ.size), gain=1, held=True, fs=400e6)


# ngspice files

def write_spectra(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def device_columns():
    freq = np.array([1.0, 10.0, 100.0])
    transistor = np.array([3e-9, 2e-9, 1e-9])
    resistor = np.array([4e-9, 4e-9, 4e-9])
    return {
        "frequency": freq,
        "inoise_spectrum": np.ones(3),
        "onoise.m.xa.x1.msky130_fd_pr__nfet_01v8": transistor,
        "onoise.m.xa.x1.msky130_fd_pr__nfet_01v8.id": transistor,
        "onoise.m.xa.x1.msky130_fd_pr__nfet_01v8.1overf": np.zeros(3),
        "onoise_r.xb.xr.rbody": resistor,
        "onoise_r.xb.xr.rbody_thermal": resistor,
        "onoise_r.xb.xr.rhead": resistor,
        "onoise_r.xb.xr.rhead_thermal": resistor,
        "onoise_spectrum": np.sqrt(transistor**2 + 2 * resistor**2),
    }


def test_spectra_file_round_trip(tmp_path):
    columns = device_columns()
    # wrdata writes the scale again as the frequency vector
    write_spectra(tmp_path / "spectra.txt", {"frequency": columns["frequency"], **columns})
    spectra = noise.read_spectra(tmp_path / "spectra.txt")
    assert spectra["frequency"] == pytest.approx([1, 10, 100])
    powers = noise.device_densities(spectra)
    assert set(powers) == {"xa.x1", "xb.xr"}
    assert powers["xb.xr"] == pytest.approx(np.full(3, 32e-18))
    assert powers["xa.x1"] == pytest.approx([9e-18, 4e-18, 1e-18])


def test_missing_spectra_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "spectra.txt")


def test_garbled_spectra_file_fails(tmp_path):
    write_spectra(tmp_path / "spectra.txt", device_columns())
    text = (tmp_path / "spectra.txt").read_text().replace("e-09", "e-0x", 1)
    (tmp_path / "spectra.txt").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "spectra.txt")


def test_nan_in_spectra_file_fails(tmp_path):
    columns = device_columns()
    columns["onoise_spectrum"] = np.array([1e-9, np.nan, 1e-9])
    write_spectra(tmp_path / "spectra.txt", columns)
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "spectra.txt")


def test_devices_that_miss_the_output_fail():
    columns = device_columns()
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.device_densities(columns)


def test_spectra_without_devices_fail():
    columns = {"frequency": np.ones(3), "onoise_spectrum": np.ones(3)}
    with pytest.raises(noise.NoiseError):
        noise.device_densities(columns)


# Groups

def test_groups_take_their_devices_and_skip_the_excluded():
    ones = np.ones(2)
    powers = {"xin.xrp": 1 * ones, "xin.xfp": 2 * ones, "xsb.xsnp": 4 * ones, "xout.xap": 8 * ones}
    groups = noise.group_powers(powers, {"resistors": ["xin.xr"], "amplifier": ["xout."]},
                                "rest", excluded=["xsb.xsnp"])
    assert groups["resistors"] == pytest.approx(ones)
    assert groups["amplifier"] == pytest.approx(8 * ones)
    assert groups["rest"] == pytest.approx(2 * ones)


def test_missing_excluded_device_or_empty_group_fails():
    powers = {"xin.xrp": np.ones(2)}
    with pytest.raises(noise.NoiseError):
        noise.group_powers(powers, {}, "rest", excluded=["xsb.xsnp"])
    with pytest.raises(noise.NoiseError):
        noise.group_powers(powers, {"amplifier": ["xout."]}, "rest")


# Printed figures

def test_figures_are_read_once_each():
    text = "gain = 0.915\nheld_v = 6.4E-01\n"
    assert noise.read_figures(text, ["gain", "held_v"]) == {"gain": 0.915, "held_v": 0.64}


@pytest.mark.parametrize("text", ["", "gain = 1\ngain = 2\n", "gain = 0.9x\n", "gain = nan\n"])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.read_figures(text, ["gain"])


# Netlist

NETLIST = """* cell
.subckt cell A B VDD VSS
xs A G
+ h VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
xg B h VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
xc h VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 500 fF
.ends cell
"""


def test_switches_and_capacitor_on_a_node():
    cells = noise.subcircuits(NETLIST)
    # xg has h as its gate, so it is no switch on h
    assert noise.switches_at(cells["cell"], "h") == ["xs"]
    assert noise.capacitor_at(cells["cell"], "H") == (15.65, 15.65)


def test_node_without_one_capacitor_fails():
    with pytest.raises(noise.NoiseError):
        noise.capacitor_at(noise.subcircuits(NETLIST)["cell"], "a")
