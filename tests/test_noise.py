# ============================================================================
# test_noise.py   Noise weighting and integration
# ============================================================================

import numpy as np
import pytest

from vouscan import noise
from vouscan.waveforms import MeasurementError

CORNER_HZ = 1e6
SIGMA = 100e-6


def lorentzian(frequency):
    """One-pole spectrum whose total variance is SIGMA^2."""
    s0 = SIGMA ** 2 / (np.pi * CORNER_HZ / 2)
    return np.sqrt(s0 / (1 + (frequency / CORNER_HZ) ** 2))


def correlation(tau):
    return SIGMA ** 2 * np.exp(-2 * np.pi * CORNER_HZ * abs(tau))


def sampled_variance(times, signs):
    return sum(a * b * correlation(ta - tb) for ta, a in zip(times, signs)
               for tb, b in zip(times, signs))


FREQUENCY = np.logspace(0, 12, 24001)


def test_two_samples_match_the_correlation():
    got = noise.weighted_variance(FREQUENCY, lorentzian(FREQUENCY),
                                  noise.two_sample_weight(FREQUENCY, 125e-9))
    want = sampled_variance([0, 125e-9], [1, -1])
    assert got == pytest.approx(want, rel=0.01)


def test_pixel_samples_match_the_correlation():
    # The pixel output is sampled at the previous clamp release and at the read
    got = noise.weighted_variance(FREQUENCY, lorentzian(FREQUENCY),
                                  noise.two_sample_weight(FREQUENCY, noise.T_READ))
    want = sampled_variance([0, 712.5e-9], [-1, 1])
    assert got == pytest.approx(want, rel=0.01)


def test_latch_falls_inside_the_clamp_window():
    # The latch samples the clamp level only if it comes before the release
    assert noise.T_READ < noise.T_STORE < noise.T_LATCH < 800e-9


def test_white_noise_two_samples_doubles_the_variance():
    # Far-apart samples of band-limited noise: twice the variance, not four times
    got = noise.weighted_variance(FREQUENCY, lorentzian(FREQUENCY),
                                  noise.two_sample_weight(FREQUENCY, 10e-6))
    assert got == pytest.approx(2 * SIGMA ** 2, rel=0.01)


def test_charge_gain_of_an_integrator():
    # 1/(j w C) with C = 16 fF: 10 uV per electron
    frequency = np.logspace(3, 9, 61)
    gain = noise.charge_gain(frequency, 1 / (2 * np.pi * frequency * 16.02e-15))
    assert gain == pytest.approx(10e-6, rel=0.01)


def test_enc_in_electrons():
    assert noise.enc_electrons((550e-6) ** 2, 55e-6) == pytest.approx(10.0)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(0, 9, 5), np.ones(5)),                 # too short
    (np.logspace(0, 9, 50)[::-1], np.ones(50)),         # decreasing
    (np.logspace(0, 9, 50), np.full(50, np.nan)),       # garbled
    (np.logspace(0, 9, 50), -np.ones(50)),              # negative density
    (np.logspace(0, 9, 50), np.ones(49)),               # length mismatch
])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(MeasurementError):
        noise.weighted_variance(frequency, density, np.ones(len(frequency)))


def test_zero_gain_fails():
    with pytest.raises(MeasurementError):
        noise.enc_electrons(1e-8, 0.0)


def test_devices_are_grouped_in_power():
    one = np.ones(20)
    raw = {
        "frequency": np.logspace(0, 9, 20),
        "onoise_spectrum": 5 * one,
        "inoise_spectrum": one,
        "onoise.m.xpix.xm1.msky130_fd_pr__nfet_01v8_lvt": 5 * one,
        "onoise.m.xpix.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": 4 * one,
        "onoise.m.xpix.xm1.msky130_fd_pr__nfet_01v8_lvt.id": 3 * one,
        "onoise_dsense": 2 * one,
        "onoise_dsense_id": 2 * one,
        "onoise_r.xbias.xr1.x0.rbody": 1 * one,
        "onoise_r.xbias.xr1.x0.rbody_thermal": 1 * one,
    }
    devices = noise.device_spectra(raw)
    assert sorted(devices) == ["dsense", "xbias.xr1.x0.rbody",
                               "xpix.xm1.msky130_fd_pr__nfet_01v8_lvt"]
    groups = noise.group_spectra(devices, {
        "pixel": lambda path: path.startswith("xpix."),
        "other": lambda path: True,
    })
    assert groups["pixel"][0] == pytest.approx(3 * one)       # thermal: sqrt(25 - 16)
    assert groups["pixel"][1] == pytest.approx(4 * one)
    assert groups["other"][0] == pytest.approx(np.sqrt(5) * one)


def test_a_device_in_no_group_fails():
    raw = {"onoise_spectrum": np.ones(3), "onoise_r9": np.ones(3)}
    with pytest.raises(MeasurementError):
        noise.group_spectra(noise.device_spectra(raw), {"pixel": lambda path: path.startswith("xpix.")})


def test_spectrum_without_devices_fails():
    with pytest.raises(MeasurementError):
        noise.device_spectra({"onoise_spectrum": np.ones(3), "inoise_spectrum": np.ones(3)})


# ----------------------------------------------------------------------------
# Devices by connection
# ----------------------------------------------------------------------------

SCHEMATIC = """\
.subckt preamp VDD VSS G1A AZ1 VL1 REF THR
XMZ1A G1A AZ1 VL1 VSS sky130_fd_pr__nfet_03v3_nvt L=0.5
+ W=0.42
XMN1A D1A G1A S1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4
XMTHN REF THR THRH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XC1 G1A IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends
.subckt other A AZ1 G1A
XMZ9 G1A AZ1 A A sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
"""

EXTRACTED = """\
.subckt preamp VDD VSS g1a AZ1 vl1
X0 vl1 AZ1 g1a VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X1 d1a g1a s1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends
"""


def test_switches_are_found_by_their_connections():
    assert noise.switch_paths(SCHEMATIC, "preamp", "xpre", ["AZ1"], ["G1A"]) == ("xpre.xmz1a.",)
    assert noise.switch_paths(SCHEMATIC, "preamp", "xpre", ["THR"], ["REF"]) == ("xpre.xmthn.",)


def test_an_extracted_switch_is_found_with_drain_and_source_swapped():
    assert noise.switch_paths(EXTRACTED, "PREAMP", "xpre", ["az1"], ["G1A"]) == ("xpre.x0.",)


def test_other_subcircuits_are_not_searched():
    paths = noise.switch_paths(SCHEMATIC, "preamp", "xpre", ["AZ1"], ["G1A", "A"])
    assert paths == ("xpre.xmz1a.",)


@pytest.mark.parametrize("cell, gates, channels", [
    ("missing", ["AZ1"], ["G1A"]),     # no such subcircuit
    ("preamp", ["AZ2"], ["G1A"]),      # no transistor on that gate
    ("preamp", ["AZ1"], ["G2A"]),      # nor on that channel
])
def test_a_switch_that_is_not_there_raises(cell, gates, channels):
    with pytest.raises(MeasurementError):
        noise.switch_paths(SCHEMATIC, cell, "xpre", gates, channels)
