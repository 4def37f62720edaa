#!/usr/bin/env python3
# ============================================================================
# noise.py   Equivalent noise charge of the column at 70 C
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vouscan import bench, noise                              # noqa: E402
from vouscan.waveforms import MeasurementError, read_ascii_raw  # noqa: E402

SWEEP = "dec 20 1 1e10 1"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

COMMON = """\
.include {header}
.include {netlist}
.include {root}/benches/sense_diode.inc
vdd vdd 0 {vdd}
xbias vdd 0 vrst vclamp vload vfb vbn vbc vbp vcm bias
"""

# One pixel read on the column line with its three neighbours idle; the
# discriminator loads the line in its amplifying state (auto-zero gates at
# VCM, as in the discriminator deck below).
PIXEL = COMMON + """\
* SENSE carries only diode leakage, so the pixel decks keep a gmin of
* 1e-18 S (1e-15 S would draw 1 fA at 1 V).
.option gmin=1e-18 abstol=1e-18
dsense0 0 sense0 sense_diode
dsense1 0 sense1 sense_diode
dsense2 0 sense2 sense_diode
dsense3 0 sense3 sense_diode
iin sense0 0 dc 0 ac 1
vsel sel 0 {vdd}
voff off 0 0
vclampg clampg 0 {clamp}
xpix0 vdd 0 sense0 off high off clampg sel vrst vclamp vload vfb col pixel
xpix1 vdd 0 sense1 off high off off off vrst vclamp vload vfb col pixel
xpix2 vdd 0 sense2 off high off off off vrst vclamp vload vfb col pixel
xpix3 vdd 0 sense3 off high off off off vrst vclamp vload vfb col pixel
* The load gates float between their refreshes, so each is tied to VLOAD only
* for the operating point, through 1 GOhm: with about 40 fF that corner lies
* near 4 kHz, far below the band that the sampling weights pass.
rrefresh0 xpix0.load_gate vload 1g
rrefresh1 xpix1.load_gate vload 1g
rrefresh2 xpix2.load_gate vload 1g
rrefresh3 xpix3.load_gate vload 1g
xsink col vbn vbc 0 column_sink
cw_col col 0 26f
vthr thr_source 0 0.6
rthr thr_source thr 1k
cthr thr 0 1p
vhigh high 0 {vdd}
xpre vdd 0 col thr thr vcm vcm high off outp outn vbp vcm preamp
xlat vdd 0 outp outn off q qb latch
.control
set num_threads=1
noise v(col) iin {sweep}
setplot noise1
set filetype=ascii
write {name}.raw
.endc
.end
"""

# The discriminator alone, its input driven through the follower's output
# resistance, in one of its sampling states. An open clamp has its gate at
# VCM and not at VSS: its subthreshold conduction (a pole near 100 Hz, far
# below the weighting's passband) then holds the floating node at its clamp
# level for the operating point, which junction leakage alone would not. The
# division of the input capacitor against the first stage's gate and the gain
# from the column line to the second stage's gates come from an AC run in
# the amplifying state.
DISCRIMINATOR = COMMON + """\
* The floating gates settle on their clamp levels through subthreshold
* currents. With an abstol of 1e-18 A the Newton iteration failed on them
* for one mismatch draw at ss_cold (sample 1) and fell back to a transient
* operating point 160 mV away; 1e-16 A finds the clamp levels at once.
.option gmin=1e-18 abstol=1e-16
vin src 0 dc {vin} ac 1
rin src col 15k
cw_col col 0 26f
vthr thr_source 0 0.6
rthr thr_source thr 1k
cthr thr 0 1p
voff off 0 0
vhigh high 0 {vdd}
xpre vdd 0 col thr thr {az1} {az2} high off outp outn vbp vcm preamp
xlat vdd 0 outp outn off q qb latch
.control
set num_threads=1
noise {output} vin {sweep}
setplot noise1
set filetype=ascii
write {name}.raw
ac dec 20 1 1e10
let division = vecmax(mag(v(xpre.g1a)) / mag(v(col)))
let to_stage2 = vecmax(mag(v(xpre.g2a) - v(xpre.g2b)) / mag(v(col)))
echo "division = $&division"
echo "to_stage2 = $&to_stage2"
.endc
.end
"""


def simulate(name, template, **values):
    run = Path(os.environ["SIGNOFF_DIR"])
    text = f"* {name}: noise deck\n" + template.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, vdd=os.environ["SIGNOFF_VDD"], sweep=SWEEP, name=name, **values)
    log = bench.ngspice(run, name, text, timeout=900)
    raw = read_ascii_raw(run / f"{name}.raw")
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, re.MULTILINE):
        raw[key] = float(value)
    return raw


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

# Devices of the read pixel by role, as named in the pixel's schematic. The
# discriminator's own noise on the column line is left out of the pixel deck,
# because its decks below count it.
FOLLOWER = ("xpix0.xm10.", "xpix0.xm11.")
CLAMP_SWITCH = ("xpix0.xm9.",)


def pixel_groups():
    return {
        "shot": lambda path: path == "dsense0",
        "follower_sink": lambda path: path.startswith(FOLLOWER + ("xsink.",)),
        "clamp": lambda path: path.startswith(CLAMP_SWITCH),
        "pixel": lambda path: path.startswith("xpix0.") or path == "rrefresh0",
        "bias": lambda path: path.startswith("xbias."),
        "column": lambda path: path.startswith(("xpix1.", "xpix2.", "xpix3.", "dsense", "rrefresh")),
        "discriminator": lambda path: path.startswith(("xpre.", "xlat.")) or path == "rthr",
    }


# Devices whose thermal noise each clamp release freezes on a coupling
# capacitor, found by their connections in the preamplifier, whose devices an
# extracted layout renames. The column line's own source is left out here,
# because the follower term already counts its sample at the read; the bias
# and level noise is common to both sides and left out too.
DISCRIMINATOR_DEVICES = ("xpre.", "xlat.")


def preamplifier_switches():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    def find(gates, channels):
        return noise.switch_paths(netlist, "preamp", "xpre", gates, channels)

    return {
        "signal": find(["AZ1"], ["G1A"]),
        "reference": find(["AZ1"], ["G1B"]) + find(["THR", "THRB"], ["REF"]),
        "inner": find(["AZ2"], ["G2A", "G2B"]),
    }


def group_spectrum(raw, switches):
    """Density of the devices whose paths start with one of `switches`, added in power."""
    devices = noise.device_spectra(raw)
    found = [total for path, (total, _) in devices.items() if path.startswith(switches)]
    if not found:
        raise MeasurementError(f"no noise from {', '.join(switches)} in the spectrum")
    return np.sqrt(sum(total ** 2 for total in found))


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def main():
    vdd = os.environ["SIGNOFF_VDD"]
    switches = preamplifier_switches()
    read = simulate("pixel_read", PIXEL, clamp=0)
    closed = simulate("pixel_clamp_closed", PIXEL, clamp=vdd)
    amplify = simulate("discriminator_amplify", DISCRIMINATOR, az1="vcm", az2="vcm", vin=0.5,
                       output="v(outp,outn)")
    store = simulate("discriminator_store", DISCRIMINATOR, az1="vcm", az2="high", vin=0.5,
                     output="v(outp,outn)")
    inner = simulate("discriminator_inner", DISCRIMINATOR, az1="vcm", az2="high", vin=0.5,
                     output="v(xpre.g2a,xpre.g2b)")
    signal_side = simulate("discriminator_input_signal", DISCRIMINATOR, az1="high", az2="high", vin=0.5,
                           output="v(xpre.g1a,col)")
    reference_side = simulate("discriminator_input_reference", DISCRIMINATOR, az1="high", az2="high",
                              vin=0.5, output="v(xpre.g1b,xpre.ref)")

    frequency = read["frequency"]
    if not np.array_equal(frequency, amplify["frequency"]):
        raise MeasurementError("the pixel and discriminator decks differ in frequency")
    volts_per_electron = noise.charge_gain(frequency, read["onoise_spectrum"] / read["inoise_spectrum"])

    # The decision sees the column line through the preamplifier, whose
    # normalised response band-limits both the pixel and the column terms.
    response = amplify["onoise_spectrum"] / amplify["inoise_spectrum"]
    gain = float(np.max(response))
    band = (response / gain) ** 2
    pixel = noise.two_sample_weight(frequency, noise.T_READ) * band
    two = noise.two_sample_weight(frequency) * band

    groups = noise.group_spectra(noise.device_spectra(read), pixel_groups())
    variance = {
        "pixel_thermal": noise.weighted_variance(frequency, groups["pixel"][0], pixel),
        "pixel_flicker": noise.weighted_variance(frequency, groups["pixel"][1], pixel),
        "shot": noise.weighted_variance(frequency, np.hypot(*groups["shot"]), pixel),
        "bias": noise.weighted_variance(frequency, np.hypot(*groups["bias"]), pixel),
        "follower_sink": noise.weighted_variance(
            frequency, np.hypot(np.hypot(*groups["follower_sink"]), np.hypot(*groups["column"])), two),
    }

    # The clamp switch's kT/C is frozen at the previous release, and the
    # latch, which decides before the release, takes the clamp node's noise
    # once more with the switch closed
    closed_groups = noise.group_spectra(noise.device_spectra(closed), pixel_groups())
    ones = np.ones_like(closed["frequency"])
    variance["clamp_ktc"] = 2 * noise.weighted_variance(
        closed["frequency"], np.hypot(*closed_groups["clamp"]), ones)

    # Discriminator: what each clamp freezes when it opens, referred to the
    # column line, and the stages' own noise from the inner clamps' release
    # to the latch. The latch-input term is everything at OUTP and OUTN while
    # their clamps conduct; the inner term is the inner clamps' own kT/C.
    if "division" not in amplify or not 0 < amplify["division"] <= 1:
        raise MeasurementError("no input capacitor division from the discriminator deck")
    if not amplify.get("to_stage2", 0) > 0:
        raise MeasurementError("no gain to the second stage from the discriminator deck")
    flat = np.ones_like(store["frequency"])
    variance["latch_input_ktc"] = noise.weighted_variance(
        store["frequency"], store["onoise_spectrum"], flat) / gain ** 2
    variance["inner_ktc"] = noise.weighted_variance(
        inner["frequency"], group_spectrum(inner, switches["inner"]), flat) / amplify["to_stage2"] ** 2
    # The first-stage clamps freeze the charge on CIN and CREF, so the noise
    # is read across each capacitor.
    variance["input_ktc"] = (
        noise.weighted_variance(signal_side["frequency"],
                                group_spectrum(signal_side, switches["signal"]), flat)
        + noise.weighted_variance(reference_side["frequency"],
                                  group_spectrum(reference_side, switches["reference"]), flat)
    ) / amplify["division"] ** 2
    # Only the discriminator's own devices count here: the column line's
    # source stands in for the follower, which the pixel deck counts.
    variance["preamplifier"] = noise.weighted_variance(
        amplify["frequency"], group_spectrum(amplify, DISCRIMINATOR_DEVICES),
        noise.two_sample_weight(amplify["frequency"], noise.T_STORE_TO_LATCH)) / gain ** 2

    for name, value in variance.items():
        print(f"enc_{name}_e = {noise.enc_electrons(value, volts_per_electron):.3f}")
    print(f"cg_at_column_uv_per_e = {volts_per_electron * 1e6:.3f}")
    print(f"preamplifier_gain = {gain:.2f}")
    print(f"input_division = {amplify['division']:.3f}")
    print(f"gain_to_stage2 = {amplify['to_stage2']:.2f}")
    print(f"enc_e = {noise.enc_electrons(sum(variance.values()), volts_per_electron):.3f}")


if __name__ == "__main__":
    bench.entry(main, "noise")
